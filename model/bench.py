"""The model's command bench (bench model); exits non-zero on any failure."""
import json
import os
import sys
import traceback

import numpy as np

from model import blocks, netlist
from model.core import FINE_C, TEMPS_C, Bank, Model, Table, TrimCell, box_tc_ppm
from model.trim import pick_code, worst
from model.veb import VebFamily

NOMINAL = {"q1": 0.9e-6, "q2": 0.9e-6, "q3": 1.75e-6}


def env(name):
    v = os.environ.get(name)
    if not v:
        raise RuntimeError(f"${name} is not set")
    return v


def families(temp, fam):
    return {g: VebFamily.from_sweep(temp, ie, cols) for g, (ie, cols) in fam.items()}


def build_model(folder, header, cells, vdd, log):
    text = open(cells).read()
    counts = netlist.name_counts(text)
    log(f"units: R1 {counts['r1']:.3f} R2a {counts['r2a']:.3f} R2b {counts['r2b']:.3f} "
        f"R3a {counts['r3a']:.3f} R3b {counts['r3b']:.3f} R4 {counts['r4']:.3f} Rd {counts['rd']:.3f}; "
        f"bank {counts['bank_units']}")

    temp, fam, ru = blocks.pnp_and_unit(folder, header, cells, NOMINAL)
    if not np.allclose(temp, TEMPS_C):
        raise RuntimeError("the block sweep is not -40..125 C in 15 C steps")
    veb = families(temp, fam)
    for g, f in veb.items():
        log(f"{g}: " + "; ".join(f"{ie*1e6:.3f} uA VG0 {x['vg0']:.4f} eta {x['xti']:.3f} "
                                 f"V27 {x['v27_fit']:.5f} res {x['residual']*1e6:.1f} uV"
                                 for ie, x in zip(f.ie, f.fits)))
    ru_t = Table(temp, ru, "unit resistor")
    log(f"unit resistor: {ru_t(27.0):.2f} Ohm at 27 C, {ru_t(-40.0):.2f} at -40, {ru_t(125.0):.2f} at 125")

    first = Model(counts, ru_t, veb["q1"], veb["q2"], veb["q3"])
    sweeps = {c: first.sweep(c) for c in blocks.CODES}
    s32 = sweeps[32]

    t, vos, pg, ib, d1, d2 = blocks.amplifier(folder, header, cells, vdd, TEMPS_C, s32["va"], s32["ve3"],
                                              s32["vref"])
    log("amplifier offset V(SENSE) - V(A): " + ", ".join(f"{x*1e6:.1f}" for x in vos) + " uV")

    bank_text = netlist.bank_subckt(text)
    levels = [{"A": sweeps[c]["va"], "B": sweeps[c]["vb"], "E3": sweeps[c]["ve3"], "OUT": sweeps[c]["vref"],
               "IB": ib} for c in (0, 32, 63)]
    steps, runs = blocks.bank(folder, header, cells, bank_text, vdd, TEMPS_C, pg, levels)
    bank = Bank(TEMPS_C, [lv["OUT"] for lv in levels], runs)
    r = bank.ratios(TEMPS_C[4], s32["i1"][4], s32["vref"][4])
    log(f"bank ratios at {TEMPS_C[4]:.0f} C, code 32: B/A {r[0]:.5f}, E3/A {r[1]:.5f}, OUT/A {r[2]:.5f}")

    tt, cell = blocks.trim(folder, header, cells, vdd, TEMPS_C, blocks.CODES,
                           {c: sweeps[c]["vb"] for c in blocks.CODES},
                           {c: sweeps[c]["ve2"] for c in blocks.CODES}, pg)
    tables = {}
    for c, (vs, vbt, ve2t, ibm, iem) in cell.items():
        rd = counts["rd"] * ru
        ideal = ve2t + first.tap(c) * (vbt - ve2t)
        tables[c] = (Table(tt, vs - ideal, f"tree at code {c}"),
                     Table(tt, -ibm - (vbt - ve2t) / rd, f"trim cell at B, code {c}"),
                     Table(tt, iem - (vbt - ve2t) / rd, f"trim cell at E2, code {c}"))
    trim = TrimCell(tables)
    log("trim cell at -40 / 125 C, code 32: SENSE {:.2f} / {:.2f} uV; B {:.3f} / {:.3f} nA; E2 {:.3f} / "
        "{:.3f} nA".format(*(x * 1e6 for x in (tables[32][0](-40), tables[32][0](125))),
                           *(x * 1e9 for x in (tables[32][1](-40), tables[32][1](125),
                                               tables[32][2](-40), tables[32][2](125)))))

    ts, isu = blocks.startup(folder, header, cells, vdd, TEMPS_C,
                             {"PG": pg, "A": s32["va"], "VREF": s32["vref"], "IB": ib, "D1": d1, "D2": d2})
    log("start-up into A: " + ", ".join(f"{x*1e12:.1f}" for x in isu) + " pA")

    return Model(counts, ru_t, veb["q1"], veb["q2"], veb["q3"], bank=bank, vos=Table(t, vos, "vos"),
                 trim=trim, isu=Table(ts, isu, "start-up into A"))


def main():
    folder = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    cells = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    root = os.getcwd()
    notes = []

    def log(msg):
        notes.append(msg)
        print(msg, flush=True)

    model = build_model(folder, header, cells, vdd, log)

    predicted = {c: model.vref(c) for c in blocks.CODES}
    temps, v32, measured = blocks.whole(folder, header, cells, root, blocks.CODES)
    if not np.allclose(temps, TEMPS_C):
        raise RuntimeError("the transistors' sweep is not -40..125 C in 15 C steps")
    for c in blocks.CODES:
        v = measured[c]
        if np.any(v < 0.88) or np.any(v > 1.12) or np.max(np.abs(np.diff(v))) > 5e-3:
            raise RuntimeError(f"code {c}: the transistors' sweep is off the right branch")
    v32_dc = float(np.interp(27.0, temps, measured[32]))
    if abs(v32_dc - v32) > 1e-3:
        raise RuntimeError(f"the sweep gives {v32_dc} V at 27 C, the transient {v32} V")
    errs = np.array([predicted[c] - measured[c] for c in blocks.CODES])
    err, at = worst(errs.ravel())
    ci, ti = divmod(at, len(TEMPS_C))
    for c, e in zip(blocks.CODES, errs):
        log(f"code {c}: model - transistors {e.min()*1e3:+.3f} .. {e.max()*1e3:+.3f} mV")

    law = np.array([model.solve(27.0, c)["vref"] for c in range(64)])
    code, _ = pick_code(v32, law)
    vpick = blocks.whole_reading(folder, header, cells, root, code)
    mpick = model.vref(code, FINE_C) * v32 / law[32]
    tc_model = box_tc_ppm(FINE_C, mpick)

    with open(os.path.join(folder, "model.json"), "w") as f:
        json.dump({
            "corner": corner, "process": os.environ.get("SIGNOFF_PROCESS", ""), "vdd": vdd,
            "temps_c": TEMPS_C.tolist(), "codes": list(blocks.CODES),
            "vref_model_v": [predicted[c].tolist() for c in blocks.CODES],
            "vref_transistors_v": [measured[c].tolist() for c in blocks.CODES],
            "vref_err_mv": err * 1e3, "v32_27c_v": v32, "code_pick": code, "vref_pick_v": vpick,
            "fine_temps_c": FINE_C.tolist(), "vref_pick_model_v": mpick.tolist(), "tc_model_ppm": tc_model, "notes": notes,
        }, f, indent=1)
    print(f"worst at code {blocks.CODES[ci]}, {TEMPS_C[ti]:.0f} C")
    print(f"vref_err_mv = {err*1e3:.4f}")
    print(f"code = {code}")
    print(f"pick_err_pct = {abs(vpick - 1.0)*100:.4f}")
    print(f"tc_model_ppm = {tc_model:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(1)
