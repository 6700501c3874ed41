"""VEB(T, IE) of a pnp_05v5 group, from block runs at a few emitter currents.

At each current the fit of scripts/veb_fit.py gives VG0, eta and the 27 C value:

    VEB(T) = VG0 - (VG0 - V27) T/T27 - eta VT ln(T/T27),   VT = kT/q

Between the currents, VEB is quadratic in ln IE (exactly VT ln IE for an ideal junction).
"""
import numpy as np

from scripts.veb_fit import K_OVER_Q, fit_veb

T27 = 300.15


def law(temp_c, vg0, eta, v27):
    t = np.asarray(temp_c, dtype=float) + 273.15
    return vg0 - (vg0 - v27) * t / T27 - eta * K_OVER_Q * t * np.log(t / T27)


class VebFamily:
    """One device group: fits (vg0, eta, v27) at emitter currents ie (ascending)."""

    def __init__(self, ie, fits):
        ie = np.asarray(ie, dtype=float)
        if len(ie) < 3 or np.any(np.diff(ie) <= 0) or np.any(ie <= 0):
            raise ValueError("need three or more ascending positive currents")
        if len(fits) != len(ie):
            raise ValueError("one fit a current")
        self.ie = ie
        self.fits = [dict(f) for f in fits]

    @classmethod
    def from_sweep(cls, temp_c, ie, columns):
        """Fit each column (VEB over temp_c at one current of ie)."""
        return cls(ie, [fit_veb(temp_c, v) for v in columns])

    def residual(self):
        return max(f["residual"] for f in self.fits)

    def __call__(self, temp_c, ie):
        """VEB at temperature temp_c (C) and emitter current ie (A); scalar arguments."""
        if ie <= 0:
            raise ValueError(f"emitter current {ie} A is not positive")
        x = np.log(ie)
        xs = np.log(self.ie)
        k = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 3))
        if x < xs[0] - 1.0 or x > xs[-1] + 1.0:
            raise ValueError(f"emitter current {ie:.3g} A is far outside the fitted {self.ie[0]:.3g}.."
                             f"{self.ie[-1]:.3g} A")
        pts = [(xs[j], float(law(temp_c, **_law_args(self.fits[j])))) for j in range(k, k + 3)]
        total = 0.0
        for i, (xi, yi) in enumerate(pts):
            term = yi
            for j, (xj, _) in enumerate(pts):
                if j != i:
                    term *= (x - xj) / (xi - xj)
            total += term
        return total


def _law_args(f):
    return {"vg0": f["vg0"], "eta": f["xti"], "v27": f["v27_fit"]}
