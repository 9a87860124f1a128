"""Minimax line, widest window and design-window error against answers known by construction."""
import numpy as np
import pytest

from meas import MeasError
from meas.law import minimax_line, widest_window, window_error


def ideal_law_db(x):
    """Gain in dB of the pseudo-exponential law (1/x)(1-x)/(1+x)."""
    return 20 * np.log10((1 / x) * (1 - x) / (1 + x))


def test_ideal_law_minimax_error_is_0p61_not_least_squares():
    x = np.linspace(0.18, 0.82, 401)
    y = ideal_law_db(x)
    slope, icpt, err = minimax_line(x, y)
    assert err == pytest.approx(0.61, abs=0.02)
    ls = y - np.polyval(np.polyfit(x, y, 1), x)
    assert ls.max() == pytest.approx(1.07, abs=0.02) and ls.min() == pytest.approx(-0.80, abs=0.02)
    assert slope < 0
    res = y - (slope * x + icpt)
    peaks = np.sign(res[np.abs(np.abs(res) - err) < 1e-6])
    assert np.count_nonzero(np.diff(peaks) != 0) >= 2  # equiripple: alternating extremes


def test_design_window_error_of_ideal_law():
    x = np.linspace(0.10, 0.90, 801)
    assert window_error(x, ideal_law_db(x), 0.163, 0.837) == pytest.approx(0.75, abs=0.01)


def test_line_with_known_ripple():
    x = np.arange(401) / 400.0
    y = 2.0 - 30.0 * x + 0.3 * np.sin(2 * np.pi * x / 0.1)
    slope, icpt, err = minimax_line(x, y)
    assert slope == pytest.approx(-30.0, abs=1e-6)
    assert icpt == pytest.approx(2.0, abs=1e-6)
    assert err == pytest.approx(0.3, abs=1e-9)
    assert window_error(x, y, 0.2, 0.6) == pytest.approx(0.3, abs=1e-9)


def test_rising_line_keeps_its_sign():
    x = np.linspace(0, 1, 11)
    slope, icpt, err = minimax_line(x, 4.0 * x - 1.0)
    assert (slope, icpt) == (pytest.approx(4.0), pytest.approx(-1.0))
    assert err == pytest.approx(0.0, abs=1e-9)


def bent(x):
    """Line of -30 dB/V bent at 0.7 V to -5 dB/V: a convex curve of one kink."""
    return np.where(x <= 0.7, 25.0 - 30.0 * x, 4.0 - 5.0 * (x - 0.7))


@pytest.mark.parametrize("tol, i1, span", [(1.0, 79, 21.45), (2.0, 90, 22.0)])
def test_widest_window_of_bent_line(tol, i1, span):
    # error over [0, b] is 25 * 0.7 * (b - 0.7) / (2 b): 0.997 dB at b = 0.79, 1.094 at 0.80;
    # 1.944 dB at 0.90, 2.019 at 0.91. Starting later loses more span than it gains.
    x = np.arange(101) / 100.0
    got = widest_window(x, bent(x), tol)
    assert got[:2] == (0, i1)
    assert got[2] == pytest.approx(span, abs=1e-9)
    assert got[3] == pytest.approx(25 * 0.7 * (x[i1] - 0.7) / (2 * x[i1]), abs=1e-6)


def test_widest_window_of_ideal_law_sweep():
    x = np.linspace(0.10, 0.90, 81)
    i0, i1, span, err = widest_window(x, ideal_law_db(x), 1.0)
    assert (x[i0], x[i1]) == (pytest.approx(0.14), pytest.approx(0.87))
    assert span == pytest.approx(ideal_law_db(0.14) - ideal_law_db(0.87), abs=1e-9)
    assert 0.9 < err <= 1.0


def brute_force(x, y, tol):
    """Every window of 3 or more samples checked on its own: the reference answer."""
    best = None
    for i in range(len(x)):
        for j in range(i + 2, len(x)):
            if minimax_line(x[i:j + 1], y[i:j + 1])[2] <= tol:
                span = np.ptp(y[i:j + 1])
                if best is None or span > best[2]:
                    best = (i, j, span)
    return best


def test_widest_window_matches_brute_force():
    rng = np.random.default_rng(7)
    x = np.sort(rng.uniform(0, 1, 22))
    y = 20 - 25 * x + 0.8 * np.cumsum(rng.normal(0, 0.5, 22))
    got = widest_window(x, y, 1.0)
    ref = brute_force(x, y, 1.0)
    assert got[2] == pytest.approx(ref[2], abs=1e-12)


@pytest.mark.parametrize("x, y", [
    ([0.1, 0.2], [1.0, 2.0]),
    ([0.3, 0.2, 0.4], [1.0, 2.0, 3.0]),
    ([0.1, 0.2, 0.3], [1.0, np.nan, 3.0]),
])
def test_widest_window_rejects_bad_input(x, y):
    with pytest.raises(MeasError):
        widest_window(np.array(x), np.array(y), 1.0)


def test_no_window_within_tolerance_raises():
    x = np.arange(6.0)
    with pytest.raises(MeasError):
        widest_window(x, np.array([0, 10, 0, 10, 0, 10.0]), 1.0)


def test_window_error_needs_three_samples():
    x = np.linspace(0, 1, 11)
    with pytest.raises(MeasError):
        window_error(x, x, 0.42, 0.58)


def test_window_at_exactly_the_tolerance_is_whole():
    # the ripple of 0.3 dB is the minimax error of the whole record; a tolerance of exactly
    # 0.3 dB must take it all, and one a hair below must not
    x = np.arange(401) / 400.0
    y = 2.0 - 30.0 * x + 0.3 * np.sin(2 * np.pi * x / 0.1)
    assert widest_window(x, y, 0.3)[:2] == (0, 400)
    assert widest_window(x, y, 0.3 - 1e-6)[:2] != (0, 400)
