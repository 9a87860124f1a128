"""Post script of the gainlaw bench: range within +-1 dB and +-2 dB of the minimax dB line.

Reads DIR/gainlaw.raw with vectors vc (control voltage, one point a step, ascending or
descending, at least 81 steps) and gain (linear magnitude of the differential voltage gain; a
complex vector counts by its magnitude). Prints range_db and range2_db (widest windows within
1 and 2 dB), law_err_db (minimax error over the design window vc 0.163..0.837 V, D8; where no
sample falls exactly on an end, one is added there by linear interpolation in dB between its
two neighbours, so that the figure covers the whole window), gain_top_db and gain_bottom_db
(gain at the ends of the 1 dB window) and vc_lo, vc_hi (the ends of that window, V).
"""
import sys

import numpy as np

from meas import MeasError, cli
from meas.ac import gain_db
from meas.law import widest_window, window_error
from meas.raw import vector

MIN_STEPS = 81
DESIGN_WINDOW = (0.163, 0.837)


def sweep(plot):
    """vc ascending and gain in dB from the plot, checked for length and monotone vc."""
    vc = np.asarray(vector(plot, "vc"))
    if np.iscomplexobj(vc):
        if np.any(vc.imag != 0):
            raise MeasError("vc has an imaginary part")
        vc = vc.real
    g = gain_db(vector(plot, "gain"))
    if len(vc) < MIN_STEPS:
        raise MeasError("%d vc steps: at least %d are needed" % (len(vc), MIN_STEPS))
    step = np.diff(vc)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasError("vc is neither strictly ascending nor strictly descending")
    return (vc, g) if step[0] > 0 else (vc[::-1], g[::-1])


def with_ends(vc, g, lo, hi):
    """vc, g with samples interpolated (linear in dB) at lo and hi; both must lie in the sweep."""
    if lo < vc[0] or hi > vc[-1]:
        raise MeasError("sweep %.4g..%.4g V does not cover the design window %.4g..%.4g V"
                        % (vc[0], vc[-1], lo, hi))
    extra = [v for v in (lo, hi) if not np.any(np.isclose(vc, v, rtol=0, atol=1e-9))]
    x = np.concatenate([vc, extra])
    order = np.argsort(x, kind="stable")
    return x[order], np.concatenate([g, np.interp(extra, vc, g)])[order]


def figures(plot):
    """The gainlaw bench's figures from a plot with vc and gain."""
    vc, g = sweep(plot)
    i0, i1, span, _ = widest_window(vc, g, 1.0)
    span2 = widest_window(vc, g, 2.0)[2]
    law = window_error(*with_ends(vc, g, *DESIGN_WINDOW), *DESIGN_WINDOW)
    return {
        "range_db": span, "range2_db": span2, "law_err_db": law,
        "gain_top_db": max(g[i0], g[i1]), "gain_bottom_db": min(g[i0], g[i1]),
        "vc_lo": vc[i0], "vc_hi": vc[i1],
    }


def main(argv=None):
    """Script entry: read DIR/gainlaw.raw and print its figures; returns the exit code."""
    parser = cli.parser("gainlaw", "gain range of the gainlaw bench")
    return cli.run("gainlaw", parser, argv, ["vc", "gain"], lambda plot, args: figures(plot))


if __name__ == "__main__":
    sys.exit(main())
