"""Phase margin of synthetic loop gains with known answers."""
import math

import numpy as np
import pytest

from meas import MeasError
from meas.stb import crossings, main, phase_margin
from tests.rawgen import plot_bytes

F = np.logspace(3, 9, 241)


def two_pole(a0, p1, p2):
    """A0 / ((1 + s/p1)(1 + s/p2)) at F (poles in Hz)."""
    s = 1j * F
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_two_pole_margin():
    """A0 = 1000, poles 10 kHz and 10 MHz: ugf near 9.3 MHz (solved exactly), pm near 52 deg."""
    t = two_pole(1000, 1e4, 1e7)
    pm, ugf, n = phase_margin(F, t)
    assert n == 1
    # exact crossover: |T| = 1 solved numerically on a fine grid
    ff = np.logspace(6, 8, 200001)
    tt = 1000 / ((1 + 1j * ff / 1e4) * (1 + 1j * ff / 1e7))
    k = np.argmin(abs(abs(tt) - 1))
    assert ugf == pytest.approx(ff[k], rel=0.01)
    assert pm == pytest.approx(180 + math.degrees(np.angle(tt[k])), abs=0.5)
    assert 50 < pm < 54


def test_lower_second_pole_lowers_margin():
    """Moving the second pole down from 10 MHz to 2 MHz must cut the margin (catches a swapped sign)."""
    assert phase_margin(F, two_pole(1000, 1e4, 2e6))[0] < phase_margin(F, two_pole(1000, 1e4, 1e7))[0] - 15


def test_single_pole_is_90():
    """A pure integrator-like loop (one pole) keeps 90 deg."""
    assert phase_margin(F, two_pole(100, 1e4, 1e12))[0] == pytest.approx(90.0, abs=1.0)


def test_positive_feedback_fails():
    """A loop gain negative at low frequency is not a negative-feedback loop."""
    with pytest.raises(MeasError):
        phase_margin(F, -two_pole(100, 1e4, 1e7))


def test_gain_below_one():
    """No crossover only where |T| stays below 1 at every frequency: pm 180, ugf 0, no crossing."""
    assert phase_margin(F, two_pole(0.5, 1e4, 1e7)) == (180.0, 0.0, 0)
    assert crossings(F, two_pole(0.5, 1e4, 1e7)) == []


def test_script_prints_each_loop(tmp_path, capsys):
    """Two loops in two plots: pm_deg twice, in file order, with per-loop names."""
    raw = plot_bytes("AC Analysis", {"frequency": F.astype(complex), "t_a": two_pole(1000, 1e4, 1e7)}) + \
        plot_bytes("AC Analysis", {"frequency": F.astype(complex), "t_b": two_pole(1000, 1e4, 2e6)})
    (tmp_path / "stb.raw").write_bytes(raw)
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out.split("\n")
    pms = [float(l.split("=")[1]) for l in out if l.startswith("pm_deg")]
    assert len(pms) == 2 and pms[0] > pms[1] + 15
    assert any(l.startswith("pm_a_deg") for l in out) and any(l.startswith("ugf_b_mhz") for l in out)


def test_script_fails_on_truncated(tmp_path):
    """A cut raw file prints nothing and exits 1."""
    raw = plot_bytes("AC Analysis", {"frequency": F.astype(complex), "t_a": two_pole(1000, 1e4, 1e7)})
    (tmp_path / "stb.raw").write_bytes(raw[:-100])
    assert main([str(tmp_path)]) == 1


def test_three_pole_past_180():
    """Three coincident poles at 1 MHz with A0 = 100: the phase passes -180 before |T| = 1, so the margin is negative."""
    s = 1j * F
    t = 100 / (1 + s / 1e6) ** 3
    pm, ugf, _ = phase_margin(F, t)
    ff = np.logspace(6, 8, 200001)
    tt = 100 / (1 + 1j * ff / 1e6) ** 3
    k = np.argmin(abs(abs(tt) - 1))
    exact = 180 + math.degrees(np.angle(tt[k])) - (360 if math.degrees(np.angle(tt[k])) > 90 else 0)
    assert pm == pytest.approx(exact, abs=1.0) and pm < 0


def test_hump_below_crossover_does_not_wrap():
    """A resonance well below the crossover that swings the phase must not add 360 deg to the margin."""
    s = 1j * F
    w0 = 2e5
    res = (1 + s / (w0 * 3) + (s / w0) ** 2) / (1 + s / (w0 * 30) + (s / w0) ** 2)
    t = 120 * res / (1 + s / 2e6)
    pm, _, _ = phase_margin(F, t)
    assert 80 < pm < 100


def exact_falls(t_of, lo=3, hi=9, n=600001):
    """[(pm_deg, f_hz)] at every fall of |T| through 1 on a fine grid, phase read in (-270, 90]."""
    ff = np.logspace(lo, hi, n)
    tt = t_of(ff)
    mag = abs(tt)
    out = []
    for i in np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]:
        ph = math.degrees(np.angle(tt[i]))
        out.append((180 + (ph - 90) % 360 - 270, ff[i]))
    return out


def band_pass(f):
    """A loop whose low frequencies another loop takes: a zero at DC, a pole at 100 kHz and
    three at 1 MHz, so |T| rises above 1 near 0.2 MHz and falls through 1 near 1.6 MHz."""
    s = 1j * f
    return 6.658 * (s / 1e5) / (1 + s / 1e5) / (1 + s / 1e6) ** 3


def test_band_pass_margin_10_deg():
    """|T| below 1 at the lowest frequency, above 1 in a band: judged at its falling crossing (10 deg)."""
    t = band_pass(F)
    assert abs(t[0]) < 0.1
    (exact, fx), = exact_falls(band_pass)
    assert exact == pytest.approx(10.0, abs=0.3)
    pm, ugf, n = phase_margin(F, t)
    assert n == 1
    assert pm == pytest.approx(exact, abs=0.5)
    assert ugf == pytest.approx(fx, rel=0.01)


def resonant(f):
    """A loop crossing near 3.4 MHz with about 87 deg, whose resonance at 10 MHz (Q = 5) lifts
    |T| back above 1 and lets it fall through 1 a second time, past -180 deg (-38 deg)."""
    s = 1j * f
    w0 = 1e7
    return 100 / (1 + s / 3e4) / (1 + s / (5 * w0) + (s / w0) ** 2)


def test_second_crossing_has_less_margin():
    """The least margin is the second falling crossing's, not the first's."""
    ex = exact_falls(resonant)
    assert len(ex) == 2 and ex[1][0] < ex[0][0] - 30
    xs = crossings(F, resonant(F))
    assert len(xs) == 2
    for (pm, ugf), (pe, fe) in zip(xs, ex):
        assert pm == pytest.approx(pe, abs=1.5)
        assert ugf == pytest.approx(fe, rel=0.02)
    pm, ugf, n = phase_margin(F, resonant(F))
    assert n == 2 and pm == min(x[0] for x in xs) and ugf == xs[1][1]


def test_script_band_pass_and_below_one(tmp_path, capsys):
    """The script prints a band-pass loop's margin and a loop that never reaches 1 as 180 with 0 crossings."""
    raw = plot_bytes("AC Analysis", {"frequency": F.astype(complex), "t_bp": band_pass(F)}) + \
        plot_bytes("AC Analysis", {"frequency": F.astype(complex), "t_low": two_pole(0.5, 1e4, 1e7)})
    (tmp_path / "stb.raw").write_bytes(raw)
    assert main([str(tmp_path)]) == 0
    cap = capsys.readouterr()
    figs = dict((l.split(" = ")[0], float(l.split(" = ")[1])) for l in cap.out.split("\n") if " = " in l)
    assert figs["pm_bp_deg"] == pytest.approx(10.0, abs=0.6) and figs["xings_bp"] == 1
    assert figs["pm_low_deg"] == 180 and figs["xings_low"] == 0 and figs["ugf_low_mhz"] == 0
    assert "loop low: gain below 1" in cap.err


def test_stays_above_one_fails():
    """A loop whose gain is still above 1 at the last frequency cannot be judged."""
    with pytest.raises(MeasError):
        phase_margin(F, two_pole(1e9, 1e4, 1e12))
