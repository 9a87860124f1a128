"""Model bench code and the Verilog-A model"""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError
from meas import model
from meas.raw import find_plot, read_raw, vector

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOLS = shutil.which("openvaf") and shutil.which("ngspice")


# ---- the law -----------------------------------------------------------------------

def test_law_known_values():
    print("law at x = 0.5 and 0.2")
    assert model.law(0.5) == pytest.approx(2.0 / 3.0)
    assert model.law(0.2) == pytest.approx(5.0 * 0.8 / 1.2)


def test_law_inverse_round_trip():
    x = np.linspace(0.05, 0.95, 19)
    print("inverse of the law on 19 points")
    assert model.law_inverse(model.law(x)) == pytest.approx(x, rel=1e-12)


def test_law_inverse_refuses_non_positive_gain():
    with pytest.raises(MeasError):
        model.law_inverse(0.0)
    with pytest.raises(MeasError):
        model.law_inverse(-1.0)


# ---- the fits ----------------------------------------------------------------------

def test_fit_x_recovers_slope_and_offset():
    x_pin = np.linspace(0.05, 0.95, 17)
    x = 1.02 * x_pin - 0.004
    print("line fit of x over the window")
    slope, offset = model.fit_x(x_pin, x)
    assert slope == pytest.approx(1.02, rel=1e-9)
    assert offset == pytest.approx(-0.004, abs=1e-12)


def test_fit_x_uses_the_window_only():
    x_pin = np.linspace(0.05, 0.95, 19)
    x = x_pin.copy()
    x[0] = 0.3
    x[-1] = 0.1
    slope, offset = model.fit_x(x_pin, x)
    assert slope == pytest.approx(1.0, rel=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-12)


def test_fit_x_fails_on_too_few_points_or_a_wild_slope():
    with pytest.raises(MeasError):
        model.fit_x([0.1, 0.2, 0.9], [0.1, 0.2, 0.9])
    with pytest.raises(MeasError):
        model.fit_x(np.linspace(0.2, 0.8, 7), 3 * np.linspace(0.2, 0.8, 7))
    with pytest.raises(MeasError):
        model.fit_x([0.2, 0.3, np.nan, 0.5], [0.2, 0.3, 0.4, 0.5])


def test_fit_k_is_the_geometric_mean_of_the_ends():
    k_top, k_bottom, k = model.fit_k(2.0 * model.law(0.2), 0.2, 8.0 * model.law(0.8), 0.8)
    print("K from two ends: 2 and 8 give 4")
    assert (k_top, k_bottom) == (pytest.approx(2.0), pytest.approx(8.0))
    assert k == pytest.approx(4.0)
    k_top, k_bottom, k = model.fit_k(8.0 * model.law(0.8), 0.8, 2.0 * model.law(0.2), 0.2)
    assert k == pytest.approx(4.0)


# ---- the sweeps --------------------------------------------------------------------

def grid():
    """The model_tr grid: one dropped point, then 101 points over the window."""
    return 0.15626 + 0.00674 * np.arange(102)


def test_sweep_gains_drops_the_first_point_and_keeps_the_window():
    vc = grid()
    vodp = -3.0 * (0.5e-3 + np.zeros_like(vc))
    vodn = -3.0 * (-0.5e-3 + np.zeros_like(vc))
    vodp[0] = 99.0
    kept, gain = model.sweep_gains(vc, vodp, vodn)
    print("101 points of gain 3")
    assert len(kept) == 101
    assert kept[0] == pytest.approx(0.163) and kept[-1] == pytest.approx(0.837)
    assert gain == pytest.approx(3.0)


def test_sweep_gains_fails_short_of_the_window():
    vc = grid()[:80]
    with pytest.raises(MeasError):
        model.sweep_gains(vc, np.zeros(80), np.ones(80) * 1e-3)


def test_offset_at_top_sign_and_inversion():
    vos = 0.2e-3
    vodp = np.array([0, -10.0 * (0.5e-3 + vos)])
    vodn = np.array([0, -10.0 * (-0.5e-3 + vos)])
    print("offset of 0.2 mV at a gain of -10")
    assert model.offset_at_top(vodp, vodn) == pytest.approx(vos)
    assert model.offset_at_top(vodp, vodn) != pytest.approx(-vos)
    with pytest.raises(MeasError):
        model.offset_at_top(-vodp, -vodn)


def test_compare_finds_the_largest_gap_in_either_order():
    vc = np.linspace(0.2, 0.8, 7)
    a = np.ones(7)
    b = np.ones(7)
    b[2] = 10 ** (0.3 / 20)
    b[5] = 10 ** (-0.45 / 20)
    for first, second in ((a, b), (b, a)):
        gap, where = model.compare(vc, first, vc, second)
        assert gap == pytest.approx(0.45)
        assert where == pytest.approx(vc[5])


def test_compare_needs_the_same_points():
    vc = np.linspace(0.2, 0.8, 7)
    with pytest.raises(MeasError):
        model.compare(vc, np.ones(7), vc + 1e-6, np.ones(7))


def test_sweep_points_step_the_law_by_half_a_decibel():
    params = {"x_slope": 1.01, "x_offset": -0.003, "k": 2.0}
    vref_pin, per_source = 0.4967, 0.9993
    vc = model.sweep_points(params, vref_pin, per_source)
    x = params["x_slope"] * vc * per_source / (2 * vref_pin) + params["x_offset"]
    gain = 20 * np.log10(params["k"] * model.law(x))
    print("%d points, first at %.4f V" % (len(vc), vc[0]))
    assert vc[0] == pytest.approx(0.10)
    assert np.diff(gain) == pytest.approx(-0.5 * np.ones(len(vc) - 1), abs=1e-9)
    assert vc[-1] <= 0.90


def test_model_card_holds_every_parameter():
    params = dict.fromkeys(["x_slope", "x_offset", "k", "x_top", "x_middle", "x_bottom",
                            "pole_top", "pole_bottom", "vos", "vn", "c3_top", "c3_middle",
                            "c3_bottom", "c3_out", "idd", "r_ctrl"], 1.5)
    card = model.model_card(params)
    assert card.startswith(".model cusp_gain_fit cusp_gain ")
    assert card.count("=1.5") == 16
    del params["vn"]
    with pytest.raises(KeyError):
        model.model_card(params)


def test_points_file_reads_back(tmp_path):
    vc = np.array([0.1, 0.2345678901, 0.9])
    path = tmp_path / "points.raw"
    model.write_points(str(path), vc)
    plot = find_plot(read_raw(str(path)), ["vc"])
    assert np.asarray(vector(plot, "vc")) == pytest.approx(vc, rel=1e-11)


def test_prepare_puts_includes_after_the_title(tmp_path):
    path = model.prepare("model_tr.sp", str(tmp_path), ["/h.spice", "/n.spice"])
    lines = open(path).read().split("\n")
    assert lines[0].startswith("cusp-gain model_tr")
    assert lines[1:3] == ['.include "/h.spice"', '.include "/n.spice"']
    assert '.include "%s"' % os.path.join(ROOT, "bench", "nominal.inc") in lines


def test_command_fails_without_signoff(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "meas.model"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "SIGNOFF_DIR" in run.stderr


# ---- the Verilog-A model in ngspice -------------------------------------------------

DECK = """cusp_gain model check
.model cgm cusp_gain x_slope=1.0 x_offset=0.0 k=2.0 pole_top=10e6 pole_bottom=20e6
+ x_top=0.163 x_bottom=0.837 vn=25e-9 vos=1e-3 idd=1e-3 r_ctrl=1.5e6
Vdd vdd 0 1.2
Vref vref 0 0.5
Vcm vcm 0 0.6
Vc vc 0 {vc}
Vsig inp inn dc 0 ac 1
Vicm inn 0 0.9
N1 vdd 0 inp inn outp outn vc vref vcm cgm
.control
pre_osdi cusp_gain.osdi
op
print v(outp,outn) i(vdd) v(outp)+v(outn)
ac dec 40 100k 1g
let g = mag(v(outp,outn))
let ph = cph(v(outp,outn))
meas ac gain find g at=100k
meas ac phase find ph at=100k
meas ac f3 when g=gain/sqrt(2)
noise v(outp,outn) vsig dec 1 1meg 1meg 1
print inoise_spectrum
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if not TOOLS:
        pytest.fail("openvaf and ngspice are tools of this machine and must be on PATH")
    folder = tmp_path_factory.mktemp("va")
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "cusp_gain.va"), "-o",
                    str(folder / "cusp_gain.osdi")], check=True, capture_output=True)
    return folder


def simulate(folder, vc):
    """Figures of the check deck at one vc."""
    (folder / "check.sp").write_text(DECK.replace("{vc}", "%g" % vc))
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    figs = {}
    for line in run.stdout.splitlines():
        key, _, value = line.partition("=")
        key = key.strip()
        if key in ("v(outp,outn)", "i(vdd)", "v(outp)+v(outn)", "gain", "phase", "f3",
                   "inoise_spectrum"):
            figs[key] = float(value.split()[0])
    return figs


@pytest.mark.parametrize("vc", [0.163, 0.5, 0.837])
def test_model_follows_its_equations(osdi, vc):
    x = vc / 1.0
    figs = simulate(osdi, vc)
    print("vc %.3f: gain %.4f, f3 %.4g Hz" % (vc, figs["gain"], figs["f3"]))
    pole = 10e6 * 2 ** ((x - 0.163) / (0.837 - 0.163))
    rolloff = 1 / np.sqrt(1 + (1e5 / pole) ** 2)
    assert figs["gain"] == pytest.approx(2.0 * model.law(x) * rolloff, rel=1e-6)
    assert abs(abs(figs["phase"]) - np.pi) < 0.1
    assert figs["f3"] == pytest.approx(pole, rel=0.01)
    assert figs["v(outp,outn)"] == pytest.approx(-2.0 * model.law(x) * 1e-3, rel=1e-5)
    assert figs["v(outp)+v(outn)"] == pytest.approx(1.2, abs=1e-9)
    assert figs["i(vdd)"] == pytest.approx(-1e-3, rel=1e-9)
    assert figs["inoise_spectrum"] == pytest.approx(25e-9, rel=1e-3)


C3_DECK = """cusp_gain model third order
.model cgm cusp_gain x_slope=1.0 x_offset=0.0 k=2.0 x_top=0.2 x_middle=0.5 x_bottom=0.8
+ c3_top=4 c3_middle=2 c3_bottom=1 c3_out=0.5 vos=0 r_ctrl=1.5e6
Vdd vdd 0 1.2
Vref vref 0 0.5
Vcm vcm 0 0.6
Vc vc 0 {vc}
Vsig inp inn dc 0.1
Vicm inn 0 0.9
N1 vdd 0 inp inn outp outn vc vref vcm cgm
.control
pre_osdi cusp_gain.osdi
op
print v(outp,outn)
.endc
.end
"""


@pytest.mark.parametrize("x, c3", [(0.1, 4.0), (0.2, 4.0), (0.35, 3.0), (0.5, 2.0), (0.65, 1.5),
                                   (0.8, 1.0), (0.9, 1.0)])
def test_model_third_order_follows_x(osdi, x, c3):
    (osdi / "c3.sp").write_text(C3_DECK.replace("{vc}", "%g" % x))
    run = subprocess.run(["ngspice", "-b", "c3.sp"], cwd=osdi, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    line = [l for l in run.stdout.splitlines() if l.strip().startswith("v(outp,outn)")][0]
    vod = float(line.split("=")[1])
    v2 = -2.0 * model.law(x) * (0.1 - c3 * 0.1 ** 3)
    print("x %.2f: vod %.6g against %.6g" % (x, vod, v2 - 0.5 * v2 ** 3))
    assert vod == pytest.approx(v2 - 0.5 * v2 ** 3, rel=1e-5)
