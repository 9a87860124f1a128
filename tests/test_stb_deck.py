"""The stability decks' writer and its double injection, run in ngspice on a known loop."""
import os
import shutil
import subprocess

import numpy as np
import pytest

from meas import stb_deck
from meas.raw import read_raw
from meas.stb import phase_margin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_committed_decks_are_the_writers_output():
    """bench/stb_att.sp and bench/stb_out.sp hold exactly what meas/stb_deck.py writes."""
    for path, (bench, what, loops) in stb_deck.DECKS.items():
        with open(os.path.join(ROOT, path)) as f:
            assert f.read() == stb_deck.deck(bench, what, loops), path


def test_every_loop_injects_current_on_each_side():
    """A DM loop injects in antiphase on two probes, a CM loop in phase, and each loop on two B nodes."""
    for name, _, probes in stb_deck.ATT + stb_deck.OUT:
        injected = [s for _, _, _, s, inj in probes if inj]
        assert len(injected) == 2, name
        assert sorted(injected) == ([-1, 1] if name.endswith("_dm") else [1, 1]), name


TOY = """toy loop whose driven end is not high-impedance
.subckt toy
E1 ai 0 b 0 -100
R1 ai a 1k
Vlp a b dc 0
R2 b 0 2k
C2 b 0 1n
.ends toy
Xdut toy
"""


def toy_deck():
    probes = [("xdut.vlp", "xdut.a", "xdut.b", 1, True)]
    lines = TOY.splitlines()
    lines.append("Ii_toy_0 0 xdut.b dc 0 ac 0")
    lines += [".control", "set appendwrite"] + stb_deck.loop_block("toy", probes) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_double_injection_matches_the_true_loop_gain(tmp_path):
    """An inverting gain of 100 behind 1 kOhm into 2 kOhm || 1 nF: T = 100 Z2/(1k + Z2).

    The voltage injection alone would read 100 + 1k/Z2 (150.5 at DC); the deck must give
    the true 66.7 and its pole at 239 kHz at every frequency of the sweep.
    """
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is a tool of this machine and must be on PATH")
    (tmp_path / "toy.sp").write_text(toy_deck())
    run = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    plots = read_raw(str(tmp_path / "stb.raw"))
    assert len(plots) == 1
    p = plots[min(plots)]
    f = p.data["frequency"].real
    t = p.data["t_toy"]
    z2 = 1 / (1 / 2e3 + 2j * np.pi * f * 1e-9)
    true = 100 * z2 / (1e3 + z2)
    assert np.allclose(t, true, rtol=1e-6)
    pm, ugf, n = phase_margin(f, t)
    assert n == 1 and pm == pytest.approx(90.9, abs=0.5) and ugf == pytest.approx(15.9e6, rel=0.02)
