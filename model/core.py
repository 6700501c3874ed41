"""Goolev's VREF(T, code): equations (1) and (2) of the architecture, solved at each temperature.

Nodes: A (Q1, R2a, R3a, M1), B (R2b, R3b, R1' = R1 || Rd, M2), E2 (the eight Q2), E3 (Q3, M3), OUT (M4, R4).
With the bank's currents I1, I2 = k2 I1, I3 = k3 I1, I4 = k4 I1:

    VA  = VEB1(T, I1 + Isu - VA/R2a - (VA - VE3)/R3a)
    VE2 = VEB2(T, (VB - VE2)/R1' + Ie)
    I2  = VB/R2b + (VB - VE3)/R3b + (VB - VE2)/R1' + Ib
    VE3 = VEB3(T, I3 + (VA - VE3)/R3a + (VB - VE3)/R3b)
    VE2 + a (VB - VE2) + dtree = VA + Vos          (the amplifier holds SENSE on A)

    VREF = I4 R4 = k4 R4 I1,   k2, k3, k4 = k(T, I1, VREF) from the bank's block run

a is the tap's fraction of Rd from E2 (code c selects tap 63 - c); dtree, Ib and Ie the trim cell's own
error at SENSE and its leakage at B and E2; Vos the amplifier's offset V(SENSE) - V(A); Isu the start-up's
current into A.
"""
import numpy as np

TEMPS_C = np.arange(-40.0, 125.1, 15.0)
FINE_C = np.arange(-40.0, 125.1, 5.0)


class Table:
    """A quantity tabulated over temperature, read by linear interpolation (no extrapolation)."""

    def __init__(self, temp_c, values, name):
        t = np.asarray(temp_c, dtype=float)
        v = np.asarray(values, dtype=float)
        if t.shape != v.shape or len(t) < 2 or np.any(np.diff(t) <= 0):
            raise ValueError(f"{name}: not a table over ascending temperatures")
        if not np.all(np.isfinite(v)):
            raise ValueError(f"{name}: a value is not a number")
        self.t, self.v, self.name = t, v, name

    def __call__(self, temp_c):
        if temp_c < self.t[0] - 1e-9 or temp_c > self.t[-1] + 1e-9:
            raise ValueError(f"{self.name}: {temp_c} C is outside {self.t[0]}..{self.t[-1]} C")
        return float(np.interp(temp_c, self.t, self.v))


def constant(value, name):
    return Table([-273.0, 1000.0], [value, value], name)


class UnitBank:
    """Bank ratios from the unit counts alone."""

    def __init__(self, units):
        self.k = (units["B"] / units["A"], units["E3"] / units["A"], units["OUT"] / units["A"])

    def ratios(self, temp_c, i1, vout):
        return self.k


class Bank:
    """Bank ratios k2 = I2/I1, k3 = I3/I1, k4 = I4/I1 from the bank's block run: at each temperature of
    temps, over a sweep of the gate (the current I1), once for each set of drain voltages (the model's at a
    few codes; vouts: their OUT). Read at (T, I1, VOUT): linear in I1 along the sweep, linear in VOUT
    between the sets, linear in T."""

    def __init__(self, temps, vouts, runs):
        self.t = np.asarray(temps, dtype=float)
        self.vouts = [np.asarray(v, dtype=float) for v in vouts]
        self.runs = []
        for cur in runs:
            i1 = cur["A"]
            self.runs.append((i1, cur["B"] / i1, cur["E3"] / i1, cur["OUT"] / i1))
        if len(self.runs) != len(self.vouts) or len(self.runs) < 2:
            raise ValueError("the bank needs two or more OUT levels, one run each")

    def _at(self, k, row, i1):
        i, k2, k3, k4 = (x[row] for x in self.runs[k])
        order = np.argsort(i)
        if i1 < i[order[0]] or i1 > i[order[-1]]:
            raise ValueError(f"bank: I1 = {i1:.4g} A is outside its block run "
                             f"{i[order[0]]:.4g}..{i[order[-1]]:.4g} A")
        return tuple(float(np.interp(i1, i[order], y[order])) for y in (k2, k3, k4))

    def _row(self, row, i1, vout):
        levels = np.array([v[row] for v in self.vouts])
        ks = np.array([self._at(k, row, i1) for k in range(len(self.runs))])
        order = np.argsort(levels)
        lv, kv = levels[order], ks[order]
        j = int(np.clip(np.searchsorted(lv, vout) - 1, 0, len(lv) - 2))
        return kv[j] + (kv[j + 1] - kv[j]) * (vout - lv[j]) / (lv[j + 1] - lv[j])

    def ratios(self, temp_c, i1, vout):
        if temp_c < self.t[0] - 1e-9 or temp_c > self.t[-1] + 1e-9:
            raise ValueError(f"bank: {temp_c} C is outside its block run")
        j = int(np.clip(np.searchsorted(self.t, temp_c) - 1, 0, len(self.t) - 2))
        w = (temp_c - self.t[j]) / (self.t[j + 1] - self.t[j])
        return tuple((1 - w) * self._row(j, i1, vout) + w * self._row(j + 1, i1, vout))


class TrimCell:
    """The trim cell's own errors from its block run, at the codes run: dtree, the error of V(SENSE) against
    the ideal tap; ib, ie, its currents at B (into the cell) and E2 (out of the cell) beyond (VB - VE2)/Rd.
    Between the codes run, linear in the code."""

    def __init__(self, tables):
        self.codes = sorted(tables)
        self.tables = tables
        if not self.codes:
            raise ValueError("the trim cell needs one code or more")

    def at(self, temp_c, code):
        vals = {c: np.array([tb(temp_c) for tb in self.tables[c]]) for c in self.codes}
        if code <= self.codes[0]:
            return tuple(vals[self.codes[0]])
        if code >= self.codes[-1]:
            return tuple(vals[self.codes[-1]])
        j = int(np.searchsorted(self.codes, code))
        lo, hi = self.codes[j - 1], self.codes[j]
        w = (code - lo) / (hi - lo)
        return tuple((1 - w) * vals[lo] + w * vals[hi])


class NoTrimErrors:
    def at(self, temp_c, code):
        return 0.0, 0.0, 0.0


class Model:
    """counts: unit counts (model.netlist.name_counts); ru: Table of the unit resistor (Ohm);
    q1, q2, q3: VebFamily; bank: Bank (default: unit counts); vos: Table of the amplifier's offset;
    trim: TrimCell (default: an ideal divider); isu: Table of the start-up's current into A (default 0)."""

    def __init__(self, counts, ru, q1, q2, q3, bank=None, vos=None, trim=None, isu=None):
        self.n = counts
        self.ru, self.q1, self.q2, self.q3 = ru, q1, q2, q3
        self.bank = bank or UnitBank(counts["bank_units"])
        self.vos = vos or constant(0.0, "vos")
        self.trim = trim or NoTrimErrors()
        self.isu = isu or constant(0.0, "isu")
        self._last = None

    def tap(self, code):
        if not 0 <= code <= 63 or int(code) != code:
            raise ValueError(f"code {code} is not 0..63")
        return self.n["taps"][63 - int(code)]

    def solve(self, temp_c, code, guess=None):
        """Node voltages and currents at one temperature and code."""
        ru = self.ru(temp_c)
        r1p = 1.0 / (1.0 / self.n["r1"] + 1.0 / self.n["rd"]) * ru
        r2a, r2b = self.n["r2a"] * ru, self.n["r2b"] * ru
        r3a, r3b = self.n["r3a"] * ru, self.n["r3b"] * ru
        r4 = self.n["r4"] * ru
        a = self.tap(code)
        vos = self.vos(temp_c)
        dt, ibx, iex = self.trim.at(temp_c, code)
        isu = self.isu(temp_c)

        def f(x):
            i1, va, vb, ve2, ve3, vref = x[0] * 1e-6, x[1], x[2], x[3], x[4], x[5]
            k2, k3, k4 = self.bank.ratios(temp_c, i1, vref)
            ie1 = i1 + isu - va / r2a - (va - ve3) / r3a
            ie2 = (vb - ve2) / r1p + iex
            ie3 = k3 * i1 + (va - ve3) / r3a + (vb - ve3) / r3b
            if min(ie1, ie2, ie3) <= 0:
                return None
            return np.array([
                va - self.q1(temp_c, ie1),
                ve2 - self.q2(temp_c, ie2),
                (k2 * i1 - vb / r2b - (vb - ve3) / r3b - (vb - ve2) / r1p - ibx) * r2b,
                ve3 - self.q3(temp_c, ie3),
                ve2 + a * (vb - ve2) + dt - va - vos,
                vref - k4 * r4 * i1,
            ])

        if guess is None:
            guess = self._last if self._last is not None else [2.0, 0.6, 0.66, 0.58, 0.58, 1.0]
        x = np.array(guess, dtype=float)
        fx = f(x)
        if fx is None:
            raise ValueError(f"the first guess lies outside the forward region at {temp_c} C, code {code}")
        for _ in range(100):
            if np.max(np.abs(fx)) < 1e-11:
                break
            jac = np.zeros((6, 6))
            for j in range(6):
                dx = np.zeros(6)
                dx[j] = 1e-7
                fj = f(x + dx)
                if fj is None:
                    raise ValueError(f"the solve left the forward region at {temp_c} C, code {code}")
                jac[:, j] = (fj - fx) / 1e-7
            step = np.linalg.solve(jac, -fx)
            step *= min(1.0, 0.05 / np.max(np.abs(step)))
            # halve the step until the residual falls
            for _ in range(30):
                fn = f(x + step)
                if fn is not None and np.linalg.norm(fn) < np.linalg.norm(fx):
                    break
                step = step / 2
            else:
                raise ValueError(f"no step lowers the residual at {temp_c} C, code {code}")
            x, fx = x + step, fn
        else:
            raise ValueError(f"no solution at {temp_c} C, code {code}")
        self._last = x
        return {"i1": x[0] * 1e-6, "va": x[1], "vb": x[2], "ve2": x[3], "ve3": x[4], "vref": x[5], "x": x}

    def vref(self, code, temps_c=TEMPS_C):
        out, guess = [], None
        for t in temps_c:
            s = self.solve(float(t), code, guess)
            guess = s["x"]
            out.append(s["vref"])
        return np.array(out)

    def sweep(self, code, temps_c=TEMPS_C):
        """All node values over temperature at one code: {name: array}."""
        rows, guess = [], None
        for t in temps_c:
            s = self.solve(float(t), code, guess)
            guess = s["x"]
            rows.append(s)
        return {k: np.array([r[k] for r in rows]) for k in ("i1", "va", "vb", "ve2", "ve3", "vref")}


def box_tc_ppm(temps_c, vref, v27=None):
    """Box TC: (max - min) / (VREF(27 C) x span) in ppm/C."""
    t = np.asarray(temps_c, dtype=float)
    v = np.asarray(vref, dtype=float)
    if len(t) != len(v) or len(t) < 2:
        raise ValueError("box TC needs a curve of two or more points")
    ref = float(np.interp(27.0, t, v)) if v27 is None else v27
    return (max(v.max(), ref) - min(v.min(), ref)) / (ref * (t[-1] - t[0])) * 1e6
