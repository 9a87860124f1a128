"""Post script of the stb benches: phase margin of each loop at every falling crossing.

Reads DIR/stb.raw (written by stb_att, stb_out or stb_ctrl), one AC plot per loop, each
holding frequency and one vector t_LOOP, the loop gain (positive real at low frequency for
a negative-feedback loop whose gain there is 1 or more; the decks take it from two
injections, meas/stb_deck.py). For each
loop, in file order, it finds every frequency where |T| falls through 1, reads the margin
180 + phase(T) at each, and prints the least of them: pm_deg (judged by signoff, once per
loop), pm_LOOP_deg, ugf_LOOP_mhz (the crossing with the least margin) and xings_LOOP (how
many falling crossings there are). A loop whose gain rises above 1 only in a band (a loop
whose low frequencies another loop takes) is judged the same way at its falling crossings.
A plot may also hold z_NODE, a CM impedance per node from the same run: its peak
(zpk_NODE_ohm, zpk_NODE_mhz) and its value at 2 MHz (z2m_NODE_ohm) are printed too.
Only a loop whose gain stays below 1 at every frequency has no crossover: it is printed
with pm 180, ugf 0 and 0 crossings, and says so on stderr. A loop whose gain is 1 or more
at the lowest frequency but not positive real there (a positive-feedback loop), or which
stays above 1 up to the last frequency, is an error.
"""
import argparse
import math
import os
import sys

import numpy as np

from meas import MeasError
from meas.cli import format_figures, run_dir
from meas.raw import read_raw


def _margin_at(freq, t, mag, i):
    """(pm_deg, ugf_hz) at the falling crossing between points i and i + 1."""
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


def crossings(freq, t):
    """[(pm_deg, ugf_hz)] at every fall of |t| through 1, in rising frequency; [] when |t| < 1 throughout."""
    freq, t = np.asarray(freq, float), np.asarray(t, complex)
    if len(freq) < 10 or not np.all(np.diff(freq) > 0):
        raise MeasError("loop gain needs at least 10 rising frequencies")
    if not np.all(np.isfinite(t)):
        raise MeasError("loop gain has non-finite values")
    mag = np.abs(t)
    if mag[0] >= 1 and (t[0].real <= 0 or abs(t[0].imag) > abs(t[0].real)):
        raise MeasError("loop gain at %.3g Hz is %s: not a negative-feedback loop" % (freq[0], t[0]))
    if np.all(mag < 1):
        return []
    if mag[-1] >= 1:
        raise MeasError("loop gain stays above 1 up to %.3g Hz" % freq[-1])
    idx = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    return [_margin_at(freq, t, mag, i) for i in idx]


def phase_margin(freq, t):
    """(pm_deg, ugf_hz, n): the least margin over every falling crossing of |t| = 1, its
    frequency, and the number of falling crossings; (180, 0, 0) when |t| < 1 throughout."""
    xs = crossings(freq, t)
    if not xs:
        return 180.0, 0.0, 0
    pm, ugf = min(xs)
    return pm, ugf, len(xs)


def impedance_figures(plots):
    """Peak of every z_NAME vector (a CM impedance per node, ohm), where it sits, and its value at 2 MHz."""
    figs = {}
    for idx in sorted(plots):
        p = plots[idx]
        for n in p.variables:
            if not n.startswith("z_"):
                continue
            freq, mag = p.data["frequency"].real, np.abs(p.data[n])
            k = int(np.argmax(mag))
            figs["zpk_%s_ohm" % n[2:]] = mag[k]
            figs["zpk_%s_mhz" % n[2:]] = freq[k] / 1e6
            figs["z2m_%s_ohm" % n[2:]] = math.exp(np.interp(math.log(2e6), np.log(freq), np.log(mag)))
    return figs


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
            pm, ugf, n = phase_margin(freq, t)
            if n == 0:
                print("meas.stb: loop %s: gain below 1 at every frequency" % name, file=sys.stderr)
            lines += format_figures({"pm_deg": pm, "pm_%s_deg" % name: pm, "ugf_%s_mhz" % name: ugf / 1e6,
                                     "xings_%s" % name: n})
        lines += format_figures(impedance_figures(plots))
    except (MeasError, ArithmeticError, OSError) as exc:
        print("meas.stb: error: %s" % exc, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
