"""Curves of the datasheet."""
import argparse
import csv
import datetime
import os
import re
import sys
import textwrap
import tomllib

import numpy as np

from meas import MeasError
from meas.ac import f3db, gain_db
from meas.bw import figures as bw_figures
from meas.gainlaw import DESIGN_WINDOW, figures as gainlaw_figures, sweep, with_ends
from meas.law import minimax_line
from meas.noise import figures as noise_figures
from meas.raw import find_plot, read_raw, vector
from meas.thd import figures as thd_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "cusp-gain.limits.toml")
CONFIG = "cusp-gain"

# bench: (its row of the specification, the vectors its raw file must hold)
BENCHES = {
    "gainlaw": ("gain_range", ["vc", "gain"]),
    "bw": ("bandwidth", ["frequency", "vout"]),
    "noise": ("noise", ["inoise_spectrum", "onoise_spectrum"]),
    "thd": ("thd", ["time", "vout", "vin"]),
}
NOISE_CORNERS = ["tt", "ff_hot_lowv"]
NOISE_GSEL = [0, 0.25, 0.5, 0.75, 1]
THD_GSEL = [0, 0.5, 1]

# the thd bench's post script runs with meas.thd's defaults
THD_F0 = 1e6
THD_CYCLES = 8

# plot: the benches it is drawn from
OUTPUTS = {
    "gain_corners": ["gainlaw"],
    "noise_thd_gain": ["noise", "thd", "gainlaw"],
    "bw_response": ["bw"],
}
COLORS = ["k", "tab:blue", "tab:cyan", "tab:red", "tab:orange"]
SIZE = (5.0, 3.5)
CORE_EXTRACTED = "* cg_core, extracted"
# signoff prints a figure with 6 significant digits
AGREE_REL = 1e-5


def say(text):
    """Progress line on stdout."""
    print("meas.plot_datasheet: %s" % text, flush=True)


def limits():
    """Corner names in order and the rows of the locked limits file, by name."""
    try:
        with open(LIMITS, "rb") as fh:
            table = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise MeasError("cannot read %s: %s" % (LIMITS, exc)) from None
    corners = [c["name"] for c in table.get("corner", [])]
    rows = {r["name"]: r for r in table.get("spec", [])}
    for bench, (row, _) in BENCHES.items():
        if row not in rows or not rows[row]["figure"].startswith(bench + "."):
            raise MeasError("%s has no row %s on bench %s" % (LIMITS, row, bench))
    if not corners:
        raise MeasError("%s names no corner" % LIMITS)
    return corners, rows


def run_key(folder):
    """(corner, gsel or None) of a run folder name such as tt or tt_gsel_0.25; None if neither."""
    m = re.fullmatch(r"([a-z][a-z0-9]*(?:_[a-z][a-z0-9]*)*?)(?:_gsel_([0-9.]+))?", folder)
    if not m or (m.group(2) is not None and not re.fullmatch(r"\d+(\.\d+)?", m.group(2))):
        return None
    return m.group(1), None if m.group(2) is None else float(m.group(2))


def recorded(spec_dir, row):
    """{run folder name: value} of one row in signoff's values.csv; a run that failed has none."""
    path = os.path.join(spec_dir, "values.csv")
    try:
        with open(path, newline="") as fh:
            lines = list(csv.DictReader(fh))
    except OSError as exc:
        raise MeasError("cannot read %s: %s" % (path, exc.strerror)) from None
    out = {}
    for line in lines:
        try:
            if line["row"] == row:
                out[re.sub(r"[^\w.+-]", "_", line["where"])] = float(line["value"])
        except (KeyError, TypeError, ValueError):
            raise MeasError("%s does not parse: %r" % (path, line)) from None
    return out


class Bench:
    """The run folders of one bench as `signoff sim` leaves them under RUNS."""

    def __init__(self, runs, name, rows):
        self.name = name
        self.row, self.vectors = BENCHES[name]
        self.figure = rows[self.row]["figure"].split(".", 1)[1]
        self.spec = os.path.join(runs, "%s.sim.%s" % (CONFIG, name), "spec")
        top = os.path.join(self.spec, name)
        if not os.path.isdir(top):
            raise MeasError("no run of bench %s: %s is missing" % (name, top))
        self.values = recorded(self.spec, self.row)
        self.folders = {}
        for folder in sorted(os.listdir(top)):
            key = run_key(folder)
            if key is not None:
                self.folders.setdefault(key, []).append(folder)
        self.dates, self.extracted = [], []

    def plot(self, corner, gsel=None):
        """The plot of one run's raw file, after checking that signoff recorded the run."""
        hits = self.folders.get((corner, gsel), [])
        where = corner + ("" if gsel is None else " gsel %g" % gsel)
        if len(hits) != 1:
            raise MeasError("bench %s: %s run folder for %s under %s"
                            % (self.name, "more than one" if hits else "no", where, self.spec))
        folder = os.path.join(self.spec, self.name, hits[0])
        if hits[0] not in self.values:
            raise MeasError("bench %s at %s failed: signoff recorded no %s for it (see %s/run.log "
                            "and post.log)" % (self.name, where, self.figure, folder))
        path = os.path.join(folder, self.name + ".raw")
        plot = find_plot(read_raw(path), self.vectors)
        self.dates.append(os.path.getmtime(path))
        self.extracted.append(core_extracted(folder))
        return plot, self.values[hits[0]], folder

    def check(self, value, signed, folder):
        """Raise when a figure recomputed here differs from the one signoff recorded."""
        if not abs(value - signed) <= AGREE_REL * max(abs(signed), 1e-9):
            raise MeasError("%s: %s is %.6g from the raw file but %.6g in values.csv; the run "
                            "folder was changed after the run" % (folder, self.figure, value, signed))


def core_extracted(folder):
    """True when the run simulated the drawn core's extraction, False for its schematic."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as fh:
            head = [next(fh, "") for _ in range(8)]
    except OSError as exc:
        raise MeasError("cannot read %s: %s" % (path, exc.strerror)) from None
    return any(line.startswith(CORE_EXTRACTED) for line in head)


def read_gainlaw(bench, corners):
    """{corner: (vc, gain dB, the design window's vc and gain dB, its law error in dB, max abs)}."""
    lo, hi = DESIGN_WINDOW
    out = {}
    for corner in corners:
        plot, signed, folder = bench.plot(corner)
        bench.check(gainlaw_figures(plot)[bench.figure], signed, folder)
        vc, g = sweep(plot)

        # error against the minimax line over the window, its ends interpolated as meas.gainlaw does
        x, y = with_ends(vc, g, lo, hi)
        inside = (x >= lo - 1e-9) & (x <= hi + 1e-9)
        x, y = x[inside], y[inside]
        a, b, worst = minimax_line(x, y)
        out[corner] = (vc, g, x, y - (a * x + b), worst)
    return out


def read_bw(bench, corners):
    """{corner: (frequency, gain dB, f3db in MHz)}."""
    out = {}
    for corner in corners:
        plot, signed, folder = bench.plot(corner)
        bench.check(bw_figures(plot)[bench.figure], signed, folder)
        freq, h = vector(plot, "frequency").real, vector(plot, "vout")
        out[corner] = (freq, gain_db(h), f3db(freq, h) / 1e6)
    return out


def gsel_vc(gsel):
    """Control voltage of a gsel setting (bench/nominal.inc)."""
    lo, hi = DESIGN_WINDOW
    return hi + gsel * (lo - hi)


def read_noise(bench, law):
    """{corner: [(gain dB from the gainlaw run, vn in nV/rtHz)] in gsel order}."""
    out = {}
    for corner in NOISE_CORNERS:
        vc, g = law[corner][0], law[corner][1]
        out[corner] = []
        for gsel in NOISE_GSEL:
            plot, signed, folder = bench.plot(corner, gsel)
            vn = noise_figures(plot)[bench.figure]
            bench.check(vn, signed, folder)
            out[corner].append((float(np.interp(gsel_vc(gsel), vc, g)), vn))
    return out


def read_thd(bench, corners):
    """{corner: [(gain dB of the tone, THD dBc)] in gsel order}."""
    out = {}
    for corner in corners:
        out[corner] = []
        for gsel in THD_GSEL:
            plot, signed, folder = bench.plot(corner, gsel)
            figs = thd_figures(plot, THD_F0, THD_CYCLES)
            bench.check(figs[bench.figure], signed, folder)
            out[corner].append((20 * np.log10(figs["vout_ppd_mv"] / figs["vin_ppd_mv"]),
                                figs["thd_dbc"]))
    return out


def source(benches, where):
    """The line that names where a figure's curves come from."""
    extracted = [e for b in benches for e in b.extracted]
    if all(extracted):
        netlist = "schematic with extracted core"
    elif not any(extracted):
        netlist = "schematic"
    else:
        raise MeasError("some runs simulated the extracted core and some its schematic")
    days = sorted({datetime.datetime.fromtimestamp(t, datetime.timezone.utc).strftime("%Y-%m-%d")
                   for b in benches for t in b.dates})
    span = days[0] if len(days) == 1 else "%s to %s" % (days[0], days[-1])
    return "%s, signoff sim %s, %s, %s" % (netlist, " ".join(b.name for b in benches), where, span)


def figure(plt, rows=1, **kw):
    """A small figure with the house's size and fonts."""
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=100, sharex=True, **kw)
    return fig, axes


def finish(fig, text, path):
    """Put the source line at the bottom and write the PNG."""
    lines = textwrap.wrap(text, 120)
    fig.text(0.01, 0.005, "\n".join(lines), fontsize=5.5, color="0.3", va="bottom")
    fig.tight_layout(rect=(0, 0.005 + 0.025 * len(lines), 1, 1), h_pad=0.3)
    fig.savefig(path)
    say("wrote %s" % path)


def draw_gain(plt, law, corners, text, path):
    """Gain against vc at every corner, and each corner's law error below it."""
    fig, (top, low) = figure(plt, 2, gridspec_kw={"height_ratios": [2, 1]})
    lo, hi = DESIGN_WINDOW
    for corner, color in zip(corners, COLORS):
        vc, g, x, err, worst = law[corner]
        top.plot(vc, g, "-", color=color, lw=0.9, label="%s, law error +-%.2f dB" % (corner, worst))
        low.plot(x, err, "-", color=color, lw=0.9)
    for ax in (top, low):
        ax.axvspan(lo, hi, color="0.93", lw=0, zorder=0)
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=7)
    top.set_ylabel("differential gain (dB)", fontsize=8)
    top.legend(fontsize=6, loc="upper right")
    top.set_title("gain law, vref = 0.5 V (shaded: design window)", fontsize=8)
    low.set_ylabel("law error (dB)", fontsize=8)
    low.set_xlabel("vc (V)", fontsize=8)
    finish(fig, text, path)


def draw_noise_thd(plt, noise, thd, corners, rows, text, path):
    """Input-referred noise and THD against the measured gain, with their limits."""
    fig, (top, low) = figure(plt, 2)
    for corner, color in zip(corners, COLORS):
        if corner in noise:
            g, vn = zip(*noise[corner])
            top.semilogy(g, vn, "o-", color=color, ms=3, lw=0.9, label=corner)
        g, dbc = zip(*thd[corner])
        low.plot(g, dbc, "o-", color=color, ms=3, lw=0.9, label=corner)
    top.axhline(rows["noise"]["max"], color="0.4", ls="--", lw=0.9,
                label="limit %g nV/rtHz (maximum gain)" % rows["noise"]["max"])
    low.axhline(rows["thd"]["max"], color="0.4", ls="--", lw=0.9,
                label="limit %g dBc" % rows["thd"]["max"])
    top.set_ylabel("noise at 1 MHz\n(nV/rtHz, input)", fontsize=8)
    top.legend(fontsize=6)
    top.set_title("noise at gsel 0..1 in steps of 0.25, THD at gsel 0, 0.5, 1", fontsize=8)
    low.set_ylabel("THD, 1 MHz (dBc)", fontsize=8)
    low.set_xlabel("differential gain (dB)", fontsize=8)
    # leave room below the points for the legend
    every = [dbc for corner in corners for _, dbc in thd[corner]] + [rows["thd"]["max"]]
    low.set_ylim(min(every) - 12, max(every) + 3)
    low.legend(fontsize=6, ncol=3, loc="lower left")
    for ax in (top, low):
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=7)
    finish(fig, text, path)


def draw_bw(plt, bw, corners, rows, text, path):
    """Differential response at maximum gain, every corner, with the bandwidth limit."""
    fig, ax = figure(plt)
    for corner, color in zip(corners, COLORS):
        freq, g, fc = bw[corner]
        ax.semilogx(freq, g, "-", color=color, lw=0.9, label="%s, f3db %.1f MHz" % (corner, fc))
        ax.plot(fc * 1e6, np.interp(np.log10(fc * 1e6), np.log10(freq), g), "o", color=color, ms=3)
    # show the band and the first 40 dB of the roll-off, where the corners differ
    flat = [bw[corner][1][0] for corner in corners]
    ax.set_ylim(min(flat) - 40, max(flat) + 5)
    limit = rows["bandwidth"]["min"]
    ax.axvline(limit * 1e6, color="0.4", ls="--", lw=0.9, label="limit %g MHz" % limit)
    ax.set_xlabel("frequency (Hz)", fontsize=8)
    ax.set_ylabel("differential gain (dB)", fontsize=8)
    ax.set_title("response at maximum gain (gsel 1), 1 pF a side (dots: -3 dB)", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=6, loc="lower left")
    finish(fig, text, path)


def main(argv=None):
    """Script entry: read the runs, write the PNGs asked for (all three by default)."""
    parser = argparse.ArgumentParser(prog="python3 -m meas.plot_datasheet",
                                     description="the datasheet's curves from signoff sim runs")
    parser.add_argument("runs", help="folder holding cusp-gain.sim.BENCH/spec/BENCH/RUN")
    parser.add_argument("out", help="folder the PNGs are written to")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help="only these plots: %s" % ", ".join(OUTPUTS))
    args = parser.parse_args(argv)
    if set(args.plots) - set(OUTPUTS):
        parser.error("PLOT must be one of %s" % ", ".join(OUTPUTS))
    plots = [name for name in OUTPUTS if not args.plots or name in args.plots]
    if not os.path.isdir(args.out):
        print("meas.plot_datasheet: error: no folder %s" % args.out, file=sys.stderr)
        return 1

    # read every run a plot needs before drawing any
    try:
        corners, rows = limits()
        needed = sorted({bench for name in plots for bench in OUTPUTS[name]})
        benches = {name: Bench(args.runs, name, rows) for name in needed}
        every = " ".join(corners)
        if "gainlaw" in benches:
            law = read_gainlaw(benches["gainlaw"], corners)
            say("read %d gainlaw runs" % len(law))
        if "bw" in benches:
            bw = read_bw(benches["bw"], corners)
            say("read %d bw runs" % len(bw))
        if "noise" in benches:
            noise = read_noise(benches["noise"], law)
            say("read %d noise runs" % (len(NOISE_CORNERS) * len(NOISE_GSEL)))
            thd = read_thd(benches["thd"], corners)
            say("read %d thd runs" % (len(corners) * len(THD_GSEL)))
        texts = {name: source([benches[b] for b in OUTPUTS[name]], every) for name in plots}
        if "noise_thd_gain" in plots:
            texts["noise_thd_gain"] = source(
                [benches[b] for b in OUTPUTS["noise_thd_gain"]],
                "noise at %s, thd and gainlaw at %s" % (" ".join(NOISE_CORNERS), every))
    except (MeasError, OSError, ArithmeticError) as exc:
        print("meas.plot_datasheet: error: %s" % exc, file=sys.stderr)
        return 1

    # draw
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    for name in plots:
        path = os.path.join(args.out, name + ".png")
        if name == "gain_corners":
            draw_gain(plt, law, corners, texts[name], path)
        elif name == "noise_thd_gain":
            draw_noise_thd(plt, noise, thd, corners, rows, texts[name], path)
        else:
            draw_bw(plt, bw, corners, rows, texts[name], path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
