#!/usr/bin/env python3
"""Output noise of the whole IP from its .noise runs, and the model's sum beside it (make noise).

Usage: noise.py SIM OUT [CORNER,...]   SIM: the --out folder of `signoff sim noise/goolev.toml ...`;
corners tt, slow_cold and fast_hot unless named. Writes OUT/CORNER.csv (freq_hz,onoise_v_per_rthz),
OUT/summary.json (integrated noise in uV rms and the density at 1 kHz, the model's under "model") and
OUT/contributions.json (shares by device group, the model's terms against the same groups, parameters).
"""
import json
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import noise as model  # noqa: E402
from scripts.veb_fit import read_wrdata as wrdata_columns  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
BANDS = {"uvrms_0p1_10hz": (0.1, 10.0), "uvrms_10hz_10khz": (10.0, 10e3), "uvrms_10hz_100khz": (10.0, 100e3)}
F_LO, F_HI = 0.1, 100e3
VREF_LO, VREF_HI = 0.94, 1.06  # 1.0 V +-6%
IDD_LO, IDD_HI = 0.7 * 19.8, 1.3 * 19.8  # uA: idd_nom of benches/include/dut.spice, +-30%


class NoiseError(Exception):
    pass


# ---------------------------------------------------------------- reading ngspice's output

def read_raw(path):
    """An ngspice binary rawfile of real vectors: {"plotname", "names", "data" (points x vectors)}."""
    path = pathlib.Path(path)
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise NoiseError(f"{path}: no 'Binary:' section (not a binary rawfile)")
    head = blob[:mark].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in head:
        if in_vars:
            parts = line.split()
            if len(parts) < 2 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise NoiseError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1])
            continue
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if ":" in line:
            key, val = line.split(":", 1)
            fields[key.strip()] = val.strip()
    try:
        nvars = int(fields["No. Variables"])
        npts = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: header lacks the variable or point count")
    if "complex" in fields.get("Flags", "") or fields.get("Flags", "real") != "real":
        raise NoiseError(f"{path}: only real vectors are read, flags {fields.get('Flags')!r}")
    if len(names) != nvars:
        raise NoiseError(f"{path}: {len(names)} variable lines for {nvars} variables")
    body = blob[mark + len(b"Binary:\n"):]
    if len(body) != 8 * nvars * npts:
        raise NoiseError(f"{path}: {len(body)} data bytes, {8 * nvars * npts} expected")
    data = np.frombuffer(body, dtype="<f8").reshape(npts, nvars)
    return {"plotname": fields.get("Plotname", ""), "names": names, "data": data}


def read_wrdata(path):
    """(x, y) of an ngspice wrdata file of one real vector; fails on a missing or garbled file."""
    try:
        x, cols = wrdata_columns(path, min_rows=2)
    except ValueError as e:
        raise NoiseError(str(e))
    if len(cols) != 1:
        raise NoiseError(f"{path}: {len(cols)} vectors, 1 expected")
    if np.any(np.diff(x) <= 0):
        raise NoiseError(f"{path}: the sweep does not rise")
    return x, cols[0]


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def read_figures(path):
    """The 'name = number' lines a deck echoes into its log."""
    figs = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return figs


def need(figs, keys, where):
    missing = [k for k in keys if k not in figs or not math.isfinite(figs[k])]
    if missing:
        raise NoiseError(f"{where}: no figure {', '.join(missing)}")
    return [figs[k] for k in keys]


def run_temperature(log):
    """The one temperature that ngspice reports in a run's log, in C."""
    temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", pathlib.Path(log).read_text())}
    if len(temps) != 1:
        raise NoiseError(f"{log}: {len(temps)} analysis temperatures, one expected")
    return temps.pop()


# ---------------------------------------------------------------- measurements

def band_power(f, psd, f1, f2):
    """Integral of a density psd (per Hz) over f1..f2, each segment a power law between its points.

    The rule is exact for white and 1/f densities (ngspice integrates its totals the same way); a band
    edge between points is placed on the segment's power law. f1, f2 must lie inside the sweep.
    """
    f = np.asarray(f, dtype=float)
    s = np.asarray(psd, dtype=float)
    if not (f1 < f2 and f[0] <= f1 * (1 + 1e-9) and f2 <= f[-1] * (1 + 1e-9)):
        raise NoiseError(f"band {f1}..{f2} Hz outside the sweep {f[0]}..{f[-1]} Hz")
    if np.any(~np.isfinite(s)) or np.any(s <= 0):
        raise NoiseError("a density is nan, zero or negative")
    total = 0.0
    for k in range(len(f) - 1):
        a, b = max(f[k], f1), min(f[k + 1], f2)
        if b <= a:
            continue
        n = math.log(s[k + 1] / s[k]) / math.log(f[k + 1] / f[k])
        sa = s[k] * (a / f[k]) ** n
        if abs(n + 1) < 1e-9:
            total += sa * a * math.log(b / a)
        else:
            total += sa * a / (n + 1) * ((b / a) ** (n + 1) - 1)
    return total


def band_rms(f, density, f1, f2):
    """rms over f1..f2 of a density given per root Hz."""
    return math.sqrt(band_power(f, np.asarray(density, dtype=float) ** 2, f1, f2))


def density_at(f, density, f0):
    """A density at f0, interpolated on a log-log line between the sweep's points."""
    f = np.asarray(f, dtype=float)
    d = np.asarray(density, dtype=float)
    if not f[0] <= f0 <= f[-1]:
        raise NoiseError(f"{f0} Hz outside the sweep")
    return float(np.exp(np.interp(math.log(f0), np.log(f), np.log(d))))


def worst(values):
    """(key, value) of the largest value of a dict."""
    if not values:
        raise NoiseError("nothing to pick a worst from")
    key = max(values, key=lambda k: values[k])
    return key, values[key]


# ---------------------------------------------------------------- devices of the whole-IP .noise

def split_devices(names):
    """Device totals among a noise plot's vectors: {name: (type, path)}.

    A device's generators (thermal, 1overf, id, ...) are named after its total with '.' or '_' and one
    more word; ngspice writes MOS devices as onoise.m.PATH, others as onoise_T.PATH, bench devices as
    onoise_NAME.
    """
    names = [n for n in names if n.startswith("onoise") and n != "onoise_spectrum"]
    present = set(names)
    devices = {}
    for n in names:
        base, _, last = max(n.rpartition("."), n.rpartition("_"), key=lambda t: len(t[0]))
        if base in present and re.fullmatch(r"[a-z0-9]+", last):
            continue  # a generator of the device 'base'
        rest = n[len("onoise") + 1:]
        if len(rest) > 1 and rest[1] == ".":
            devices[n] = (rest[0], rest[2:].split("."))
        else:
            devices[n] = (rest[0], [rest])
    if not devices:
        raise NoiseError("no device densities in the noise plot")
    return devices


def _logical_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line.strip())
    return out


def parse_subckts(text):
    """{name: {"ports": [...], "devices": {inst: (nodes, model)}}} of the subcircuits in a netlist."""
    subs = {}
    cur = None
    for line in _logical_lines(text):
        tok = re.sub(r"'[^']*'|\{[^}]*\}", "x", line).split()  # quoted and braced values hold spaces
        low = tok[0].lower()
        if low == ".subckt":
            cur = {"ports": [t for t in tok[2:] if "=" not in t], "devices": {}}
            subs[tok[1].lower()] = cur
        elif low == ".ends":
            cur = None
        elif cur is not None and low[0] in "xrmqdc":
            plain = [t for t in tok[1:] if "=" not in t]
            if low[0] == "x":
                cur["devices"][low] = (plain[:-1], plain[-1].lower())
            else:
                cur["devices"][low] = (plain[:2] if low[0] in "rc" else plain, low[0])
    return subs


def _kind(model_name):
    """r, c, q, p, n or d of a kit subcircuit's name, or of a bare element's letter."""
    if len(model_name) == 1:
        return {"m": "other"}.get(model_name, model_name)
    for key, kind in (("res_", "r"), ("cap_", "c"), ("pnp", "q"), ("pfet", "p"), ("nfet", "n"),
                      ("diode", "d")):
        if key in model_name:
            return kind
    return "other"


# names of resistor strings by the nets they join; a bank source net is named after its device
CORE_STRINGS = {("A", "VSS"): "R2a", ("B", "VSS"): "R2b", ("B", "E2"): "R1"}
COMP_STRINGS = {("A", "E3"): "R3a", ("B", "E3"): "R3b"}
BANK_DRAINS = {"A": "M1", "B": "M2", "E3": "M3", "OUT": "M4", "IB": "M5"}


def core_labels(sub):
    """Functional names of the devices of a vref_core netlist (schematic or extracted), by connectivity.

    pnp by emitter (A: Q1, E2: Q2, VSS: a dummy); bank pfets by drain (A: M1, B: M2, E3: M3, OUT: M4, IB: M5), a pfet
    with every terminal on VDD a dummy; input pair by gate (A: MN1, SENSE: MN2); resistor strings by the
    nets they join: VDD to a bank unit's source RSk, A-VSS R2a, B-VSS R2b, B-E2 R1; a resistor with both
    ends on one net a dummy.
    """
    labels = {}
    source_of = {}
    for inst, (nodes, mdl) in sub["devices"].items():
        kind = _kind(mdl)
        if kind == "q":
            labels[inst] = {"A": "Q1", "E2": "Q2", "VSS": "pnp dummy"}.get(nodes[2], "pnp?")
        elif kind == "p":
            d, g, s = nodes[0], nodes[1], nodes[2]
            if {d, g, s} == {"VDD"}:
                labels[inst] = "bank dummy"
                continue
            out = d if d in BANK_DRAINS else s
            src = s if out == d else d
            labels[inst] = BANK_DRAINS.get(out, "pfet?")
            source_of[src] = labels[inst]
        elif kind == "n":
            labels[inst] = {"A": "MN1", "SENSE": "MN2"}.get(nodes[1], "nfet?")
    strings = resistor_strings(sub)
    for inst, ends in strings.items():
        if len(ends) < 2:
            labels[inst] = "R dummy"
        elif len(ends) == 2 and "VDD" in ends and (set(ends) - {"VDD"}).pop() in source_of:
            labels[inst] = "RS" + source_of[(set(ends) - {"VDD"}).pop()][1:]
        else:
            labels[inst] = CORE_STRINGS.get(tuple(sorted(ends)), "R(" + ",".join(sorted(ends)) + ")?")
    unknown = sorted(i for i, v in labels.items() if v.endswith("?"))
    if unknown:
        raise NoiseError(f"core devices of no known function: {', '.join(unknown[:5])}")
    return labels


def resistor_strings(sub):
    """{resistor: sorted end nets} of each chain of resistors joined by nets no other device touches."""
    ports = set(sub["ports"])
    res = {i: n[:2] for i, (n, m) in sub["devices"].items() if _kind(m) == "r"}
    touched = {}
    for inst, (nodes, mdl) in sub["devices"].items():
        kind = _kind(mdl)
        if kind in ("r", "c"):
            continue  # wiring capacitance does not end a string
        for node in (nodes[:3] if kind in ("p", "n") else nodes):
            touched[node] = True
    parent = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    def inner(net):
        return net not in ports and net not in touched

    for inst, (a, b) in res.items():
        for net in (a, b):
            if inner(net):
                parent[find(("r", inst))] = find(("n", net))
        find(("r", inst))
    ends = {}
    for inst, (a, b) in res.items():
        root = find(("r", inst))
        for net in (a, b):
            if not inner(net):
                ends.setdefault(root, set()).add(net)
        ends.setdefault(root, set())
    return {inst: tuple(sorted(ends[find(("r", inst))])) for inst in res}


def cell_labels(subs, cell):
    """Functional names of a leaf cell's devices: the core's by core_labels, R3a/R3b of vref_comp by
    their ends, the others by cell."""
    sub = subs[cell]
    if cell == "vref_core":
        return core_labels(sub)
    labels = {}
    strings = resistor_strings(sub)
    for inst, (nodes, mdl) in sub["devices"].items():
        kind = _kind(mdl)
        if cell == "vref_comp":
            labels[inst] = "Q3" if kind == "q" else COMP_STRINGS.get(strings.get(inst), "comp other")
        elif cell == "vref_out":
            labels[inst] = "R4" if kind == "r" else "out other"
        elif cell == "vref_trim":
            labels[inst] = "Rd (trim divider)" if kind == "r" else "trim switches"
        elif cell == "vref_amp":
            labels[inst] = "amp resistors" if kind == "r" else "amp transistors"
        else:
            labels[inst] = cell.replace("vref_", "") + " devices"
    return labels


# each functional group of the whole-IP run, as the model's TERM_GROUPS name it
TERM_OF = {
    "R4": "R4",
    "M1": "bank M1-M4", "M2": "bank M1-M4", "M3": "bank M1-M4", "M4": "bank M1-M4",
    "RS1": "bank M1-M4", "RS2": "bank M1-M4", "RS3": "bank M1-M4", "RS4": "bank M1-M4",
    "MN1": "amplifier", "MN2": "amplifier", "amp transistors": "amplifier", "amp resistors": "amplifier",
    "Q1": "pnp Q1-Q3", "Q2": "pnp Q1-Q3", "Q3": "pnp Q1-Q3",
    "R1": "core resistors", "R2a": "core resistors", "R2b": "core resistors",
    "R3a": "core resistors", "R3b": "core resistors", "Rd (trim divider)": "core resistors",
}


def label_devices(devices, run_sp, cells_spice):
    """{device total: (group, is_resistor)} for the whole-IP noise plot."""
    top = parse_subckts(pathlib.Path(run_sp).read_text())
    subs = parse_subckts(pathlib.Path(cells_spice).read_text())
    if "goolev_vref_open" not in top:
        raise NoiseError(f"{run_sp}: no goolev_vref_open")
    cell_of = {inst: mdl for inst, (nodes, mdl) in top["goolev_vref_open"]["devices"].items()
               if inst.startswith("x")}
    labels = {}
    for cell in set(cell_of.values()):
        if cell not in subs:
            raise NoiseError(f"{cells_spice}: no subcircuit {cell}")
        labels[cell] = {k.lower(): v for k, v in cell_labels(subs, cell).items()}
    out = {}
    for name, (kind, path) in devices.items():
        if len(path) >= 4 and path[0] == "xdut" and path[1] == "xvref" and path[2] in cell_of:
            cell = cell_of[path[2]]
            group = labels[cell].get(path[3])
            if group is None:
                raise NoiseError(f"device {name}: {path[3]} is not in {cell}")
        else:
            group = "bench (supply and pin resistors)"
        out[name] = (group, kind == "r")
    return out, subs


def counts(subs):
    """Unit counts of the simulated netlists, for the model and against the block decks' parameters."""
    core = core_labels(subs["vref_core"])
    comp = cell_labels(subs, "vref_comp")
    out = cell_labels(subs, "vref_out")

    def n(labels, name):
        return sum(1 for v in labels.values() if v == name)

    c = {"n1": n(core, "M1"), "n2": n(core, "M2"), "n3": n(core, "M3"), "n4": n(core, "M4"),
         "r1_units": n(core, "R1"), "r2a_units": n(core, "R2a"), "r2b_units": n(core, "R2b"),
         "r3a_units": n(comp, "R3a"), "r3b_units": n(comp, "R3b"), "r4_units": n(out, "R4"),
         "rs4_units": n(core, "RS4")}
    if min(c.values()) == 0:
        raise NoiseError(f"a device group is empty in the netlist: {c}")
    return c


def deck_params(deck):
    """The .csparam values a block deck states."""
    vals = {}
    for line in _logical_lines(pathlib.Path(deck).read_text()):
        if line.lower().startswith(".csparam"):
            for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", line):
                vals[k] = float(v)
    return vals


# ---------------------------------------------------------------- one corner

def ip_run(d):
    """The whole-IP run in folder d: checks, density, groups."""
    log = d / "run.log"
    figs = read_figures(log)
    if figs.get("noise_ok") != 1:
        raise NoiseError(f"{log}: no 'noise_ok = 1' (off the right branch, or the run failed)")
    vtr, vop, idd, total_uv = need(figs, ["vref_tran_v", "vref_op_v", "idd_op_ua",
                                          "total_0p1hz_100khz_uvrms"], log)
    if not (VREF_LO < vop < VREF_HI and abs(vop - vtr) < 1e-3 and IDD_LO < idd < IDD_HI):
        raise NoiseError(f"{log}: operating point off the right branch: VREF {vop} V (tran {vtr}), {idd} uA")
    raw = read_raw(d / "noise1.raw")
    if not raw["plotname"].startswith("Noise Spectral Density"):
        raise NoiseError(f"{d / 'noise1.raw'}: plot {raw['plotname']!r}, not the noise densities")
    names, data = raw["names"], raw["data"]
    col = {n: k for k, n in enumerate(names)}
    for key in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if key not in col:
            raise NoiseError(f"{d / 'noise1.raw'}: no vector {key}")
    f = data[:, col["frequency"]]
    onoise = data[:, col["onoise_spectrum"]]
    if abs(f[0] / F_LO - 1) > 1e-6 or abs(f[-1] / F_HI - 1) > 1e-6 or np.any(np.diff(f) <= 0):
        raise NoiseError(f"{d}: sweep {f[0]}..{f[-1]} Hz, not a rising sweep over {F_LO}..{F_HI} Hz")
    check_densities(data, onoise, d)
    devices = split_devices(names)
    power = {n: data[:, col[n]] ** 2 for n in devices}
    dev_sum = sum(power.values())
    if np.max(np.abs(dev_sum / onoise ** 2 - 1)) > 1e-6:
        raise NoiseError(f"{d}: the device densities do not add up to the output density")
    # the noise run linearised about the checked operating point: its supply gain is the .ac's
    fa, gain_ac = read_wrdata(d / "ac_gain.txt")
    gain_nz = onoise / data[:, col["inoise_spectrum"]]
    if len(fa) != len(f) or np.max(np.abs(fa / f - 1)) > 1e-6:
        raise NoiseError(f"{d}: ac_gain.txt is not on the noise sweep")
    gain_err = float(np.max(np.abs(gain_nz / gain_ac - 1)))
    if gain_err > 1e-3:
        raise NoiseError(f"{d}: the noise run's supply gain differs from the .ac's by {gain_err:.2%}")
    # our integral against ngspice's own over the whole sweep
    mine = band_rms(f, onoise, F_LO, F_HI) * 1e6
    if abs(mine / total_uv - 1) > 1e-3:
        raise NoiseError(f"{d}: integral {mine} uV rms against ngspice's {total_uv}")
    labels, subs = label_devices(devices, d / "run.sp", d / "cells.spice")
    return {"f": f, "onoise": onoise, "power": power, "labels": labels, "subs": subs,
            "op": {"vref_tran_v": vtr, "vref_op_v": vop, "idd_op_ua": idd},
            "checks": {"supply_gain_noise_vs_ac_max_rel_err": gain_err,
                       "integral_vs_ngspice_rel_err": abs(mine / total_uv - 1),
                       "device_sum_vs_total_max_rel_err": float(np.max(np.abs(dev_sum / onoise ** 2 - 1))),
                       "devices": len(devices)}}


def check_densities(data, onoise, where):
    """Every density of a noise plot finite and not negative, the output's above zero."""
    if np.any(~np.isfinite(data)) or np.any(data < 0):
        raise NoiseError(f"{where}: a negative or nan density in the noise plot")
    if np.any(onoise <= 0):
        raise NoiseError(f"{where}: a zero output density")


def ratio_to_4ktr(density, r, temp_c):
    """A resistor's simulated density (V/sqrt(Hz)) squared, over 4kTR."""
    return density ** 2 / (4 * model.K_BOLTZ * (temp_c + 273.15) * r)


def figures_of(f, density):
    out = {k: band_rms(f, density, a, b) * 1e6 for k, (a, b) in BANDS.items()}
    out["density_1khz_nv_rthz"] = density_at(f, density, 1e3) * 1e9
    return out


def shares(f, power_by, total):
    """Share of each key's power in the total, at 1 kHz and over each band."""
    out = {}
    for key, p in power_by.items():
        silent = bool(np.all(p == 0))
        if not silent and np.any(p <= 0):
            raise NoiseError(f"group {key}: a density that is zero at some frequencies only")
        out[key] = {"nv_rthz_1khz": 0.0 if silent else density_at(f, np.sqrt(p), 1e3) * 1e9,
                    "share_1khz": float(np.interp(math.log(1e3), np.log(f), p / total))}
        for band, (a, b) in BANDS.items():
            out[key]["share_" + band[6:]] = (0.0 if silent else
                                             band_power(f, p, a, b) / band_power(f, total, a, b))
    return out


def block_runs(sim, corner, f):
    """The model's inputs from the block runs at one corner."""
    spec = pathlib.Path(sim) / "spec"
    units = read_figures(spec / "noise_units" / corner / "run.log")
    bank = read_figures(spec / "noise_bank" / corner / "run.log")
    pnp = read_figures(spec / "noise_pnp" / corner / "run.log")
    amp = read_figures(spec / "noise_amp" / corner / "run.log")
    runit, r4, rd, fp, unit_nv = need(units, ["runit_ohm", "r4_ohm", "rd_ohm", "out_pole_hz",
                                              "unit_density_nv_rthz"], "noise_units " + corner)
    iq1, iq2, iq3, tap, r1p, law = need(pnp, ["iq1_ua", "iq2_ua", "iq3_ua", "tap_a", "r1p_ohm", "law_err"],
                                        "noise_pnp " + corner)
    if law > 1e-4:
        raise NoiseError(f"noise_pnp {corner}: the currents did not settle on the core's law ({law})")
    temp = run_temperature(spec / "noise_units" / corner / "run.log")
    # a unit resistor's density against 4kTR: the poly resistors make their thermal noise
    ratio = ratio_to_4ktr(unit_nv * 1e-9, runit, temp)
    if abs(ratio - 1) > 1e-3:
        raise NoiseError(f"noise_units {corner}: a unit resistor gives {ratio:.4f} of 4kTR")
    dens = {}
    for key, bench, fname in [("s_unit", "noise_bank", "bank_unit.txt"), ("s_amp", "noise_amp", "amp_in.txt"),
                              ("s_q1", "noise_pnp", "pnp_q1.txt"), ("s_q2", "noise_pnp", "pnp_q2.txt"),
                              ("s_q3", "noise_pnp", "pnp_q3.txt")]:
        fb, d = read_wrdata(spec / bench / corner / fname)
        if len(fb) != len(f) or np.max(np.abs(fb / f - 1)) > 1e-6:
            raise NoiseError(f"{bench} {corner}: {fname} is not on the whole IP's sweep")
        if np.any(~np.isfinite(d)) or np.any(d <= 0):
            raise NoiseError(f"{bench} {corner}: a zero, negative or nan density in {fname}")
        dens[key] = d ** 2
    return {"runit": runit, "r4": r4, "rd": rd, "fp": fp, "iq1": iq1 * 1e-6, "iq2": iq2 * 1e-6, "iq3": iq3 * 1e-6,
            "tap_a": tap, "r1p": r1p, "temp_c": temp, "unit_4ktr_ratio": ratio,
            "iu_ua": need(bank, ["iu_ua"], "noise_bank " + corner)[0],
            "amp_in_nv_rthz_1khz": need(amp, ["amp_in_nv_rthz_1khz"], "noise_amp " + corner)[0]}, dens


def check_deck_counts(root, c):
    """The unit counts that the block decks state must be the simulated netlist's."""
    want = {"m4_units": c["n4"], "m1_units": c["n1"], "r1_units": c["r1_units"],
            "r2_units": c["r2a_units"], "r3_units": c["r3a_units"]}
    for deck in ["noise_bank.sp", "noise_pnp.sp", "noise_amp.sp"]:
        for k, v in deck_params(pathlib.Path(root) / "benches" / "blocks" / deck).items():
            if k in want and v != want[k]:
                raise NoiseError(f"benches/blocks/{deck}: {k}={v:g}, the netlist has {want[k]}")
    if c["r2a_units"] != c["r2b_units"] or c["r3a_units"] != c["r3b_units"] or c["n1"] != c["n2"]:
        raise NoiseError(f"the model takes R2a = R2b, R3a = R3b and M1 = M2: {c}")
    if c["rs4_units"] != 45 * c["n4"]:
        raise NoiseError(f"a bank unit's string is not the 45 units of benches/blocks/noise_cells.spice: {c}")


def corner_result(sim, corner, root):
    d = pathlib.Path(sim) / "spec" / "noise" / corner
    ip = ip_run(d)
    f, onoise = ip["f"], ip["onoise"]
    total = onoise ** 2
    by_group, by_term, res_power = {}, {}, np.zeros_like(f)
    for name, p in ip["power"].items():
        group, is_r = ip["labels"][name]
        by_group[group] = by_group.get(group, 0) + p
        term = TERM_OF.get(group, "not in the model")
        by_term[term] = by_term.get(term, 0) + p
        if is_r:
            res_power = res_power + p
    c = counts(ip["subs"])
    check_deck_counts(root, c)
    blk, dens = block_runs(sim, corner, f)
    p = {"r1": c["r1_units"] * blk["runit"], "rd": blk["rd"], "r2": c["r2a_units"] * blk["runit"], "r3": c["r3a_units"] * blk["runit"],
         "r4": blk["r4"], "tap_a": blk["tap_a"], "iq1": blk["iq1"], "iq2": blk["iq2"], "iq3": blk["iq3"],
         "temp_c": blk["temp_c"], "n1": c["n1"], "n2": c["n2"], "n3": c["n3"], "n4": c["n4"], "fp": blk["fp"]}
    r1p = 1.0 / (1.0 / p["r1"] + 1.0 / p["rd"])
    if abs(blk["r1p"] / r1p - 1) > 1e-3:
        raise NoiseError(f"{corner}: R1 || Rd of noise_pnp ({blk['r1p']}) is not that of noise_units ({r1p})")
    terms = model.model_terms(f, p, **dens)
    model_total = sum(terms.values())
    model_group = {g: sum(terms[t] for t in ts) for g, ts in model.TERM_GROUPS.items()}
    three = model.three_term_density(f, p, dens["s_unit"], dens["s_amp"])
    summary = figures_of(f, onoise)
    summary["model"] = figures_of(f, np.sqrt(model_total))
    gains = model.core_gains(p)
    contrib = {
        "op": ip["op"], "checks": ip["checks"], "counts": c,
        "resistors": {"all": shares(f, {"all resistors": res_power}, total)["all resistors"],
                      "R4": shares(f, {"R4": by_group["R4"]}, total)["R4"],
                      "unit_4ktr_ratio": blk["unit_4ktr_ratio"]},
        "groups": shares(f, by_group, total),
        "ip_by_model_term": {g: figures_of(f, np.sqrt(by_term[g])) for g in by_term},
        "model_by_term": {g: figures_of(f, np.sqrt(v)) for g, v in model_group.items()},
        "model_three_terms": figures_of(f, three),
        "model_params": {**{k: v for k, v in p.items()}, "unit_current_ua": blk["iu_ua"],
                         "amp_in_nv_rthz_1khz": blk["amp_in_nv_rthz_1khz"],
                         "gains": gains, "offset_gain_budget": model.offset_gain_budget(p)},
    }
    return f, onoise, summary, contrib


def write_csv(path, f, density):
    with open(path, "w") as out:
        out.write("freq_hz,onoise_v_per_rthz\n")
        for a, b in zip(f, density):
            out.write(f"{a:.10g},{b:.6e}\n")


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: noise.py SIM OUT [CORNER,...]")
    sim, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    corners = argv[3].split(",") if len(argv) == 4 else CORNERS
    root = pathlib.Path(__file__).resolve().parents[1]
    out.mkdir(parents=True, exist_ok=True)
    summary, contrib = {}, {}
    for corner in corners:
        f, onoise, summary[corner], contrib[corner] = corner_result(sim, corner, root)
        write_csv(out / f"{corner}.csv", f, onoise)
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    (out / "contributions.json").write_text(json.dumps(contrib, indent=1) + "\n")
    print("corner      0.1..10 Hz  10 Hz..10 kHz  10 Hz..100 kHz  (uV rms)   at 1 kHz (nV/rtHz)   resistors' share at 1 kHz")
    for corner in corners:
        s, m = summary[corner], summary[corner]["model"]
        print(f"{corner:10s} " + "  ".join(f"{s[k]:7.1f} ({m[k]:5.1f})" for k in BANDS)
              + f"   {s['density_1khz_nv_rthz']:7.0f} ({m['density_1khz_nv_rthz']:5.0f})"
              + f"   {contrib[corner]['resistors']['all']['share_1khz']:.3f}")
    print("(model in brackets)")
    for k in BANDS:
        c, v = worst({corner: summary[corner][k] for corner in corners})
        print(f"largest {k}: {v:.1f} uV rms at {c}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NoiseError, OSError) as e:
        print(f"noise: {e}", file=sys.stderr)
        sys.exit(1)
