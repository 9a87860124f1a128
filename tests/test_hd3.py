"""HD3 along the signal path from synthetic records of known harmonics."""
import numpy as np
import pytest

from meas import MeasError
from meas.hd3 import hd3_dbc
from meas.record_hd3 import collect

F0 = 1e6


def test_hd3_of_known_tone():
    t = np.linspace(0, 12e-6, 4801)
    w = 2 * np.pi * F0 * t
    v = 0.1 * np.sin(w) + 0.1 * 10 ** (-52 / 20) * np.sin(3 * w + 1.0) + 0.1 * 10 ** (-40 / 20) * np.sin(2 * w)
    assert hd3_dbc(t, v, F0, 8) == pytest.approx(-52.0, abs=0.1)


def test_hd3_of_silence_raises():
    t = np.linspace(0, 12e-6, 4801)
    with pytest.raises(MeasError):
        hd3_dbc(t, np.zeros_like(t), F0, 8)


def test_record_needs_every_figure(tmp_path):
    run = tmp_path / "tt_gsel_0.5_hd3_scale_1.0"
    run.mkdir()
    (run / "post.log").write_text("hd3_vip_dbc = -50\nvin_ppd_mv = 300\n")
    with pytest.raises(MeasError):
        collect([str(tmp_path)])
