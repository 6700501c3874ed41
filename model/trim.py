"""Trim search from one reading: VREF(27 C) of the transistors at code 32.

The model gives the trim law as ratios, VREF(c) / VREF(32) at 27 C; the reading scales it, and the code
whose predicted VREF lies nearest the target is chosen (the lower code on a tie).
"""
import numpy as np


def pick_code(v32, law, target=1.0):
    """law: 64 model values VREF(27 C, c), c = 0..63; v32: the reading at code 32."""
    law = np.asarray(law, dtype=float)
    if law.shape != (64,) or not np.all(np.isfinite(law)) or np.any(law <= 0):
        raise ValueError("the trim law needs 64 positive values")
    if not np.isfinite(v32) or v32 <= 0:
        raise ValueError(f"reading {v32} is not a voltage")
    if np.any(np.diff(law) <= 0):
        raise ValueError("the trim law does not rise with the code")
    predicted = v32 * law / law[32]
    return int(np.argmin(np.abs(predicted - target))), predicted


def worst(values):
    """Largest magnitude and its index."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise ValueError("no values, or a value that is not a number")
    k = int(np.argmax(np.abs(v)))
    return float(abs(v.flat[k])), k
