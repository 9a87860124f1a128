"""Plumbing shared by the post scripts: arguments, the raw file, figure printing, exit codes.

A post script reads DIR/NAME.raw, DIR being its first argument or else $SIGNOFF_DIR. It prints
every figure as ``name = number`` only once all of them are computed and finite; on any error
it prints ``meas.NAME: error: ...`` on stderr, prints no figure and exits 1.
"""
import argparse
import math
import os
import sys

from meas import MeasError
from meas.raw import find_plot, read_raw


def parser(name, about):
    """An argument parser with the run folder as optional first argument."""
    p = argparse.ArgumentParser(prog="python3 -m meas." + name, description=about)
    p.add_argument("dir", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    return p


def run_dir(arg):
    """The run folder: the argument, else $SIGNOFF_DIR; raises when neither is set."""
    path = arg or os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasError("no run folder: give DIR or set SIGNOFF_DIR")
    return path


def format_figures(figs):
    """Lines 'name = number' for every figure; raises if any is missing or not finite."""
    lines = []
    for name, val in figs.items():
        if val is None or not math.isfinite(float(val)):
            raise MeasError("figure %s is not a finite number (%r)" % (name, val))
        lines.append("%s = %.6g" % (name, float(val)))
    return lines


def run(name, argparser, argv, vectors, compute):
    """Parse argv, load the plot holding vectors from DIR/name.raw, print compute()'s figures."""
    args = argparser.parse_args(argv)
    try:
        path = os.path.join(run_dir(args.dir), name + ".raw")
        plot = find_plot(read_raw(path), vectors)
        lines = format_figures(compute(plot, args))
    except (MeasError, ArithmeticError, OSError) as exc:
        print("meas.%s: error: %s" % (name, exc), file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
