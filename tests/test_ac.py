"""-3 dB corner of responses with a known corner."""
import numpy as np
import pytest

from meas import MeasError
from meas.ac import DB3, f3db, gain_db


def sweep(per_decade, lo=1e3, hi=1e10):
    """Log sweep like ngspice's 'ac dec N lo hi'."""
    n = int(round(np.log10(hi / lo) * per_decade))
    return lo * 10 ** (np.arange(n + 1) / per_decade)


@pytest.mark.parametrize("per_decade", [10, 20])
def test_single_pole_12p5_mhz(per_decade):
    f = sweep(per_decade)
    h = 10.0 / (1 + 1j * f / 12.5e6)
    assert f3db(f, h) == pytest.approx(12.5e6, rel=0.005)


def test_two_equal_poles():
    f = sweep(20)
    h = 1.0 / (1 + 1j * f / 20e6) ** 2
    assert f3db(f, h) == pytest.approx(20e6 * np.sqrt(np.sqrt(2) - 1), rel=0.005)


def test_two_distinct_poles():
    f, a, b = sweep(20), 10e6, 40e6
    h = 1.0 / ((1 + 1j * f / a) * (1 + 1j * f / b))
    # (1 + u/a^2)(1 + u/b^2) = 2 with u = f^2
    p = 1 / a**2 + 1 / b**2
    u = (-p + np.sqrt(p * p + 4 / (a * b) ** 2)) / (2 / (a * b) ** 2)
    assert f3db(f, h) == pytest.approx(np.sqrt(u), rel=0.005)


def test_peaking_reports_first_crossing_below_reference():
    f, f0, q = sweep(40), 30e6, 2.0
    w = f / f0
    h = 1.0 / (1 - w**2 + 1j * w / q)
    k = 2 - 1 / q**2
    w3 = np.sqrt((k + np.sqrt(k * k + 4)) / 2)
    assert f3db(f, h) == pytest.approx(w3 * f0, rel=0.005)
    assert gain_db(h).max() > 5.0


def test_never_crossing_raises():
    f = sweep(10, hi=1e6)
    with pytest.raises(MeasError):
        f3db(f, 1.0 / (1 + 1j * f / 12.5e6))


def test_rising_low_end_has_no_reference():
    f = sweep(10)
    h = (1j * f / 1e5) / (1 + 1j * f / 1e5) / (1 + 1j * f / 12.5e6)
    with pytest.raises(MeasError):
        f3db(f, h)


def test_sweep_starting_near_corner_raises():
    f = sweep(20, lo=3e6)
    with pytest.raises(MeasError):
        f3db(f, 1.0 / (1 + 1j * f / 12.5e6))


def test_gain_db_values_and_zero():
    assert gain_db(np.array([10.0, -0.5j])) == pytest.approx([20.0, -6.0206], abs=1e-4)
    with pytest.raises(MeasError):
        gain_db(np.array([1.0, 0.0]))


def test_interpolation_is_in_log_frequency():
    # gain straight in dB against log f between 10 and 100 MHz: the rule puts -3.0103 dB at
    # 10^(7 + 1.0103/2) Hz (31.2 MHz); interpolating in linear frequency would give 55.5 MHz
    f = np.array([1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    h = 10 ** (np.array([0.0, 0.0, 0.0, -2.0, -4.0, -30.0]) / 20)
    assert f3db(f, h) == pytest.approx(10 ** (7 + (DB3 - 2.0) / 2.0), rel=1e-9)
