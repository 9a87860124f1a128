"""THD and one-tone fits on tones of known harmonics, amplitude and phase."""
import numpy as np
import pytest

from meas import MeasError
from meas.thd import thd_dbc, tone

F0 = 1e6


def jittered_time(periods, per_period=100, seed=3, start=0.0):
    """Non-uniform time points like a simulator's, about per_period a period."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, periods * per_period) / (per_period * F0)
    return start + np.concatenate([[0.0], np.cumsum(steps)])


def test_known_third_harmonic():
    t = jittered_time(20)
    w = 2 * np.pi * F0 * t
    v = 0.2 * np.sin(w + 0.3) + 0.2 * 10 ** (-46 / 20) * np.sin(3 * w + 0.7) + 0.01
    assert thd_dbc(t, v, F0, 8) == pytest.approx(-46.0, abs=0.2)


def test_third_and_fifth_add_in_power():
    t = jittered_time(20, seed=5)
    w = 2 * np.pi * F0 * t
    v = np.sin(w) + 10 ** (-46 / 20) * np.sin(3 * w) + 10 ** (-50 / 20) * np.cos(5 * w)
    want = 10 * np.log10(10 ** -4.6 + 10 ** -5.0)
    assert thd_dbc(t, v, F0, 8) == pytest.approx(want, abs=0.2)


def test_known_amplitude_and_phase():
    t = jittered_time(5, start=1.37e-6)
    v = 0.3 * np.sin(2 * np.pi * F0 * t - 1.1) + 0.05
    amp, ph = tone(t, v, F0, 2e-6, 5e-6)
    assert amp == pytest.approx(0.3, rel=1e-5)
    assert ph == pytest.approx(-1.1, abs=1e-4)


def test_cosine_leads_sine_by_quarter_period():
    t = jittered_time(3)
    amp, ph = tone(t, 0.1 * np.cos(2 * np.pi * F0 * t), F0, 0.0, 2e-6)
    assert (amp, ph) == (pytest.approx(0.1, rel=1e-5), pytest.approx(np.pi / 2, abs=1e-4))


def test_record_shorter_than_cycles_raises():
    t = jittered_time(4)
    with pytest.raises(MeasError):
        thd_dbc(t, np.sin(2 * np.pi * F0 * t), F0, 8)


def test_too_few_time_points_raises():
    t = np.linspace(0, 10e-6, 81)
    with pytest.raises(MeasError):
        thd_dbc(t, np.sin(2 * np.pi * F0 * t), F0, 8)


def test_non_finite_signal_raises():
    t = jittered_time(10)
    v = np.sin(2 * np.pi * F0 * t)
    v[-5] = np.nan
    with pytest.raises(MeasError):
        thd_dbc(t, v, F0, 8)


def test_even_harmonics_count():
    # second at -50 dBc and fourth at -56 dBc, with a DC offset: they add in power with the third
    t = jittered_time(20, seed=7)
    w = 2 * np.pi * F0 * t
    v = (0.2 * np.sin(w) + 0.2 * 10 ** (-50 / 20) * np.cos(2 * w + 0.4)
         + 0.2 * 10 ** (-48 / 20) * np.sin(3 * w) + 0.2 * 10 ** (-56 / 20) * np.sin(4 * w - 1.0) + 0.05)
    want = 10 * np.log10(10 ** -5.0 + 10 ** -4.8 + 10 ** -5.6)
    assert thd_dbc(t, v, F0, 8) == pytest.approx(want, abs=0.2)
