"""VEB(T, IE) of a pnp_05v5 group, from block runs at a few emitter currents.

At each current the fit of scripts/veb_fit.py gives VG0, eta and the 27 C value:

    VEB(T) = VG0 - (VG0 - V27) T/T27 - eta VT ln(T/T27),   VT = kT/q

Between the currents, VEB is a cubic in ln IE fitted to the laws at the currents run (VT ln IE for an
ideal junction).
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
        self._poly = {}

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
        x = np.log(ie / self.ie[len(self.ie) // 2])
        xs = np.log(self.ie / self.ie[len(self.ie) // 2])
        if x < xs[0] - 1.0 or x > xs[-1] + 1.0:
            raise ValueError(f"emitter current {ie:.3g} A is far outside the fitted {self.ie[0]:.3g}.."
                             f"{self.ie[-1]:.3g} A")
        key = float(temp_c)
        if key not in self._poly:
            ys = [float(law(temp_c, **_law_args(f))) for f in self.fits]
            self._poly[key] = np.polyfit(xs, ys, min(3, len(xs) - 1))
        return float(np.polyval(self._poly[key], x))


def _law_args(f):
    return {"vg0": f["vg0"], "eta": f["xti"], "v27": f["v27_fit"]}
