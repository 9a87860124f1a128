"""Datasheet table of figures"""
import pytest

from meas import MeasError
from meas import datasheet_table as dt

CONFIG = '''
[[spec]]
name = "gain"
figure = "gainlaw.range_db"
min = 30
unit = "dB"
about = "Gain range"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 3
unit = "mV"
samples = 3
statistic = "sigma"
about = "Offset sigma"

[[spec]]
name = "pm"
figure = "stb_ctrl.pm_deg"
min = 55
unit = "deg"
at = {gsel = [0, 1]}
about = "Phase margin"

[[spec]]
name = "op_gain"
figure = "gainlaw.op_drift_mv"
max = 0.1
about = "Operating point"

[[spec]]
name = "agree"
figure = "model.err_db"
max = 0.5
corners = ["tt"]
about = "Model gap"
'''

VALUES = '''row,where,value,unit,netlist
gain,ss_cold,35.5,dB,schematic
gain,tt,37.0,dB,schematic
gain,ff_hot,36.1,dB,schematic
offset,tt sample 1,1.0,mV,schematic
offset,tt sample 2,2.0,mV,schematic
offset,tt sample 3,4.0,mV,schematic
pm,tt gsel=0,70,deg,schematic
pm,tt gsel=1,60,deg,schematic
pm,ss_cold gsel=0,57,deg,schematic
op_gain,tt,0.001,mV,schematic
'''

TABLE = '''| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain range | at least 30 | 35.5 | dB | ss_cold | 35.5 | 37 | met on the schematic |
| Offset sigma | at most 3 | 1.53 | mV | tt, sigma of 3 samples | 1.53 | 1.53 | met on the schematic |
| Phase margin | at least 55 | 57 | deg | ss_cold gsel=0 | 57 | 70 | met on the schematic |
| Operating point | at most 0.1 | 0.001 | mV | tt | 0.001 | 0.001 | met on the schematic |
| Model gap | at most 0.5 |  | dB |  |  |  | not measured |
'''


@pytest.fixture
def run(tmp_path):
    (tmp_path / "cfg.toml").write_text(CONFIG)
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(VALUES)
    (spec / "table.md").write_text(TABLE)
    return str(tmp_path / "cfg.toml"), str(spec)


def lines_of(text):
    """{figure: cells} of a generated table."""
    out = {}
    for line in text.splitlines()[2:]:
        cells = [c.strip() for c in line.split("|")[1:-1]]
        out[cells[0]] = cells
    return out


def test_min_typ_max_and_status(run):
    rows = lines_of(dt.table([run]))
    print("gain row:", rows["Gain range"])
    assert rows["Gain range"][3:7] == ["35.5", "37", "37", "dB"]
    assert rows["Gain range"][2] == "at least 30"
    assert rows["Gain range"][8] == "met on the schematic"
    assert rows["Gain range"][7] == dt.WHOLE_CIRCUIT


def test_typ_lists_each_setting_at_tt_and_min_max_span_all(run):
    rows = lines_of(dt.table([run]))
    assert rows["Phase margin"][1] == "5 corners, gsel 0, 1"
    assert rows["Phase margin"][3:6] == ["57", "70/60", "70"]
    assert rows["Phase margin"][7] == "schematic (cg_ctrl block bench)"


def test_typ_of_a_bench_with_several_loops_is_the_worst_loop(run):
    with open(run[1] + "/values.csv", "a") as fh:
        fh.write("pm,tt gsel=0,58,deg,schematic\npm,tt gsel=1,75,deg,schematic\n")
    rows = lines_of(dt.table([run]))
    assert rows["Phase margin"][3:6] == ["57", "58", "75"]


def test_sigma_row_is_the_sample_standard_deviation(run):
    rows = lines_of(dt.table([run]))
    assert rows["Offset sigma"][1] == "tt, 3 seeds, sigma"
    assert rows["Offset sigma"][4] == "1.528"


def test_sigma_as_signoff_writes_it(run):
    with open(run[1] + "/values.csv", "w") as fh:
        fh.write(VALUES.split("offset,")[0] + 'offset,"tt, sigma of 3 samples",1.53,mV,schematic\n')
    rows = lines_of(dt.table([run]))
    assert rows["Offset sigma"][3:6] == ["1.53", "1.53", "1.53"]


def test_op_rows_left_out_and_unmeasured_rows_kept(run):
    rows = lines_of(dt.table([run]))
    assert "Operating point" not in rows
    assert rows["Model gap"][8] == "not measured"
    assert rows["Model gap"][1] == "tt"


def test_garbled_table_fails(run, tmp_path):
    with open(run[1] + "/table.md", "a") as fh:
        fh.write("| broken | line |\n")
    with pytest.raises(MeasError):
        dt.table([run])


def test_missing_run_fails(run, tmp_path):
    with pytest.raises(MeasError):
        dt.table([(run[0], str(tmp_path / "nowhere"))])


def test_insert_needs_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("a\n%s\nold\n%s\nb\n" % (dt.BEGIN, dt.END))
    dt.insert(str(page), "new\n")
    assert page.read_text() == "a\n%s\nnew\n%s\nb\n" % (dt.BEGIN, dt.END)
    page.write_text("no markers\n")
    with pytest.raises(MeasError):
        dt.insert(str(page), "new\n")


def test_a_lone_at_value_is_one_setting(run):
    cfg, spec = run
    with open(cfg, "a") as fh:
        fh.write('\n[[spec]]\nname = "lowv"\nfigure = "thd.thd_dbc"\nmax = -40\nunit = "dBc"\n'
                 'corners = ["ff_hot"]\nat = {gsel = [0, 1], vdd = 1.08}\nabout = "THD low supply"\n')
    with open(spec + "/values.csv", "a") as fh:
        fh.write("lowv,ff_hot gsel=0 vdd=1.08,-55,dBc,schematic\nlowv,ff_hot gsel=1 vdd=1.08,-42,dBc,schematic\n")
    with open(spec + "/table.md", "a") as fh:
        fh.write("| THD low supply | at most -40 | -42 | dBc | ff_hot gsel=1 vdd=1.08 | -55 | -42 | met on the schematic |\n")
    rows = lines_of(dt.table([run]))
    print("lowv row:", rows["THD low supply"])
    assert rows["THD low supply"][1] == "ff_hot, gsel 0, 1, vdd 1.08"
    assert rows["THD low supply"][3:6] == ["-55", "-", "-42"]
