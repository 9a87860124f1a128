"""Cycle-by-cycle gain of a transient whose control voltage ramps slowly."""
import numpy as np

from meas import MeasError
from meas.thd import PTS_PER_PERIOD, resample, tone


def periods(t, f0, t_start):
    """Start times of every whole period of f0 from t_start to the end of the record."""
    t = np.asarray(t, dtype=float)
    if not (f0 > 0 and np.isfinite(t_start)):
        raise MeasError("f0 must be positive and t_start finite")
    if t_start < t[0]:
        raise MeasError("t_start %.6g s is before the record starts (%.6g s)" % (t_start, t[0]))
    count = int(np.floor((t[-1] - t_start) * f0 * (1 + 1e-12)))
    return t_start + np.arange(max(count, 0)) / f0


def cycle_gains(t, vin, vout, vc, f0, t_start):
    """(mean vc, gain dB = 20 log10(amp vout / amp vin)) of each whole period after t_start."""
    starts = periods(t, f0, t_start)
    if len(starts) == 0:
        raise MeasError("no whole period of %.6g Hz after %.6g s" % (f0, t_start))
    vcs, gains = np.empty(len(starts)), np.empty(len(starts))
    for k, a in enumerate(starts):
        b = min(a + 1.0 / f0, float(np.asarray(t)[-1]))
        amp_in, amp_out = tone(t, vin, f0, a, b)[0], tone(t, vout, f0, a, b)[0]
        if not (amp_in > 0 and amp_out > 0):
            raise MeasError("zero amplitude in the period at %.6g s" % a)
        gains[k] = 20.0 * np.log10(amp_out / amp_in)
        vcs[k] = np.mean(resample(t, vc, a, b, PTS_PER_PERIOD))
    return vcs, gains
