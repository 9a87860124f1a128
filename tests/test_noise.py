"""Noise contributions by group from a synthetic noise1 plot with known shares."""
import math

import numpy as np

from meas.noise import group_of, main
from tests.rawgen import plot_bytes


def noise_plot(extra_out=0.0):
    """Two devices (att 3 nV, vi 4 nV at the output) with sub-sources; gain 2; total 5 nV."""
    v = {"frequency": np.array([1e6]),
         "inoise_spectrum": np.array([2.5e-9]),
         "onoise_spectrum": np.array([math.sqrt(25e-18 + extra_out ** 2)]),
         "onoise_n.xdut.xcore.xatt.xm1.nsg13_lv_nmos": np.array([3e-9]),
         "onoise_n.xdut.xcore.xatt.xm1.nsg13_lv_nmos_idid": np.array([2.9e-9]),
         "onoise_n.xdut.xvi.xm1.nsg13_lv_nmos": np.array([4e-9]),
         "onoise_n.xdut.xvi.xm1.nsg13_lv_nmos_flicker": np.array([1e-9])}
    return plot_bytes("Noise Spectral Density Curves", v)


def test_groups(tmp_path, capsys):
    """Shares 36 % and 64 %, input-referred 1.5 and 2 nV; sub-sources are not counted twice."""
    (tmp_path / "noise.raw").write_bytes(noise_plot())
    assert main([str(tmp_path)]) == 0
    out = dict(l.split(" = ") for l in capsys.readouterr().out.strip().split("\n"))
    assert abs(float(out["vn_nv"]) - 2.5) < 1e-6
    assert abs(float(out["share_att_pct"]) - 36.0) < 1e-3
    assert abs(float(out["share_vi_pct"]) - 64.0) < 1e-3
    assert abs(float(out["vn_vi_nv"]) - 2.0) < 1e-6


def test_total_mismatch_fails(tmp_path):
    """A total that the devices do not add up to is an error, not a figure."""
    (tmp_path / "noise.raw").write_bytes(noise_plot(extra_out=3e-9))
    assert main([str(tmp_path)]) == 1


def test_output_stage_groups_apart(tmp_path, capsys):
    # RF cells, Rfb, Rin, the cancel strips and the level shift each land in their own group
    names = {"xout.xrfp1.nsg13_lv_pmos": "out_rf", "xout.xrfbp1.nr1": "out_rfb",
             "xout.xrinp.nr1": "out_rin", "xout.xrcap.nr1": "out_cancel",
             "xout.xrls.nr1": "out_ls", "xout.xmls.nsg13_lv_nmos": "out_ls",
             "xout.xmtp.nsg13_lv_nmos": "out_trim", "xcore.xatt.xmcp.nsg13_lv_nmos": "att_copies",
             "xcore.xatt.xota.xm1.nsg13_lv_nmos": "att_ota", "xvi.xcm.xma1.nsg13_lv_nmos": "vi_cm"}
    for name, group in names.items():
        assert group_of("onoise_n.xdut." + name) == group, name
