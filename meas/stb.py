"""Post script of the stb benches: phase margin of each loop.

Reads DIR/BENCH.raw (BENCH = stb_att, stb_out, stb_ctrl: the bench name is the first
argument after the folder, default stb), one AC plot per loop, each holding frequency and
one vector t_LOOP, the loop gain T = -v(return)/v(forward) (positive real at low frequency
for a negative-feedback loop). For each loop, in file order, prints pm_deg (judged by
signoff, once per loop) and pm_LOOP_deg and ugf_LOOP_mhz for the datasheet. A loop whose
gain never reaches 1 has no crossover: it is printed with pm 180 and ugf 0, and says so on
stderr. A loop whose low-frequency gain is not positive real (a positive-feedback loop) is an
error.
"""
import argparse
import math
import os
import sys

import numpy as np

from meas import MeasError
from meas.cli import format_figures, run_dir
from meas.raw import read_raw


def phase_margin(freq, t):
    """(pm_deg, ugf_hz) of loop gain t over freq: 180 + phase at the first fall through |t| = 1."""
    freq, t = np.asarray(freq, float), np.asarray(t, complex)
    if len(freq) < 10 or not np.all(np.diff(freq) > 0):
        raise MeasError("loop gain needs at least 10 rising frequencies")
    if not np.all(np.isfinite(t)):
        raise MeasError("loop gain has non-finite values")
    if t[0].real <= 0 or abs(t[0].imag) > abs(t[0].real):
        raise MeasError("loop gain at %.3g Hz is %s: not a negative-feedback loop" % (freq[0], t[0]))
    mag = np.abs(t)
    if mag[0] < 1:
        return 180.0, 0.0
    idx = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(idx) == 0:
        raise MeasError("loop gain stays above 1 up to %.3g Hz" % freq[-1])
    i = idx[0]
    lf, lm = np.log(freq[i:i + 2]), np.log(mag[i:i + 2])
    w = (0 - lm[0]) / (lm[1] - lm[0])
    ugf = math.exp(lf[0] + w * (lf[1] - lf[0]))
    # phase at the crossover, interpolated between the two bracketing points on
    # the short way round, then read in (-270, +90] deg: a loop that has lost
    # more than 270 deg is taken as having crossed -180 (negative margin)
    a0, a1 = np.angle(t[i]), np.angle(t[i + 1])
    d = (a1 - a0 + np.pi) % (2 * np.pi) - np.pi
    phase = math.degrees(a0 + w * d)
    phase = (phase - 90.0) % 360.0 - 270.0
    return 180.0 + phase, ugf


def loops(plots):
    """[(name, freq, t)] for every plot holding frequency and one t_* vector, in file order."""
    out = []
    for idx in sorted(plots):
        p = plots[idx]
        names = [n for n in p.variables if n.startswith("t_")]
        if len(names) != 1 or "frequency" not in p.data:
            raise MeasError("plot %r holds %s, not frequency and one t_LOOP" % (p.plotname, p.variables))
        out.append((names[0][2:], p.data["frequency"].real, p.data[names[0]]))
    if not out:
        raise MeasError("no loop in the raw file")
    return out


def main(argv=None):
    """Script entry: print each loop's phase margin; returns the exit code."""
    ap = argparse.ArgumentParser(prog="python3 -m meas.stb", description=__doc__.split("\n")[0])
    ap.add_argument("dir", nargs="?")
    ap.add_argument("--bench", default="stb")
    args = ap.parse_args(argv)
    try:
        plots = read_raw(os.path.join(run_dir(args.dir), "stb.raw"))
        lines = []
        for name, freq, t in loops(plots):
            pm, ugf = phase_margin(freq, t)
            if ugf == 0:
                print("meas.stb: loop %s: gain below 1 at every frequency" % name, file=sys.stderr)
            lines += format_figures({"pm_deg": pm, "pm_%s_deg" % name: pm, "ugf_%s_mhz" % name: ugf / 1e6})
    except (MeasError, ArithmeticError, OSError) as exc:
        print("meas.stb: error: %s" % exc, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
