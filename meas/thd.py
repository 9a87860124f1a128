"""THD of a coherent transient record, and one-tone least-squares fits.

thd_dbc takes the last `cycles` whole periods of f0 before the end of the record, resamples
them uniformly (64 points a period) by cubic interpolation of the simulator's time points,
and takes the FFT: THD = 10 log10(sum of the power of harmonics 2..9 / fundamental power).
Both need at least 16 simulator time points a period in the span analysed (else they raise).

As a script (``python3 -m meas.thd DIR [--f0 1e6] [--cycles 8]``) it reads DIR/thd.raw with
vectors time, vout and vin (differential) and prints thd_dbc (of vout), vout_ppd_mv and
vin_ppd_mv (peak-to-peak of each fundamental, in mV).
"""
import sys

import numpy as np

from meas import MeasError

PTS_PER_PERIOD = 64
MIN_RAW_PER_PERIOD = 16
HARMONICS = range(2, 10)
MERGE_STEP = 1e-6  # a point closer than this fraction of the median step to the next is dropped


def _series(t, v):
    """Return t, v as finite float arrays, t increasing; points that repeat a time are dropped."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise MeasError("time and signal must be 1-D, of one length, at least 4 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasError("time or signal holds a non-finite value")
    dt = np.diff(t)
    if np.any(dt < 0):
        raise MeasError("time is not increasing")
    keep = np.append(dt > MERGE_STEP * np.median(dt), True)
    return t[keep], v[keep]


def resample(t, v, t0, t1, m):
    """m uniform samples of v at the midpoints of m equal steps over [t0, t1], cubic spline."""
    from scipy.interpolate import CubicSpline  # imported here: a failing script stays quick
    t, v = _series(t, v)
    if t0 < t[0] or t1 > t[-1] or not t1 > t0:
        raise MeasError("window %.6g..%.6g s is not inside the record %.6g..%.6g s"
                        % (t0, t1, t[0], t[-1]))
    lo = max(np.searchsorted(t, t0, side="right") - 3, 0)
    hi = min(np.searchsorted(t, t1, side="left") + 3, len(t))
    tu = t0 + (np.arange(m) + 0.5) * (t1 - t0) / m
    return CubicSpline(t[lo:hi], v[lo:hi])(tu)


def _raw_density(t, t0, t1, f0):
    """Raise when the simulator gave fewer than MIN_RAW_PER_PERIOD points a period in [t0, t1]."""
    n = np.count_nonzero((np.asarray(t) >= t0) & (np.asarray(t) <= t1))
    periods = (t1 - t0) * f0
    if n < MIN_RAW_PER_PERIOD * periods:
        raise MeasError("%d time points over %.3g periods: at least %d a period are needed"
                        % (n, periods, MIN_RAW_PER_PERIOD))


def spectrum(t, v, f0, cycles):
    """Amplitudes of harmonics 0..32 of f0 over the last `cycles` whole periods of the record."""
    if not (f0 > 0 and int(cycles) == cycles and cycles >= 1):
        raise MeasError("f0 must be positive and cycles a whole number >= 1")
    cycles = int(cycles)
    t1 = float(np.asarray(t)[-1])
    t0 = t1 - cycles / f0
    _raw_density(t, t0, t1, f0)
    n = PTS_PER_PERIOD * cycles
    amp = np.abs(np.fft.rfft(resample(t, v, t0, t1, n))) * 2.0 / n
    return amp[::cycles][:PTS_PER_PERIOD // 2 + 1]


def thd_dbc(t, v, f0, cycles):
    """THD in dBc: power of harmonics 2..9 over the fundamental's, last `cycles` periods."""
    amp = spectrum(t, v, f0, cycles)
    if not amp[1] > 0:
        raise MeasError("no fundamental at %.6g Hz" % f0)
    harm = sum(amp[k] ** 2 for k in HARMONICS)
    if not harm > 0:
        raise MeasError("harmonic power is zero: THD is not a number")
    return float(10.0 * np.log10(harm / amp[1] ** 2))


def tone(t, v, f0, t0, t1):
    """Amplitude A and phase (rad) of A sin(2 pi f0 t + phase) over [t0, t1], by least squares."""
    if not f0 > 0:
        raise MeasError("f0 must be positive")
    _raw_density(t, t0, t1, f0)
    m = max(PTS_PER_PERIOD, int(np.ceil(PTS_PER_PERIOD * (t1 - t0) * f0)))
    tu = t0 + (np.arange(m) + 0.5) * (t1 - t0) / m
    w = 2.0 * np.pi * f0 * tu
    basis = np.column_stack([np.sin(w), np.cos(w), np.ones(m)])
    coef, _, rank, _ = np.linalg.lstsq(basis, resample(t, v, t0, t1, m), rcond=None)
    if rank < 3:
        raise MeasError("tone fit is singular over %.6g..%.6g s" % (t0, t1))
    return float(np.hypot(coef[0], coef[1])), float(np.arctan2(coef[1], coef[0]))


def figures(plot, f0, cycles):
    """The thd bench's figures from a transient plot with time, vout and vin."""
    from meas.raw import vector
    t = vector(plot, "time")
    vout, vin = vector(plot, "vout"), vector(plot, "vin")
    return {
        "thd_dbc": thd_dbc(t, vout, f0, cycles),
        "vout_ppd_mv": 2e3 * spectrum(t, vout, f0, cycles)[1],
        "vin_ppd_mv": 2e3 * spectrum(t, vin, f0, cycles)[1],
    }


def main(argv=None):
    """Script entry: read DIR/thd.raw, print the thd figures; returns the exit code."""
    from meas import cli
    parser = cli.parser("thd", "THD and fundamental amplitudes of the thd bench")
    parser.add_argument("--f0", type=float, default=1e6, help="tone frequency, Hz")
    parser.add_argument("--cycles", type=int, default=8, help="whole periods analysed")
    return cli.run("thd", parser, argv, ["time", "vout", "vin"],
                   lambda plot, args: figures(plot, args.f0, args.cycles))


if __name__ == "__main__":
    sys.exit(main())
