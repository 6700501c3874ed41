"""Trimmed-TC yield over many mismatch draws, from the model's curve and the split of the slope by source.

A draw's trimmed VREF(T) is the model's trimmed curve at the corner plus a straight slope s (ppm/C about
27 C), s the sum of one normal draw a source with the sigma of that source's trimmed slope:

    VREF(T) = V(T) + V27 s (T - 27) 1e-6,   s = sum_k sigma_k N(0, 1)

and its box TC is read as the mc bench reads it. The trim removes each source's error at 27 C; what is
left of it is a slope, which is how the split measures it (doc/design/mismatch-split.md).

Usage: python3 -m model.yield_mc MODEL_JSON OUT_JSON [--draws N] [--seed S] [--limit PPM]
"""
import argparse
import json
import sys

import numpy as np

from model.core import box_tc_ppm

# Slope sigma of each source, ppm/C. The pair and the load: doc/design/mismatch-split.md section 7, the
# landed sizes (pair W=50 L=20, load W=200 L=12.5; schematic, slow_cold, 50 seeds; review M2). The others:
# section 2 (the pair W=300 L=5 design; the pnp, bank and resistor terms do not depend on the amplifier).
SPLIT_SIGMA = {
    "q1": 15.93,
    "pair": 15.98,
    "load": 9.03,
    "bank": 7.19,
    "res": 3.84,
    "q3": 3.82,
    "bf": 2.57,
    "q2": 2.36,
}


def draws_tc(temps_c, vref, sigmas, draws, seed):
    """Box TC of each draw: the curve (temps_c, vref) plus a slope of sum_k sigma_k N(0, 1)."""
    t = np.asarray(temps_c, dtype=float)
    v = np.asarray(vref, dtype=float)
    if len(t) != len(v) or len(t) < 3 or not np.all(np.isfinite(v)):
        raise ValueError("the model's curve is missing or not a number")
    sig = np.array(list(sigmas.values()), dtype=float)
    if np.any(sig < 0) or not np.all(np.isfinite(sig)):
        raise ValueError("a sigma is negative or not a number")
    rng = np.random.default_rng(seed)
    slopes = rng.standard_normal((draws, len(sig))) @ sig
    v27 = float(np.interp(27.0, t, v))
    out = np.empty(draws)
    for k, s in enumerate(slopes):
        out[k] = box_tc_ppm(t, v + v27 * s * (t - 27.0) * 1e-6, v27=v27)
    return out


def curve(tc, limits):
    tc = np.sort(np.asarray(tc))
    return [float(np.searchsorted(tc, x, side="right")) / len(tc) for x in limits]


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("model_json")
    ap.add_argument("out_json")
    ap.add_argument("--draws", type=int, default=10000)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--limit", type=float, default=35.0)
    a = ap.parse_args(argv)
    with open(a.model_json) as f:
        m = json.load(f)
    for key in ("fine_temps_c", "vref_pick_model_v", "corner"):
        if key not in m:
            raise ValueError(f"{a.model_json}: no {key}")
    tc = draws_tc(m["fine_temps_c"], m["vref_pick_model_v"], SPLIT_SIGMA, a.draws, a.seed)
    limits = list(np.arange(0.0, 100.1, 1.0))
    y = float(np.mean(tc <= a.limit))
    res = {"corner": m["corner"], "draws": a.draws, "seed": a.seed, "limit_ppm": a.limit, "yield": y,
           "sigma_ppm": {k: float(v) for k, v in SPLIT_SIGMA.items()},
           "sigma_total_ppm": float(np.sqrt(sum(v * v for v in SPLIT_SIGMA.values()))),
           "nominal_tc_ppm": float(m.get("tc_model_ppm", float("nan"))),
           "median_ppm": float(np.median(tc)), "p90_ppm": float(np.percentile(tc, 90)),
           "tc_ppm": tc.tolist(), "curve": {"limit_ppm": limits, "share": curve(tc, limits)},
           "source": a.model_json}
    with open(a.out_json, "w") as f:
        json.dump(res, f)
    print(f"{a.draws} draws at {m['corner']}: yield {y:.4f} within {a.limit:g} ppm/C; median "
          f"{res['median_ppm']:.1f}, 90th percentile {res['p90_ppm']:.1f} ppm/C; slope sigma "
          f"{res['sigma_total_ppm']:.1f} ppm/C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
