"""Post script of the bw bench: -3 dB bandwidth at maximum gain.

Reads DIR/bw.raw with vectors frequency and vout (complex differential output per unit
differential input, from an AC analysis). Prints f3db_mhz (rule in meas.ac.f3db) and
gain_lf_db (gain at the lowest frequency, the reference of the corner).
"""
import sys

from meas import cli
from meas.ac import f3db, gain_db
from meas.raw import vector


def figures(plot):
    """The bw bench's figures from an AC plot with frequency and vout."""
    freq, h = vector(plot, "frequency"), vector(plot, "vout")
    return {"f3db_mhz": f3db(freq, h) / 1e6, "gain_lf_db": gain_db(h)[0]}


def main(argv=None):
    """Script entry: read DIR/bw.raw and print its figures; returns the exit code."""
    parser = cli.parser("bw", "-3 dB bandwidth of the bw bench")
    return cli.run("bw", parser, argv, ["frequency", "vout"], lambda plot, args: figures(plot))


if __name__ == "__main__":
    sys.exit(main())
