"""Kit rules of layout/rules.py on small drawn cases."""
import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

from layout import rules

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "layout", "rules.py")

ACTIV, GATPOLY, PSD, IND, NWELL = (1, 0), (5, 0), (14, 0), (27, 0), (31, 0)
METAL = {name: layer for name, layer, _ in rules.WIDE_RULES}


def draw(path, boxes, cell="top"):
    """Write a one-cell GDS of boxes [(layer, (x1, y1, x2, y2)), ...] in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (x1, y1, x2, y2) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def judge(tmp_path, capsys, boxes):
    """Exit status and figures of rules.py on the drawn boxes."""
    status = rules.main([draw(tmp_path / "case.gds", boxes), "top"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("verdict: ")
    figures = dict(line.split(" = ") for line in lines[:-1])
    return status, {name: float(value) for name, value in figures.items()}


def nmos(x, y):
    """An N+ area 2 um by 1 um at (x, y) with a gate across it."""
    return [(ACTIV, (x, y, x + 2, y + 1)), (GATPOLY, (x + 0.9, y - 0.2, x + 1.1, y + 1.2))]


def tie(x, y):
    """A substrate tie 1 um square at (x, y) under pSD."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def lines(layer, width, space, run, width2=None):
    """Two parallel lines of the widths and space (um) over the run (um)."""
    width2 = width2 or width
    return [(layer, (0, 0, width, run)),
            (layer, (width + space, 0, width + space + width2, run))]


# LU.b

def test_nmos_10um_from_tie_passes(tmp_path, capsys):
    status, figures = judge(tmp_path, capsys, nmos(0, 0) + tie(10, 0))
    assert status == 0
    assert figures["lub_max_um"] == pytest.approx(10.0, abs=0.01)
    assert figures["lub_violations"] == 0


def test_nmos_30um_from_tie_fails(tmp_path, capsys):
    status, figures = judge(tmp_path, capsys, nmos(0, 0) + tie(30, 0))
    assert status == 1
    assert figures["lub_max_um"] == pytest.approx(30.0, abs=0.01)
    assert figures["lub_violations"] == 1


def test_nplus_inside_nwell_not_judged(tmp_path, capsys):
    boxes = nmos(0, 0) + [(NWELL, (-1, -1, 3, 2))] + nmos(0, 10) + tie(5, 10)
    status, figures = judge(tmp_path, capsys, boxes)
    assert status == 0
    assert figures["lub_max_um"] == pytest.approx(5.0, abs=0.01)


def test_far_end_of_long_area_fails(tmp_path, capsys):
    # the kit's deck passes this area, because a part of it is within reach
    boxes = [(ACTIV, (0, 0, 40, 1))] + tie(-2, 0)
    status, figures = judge(tmp_path, capsys, boxes)
    assert status == 1
    assert figures["lub_max_um"] == pytest.approx(41.0, abs=0.01)
    assert figures["lub_violations"] == 1


def test_distance_is_euclidean(tmp_path, capsys):
    status, figures = judge(tmp_path, capsys, nmos(0, 0) + tie(17, 15))
    assert status == 1
    assert figures["lub_max_um"] == pytest.approx((17**2 + 15**2) ** 0.5, abs=0.01)


def test_nplus_without_tie_fails(tmp_path, capsys):
    status, figures = judge(tmp_path, capsys, nmos(0, 0))
    assert status == 1
    assert figures["lub_max_um"] == float("inf")
    assert figures["lub_violations"] == 1


# wide-metal spacing

@pytest.mark.parametrize("name", ["m2", "m3", "m4", "m5"])
@pytest.mark.parametrize("space, violations", [(0.30, 0), (0.22, 1)])
def test_wide_lines_over_5um(tmp_path, capsys, name, space, violations):
    status, figures = judge(tmp_path, capsys, lines(METAL[name], 0.5, space, 5))
    assert figures["wide_space_%s_violations" % name] == violations
    assert status == (1 if violations else 0)


def test_narrow_lines_not_judged(tmp_path, capsys):
    status, figures = judge(tmp_path, capsys, lines(METAL["m2"], 0.3, 0.21, 5))
    assert status == 0
    assert figures["wide_space_m2_violations"] == 0


def test_wide_beside_narrow_fails(tmp_path, capsys):
    status, figures = judge(tmp_path, capsys, lines(METAL["m2"], 0.5, 0.22, 5, width2=0.3))
    assert figures["wide_space_m2_violations"] == 1
    assert status == 1


def test_short_run_not_judged(tmp_path, capsys):
    status, figures = judge(tmp_path, capsys, lines(METAL["m2"], 0.5, 0.22, 1.0))
    assert status == 0
    assert figures["wide_space_m2_violations"] == 0


@pytest.mark.parametrize("space, violations", [(0.22, 0), (0.20, 1)])
def test_metal1_wide_lines(tmp_path, capsys, space, violations):
    status, figures = judge(tmp_path, capsys, lines(METAL["m1"], 0.4, space, 2))
    assert figures["wide_space_m1_violations"] == violations
    assert status == (1 if violations else 0)


@pytest.mark.parametrize("name", ["m1", "m2"])
@pytest.mark.parametrize("space, violations", [(0.7, 0), (0.5, 1)])
def test_lines_wider_than_10um(tmp_path, capsys, name, space, violations):
    status, figures = judge(tmp_path, capsys, lines(METAL[name], 12, space, 20))
    assert figures["wide_space_%s_violations" % name] == violations
    assert status == (1 if violations else 0)


@pytest.mark.parametrize("space, violations", [(5.0, 0), (4.0, 1)])
def test_topmetal2_wide_lines(tmp_path, capsys, space, violations):
    status, figures = judge(tmp_path, capsys, lines(METAL["tm2"], 6, space, 60))
    assert figures["wide_space_tm2_violations"] == violations
    assert status == (1 if violations else 0)


def test_topmetal2_inside_inductor_not_judged(tmp_path, capsys):
    boxes = lines(METAL["tm2"], 6, 4.0, 60) + [(IND, (-1, -1, 17, 61))]
    status, figures = judge(tmp_path, capsys, boxes)
    assert status == 0
    assert figures["wide_space_tm2_violations"] == 0


# command line

def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def test_command_prints_figures_and_verdict(tmp_path):
    path = draw(tmp_path / "case.gds", nmos(0, 0) + tie(10, 0) + lines(METAL["m2"], 0.5, 0.22, 5))
    result = run_script(path, "top")
    assert result.returncode == 1
    out = result.stdout.splitlines()
    assert "lub_violations = 0" in out
    assert "wide_space_m2_violations = 1" in out
    assert out[-1] == "verdict: FAIL (wide_space_m2_violations)"


def test_missing_cell_exits_2(tmp_path):
    result = run_script(draw(tmp_path / "case.gds", nmos(0, 0) + tie(10, 0)), "cg_core")
    assert result.returncode == 2
    assert "no cell cg_core" in result.stderr
    assert "verdict" not in result.stdout


@pytest.mark.parametrize("content", [None, "not a layout\n"])
def test_missing_or_unreadable_file_exits_2(tmp_path, content):
    path = tmp_path / "case.gds"
    if content is not None:
        path.write_text(content)
    assert run_script(str(path), "top").returncode == 2


def test_empty_cell_exits_2(tmp_path, capsys):
    assert rules.main([draw(tmp_path / "case.gds", []), "top"]) == 2


# kit values

def kit_key(rule):
    """The kit's key of a rule value: M2.e to M5.e share Mn_e."""
    layer, letter = rule.split(".")
    return ("Mn" if layer in ("M2", "M3", "M4", "M5") else layer) + "_" + letter


def test_values_match_the_kit_deck():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                        "drc", "rule_decks", "sg13g2_tech_default.json")
    with open(path) as handle:
        kit = json.load(handle)["drc_rules"]
    assert rules.LUB_UM == kit["LU_b"]
    for _, _, checks in rules.WIDE_RULES:
        for rule, space, width, run in checks:
            key = kit_key(rule)
            assert (space, width, run) == (kit[key], kit[key + "_w"], kit[key + "_cr"]), rule
