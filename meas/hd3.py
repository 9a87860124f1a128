"""Post script of the hd3 bench: third harmonic at each node of the signal path.

Reads DIR/hd3.raw (time, vin, vip, iatt, vtia, vout) and prints, for each signal, hd3_NAME_dbc
(third harmonic against the fundamental over the last 8 periods of 1 MHz) and, for the input and
the output, their fundamental in mVppd.
"""
import sys

import numpy as np

from meas import MeasError, cli
from meas.raw import vector
from meas.thd import spectrum

SIGNALS = ["vin", "vip", "iatt", "vtia", "vout"]


def hd3_dbc(t, v, f0, cycles):
    """Third harmonic in dBc of one record; raises when it holds no fundamental."""
    amp = spectrum(t, v, f0, cycles)
    if not amp[1] > 0 or not amp[3] > 0:
        raise MeasError("no fundamental or no third harmonic to compare")
    return float(20 * np.log10(amp[3] / amp[1]))


def figures(plot, f0=1e6, cycles=8):
    """hd3 of every signal and the input and output amplitudes."""
    t = vector(plot, "time")
    out = {"hd3_%s_dbc" % s: hd3_dbc(t, vector(plot, s), f0, cycles) for s in SIGNALS}
    out["vin_ppd_mv"] = 2e3 * spectrum(t, vector(plot, "vin"), f0, cycles)[1]
    out["vout_ppd_mv"] = 2e3 * spectrum(t, vector(plot, "vout"), f0, cycles)[1]
    return out


def main(argv=None):
    """Script entry: read DIR/hd3.raw and print its figures; returns the exit code."""
    parser = cli.parser("hd3", "third harmonic along the signal path")
    return cli.run("hd3", parser, argv, ["time"] + SIGNALS, lambda plot, args: figures(plot))


if __name__ == "__main__":
    sys.exit(main())
