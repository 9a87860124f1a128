"""The datasheet's plots from small synthetic runs laid out as `signoff sim` leaves them."""
import csv
import math
import shutil

import numpy as np
import pytest

import rawgen
from meas import plot_datasheet
from meas.bw import figures as bw_figures
from meas.gainlaw import figures as gainlaw_figures
from meas.noise import figures as noise_figures
from meas.raw import read_raw
from meas.thd import figures as thd_figures

K = 2.59
F0 = 1e6
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_lowv"]


def law_vectors(shift_db):
    """vc 0.10..0.90 V in 81 steps and the ideal law's linear gain, shifted by shift_db."""
    vc = np.round(np.arange(0.10, 0.905, 0.01), 6)
    return {"vc": vc, "gain": K * (1 / vc) * (1 - vc) / (1 + vc) * 10 ** (shift_db / 20)}


def bw_vectors(pole_hz):
    """Single pole with 20 dB of gain, 40 points a decade from 10 kHz to 1 GHz."""
    f = 1e4 * 10 ** (np.arange(201) / 40)
    return {"frequency": f + 0j, "vout": 10.0 / (1 + 1j * f / pole_hz)}


def noise_vectors(vin_nv):
    """A one-point noise1 plot: gain 4, two devices that add up to the output noise."""
    vout = 4 * vin_nv * 1e-9
    return {"frequency": np.array([1e6]), "inoise_spectrum": np.array([vin_nv * 1e-9]),
            "onoise_spectrum": np.array([vout]),
            "onoise_n.xdut.xvi.xm1.nsg13_lv_nmos": np.array([vout * 0.8]),
            "onoise_n.xdut.xout.xrfbp1.nr1": np.array([vout * 0.6])}


def thd_vectors(gain, hd3_dbc):
    """12 periods of a 1 MHz tone through gain with a known third harmonic."""
    rng = np.random.default_rng(4)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5, 1.5, 1200) / (100 * F0))])
    w = 2 * np.pi * F0 * t
    vin = 0.02 * np.sin(w)
    vout = gain * vin + 0.02 * gain * 10 ** (hd3_dbc / 20) * np.sin(3 * w + 0.4)
    return {"time": t, "vin": vin, "vout": vout}


class Runs:
    """A folder of bench run folders and the values.csv of each bench."""

    def __init__(self, root):
        self.root = root
        self.values = {}

    def add(self, bench, where, kind, vectors, figure, compute):
        """Write one run's raw file and cells.spice; record its figure as signoff would."""
        spec = self.root / ("cusp-gain.sim.%s" % bench) / "spec"
        folder = spec / bench / where.replace(" ", "_").replace("=", "_")
        folder.mkdir(parents=True)
        raw = rawgen.write_raw(folder / (bench + ".raw"), [(kind, vectors)])
        (folder / "cells.spice").write_text("* The cells of bench %s\n"
                                            "* cg_core, extracted by the project\n" % bench)
        self.values.setdefault(spec, []).append((figure, where, compute(read_raw(raw)[0])))
        return raw

    def write_values(self):
        """Each bench's spec/values.csv."""
        for spec, rows in self.values.items():
            with open(spec / "values.csv", "w", newline="") as fh:
                table = csv.writer(fh)
                table.writerow(["row", "where", "value", "unit", "netlist"])
                for row, where, value in rows:
                    table.writerow([row, where, "%.6g" % value, "", "schematic"])


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    """Every run the three plots need, at the five corners, written once."""
    r = Runs(tmp_path_factory.mktemp("made") / "runs")
    raws = {}
    for k, corner in enumerate(CORNERS):
        raws["gainlaw", corner] = r.add("gainlaw", corner, "DC transfer characteristic",
                                        law_vectors(0.3 * k), "gain_range",
                                        lambda p: gainlaw_figures(p)["range_db"])
        raws["bw", corner] = r.add("bw", corner, "AC Analysis", bw_vectors(8e6 + 2e6 * k),
                                   "bandwidth", lambda p: bw_figures(p)["f3db_mhz"])
        for gsel in (0, 0.5, 1):
            raws["thd", corner, gsel] = r.add(
                "thd", "%s gsel=%g" % (corner, gsel), "Transient Analysis",
                thd_vectors(10 ** ((20 * gsel - 10) / 20), -60 + 8 * gsel + k), "thd",
                lambda p: thd_figures(p, F0, 8)["thd_dbc"])
    for corner in ("tt", "ff_hot_lowv"):
        for gsel in (0.0, 0.25, 0.5, 0.75, 1.0):
            raws["noise", corner, gsel] = r.add(
                "noise", "%s gsel=%r" % (corner, gsel), "Noise Spectral Density Curves",
                noise_vectors(90 - 60 * gsel + (10 if corner != "tt" else 0)), "noise",
                lambda p: noise_figures(p)["vn_nv"])
    r.write_values()
    return r.root, raws


@pytest.fixture
def runs(made, tmp_path):
    """A copy of the runs that a test may damage."""
    root, raws = made
    shutil.copytree(root, tmp_path / "runs")
    return tmp_path / "runs", {key: tmp_path / "runs" / raw.relative_to(root)
                               for key, raw in raws.items()}


def png_size(path):
    """Width and height of a PNG from its IHDR chunk."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def test_writes_three_pngs(runs, tmp_path, capsys):
    root, _ = runs
    out = tmp_path / "out"
    out.mkdir()
    assert plot_datasheet.main([str(root), str(out)]) == 0
    for name in plot_datasheet.OUTPUTS:
        assert png_size(out / (name + ".png")) == (500, 350), name
    said = capsys.readouterr().out
    assert "read 10 noise runs" in said and "read 15 thd runs" in said


def test_noise_gain_from_gainlaw(runs):
    root, _ = runs
    corners, rows = plot_datasheet.limits()
    benches = {n: plot_datasheet.Bench(str(root), n, rows) for n in ("gainlaw", "noise")}
    law = plot_datasheet.read_gainlaw(benches["gainlaw"], corners)
    noise = plot_datasheet.read_noise(benches["noise"], law)

    # gsel 0.5 is vc 0.5 V, x 0.5 on the law: K (1/x)(1-x)/(1+x) at the corner's shift
    gain, vn = noise["ff_hot_lowv"][2]
    assert gain == pytest.approx(20 * math.log10(K * 2 / 3) + 1.2, abs=0.05)
    assert vn == pytest.approx(70.0)
    assert law["tt"][4] == pytest.approx(0.75, abs=0.01)


def test_one_plot_reads_its_own_benches(runs, tmp_path):
    # the bw plot alone needs no gainlaw, noise or thd run
    root, _ = runs
    out = tmp_path / "out"
    out.mkdir()
    for bench in ("gainlaw", "noise", "thd"):
        shutil.rmtree(root / ("cusp-gain.sim.%s" % bench))
    assert plot_datasheet.main([str(root), str(out), "bw_response"]) == 0
    assert [p.name for p in out.iterdir()] == ["bw_response.png"]


def check_fails(root, tmp_path, capsys, words):
    """The generator exits 1, names the fault and writes no PNG."""
    out = tmp_path / "out"
    out.mkdir()
    assert plot_datasheet.main([str(root), str(out)]) == 1
    err = capsys.readouterr().err
    assert "error" in err and words in err, err
    assert not list(out.iterdir())


def test_missing_raw_fails(runs, tmp_path, capsys):
    root, raws = runs
    raws["bw", "ss_hot"].unlink()
    check_fails(root, tmp_path, capsys, "bw.raw")


def test_truncated_raw_fails(runs, tmp_path, capsys):
    root, raws = runs
    raw = raws["thd", "ff_hot", 0.5]
    raw.write_bytes(raw.read_bytes()[:int(raw.stat().st_size * 0.7)])
    check_fails(root, tmp_path, capsys, "truncated")


def test_missing_run_fails(runs, tmp_path, capsys):
    root, raws = runs
    folder = raws["noise", "tt", 0.75].parent
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    check_fails(root, tmp_path, capsys, "gsel 0.75")


def test_failed_run_is_not_drawn(runs, tmp_path, capsys):
    # signoff records no value for a run that failed, though its raw file may be whole
    root, _ = runs
    values = root / "cusp-gain.sim.gainlaw" / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join(l for l in lines if ",ss_cold," not in l) + "\n")
    check_fails(root, tmp_path, capsys, "failed")


def test_changed_raw_fails(runs, tmp_path, capsys):
    root, raws = runs
    rawgen.write_raw(raws["bw", "tt"], [("AC Analysis", bw_vectors(30e6))])
    check_fails(root, tmp_path, capsys, "changed after the run")


def test_missing_values_fails(runs, tmp_path, capsys):
    root, _ = runs
    (root / "cusp-gain.sim.thd" / "spec" / "values.csv").unlink()
    check_fails(root, tmp_path, capsys, "values.csv")
