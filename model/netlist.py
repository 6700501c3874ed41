"""Unit counts and the tap law, read from the cells' SPICE netlists.

Every resistor of Goolev is one unit (res_high_po_1p41, l = 18), so a resistance between two nets of a cell
is a number of units: R(a, b) = U(a, b) Ru, with U from the unit graph (Kirchhoff, each unit a conductance
of one). The tap law of the trim divider is the voltage of each tap with B at 1 and E2 at 0.
"""
import numpy as np

UNIT_MODEL = "sky130_fd_pr__res_high_po_1p41"
UNIT_L = 18.0


def subckts(text):
    """{name: (ports, [device lines])} of a SPICE text; continuation lines joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, name = {}, None
    for line in lines:
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            name = tok[1]
            ports = [t for t in tok[2:] if "=" not in t]
            cells[name] = (ports, [])
        elif head == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(line)
    if not cells:
        raise ValueError("no .subckt in the netlist")
    return cells


def _params(tokens):
    out = {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            out[k.lower()] = v
    return out


def units(device_lines):
    """[(net1, net2, weight)] of the unit resistors; weight = m * mult (parallel copies).

    Fails on any other resistor: the counts below hold only for one unit everywhere."""
    out = []
    for line in device_lines:
        tok = line.split()
        if not tok[0].upper().startswith("X"):
            if tok[0].upper().startswith("R"):
                raise ValueError(f"a plain resistor where only units are expected: {line}")
            continue
        model = next((t for t in tok[1:] if "res_" in t and "=" not in t), None)
        if model is None:
            continue
        if model != UNIT_MODEL:
            raise ValueError(f"not the unit resistor: {line}")
        p = _params(tok)
        length = float(p.get("l", "nan"))
        if abs(length - UNIT_L) > 1e-6:
            raise ValueError(f"unit resistor with l = {length}: {line}")
        weight = float(p.get("m", 1)) * float(p.get("mult", 1))
        out.append((tok[1], tok[2], weight))
    return out


def node_voltages(unit_list, fixed):
    """Voltages of every net joined to the fixed nets by units; fixed = {net: volts}."""
    nets = sorted({n for a, b, _ in unit_list for n in (a, b)})
    missing = [n for n in fixed if n not in nets]
    if missing:
        raise ValueError(f"nets {missing} touch no unit resistor")
    # the part of the graph joined to a fixed net
    adj = {n: set() for n in nets}
    for a, b, _ in unit_list:
        adj[a].add(b)
        adj[b].add(a)
    seen, todo = set(fixed), list(fixed)
    while todo:
        n = todo.pop()
        for m in adj[n]:
            if m not in seen:
                seen.add(m)
                todo.append(m)
    free = sorted(seen - set(fixed))
    index = {n: k for k, n in enumerate(free)}
    g = np.zeros((len(free), len(free)))
    rhs = np.zeros(len(free))
    for a, b, w in unit_list:
        if a not in seen:
            continue
        for p, q in ((a, b), (b, a)):
            if p in index:
                g[index[p], index[p]] += w
                if q in index:
                    g[index[p], index[q]] -= w
                else:
                    rhs[index[p]] += w * fixed[q]
    v = dict(fixed)
    if free:
        sol = np.linalg.solve(g, rhs)
        v.update({n: float(x) for n, x in zip(free, sol)})
    return v


def count(unit_list, a, b):
    """Resistance between nets a and b in units (others floating)."""
    v = node_voltages(unit_list, {a: 1.0, b: 0.0})
    current = 0.0
    for p, q, w in unit_list:
        if p == a and q in v:
            current += w * (1.0 - v[q])
        elif q == a and p in v:
            current += w * (1.0 - v[p])
    if current <= 0:
        raise ValueError(f"no unit path from {a} to {b}")
    return 1.0 / current


def tap_law(unit_list, top="B", bottom="E2", tap="tp[{k}]", taps=64):
    """Fractions a_k of the taps, counted from the bottom: V(tap k) with top at 1 and bottom at 0."""
    v = node_voltages(unit_list, {top: 1.0, bottom: 0.0})
    names = [tap.format(k=k) for k in range(taps)]
    missing = [n for n in names if n not in v]
    if missing:
        raise ValueError(f"taps not found in the divider: {missing[:4]}")
    return np.array([v[n] for n in names])


def gate_devices(device_lines, gate, kind="pfet"):
    """MOS lines whose gate (second node) is the given net."""
    out = []
    for line in device_lines:
        tok = line.split()
        if tok[0].upper().startswith("X") and any(kind in t for t in tok[5:7]) and tok[2] == gate:
            out.append(line)
    return out


def string_units(device_lines, start_nets, stop_nets):
    """Unit lines reached from start_nets through units without passing a stop net."""
    rlines = [ln for ln in device_lines if UNIT_MODEL in ln]
    ends = [(ln.split()[1], ln.split()[2], ln) for ln in rlines]
    seen, todo, keep = set(start_nets), list(start_nets), []
    used = set()
    while todo:
        n = todo.pop()
        for k, (a, b, ln) in enumerate(ends):
            if k in used or n not in (a, b):
                continue
            used.add(k)
            keep.append(ln)
            m = b if n == a else a
            if m not in seen and m not in stop_nets:
                seen.add(m)
                todo.append(m)
    return keep


def name_counts(text):
    """Unit counts that the model reads: the core's R1, R2a, R2b, vref_comp's R3a, R3b, vref_out's R4,
    the trim divider's Rd and its 64 tap fractions, and the bank's units per drain."""
    cells = subckts(text)
    for need in ("vref_core", "vref_comp", "vref_out", "vref_trim"):
        if need not in cells:
            raise ValueError(f"cell {need} is not in the netlist")
    core = units(cells["vref_core"][1])
    comp = units(cells["vref_comp"][1])
    out = units(cells["vref_out"][1])
    trim = units(cells["vref_trim"][1])
    bank = {}
    for drain in ("A", "B", "E3", "OUT", "IB"):
        n = 0.0
        for line in gate_devices(cells["vref_core"][1], "PG"):
            tok = line.split()
            if drain in (tok[1], tok[3]):
                p = _params(tok)
                n += float(p.get("w", "nan")) / 40.0 * float(p.get("m", 1)) * float(p.get("mult", 1))
        bank[drain] = n
    return {
        "r1": count(core, "B", "E2"),
        "r2a": count(core, "A", "VSS"),
        "r2b": count(core, "B", "VSS"),
        "r3a": count(comp, "A", "E3"),
        "r3b": count(comp, "B", "E3"),
        "r4": count(out, "OUT", "VSS"),
        "rd": count(trim, "B", "E2"),
        "taps": tap_law(trim).tolist(),
        "bank_units": bank,
    }


_BANK_PORTS = ["VDD", "VSS", "PG", "A", "B", "E3", "OUT", "IB"]


def bank_subckt(text, name="bank_block"):
    """The PMOS bank of vref_core alone (its PG-gated devices and their degeneration strings), as a subckt
    with ports VDD VSS PG A B E3 OUT IB, for a block run of the bank's ratios."""
    cells = subckts(text)
    ports, lines = cells["vref_core"]
    mos = gate_devices(lines, "PG")
    if not mos:
        raise ValueError("no PG-gated device in vref_core")
    sources = set()
    for line in mos:
        tok = line.split()
        for n in (tok[1], tok[3]):
            if n not in _BANK_PORTS:
                sources.add(n)
    res = string_units(lines, sorted(sources), set(_BANK_PORTS))
    body = "\n".join(mos + res)
    return f".subckt {name} {' '.join(_BANK_PORTS)}\n{body}\n.ends {name}\n"
