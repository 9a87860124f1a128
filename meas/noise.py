"""Post script of the noise bench: input-referred density and contributions by device group.

Reads DIR/noise.raw, the noise1 plot of a one-point .noise run with a summary, holding
inoise_spectrum, onoise_spectrum and one onoise_<device> vector per noisy device. Prints
vn_nv (input-referred density in nV/rtHz, judged), then for each group (the block a device
sits in, from its hierarchical name) its share of the output noise power in per cent and its
input-referred density (vn_GROUP_nv = sqrt(group power) / gain). Rin, Rfb, the cancel strips,
the trim sinks and the level shifts are groups of their own; the TIA's nulling strips count
with its OTA. Fails if the groups do not add up to the total within 1 %.
"""
import math
import sys

import numpy as np

from meas import MeasError, cli
from meas.raw import vector

GROUPS = [("vi_cm", ("xvi.xcm.",)), ("vi", ("xvi.",)),
          ("att_cm", ("xatt.xcma.",)), ("att_ota", ("xatt.xota.",)),
          ("att_copies", ("xatt.xmc",)), ("att_ls", ("xatt.xmls", "xatt.xrls")),
          ("att", ("xatt.",)), ("ctrl", ("xctrl.",)),
          # the drawn core's extracted devices carry no block names
          ("core", ("xcore.",)),
          ("out_tia", ("xout.xtia.", "xout.xrz")), ("out_drv", ("xout.xdrv.",)),
          ("out_cm", ("xout.xcm",)), ("out_rfb", ("xout.xrfb",)), ("out_rf", ("xout.xrf",)),
          ("out_rin", ("xout.xrin",)), ("out_cancel", ("xout.xrca",)),
          ("out_trim", ("xout.xmt",)), ("out_ls", ("xout.xmls", "xout.xrls")),
          ("out", ("xout.",)), ("bias", ("xbias.",)), ("source", ())]


def group_of(name):
    """The group of a device's onoise vector name (the first GROUPS entry one of whose tags it holds)."""
    for key, tags in GROUPS:
        if any(tag in name for tag in tags):
            return key
    return "source"


def figures(plot):
    """vn_nv and the per-group figures from a noise1 plot with per-device vectors."""
    vin = float(vector(plot, "inoise_spectrum")[0])
    vout = float(vector(plot, "onoise_spectrum")[0])
    if vin <= 0 or vout <= 0:
        raise MeasError("noise densities must be positive")
    gain = vout / vin
    names = set(n for n in plot.variables if n.startswith("onoise_") and n != "onoise_spectrum")
    # a device's total is a name none of whose '_'-prefixes is itself a name; longer
    # names are that device's noise sources (flicker, thermal, gate, junctions...)
    dev = [n for n in names if not any(n[:i] in names for i in range(len(n)) if n[i] == "_")]
    if not dev:
        raise MeasError("no per-device noise vectors: run .noise with a summary point")
    power = {}
    for n in dev:
        power.setdefault(group_of(n), 0.0)
        power[group_of(n)] += float(plot.data[n][0]) ** 2
    total = sum(power.values())
    if abs(total - vout ** 2) > 0.01 * vout ** 2:
        raise MeasError("device contributions (%.4g V2/Hz) do not add up to the output noise (%.4g)"
                        % (total, vout ** 2))
    out = {"vn_nv": vin * 1e9}
    for key, _ in GROUPS:
        if key in power:
            out["share_%s_pct" % key] = 100 * power[key] / total
            out["vn_%s_nv" % key] = math.sqrt(power[key]) / gain * 1e9
    return out


def main(argv=None):
    """Script entry: read DIR/noise.raw and print its figures; returns the exit code."""
    parser = cli.parser("noise", "input-referred noise and its contributions")
    return cli.run("noise", parser, argv, ["inoise_spectrum", "onoise_spectrum"],
                   lambda plot, args: figures(plot))


if __name__ == "__main__":
    sys.exit(main())
