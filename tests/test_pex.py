# layout/pex.py on a small extracted netlist

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(__file__)), "layout"))
import pex  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "pex_small.spice")


def caps(lines):
    out = {}
    for line in lines:
        tok = line.split()
        if tok and tok[0][:2] in ("Cg", "Cc"):
            out[tuple(sorted(tok[1:3]))] = float(tok[3])
    return out


def test_bodies_go_to_their_resistors_ends():
    out, bodies, before, _ = pex.reduce(open(CASE).read().split("\n"))
    print("pex: %d bodies, %d capacitors in" % (bodies, before))
    assert bodies == 2 and before == 9
    assert not any(line.startswith("Rfloat") for line in out)
    got = caps(out)
    # body0 (X0 between a and m): its 4 fF to ground half at each end, and its
    # couplings to its own ends (0.2 fF each) as 0.1 fF from a to m, grounded
    assert got[("a", "vss")] == pytest.approx(2.2e-15)
    assert got[("m", "vss")] == pytest.approx(2.5e-15)
    # body1 (X1 between m and b) couples 2 fF to c: 1 fF from each of m and b
    assert got[("c", "m")] == pytest.approx(1e-15)
    assert got[("b", "c")] == pytest.approx(1e-15)
    assert not any(n.startswith("body") for pair in got for n in pair)


def test_every_net_keeps_its_capacitance():
    out, _, _, _ = pex.reduce(open(CASE).read().split("\n"))
    got = caps(out)
    # c: 2 fF from body1, 1.5 fF to a, 0.4 fF to b (grounded at both ends), 1 fF to ground
    total_c = sum(v for k, v in got.items() if "c" in k)
    assert total_c == pytest.approx(2e-15 + 1.5e-15 + 0.4e-15 + 1e-15)
    # b's own 0.4 fF to c is under 1 fF, so it went to ground at both ends
    assert got[("b", "vss")] == pytest.approx(0.15e-15 + 0.15e-15 + 0.4e-15)
    assert got[("c", "vss")] == pytest.approx(1.4e-15)
    assert got[("a", "c")] == pytest.approx(1.5e-15)


def test_a_body_with_no_resistor_fails():
    lines = ["X0 c vss vss sg13_lv_nmos w=1u l=1u", "Cw0 lone c 1e-15", "Rfloat0 lone 0 1e15",
             ".ends cell"]
    with pytest.raises(SystemExit):
        pex.reduce(lines)
