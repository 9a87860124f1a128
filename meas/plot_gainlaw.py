"""Plot of the gain law (gain against vc) from a gainlaw run folder, for the README (generated PNG).

Usage: python3 -m meas.plot_gainlaw RUN_DIR OUT.png. Reads RUN_DIR/gainlaw.raw (vectors vc
and gain), draws the gain in dB, the minimax line over the widest +-1 dB window and that
window's error, and writes a small PNG. Fails (exit 1) on a missing or unreadable input.
"""
import sys

import numpy as np

from meas import MeasError
from meas.law import minimax_line, widest_window
from meas.raw import find_plot, read_raw, vector


def main(argv=None):
    """Script entry: write the plot; returns the exit code."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m meas.plot_gainlaw RUN_DIR OUT.png", file=sys.stderr)
        return 1
    try:
        plot = find_plot(read_raw(argv[0] + "/gainlaw.raw"), ["vc", "gain"])
        vc = vector(plot, "vc").real
        g = 20 * np.log10(np.abs(vector(plot, "gain")))
        order = np.argsort(vc)
        vc, g = vc[order], g[order]
        i0, i1, rng, err = widest_window(vc, g, 1.0)
        a, b, _ = minimax_line(vc[i0:i1 + 1], g[i0:i1 + 1])
    except (MeasError, OSError) as exc:
        print("meas.plot_gainlaw: error: %s" % exc, file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    ax.plot(vc, g, "k.-", ms=3, lw=0.8, label="gain (schematic, tt, make gainlaw)")
    xs = vc[i0:i1 + 1]
    ax.plot(xs, a * xs + b, "r-", lw=1.0, label="minimax line, %.1f dB within +-1 dB" % rng)
    ax.set_xlabel("vc (V), vref = 0.5 V")
    ax.set_ylabel("differential gain (dB)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
