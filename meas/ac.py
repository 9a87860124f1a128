"""AC figures: gain in dB and the -3 dB corner frequency.

Rule for f3db: the reference is the gain at the lowest frequency of the sweep. It counts as a
low-frequency reference only when the response is flat there (its slope between the first two
points is within 1 dB/decade) and the sweep starts at least a decade below the crossing found;
otherwise f3db raises. The corner is the first frequency above the lowest one at which the gain
is 3.0103 dB below the reference, interpolated linearly in dB against log frequency between the
two bracketing points. A peaking response is allowed: its peak is passed over and the first
crossing below the reference level minus 3.0103 dB is reported. A response that never crosses
raises.
"""
import numpy as np

from meas import MeasError

DB3 = 10.0 * np.log10(2.0)
FLAT_DB_PER_DECADE = 1.0
MIN_DECADES_BELOW = 1.0


def gain_db(h):
    """Gain 20 log10 |h| in dB of a real or complex array; raises on zero or non-finite."""
    mag = np.abs(np.asarray(h))
    if mag.size == 0 or not np.all(np.isfinite(mag)) or np.any(mag <= 0):
        raise MeasError("gain is empty, zero or non-finite")
    return 20.0 * np.log10(mag)


def _freq(freq):
    """Return freq as a real, positive, strictly increasing array of at least 3 points."""
    f = np.asarray(freq)
    if np.iscomplexobj(f):
        if np.any(f.imag != 0):
            raise MeasError("frequency has an imaginary part")
        f = f.real
    f = f.astype(float)
    if f.ndim != 1 or len(f) < 3:
        raise MeasError("at least 3 frequency points are needed")
    if not np.all(np.isfinite(f)) or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasError("frequency must be finite, positive and strictly increasing")
    return f


def _check_flat(lf, g):
    """Raise when the gain at the lowest frequencies moves too fast to serve as a reference."""
    slope = (g[1] - g[0]) / (lf[1] - lf[0])
    if abs(slope) > FLAT_DB_PER_DECADE:
        raise MeasError("no low-frequency reference: gain moves %.3g dB/decade at %.4g Hz"
                        % (slope, 10 ** lf[0]))


def f3db(freq, h):
    """First frequency in Hz where |h| falls 3.0103 dB below its value at the lowest frequency."""
    f = _freq(freq)
    g = gain_db(h)
    if g.shape != f.shape:
        raise MeasError("frequency and response differ in length")
    lf = np.log10(f)
    _check_flat(lf, g)
    target = g[0] - DB3
    below = np.nonzero(g <= target)[0]
    if len(below) == 0:
        raise MeasError("gain never falls 3 dB below its low-frequency value (up to %.4g Hz)"
                        % f[-1])
    k = below[0]
    fc = 10 ** (lf[k - 1] + (target - g[k - 1]) * (lf[k] - lf[k - 1]) / (g[k] - g[k - 1]))
    if np.log10(fc) - lf[0] < MIN_DECADES_BELOW:
        raise MeasError("sweep starts %.3g decades below the corner %.4g Hz: at least %g needed"
                        % (np.log10(fc) - lf[0], fc, MIN_DECADES_BELOW))
    return float(fc)
