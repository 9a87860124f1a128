"""Worst-case picker over corners, samples or sweep points."""
import numpy as np

from meas import MeasError


def worst(values, sense):
    """(index, value) of the worst entry: the largest for sense 'max', the smallest for 'min'."""
    if sense not in ("max", "min"):
        raise MeasError("sense must be 'max' or 'min', not %r" % (sense,))
    vals = np.asarray(values, dtype=float)
    if vals.ndim != 1 or vals.size == 0:
        raise MeasError("worst() needs a non-empty list of numbers")
    if not np.all(np.isfinite(vals)):
        raise MeasError("worst() got a non-finite value")
    idx = int(np.argmax(vals) if sense == "max" else np.argmin(vals))
    return idx, float(vals[idx])
