"""Each post script end to end on raw files written here: right figures, or a non-zero exit."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import rawgen

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
F0 = 1e6
K = 2.59  # puts +20 dB at x = 0.18 (architecture)


def law_db(x):
    """Ideal gain law K (1/x)(1-x)/(1+x) in dB."""
    return 20 * np.log10(K * (1 / x) * (1 - x) / (1 + x))


def post(name, folder, *args, env_dir=False):
    """Run python3 -m meas.NAME on folder; returns (exit code, {figure: value}, stderr)."""
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")  # a shared machine
    env.pop("SIGNOFF_DIR", None)
    argv = [sys.executable, "-m", "meas." + name] + list(args)
    if env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    else:
        argv.insert(3, str(folder))
    run = subprocess.run(argv, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    figs = {}
    for line in run.stdout.splitlines():
        key, _, val = line.partition(" = ")
        figs[key] = float(val)
    return run.returncode, figs, run.stderr


def fails(name, folder, *args):
    """True when the script exits non-zero, prints no figure and says why on stderr."""
    code, figs, err = post(name, folder, *args)
    return code != 0 and not figs and "error" in err


def write(folder, name, vectors, binary=True):
    """Write folder/name.raw holding one plot of vectors."""
    kind = "AC Analysis" if "frequency" in vectors else "Transient Analysis"
    return rawgen.write_raw(folder / (name + ".raw"), [(kind, vectors)], binary)


def truncate(path):
    """Cut a raw file to 70 % of its length."""
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * 0.7)])


# ---- gainlaw ------------------------------------------------------------------------

def gainlaw_vectors(step=0.01, descending=False, cplx=False):
    """vc 0.10..0.90 V and the ideal law's linear gain, x = vc / (2 vref) with vref 0.5 V."""
    vc = np.round(np.arange(0.10, 0.90 + step / 2, step), 6)
    if descending:
        vc = vc[::-1]
    gain = 10 ** (law_db(vc) / 20)
    return {"vc": vc, "gain": gain * np.exp(0.3j) if cplx else gain}


@pytest.mark.parametrize("descending, cplx, binary", [(False, False, True), (True, True, False)])
def test_gainlaw_figures(tmp_path, descending, cplx, binary):
    write(tmp_path, "gainlaw", gainlaw_vectors(descending=descending, cplx=cplx), binary)
    code, figs, err = post("gainlaw", tmp_path)
    assert code == 0, err
    # The law alone is within 1 dB over x = 0.14..0.87 (36.6 dB) and within 2 dB past both
    # ends of the 0.10..0.90 sweep; its minimax error over 0.163..0.837 is 0.75 dB.
    assert (figs["vc_lo"], figs["vc_hi"]) == (pytest.approx(0.14), pytest.approx(0.87))
    assert figs["range_db"] == pytest.approx(law_db(0.14) - law_db(0.87), abs=1e-4)
    assert figs["range2_db"] == pytest.approx(law_db(0.10) - law_db(0.90), abs=1e-4)
    assert figs["law_err_db"] == pytest.approx(0.75, abs=0.01)
    assert figs["gain_top_db"] == pytest.approx(law_db(0.14), abs=1e-4)
    assert figs["gain_bottom_db"] == pytest.approx(law_db(0.87), abs=1e-4)


def test_gainlaw_reads_signoff_dir(tmp_path):
    write(tmp_path, "gainlaw", gainlaw_vectors())
    code, figs, _ = post("gainlaw", tmp_path, env_dir=True)
    assert code == 0 and figs["range_db"] > 36


def test_gainlaw_failures(tmp_path):
    assert fails("gainlaw", tmp_path)                               # no raw file
    vec = gainlaw_vectors()
    write(tmp_path, "gainlaw", {"vc": vec["vc"], "gain_lin": vec["gain"]})
    assert fails("gainlaw", tmp_path)                               # missing vector
    write(tmp_path, "gainlaw", gainlaw_vectors(step=0.02))
    assert fails("gainlaw", tmp_path)                               # 41 steps < 81
    truncate(write(tmp_path, "gainlaw", gainlaw_vectors()))
    assert fails("gainlaw", tmp_path)                               # truncated


def test_no_run_folder_fails():
    code, figs, err = post("gainlaw", "", env_dir=True)
    assert code != 0 and not figs and "SIGNOFF_DIR" in err


# ---- func ---------------------------------------------------------------------------

def func_vectors(t_end=150e-6, t0=20e-6, seed=2):
    """Tone of 1 MHz through the ideal law while vc ramps 0.10..0.90 V from t0 to t_end."""
    rng = np.random.default_rng(seed)
    n = int(t_end * F0 * 80)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.6, 1.4, n) / (80 * F0))])
    t = np.append(t[t < t_end], t_end)
    vc = np.clip(0.10 + 0.80 * (t - t0) / (t_end - t0), 0.10, 0.90)
    vin = 0.02 * np.sin(2 * np.pi * F0 * t)
    return {"time": t, "vin": vin, "vout": vin * 10 ** (law_db(vc) / 20), "vc": vc}


def test_func_figures(tmp_path):
    write(tmp_path, "func", func_vectors())
    code, figs, err = post("func", tmp_path, "--f0", "1e6", "--t-start", "20e-6")
    assert code == 0, err
    assert figs["cycles"] == 130
    # 130 periods sample vc every 6.2 mV: the 1 dB window is the law's 0.14..0.87 (36.6 dB)
    # to within a step at each end, the 2 dB window the whole ramp
    assert figs["range_db"] == pytest.approx(36.6, abs=0.4)
    mid = 0.10 + 0.80 * (np.arange(130) + 0.5) / 130
    assert figs["range2_db"] == pytest.approx(law_db(mid[0]) - law_db(mid[-1]), abs=0.02)


def test_func_failures(tmp_path):
    write(tmp_path, "func", func_vectors())
    assert fails("func", tmp_path, "--t-start", "60e-6")           # 90 periods < 100
    vec = func_vectors()
    del vec["vc"]
    write(tmp_path, "func", vec)
    assert fails("func", tmp_path)                                  # missing vector
    truncate(write(tmp_path, "func", func_vectors()))
    assert fails("func", tmp_path)                                  # truncated


# ---- bw -----------------------------------------------------------------------------

def bw_vectors():
    """Single pole at 12.5 MHz with 20 dB of gain, swept like 'ac dec 20 1k 1g'."""
    f = 1e3 * 10 ** (np.arange(121) / 20)
    return {"frequency": f + 0j, "vout": 10.0 / (1 + 1j * f / 12.5e6)}


def test_bw_figures(tmp_path):
    write(tmp_path, "bw", bw_vectors())
    code, figs, err = post("bw", tmp_path)
    assert code == 0, err
    assert figs["f3db_mhz"] == pytest.approx(12.5, rel=0.005)
    assert figs["gain_lf_db"] == pytest.approx(20.0, abs=1e-3)


def test_bw_failures(tmp_path):
    vec = bw_vectors()
    write(tmp_path, "bw", {"frequency": vec["frequency"], "v(outp)": vec["vout"]})
    assert fails("bw", tmp_path)                                    # missing vector
    truncate(write(tmp_path, "bw", bw_vectors()))
    assert fails("bw", tmp_path)                                    # truncated


def test_nan_figure_fails(tmp_path):
    # a NaN in the response must end in an error, never in a printed figure
    vec = bw_vectors()
    vec["vout"] = vec["vout"].copy()
    vec["vout"][5] = np.nan
    write(tmp_path, "bw", vec)
    assert fails("bw", tmp_path)


# ---- thd ----------------------------------------------------------------------------

def thd_vectors(hd3_dbc=-46.0):
    """400 mVppd out with a known third harmonic, 40 mVppd in, 12 periods."""
    rng = np.random.default_rng(4)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5, 1.5, 1200) / (100 * F0))])
    w = 2 * np.pi * F0 * t
    vout = 0.2 * np.sin(w) + 0.2 * 10 ** (hd3_dbc / 20) * np.sin(3 * w + 0.4)
    return {"time": t, "vin": 0.02 * np.sin(w - 0.2), "vout": vout}


def test_thd_figures(tmp_path):
    write(tmp_path, "thd", thd_vectors(), binary=False)
    code, figs, err = post("thd", tmp_path, "--f0", "1e6", "--cycles", "8")
    assert code == 0, err
    assert figs["thd_dbc"] == pytest.approx(-46.0, abs=0.2)
    assert figs["vout_ppd_mv"] == pytest.approx(400.0, rel=1e-3)
    assert figs["vin_ppd_mv"] == pytest.approx(40.0, rel=1e-3)


def test_thd_failures(tmp_path):
    vec = thd_vectors()
    del vec["vin"]
    write(tmp_path, "thd", vec)
    assert fails("thd", tmp_path)                                   # missing vector
    write(tmp_path, "thd", thd_vectors())
    assert fails("thd", tmp_path, "--cycles", "20")                 # record too short
    truncate(write(tmp_path, "thd", thd_vectors()))
    assert fails("thd", tmp_path)                                   # truncated


def test_thd_on_ngspice_time_points(tmp_path):
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: this test needs it and cannot run")
    run = subprocess.run([exe, "-b", os.path.join(CASES, "tone_hd3.cir")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    code, figs, err = post("thd", tmp_path)
    assert code == 0, err
    assert figs["thd_dbc"] == pytest.approx(-46.0, abs=0.2)
    assert figs["vin_ppd_mv"] == pytest.approx(400.0, rel=1e-3)
    # fundamental of v - c v^3: A - 3 c A^3 / 4 = 0.19704 V
    assert figs["vout_ppd_mv"] == pytest.approx(2e3 * (0.2 - 0.75 * 0.49375 * 0.2**3), rel=1e-3)
