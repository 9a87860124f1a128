"""Cycle-by-cycle gains of a tone whose gain follows a known ramp."""
import numpy as np
import pytest

from meas import MeasError
from meas.cycles import cycle_gains

F0 = 1e6


def ramp_record(t_end=40e-6, seed=11):
    """Tone through a gain that falls 30 dB over the record while vc ramps 0.1..0.9 V."""
    rng = np.random.default_rng(seed)
    n = int(t_end * F0 * 100)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5, 1.5, n) / (100 * F0))])
    t = t[t <= t_end]
    vc = 0.1 + 0.8 * t / t_end
    gain_db = 20.0 - 30.0 * t / t_end
    vin = 0.01 * np.sin(2 * np.pi * F0 * t)
    return t, vin, vin * 10 ** (gain_db / 20), vc


def test_cycle_gains_follow_the_ramp():
    t, vin, vout, vc = ramp_record()
    got_vc, got_db = cycle_gains(t, vin, vout, vc, F0, 5e-6)
    mid = 5e-6 + (np.arange(len(got_db)) + 0.5) / F0
    assert len(got_db) == int(np.floor((t[-1] - 5e-6) * F0))
    assert got_db == pytest.approx(20.0 - 30.0 * mid / 40e-6, abs=0.01)
    assert got_vc == pytest.approx(0.1 + 0.8 * mid / 40e-6, abs=1e-6)


def test_start_before_record_raises():
    t, vin, vout, vc = ramp_record()
    with pytest.raises(MeasError):
        cycle_gains(t + 1e-6, vin, vout, vc, F0, 0.0)
