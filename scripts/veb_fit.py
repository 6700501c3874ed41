#!/usr/bin/env python3
"""Fit VEB(T) of a bipolar at a constant emitter current to the Gummel-Poon temperature law.

At a constant current, VEB(T) = VG0 - (VG0 - VEB0) T/T0 - XTI VT ln(T/T0), VT = kT/q, so over T in kelvin
    VEB = a + b T + c T ln(T),   with  XTI = -c q/k,   VG0 = a,
(the constant and linear terms absorb VEB0 and T0). A least-squares fit over the swept range gives XTI
and VG0, and the residual, which is the curvature this law leaves unexplained.

Input: an ngspice wrdata file of a .dc temp sweep: rows of (temp, v) pairs, one pair per column vector.
Usage: veb_fit.py FILE [NAMES...]   prints one line per column: name, VEB at 27 C, XTI, VG0, residual.
"""
import sys

import numpy as np

K_OVER_Q = 8.617333262e-5  # Boltzmann constant over the electron charge, V/K


def read_wrdata(path, min_rows=4):
    """Return (temp_c, [v columns]) from an ngspice wrdata file; fails on a missing or garbled file, or on
    fewer than min_rows rows (four: the least that the fit needs)."""
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            try:
                vals = [float(x) for x in line.split()]
            except ValueError:
                raise ValueError(f"{path}:{n}: not a number row: {line.strip()!r}")
            rows.append(vals)
    if not rows:
        raise ValueError(f"{path}: no data")
    width = len(rows[0])
    if width < 2 or width % 2 or any(len(r) != width for r in rows):
        raise ValueError(f"{path}: rows are not (temp, value) pairs of one width")
    data = np.array(rows)
    temp = data[:, 0]
    for k in range(2, width, 2):
        if not np.allclose(data[:, k], temp):
            raise ValueError(f"{path}: column {k} is not the same temperature sweep")
    if len(temp) < min_rows:
        raise ValueError(f"{path}: fewer than {min_rows} rows")
    return temp, [data[:, k + 1] for k in range(0, width, 2)]


def fit_veb(temp_c, veb):
    """Least-squares fit of VEB(T) = a + b T + c T ln T; returns dict with xti, vg0, v27 (read), v27_fit
    (the fitted law at 27 C), residual."""
    t = np.asarray(temp_c, dtype=float) + 273.15
    v = np.asarray(veb, dtype=float)
    m = np.column_stack([np.ones_like(t), t, t * np.log(t)])
    (a, b, c), *_ = np.linalg.lstsq(m, v, rcond=None)
    res = v - m @ np.array([a, b, c])
    return {
        "xti": -c / K_OVER_Q,
        "vg0": a,
        "v27": float(np.interp(27.0, temp_c, v)),
        "v27_fit": float(a + b * 300.15 + c * 300.15 * np.log(300.15)),
        "residual": float(np.max(np.abs(res))),
    }


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    temp, cols = read_wrdata(argv[1])
    names = argv[2:] or [f"v{k}" for k in range(len(cols))]
    if len(names) != len(cols):
        print(f"{len(names)} names for {len(cols)} columns", file=sys.stderr)
        return 2
    for name, v in zip(names, cols):
        f = fit_veb(temp, v)
        print(f"{name}: VEB(27 C) = {f['v27']:.4f} V, XTI = {f['xti']:.3f}, VG0 = {f['vg0']:.4f} V, "
              f"residual {f['residual']*1e6:.0f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
