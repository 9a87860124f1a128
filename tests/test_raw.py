"""Raw reader: files written here and by ngspice read back; cut or garbled files raise."""
import os
import shutil
import subprocess

import numpy as np
import pytest

import rawgen
from meas.ac import f3db
from meas.raw import RawError, find_plot, read_raw, vector

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
T = np.linspace(0.0, 1e-6, 21)
F = np.array([1e3, 1e4, 1e5, 1e6]) + 0j
H = np.array([1 + 0.5j, 0.9 - 0.1j, -0.2j, 1e-3 + 2e-3j])


def two_plots():
    """A transient plot and an AC plot, with upper-case names as some writers give them."""
    return [("Transient Analysis", {"time": T, "V(OUT)": np.sin(T * 3e6), "vc": 0.5 + T}),
            ("AC Analysis", {"frequency": F, "v(out)": H})]


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip_real_and_complex_plots(tmp_path, binary):
    plots = read_raw(rawgen.write_raw(tmp_path / "x.raw", two_plots(), binary))
    assert list(plots) == [0, 1]
    tran, ac = plots[0], plots[1]
    assert (tran.plotname, tran.flags, tran.variables) == (
        "Transient Analysis", "real", ["time", "v(out)", "vc"])
    assert vector(tran, "v(out)") == pytest.approx(np.sin(T * 3e6), abs=1e-15)
    assert vector(tran, "OUT") is vector(tran, "v(out)")
    assert vector(tran, "v(vc)") is vector(tran, "vc")
    assert ac.is_complex and ac.npoints == 4
    assert vector(ac, "out") == pytest.approx(H, abs=1e-15)
    assert find_plot(plots, ["time", "vc"]) is tran


def test_missing_vector_and_missing_plot(tmp_path):
    plots = read_raw(rawgen.write_raw(tmp_path / "x.raw", two_plots()))
    with pytest.raises(RawError, match="gain"):
        vector(plots[0], "gain")
    with pytest.raises(RawError):
        find_plot(plots, ["frequency", "vc"])


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(tmp_path / "empty.raw")


def cut_cases(data):
    """Ways to cut a file: inside the header (three places) and inside the data."""
    head = data.index(b"Binary:\n") + 8 if b"Binary:" in data else data.index(b"Values:\n") + 8
    return {"in title": data[:10], "in variables": data[:data.index(b"\tvc")],
            "before data": data[:head - 8], "in data": data[:head + (len(data) - head) // 2],
            "last byte": data[:-1] if b"Binary:" in data else data[:data.rindex(b"\t")]}


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("where", ["in title", "in variables", "before data", "in data",
                                   "last byte"])
def test_truncated_file_raises(tmp_path, binary, where):
    data = rawgen.plot_bytes("Transient Analysis", two_plots()[0][1], binary)
    (tmp_path / "cut.raw").write_bytes(cut_cases(data)[where])
    with pytest.raises(RawError):
        read_raw(tmp_path / "cut.raw")


def garble(data, how):
    """A damaged copy of data: wrong counts, bad fields, junk, a NaN."""
    nan = np.array([np.nan]).astype("<f8").tobytes()
    return {
        "more variables declared": data.replace(b"No. Variables: 3", b"No. Variables: 4"),
        "fewer variables declared": data.replace(b"No. Variables: 3", b"No. Variables: 2"),
        "points not a number": data.replace(b"No. Points: 21", b"No. Points: 2x"),
        "no flags": data.replace(b"Flags: real\n", b""),
        "junk header line": data.replace(b"Flags: real\n", b"Flags real\n"),
        "trailing bytes": data + b"\x01\x02\x03",
        "random bytes": bytes(np.random.default_rng(1).integers(0, 256, 600, dtype=np.uint8)),
        "nan in data": data[:-8] + nan,
        "not a header": b"garbage\n" + data,
    }[how]


@pytest.mark.parametrize("how", ["more variables declared", "fewer variables declared",
                                 "points not a number", "no flags", "junk header line",
                                 "trailing bytes",
                                 "random bytes", "nan in data", "not a header"])
def test_garbled_binary_raises(tmp_path, how):
    data = rawgen.plot_bytes("Transient Analysis", two_plots()[0][1], True)
    (tmp_path / "bad.raw").write_bytes(garble(data, how))
    with pytest.raises(RawError):
        read_raw(tmp_path / "bad.raw")


@pytest.mark.parametrize("old, new", [
    (b" 3\t", b" 4\t"),                      # a point index out of order
    (b"e-08\n", b"e-08 0.5\n"),              # an extra field shifts every later point
    (b"0.000000000000000e+00", b"zero"),     # a value that does not parse
])
def test_garbled_ascii_raises(tmp_path, old, new):
    data = rawgen.plot_bytes("Transient Analysis", two_plots()[0][1], False)
    assert old in data
    (tmp_path / "bad.raw").write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawError):
        read_raw(tmp_path / "bad.raw")


def test_ascii_cut_inside_last_number_raises(tmp_path):
    data = rawgen.plot_bytes("Transient Analysis", two_plots()[0][1], False)
    (tmp_path / "cut.raw").write_bytes(data.rstrip()[:-6])
    with pytest.raises(RawError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


def test_ascii_trailing_junk_raises(tmp_path):
    data = rawgen.plot_bytes("Transient Analysis", two_plots()[0][1], False)
    (tmp_path / "bad.raw").write_bytes(data + b"\nnot a plot\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "bad.raw")


@pytest.fixture(scope="module")
def ngspice_dir(tmp_path_factory):
    """Folder where ngspice ran tests/cases/rc_raw.cir (fails where ngspice is absent)."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: this test needs it and cannot run")
    out = tmp_path_factory.mktemp("ngspice")
    run = subprocess.run([exe, "-b", os.path.join(CASES, "rc_raw.cir")], cwd=out,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return out


def test_ngspice_binary_and_ascii_agree(ngspice_dir):
    for stem in ("rc_tran", "rc_ac"):
        b = read_raw(ngspice_dir / (stem + ".raw"))[0]
        a = read_raw(ngspice_dir / (stem + "_ascii.raw"))[0]
        assert b.variables == a.variables and b.npoints == a.npoints > 20
        for name in b.variables:
            assert vector(b, name) == pytest.approx(vector(a, name), rel=1e-12, abs=1e-15)


def test_ngspice_rc_corner_and_time_axis(ngspice_dir):
    ac = read_raw(ngspice_dir / "rc_ac.raw")[0]
    assert ac.is_complex
    assert f3db(vector(ac, "frequency"), vector(ac, "out")) == pytest.approx(12.5e6, rel=0.005)
    tran = read_raw(ngspice_dir / "rc_tran.raw")[0]
    t = vector(tran, "time")
    assert t[0] == 0 and t[-1] == pytest.approx(3e-6) and np.all(np.diff(t) > 0)
    assert np.max(np.abs(vector(tran, "in"))) == pytest.approx(0.5, abs=1e-3)


def test_ngspice_two_plots_in_one_binary_file(ngspice_dir):
    plots = read_raw(ngspice_dir / "rc_two.raw")
    assert [p.plotname for p in plots.values()] == ["Transient Analysis", "AC Analysis"]
    assert find_plot(plots, ["frequency"]).is_complex


def test_ngspice_file_cut_short_raises(ngspice_dir, tmp_path):
    data = (ngspice_dir / "rc_ac.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-16])
    with pytest.raises(RawError, match="truncated"):
        read_raw(tmp_path / "cut.raw")
