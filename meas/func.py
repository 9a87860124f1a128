"""Post script of the func bench: gain range from a transient with a slow control ramp.

Reads DIR/func.raw with vectors time, vin (differential input at the amplifier's pins), vout
(differential output) and vc. Each whole period of f0 after t_start gives one gain (one-period
least-squares fits of vout and vin) at the period's mean vc. The per-period vc must run one way
(reversals up to 0.1 mV are taken as flat), and at least 100 periods are needed. Prints
range_db and range2_db (widest windows within 1 and 2 dB of the minimax dB line against vc)
and cycles (periods used).
"""
import sys

import numpy as np

from meas import MeasError, cli
from meas.cycles import cycle_gains
from meas.law import widest_window
from meas.raw import vector

MIN_CYCLES = 100
VC_REVERSAL = 1e-4


def ordered(vc, g):
    """vc ascending with its gains; raises when the per-period vc does not run one way."""
    step = np.diff(vc)
    if not (np.all(step >= -VC_REVERSAL) or np.all(step <= VC_REVERSAL)):
        raise MeasError("vc is not monotone over the record (a ramp is expected)")
    order = np.argsort(vc, kind="stable")
    return vc[order], g[order]


def figures(plot, f0, t_start):
    """The func bench's figures from a transient plot with time, vin, vout and vc."""
    t = vector(plot, "time")
    vc, g = cycle_gains(t, vector(plot, "vin"), vector(plot, "vout"), vector(plot, "vc"),
                        f0, t_start)
    if len(g) < MIN_CYCLES:
        raise MeasError("%d whole periods after %.6g s: at least %d are needed"
                        % (len(g), t_start, MIN_CYCLES))
    vc, g = ordered(vc, g)
    return {"range_db": widest_window(vc, g, 1.0)[2], "range2_db": widest_window(vc, g, 2.0)[2],
            "cycles": len(g)}


def main(argv=None):
    """Script entry: read DIR/func.raw and print its figures; returns the exit code."""
    parser = cli.parser("func", "cycle-by-cycle gain range of the func bench")
    parser.add_argument("--f0", type=float, default=1e6, help="tone frequency, Hz")
    parser.add_argument("--t-start", type=float, default=20e-6, help="first period starts, s")
    return cli.run("func", parser, argv, ["time", "vin", "vout", "vc"],
                   lambda plot, args: figures(plot, args.f0, args.t_start))


if __name__ == "__main__":
    sys.exit(main())
