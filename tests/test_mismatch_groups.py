"""Mismatch groups: per-instance copies, mm_ok on the right devices, the note's section."""
import pytest

from meas import MeasError
from meas.mismatch_groups import group_of, markers, read_subckts, sample_values, splice, uniquify

NETLIST = """* test
.subckt leaf a b
XM1 a b a a sg13_lv_nmos w=1u l=1u $ first
XR1 a b
+ a rppd w=1u l=2u
.ends leaf
.subckt cusp_gain a b
Xcore a b mid leaf_pair
Cw a 0 1f
.ends cusp_gain
.subckt leaf_pair a b c
Xctrl a b leaf
Xatt b c leaf
.ends leaf_pair
"""


def test_uniquify_copies_and_marks():
    """Each instance path gets its own copy; only the kept path keeps its mismatch."""
    text, devices = uniquify(read_subckts([NETLIST]), lambda path: path.startswith("xcore.xctrl."))
    assert sorted(devices) == ["xcore.xatt.xm1", "xcore.xatt.xr1", "xcore.xctrl.xm1", "xcore.xctrl.xr1"]
    assert ".subckt leaf__xcore_xctrl a b" in text
    assert ".subckt leaf__xcore_xatt a b" in text
    ctrl = text.split(".subckt leaf__xcore_xctrl")[1].split(".ends")[0]
    att = text.split(".subckt leaf__xcore_xatt")[1].split(".ends")[0]
    assert "mm_ok=0" not in ctrl
    assert att.count("mm_ok=0") == 2
    assert "$ first" not in text


def test_unknown_subckt_fails():
    """An instance of a subcircuit that is not in the netlists is an error."""
    with pytest.raises(MeasError):
        uniquify(read_subckts([NETLIST.replace("Xatt b c leaf", "Xatt b c nowhere")]), lambda path: True)


def test_group_order():
    """The first matching group wins: a divider strip is not in the rest of cg_ctrl."""
    assert group_of("xcore.xctrl.xrdc1") == "ctrl_div"
    assert group_of("xcore.xctrl.xmb0a") == "ctrl_rest"
    assert group_of("xvi.xcm.xma1") == "cmamp_vi"
    assert group_of("xvi.xm1") == "vi"
    assert group_of("nowhere") is None


def write_log(root, k, text):
    d = root / "spec" / "mm_midgain" / ("tt_sample_%d" % k)
    d.mkdir(parents=True)
    (d / "run.log").write_text(text)


def test_sample_values(tmp_path):
    """Values are read per sample; a transient op is counted, an ngspice failure is listed,
    a log with neither value nor error fails."""
    write_log(tmp_path, 1, "gain_db = 2.0\n")
    write_log(tmp_path, 2, "Note: Transient op started\ngain_db = 2.5\n")
    write_log(tmp_path, 4, "Note: Transient op started\nError: Transient op failed, timestep too small\n")
    values, fallback, failed = sample_values(str(tmp_path), "midgain", "gain_db")
    assert values == {1: 2.0, 2: 2.5}
    assert fallback == [2, 4]
    assert failed == [4]
    write_log(tmp_path, 3, "nothing\n")
    with pytest.raises(MeasError):
        sample_values(str(tmp_path), "midgain", "gain_db")


BEGIN, END = markers("make mismatch")


def test_splice_replaces_section(tmp_path):
    """The generated section is appended once and then replaced in place."""
    note = tmp_path / "n.md"
    note.write_text("# Title\n\nText.\n")
    splice(str(note), BEGIN + "\none\n" + END)
    splice(str(note), BEGIN + "\ntwo\n" + END)
    text = note.read_text()
    assert text.count(BEGIN) == 1
    assert "two" in text and "one" not in text
    assert text.startswith("# Title")
    begin, end = markers("make mismatch-offset")
    splice(str(note), begin + "\noffset\n" + end)
    text = note.read_text()
    assert "two" in text and "offset" in text
