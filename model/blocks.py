"""Block decks of the model's command bench and the whole-circuit runs it is compared with.

A failed run, an error line or a missing vector fails.
"""
import os
import subprocess

import numpy as np

from scripts.veb_fit import read_wrdata

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
UNIT = "sky130_fd_pr__res_high_po_1p41 l=18 mult=1 m=1"
CURRENT_STEPS = (0.5, 0.71, 1.0, 1.41, 2.0)
CODES = (0, 16, 32, 48, 63)
SWEEP = "dc temp -40 125 15"


class RunError(RuntimeError):
    pass


def pwl_temper(temps_c, values):
    """A B-source expression that follows a table over temperature."""
    pts = ", ".join(f"{t:g}, {v:.9g}" for t, v in zip(temps_c, values))
    return f"pwl(temper, {pts})"


def run(folder, name, body, header, netlist, extra_includes=()):
    """Write NAME.sp in folder, run ngspice, return the log text; fail on any error."""
    inc = "".join(f".include {p}\n" for p in (header, netlist, *extra_includes))
    deck = f"* {name}\n{inc}{body}\n.end\n"
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(deck)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                            timeout=1200).returncode
    text = open(log).read()
    bad = [ln for ln in text.splitlines() if ln.lstrip().lower().startswith("error")
           or "simulation(s) aborted" in ln or "no such vector" in ln.lower()]
    if rc != 0 or bad:
        raise RunError(f"{name}: ngspice exit {rc}; {bad[:3]}")
    return text


def wr(folder, fname, ncols):
    t, cols = read_wrdata(os.path.join(folder, fname))
    if len(cols) != ncols:
        raise RunError(f"{fname}: {len(cols)} vectors, {ncols} expected")
    return t, cols


# ---- pnp families and the unit resistor --------------------------------------------------------------

def pnp_and_unit(folder, header, netlist, nominal):
    """VEB(T) of Q1 (one device), the eight Q2 and Q3 (one) at CURRENT_STEPS x their nominal currents,
    and the unit resistor's value. nominal = {"q1": A, "q2": A (all eight), "q3": A}."""
    lines, vecs = [], []
    for g in ("q1", "q2", "q3"):
        for j, s in enumerate(CURRENT_STEPS):
            node = f"e_{g}_{j}"
            lines.append(f"I_{g}_{j} 0 {node} {nominal[g] * s:.6e}")
            for k in range(8 if g == "q2" else 1):
                lines.append(f"XQ_{g}_{j}_{k} 0 0 {node} {PNP} m=1 mult=1")
            vecs.append(f"v({node})")
    lines.append("Vru ru 0 0.01")
    lines.append(f"XRu ru 0 0 {UNIT}")
    body = "\n".join(lines) + f"""
.control
set num_threads=1
{SWEEP}
let ru_ohm = -0.01/i(vru)
wrdata pnp.txt {' '.join(vecs)}
wrdata unit.txt ru_ohm
.endc"""
    run(folder, "block_pnp", body, header, netlist)
    t, cols = wr(folder, "pnp.txt", 15)
    _, ru = wr(folder, "unit.txt", 1)
    n = len(CURRENT_STEPS)
    fam = {g: ([nominal[g] * s for s in CURRENT_STEPS], cols[k * n:(k + 1) * n])
           for k, g in enumerate(("q1", "q2", "q3"))}
    if np.any(ru[0] <= 0):
        raise RunError("unit resistor: a value that is not positive")
    return t, fam, ru[0]


# ---- the amplifier with its load --------------------------------------------------------------------

def amplifier(folder, header, netlist, vdd, temps, va, ve3, vout):
    """The error amplifier (its input pair and load in vref_core, the rest in vref_amp) with its real load,
    the bank's gates and the start-up, in closed loop through M2 and the core's own B-side load (R2b,
    R1 and Q2), SENSE on B. A, E3 and OUT are held at the model's values. Offset = V(B) - V(A)."""
    body = f"""Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Xcore vdd 0 pg a b e2 b d1 d2 tail e3 out ib vref_core
Xamp vdd 0 d1 d2 tail ib pg vref_amp
Xstart vdd 0 pg a out ib d1 d2 vref_startup
Ba a 0 V = {pwl_temper(temps, va)}
Be3 e3 0 V = {pwl_temper(temps, ve3)}
Bout out 0 V = {pwl_temper(temps, vout)}
.control
set num_threads=1
{SWEEP}
let vos = v(b) - v(a)
wrdata amp.txt vos v(pg) v(ib) v(d1) v(d2)
.endc"""
    run(folder, "block_amp", body, header, netlist)
    t, (vos, pg, ib, d1, d2) = wr(folder, "amp.txt", 5)
    return t, vos, pg, ib, d1, d2


# ---- the PMOS bank alone ----------------------------------------------------------------------------

PG_STEPS = "-0.1 0.1 0.005"


def bank(folder, header, netlist, bank_text, vdd, temps, pg, levels):
    """Bank of vref_core alone, once for each set of drain voltages in levels (each {"A": [...], "B", "E3",
    "OUT", "IB"}, lists over temps: the model's node voltages at one code), the gates at the amplifier
    block's PG plus a swept step (PG_STEPS) at each temperature; currents by 0 V sources.
    Returns the steps, and for each instance {drain: array [temp, step]}."""
    path = os.path.join(folder, "bank_block.spice")
    with open(path, "w") as f:
        f.write(bank_text)
    lines = [f"Vsup vsrc 0 {vdd}", "Rsup vsrc vdd 1", "Vdpg dpg 0 0",
             f"Bpg pg 0 V = {pwl_temper(temps, pg)} + v(dpg)"]
    vecs = []
    for k, level in enumerate(levels):
        for d in ("A", "B", "E3", "OUT", "IB"):
            n = f"{d.lower()}{k}"
            lines.append(f"Vm{n} d{n} f{n} 0")
            lines.append(f"B{n} f{n} 0 V = {pwl_temper(temps, level[d])}")
            vecs.append(f"i(vm{n})")
        lines.append(f"Xbank{k} vdd 0 pg da{k} db{k} de3{k} dout{k} dib{k} bank_block")
    body = "\n".join(lines) + f"""
.control
set num_threads=1
dc vdpg {PG_STEPS} temp -40 125 15
wrdata bank.txt {' '.join(vecs)}
.endc"""
    run(folder, "block_bank", body, header, netlist, extra_includes=(path,))
    steps, cols = wr(folder, "bank.txt", 5 * len(levels))
    lo, hi, st = (float(x) for x in PG_STEPS.split())
    nstep = int(round((hi - lo) / st)) + 1
    if len(steps) != nstep * len(temps):
        raise RunError(f"bank: {len(steps)} rows, {nstep} x {len(temps)} expected")
    out = []
    for k in range(len(levels)):
        cur = {d: cols[5 * k + j].reshape(len(temps), nstep)
               for j, d in enumerate(("A", "B", "E3", "OUT", "IB"))}
        if np.any(cur["A"] <= 0):
            raise RunError("bank: M1 carries no current")
        out.append(cur)
    return steps[:nstep], out


# ---- the start-up, off ------------------------------------------------------------------------------

def startup(folder, header, netlist, vdd, temps, nodes):
    """vref_startup alone with every port held at the running circuit's voltages (nodes: {"PG", "A", "VREF",
    "IB", "D1", "D2"}: lists over temps); returns the current it puts into A."""
    lines = [f"Vsup vsrc 0 {vdd}", "Rsup vsrc vdd 1"]
    for n in ("PG", "A", "VREF", "IB", "D1", "D2"):
        m = n.lower()
        lines.append(f"Vm{m} {m} f{m} 0")
        lines.append(f"B{m} f{m} 0 V = {pwl_temper(temps, nodes[n])}")
    lines.append("Xsu vdd 0 pg a vref ib d1 d2 vref_startup")
    body = "\n".join(lines) + f"""
.control
set num_threads=1
{SWEEP}
let ia = i(vma)
wrdata startup.txt ia
.endc"""
    run(folder, "block_startup", body, header, netlist)
    t, (ia,) = wr(folder, "startup.txt", 1)
    return t, ia


# ---- the trim cell ----------------------------------------------------------------------------------

def trim(folder, header, netlist, vdd, temps, codes, vb, ve2, pg):
    """vref_trim at each code with B and E2 held at the model's values (vb, ve2: {code: [...]}) and PG, the
    gate of its deep n-well's bias, at the amplifier block's (pg: [...]); returns V(SENSE), V(B), V(E2) and
    the currents from B into the cell and from E2 into the cell (ngspice's sense: into the 0 V source's
    positive node) over temperature for each code."""
    lines = [f"Vsup vsrc 0 {vdd}", "Rsup vsrc vdd 1", f"Bpg pg 0 V = {pwl_temper(temps, pg)}"]
    vecs = []
    for c in codes:
        pins = []
        for k in range(6):
            bit = (c >> k) & 1
            lines.append(f"Vt{c}_{k} tp{c}_{k} 0 {vdd * bit:g}")
            lines.append(f"Rt{c}_{k} tp{c}_{k} t{c}_{k} 1k")
            pins.append(f"t{c}_{k}")
        lines.append(f"Xtrim{c} vdd 0 b{c} e2{c} s{c} {' '.join(pins)} pg vref_trim")
        lines.append(f"Vmb{c} b{c} fb{c} 0")
        lines.append(f"Vme{c} e2{c} fe{c} 0")
        lines.append(f"Bb{c} fb{c} 0 V = {pwl_temper(temps, vb[c])}")
        lines.append(f"Be{c} fe{c} 0 V = {pwl_temper(temps, ve2[c])}")
        vecs += [f"v(s{c})", f"v(b{c})", f"v(e2{c})", f"i(vmb{c})", f"i(vme{c})"]
    body = "\n".join(lines) + f"""
.control
set num_threads=1
{SWEEP}
wrdata trim.txt {' '.join(vecs)}
.endc"""
    run(folder, "block_trim", body, header, netlist)
    t, cols = wr(folder, "trim.txt", 5 * len(codes))
    return t, {c: tuple(cols[5 * k:5 * k + 5]) for k, c in enumerate(codes)}


# ---- the whole circuit ------------------------------------------------------------------------------

WHOLE = """Vsup vsrc 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
.include {root}/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
"""

READING = """option temp=27
tran 0.2u 100u
meas tran vt avg v(vref) from=90u to=100u
meas tran vpp pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
let ok = (vt gt 0.88) & (vt lt 1.12) & (vpp lt 0.5m) & (-it gt idd_lo) & (-it lt idd_hi)
echo reading {code} $&vt $&vpp $&it $&ok
"""


def pins(code):
    """alter lines that set the trim pins' sources (include/dut.spice) to a code."""
    return "".join(f"let vb = {(code >> k) & 1}*vhigh\nalter vt{k} dc = $&vb\n" for k in range(6))


def parse_reading(text, code):
    for ln in text.splitlines():
        tok = ln.split()
        if tok[:2] == ["reading", str(code)] and len(tok) == 6:
            try:
                vt, vpp, it, ok = (float(x) for x in tok[2:])
            except ValueError:
                raise RunError(f"garbled reading line: {ln!r}")
            if ok != 1:
                raise RunError(f"code {code}: reading off the right branch: vref {vt} pp {vpp} idd {it}")
            return vt
    raise RunError(f"no reading of code {code} in the log")


def whole(folder, header, netlist, root, codes):
    """The transistors: VREF over -40..125 C at each code (.dc temp, the pins set with alter), then one
    27 C reading at code 32 (a transient from the supply ramp, on the right branch). The sweeps come first:
    a .dc straight after a transient was seen to start from a false solution."""
    sweeps = "".join(f"""{pins(c)}{SWEEP}
wrdata tr_{c}.txt v(vref)
""" for c in codes)
    body = WHOLE.format(root=root) + f""".include {root}/cells/goolev_vref.spice
.control
set num_threads=1
{sweeps}{pins(32)}{READING.format(code=32)}.endc"""
    text = run(folder, "whole", body, header, netlist)
    v32 = parse_reading(text, 32)
    out = {}
    for c in codes:
        t, (v,) = wr(folder, f"tr_{c}.txt", 1)
        out[c] = v
    return t, v32, out


def whole_reading(folder, header, netlist, root, code):
    body = WHOLE.format(root=root) + f""".include {root}/cells/goolev_vref.spice
.control
set num_threads=1
{pins(code)}{READING.format(code=code)}.endc"""
    text = run(folder, f"whole_code{code}", body, header, netlist)
    return parse_reading(text, code)
