"""Gain-law figures: the minimax (Chebyshev) dB line and the widest window within a tolerance.

"Best-fit dB line" in the specification is the minimax line: the one that minimises the
largest deviation max|y - (a x + b)|. It is found by linear programming. The gain range is
the largest gain span (max - min of the samples) of a contiguous window of samples whose
minimax line stays within the tolerance. A window holds at least 3 samples: a line through
2 points fits them exactly and proves nothing.

Both the minimax error and the span can only grow when a window grows, so the widest window
starting at each sample is the longest one within tolerance, and that end never moves back as
the start moves on: a two-pointer search, exact, with about 2 n linear programs.
"""
import numpy as np

from meas import MeasError

MIN_WINDOW = 3

# a window whose error equals the tolerance is within it; the linear program's rounding
# (a few 1e-15 dB) must not push it out
TOL_SLACK_DB = 1e-9


def _xy(x, y):
    """Return x, y as finite 1-D float arrays of equal length, at least 3 points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasError("x and y must be 1-D arrays of one length")
    if len(x) < MIN_WINDOW:
        raise MeasError("%d points: at least %d are needed" % (len(x), MIN_WINDOW))
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasError("x or y holds a non-finite value")
    return x, y


def _lp_line(u, v):
    """Minimax line v = p u + q on scaled data by linear programming; returns (p, q)."""
    from scipy.optimize import linprog  # imported here: a script that fails early stays quick
    n = len(u)
    one = np.ones(n)
    a_ub = np.vstack([np.column_stack([-u, -one, -one]), np.column_stack([u, one, -one])])
    b_ub = np.concatenate([-v, v])
    res = linprog([0.0, 0.0, 1.0], A_ub=a_ub, b_ub=b_ub,
                  bounds=[(None, None), (None, None), (0, None)], method="highs")
    if res.status != 0 or res.x is None:
        raise MeasError("minimax line: linear program failed: %s" % res.message)
    return res.x[0], res.x[1]


def minimax_line(x, y):
    """Chebyshev line minimising max|y - (a x + b)|; returns (a, b, max abs deviation)."""
    x, y = _xy(x, y)
    xm, xs = x.mean(), np.ptp(x)
    if xs == 0:
        raise MeasError("minimax line: all x are equal")
    ym, ys = y.mean(), np.ptp(y) or 1.0
    p, q = _lp_line((x - xm) / xs, (y - ym) / ys)
    slope = p * ys / xs
    icpt = ym + ys * q - slope * xm
    return slope, icpt, float(np.max(np.abs(y - (slope * x + icpt))))


def _err(x, y):
    """Minimax line error of one window (half the spread when all its x are equal)."""
    if np.ptp(x) == 0:
        return np.ptp(y) / 2.0
    return minimax_line(x, y)[2]


def _sorted_xy(x, y):
    """Return checked x, y after making sure x is ascending."""
    x, y = _xy(x, y)
    if np.any(np.diff(x) < 0):
        raise MeasError("x must be sorted ascending")
    return x, y


def _suffix_span(y):
    """Span max - min of y[i:] for every i: an upper bound of any window starting at i."""
    hi = np.maximum.accumulate(y[::-1])[::-1]
    lo = np.minimum.accumulate(y[::-1])[::-1]
    return hi - lo


def widest_window(x, y_db, tol_db):
    """Window [i0, i1] of largest gain span with minimax error <= tol_db; (i0, i1, span, err)."""
    x, y = _sorted_xy(x, y_db)
    if not (np.isfinite(tol_db) and tol_db > 0):
        raise MeasError("tolerance must be a positive number")
    bound, best, end = _suffix_span(y), None, 0
    for i in range(len(x) - MIN_WINDOW + 1):
        if best is not None and bound[i] <= best[2]:
            break
        end = max(end, i + MIN_WINDOW - 2)
        while end + 1 < len(x) and _err(x[i:end + 2], y[i:end + 2]) <= tol_db + TOL_SLACK_DB:
            end += 1
        span = np.ptp(y[i:end + 1])
        if end - i + 1 >= MIN_WINDOW and (best is None or span > best[2]):
            best = (i, end, span)
    if best is None:
        raise MeasError("no window of %d or more samples is within %g dB" % (MIN_WINDOW, tol_db))
    i0, i1, span = best
    return i0, i1, float(span), float(_err(x[i0:i1 + 1], y[i0:i1 + 1]))


def window_error(x, y_db, x0, x1):
    """Minimax line error over the samples with x0 <= x <= x1 (ends kept within 1e-9 of x1-x0)."""
    x, y = _xy(x, y_db)
    if not x1 > x0:
        raise MeasError("window end %g is not above its start %g" % (x1, x0))
    eps = 1e-9 * (x1 - x0)
    sel = (x >= x0 - eps) & (x <= x1 + eps)
    if np.count_nonzero(sel) < MIN_WINDOW:
        raise MeasError("only %d samples in %g..%g" % (np.count_nonzero(sel), x0, x1))
    return minimax_line(x[sel], y[sel])[2]
