"""Records of the Verilog-A model at tt."""
import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from meas import MeasError
from meas.ac import gain_db
from meas.gainlaw import with_ends
from meas.hd3 import hd3_dbc
from meas.law import minimax_line, widest_window
from meas.model import DESIGN_WINDOW, ROOT, plot_of, prepare, real, spice
from meas.raw import vector
from meas.thd import HARMONICS, PTS_PER_PERIOD, resample, spectrum, thd_dbc

F0 = 1e6
THD_CYCLES = 8
MODEL_CYCLES = 200
GSELS = (0.0, 0.5, 1.0)
VC_BOTTOM, VC_SPAN = 0.837, 0.674

LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
CARD = re.compile(r"^\.model\s+cusp_gain_fit\s+cusp_gain\s+(.*)$", re.M)
THD_FOLDER = re.compile(r"^tt_gsel_([0-9.]+)$")
VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.M)

# name: (scale, unit) of each parameter of the card
CARD_UNITS = {
    "x_slope": (1, "-"), "x_offset": (1, "-"), "k": (1, "V/V"), "x_top": (1, "-"),
    "x_middle": (1, "-"), "x_bottom": (1, "-"), "pole_top": (1e-6, "MHz"),
    "pole_bottom": (1e-6, "MHz"), "vos": (1e3, "mV"), "vn": (1e9, "nV/rtHz"),
    "c3_top": (1, "1/V^2"), "c3_middle": (1, "1/V^2"), "c3_bottom": (1, "1/V^2"),
    "c3_out": (1, "1/V^2"),
    "idd": (1e3, "mA"), "r_ctrl": (1e-6, "MOhm"),
}

# figures of the model bench that the sweep record gives: (name, unit, meaning)
BENCH_FIGURES = [
    ("err_db", "dB", "largest gain gap between the model and the transistors on one vc grid"),
    ("err_vc", "V", "vc at which that gap lies"),
    ("k", "V/V", "gain constant of the card (geometric mean of k_top and k_bottom)"),
    ("k_top", "V/V", "gain constant that fits the top of the design window"),
    ("k_bottom", "V/V", "gain constant that fits the bottom of the design window"),
    ("pole_top_mhz", "MHz", "transistors' -3 dB frequency at the top of the window"),
    ("pole_bottom_mhz", "MHz", "transistors' -3 dB frequency at the bottom of the window"),
    ("va_pole_mhz", "MHz", "model's own -3 dB frequency at the top of the window"),
]

# the card's input knot of each gsel
KNOTS = {0.0: "c3_bottom", 0.5: "c3_middle", 1.0: "c3_top"}

# a model HD3 further than this from the transistors' is named in the record
FIT_MISS_DB = 1.0

# below this an even harmonic or a spur of the model is taken as the simulation's floor
FLOOR_DBC = -120.0


def log(text):
    """Progress on stderr."""
    print("record_model: " + text, file=sys.stderr, flush=True)


# ---- inputs -------------------------------------------------------------------------

def read_text(path):
    """The text of a file; raises MeasError when it cannot be read."""
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as exc:
        raise MeasError("cannot read %s: %s" % (path, exc.strerror)) from None


def printed_figures(path, names):
    """The figures 'name = number' of a log; raises when one of names is missing."""
    figs = {}
    for line in read_text(path).splitlines():
        m = LINE.match(line.strip())
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise MeasError("%s: figure %s is not a number (%r)"
                                % (path, m.group(1), m.group(2))) from None
    missing = [n for n in names if n not in figs]
    if missing:
        raise MeasError("%s lacks %s" % (path, ", ".join(missing)))
    return figs


def read_card(path):
    """The parameters of the card's .model line as {name: value}, in the card's order."""
    m = CARD.search(read_text(path))
    if not m:
        raise MeasError("%s holds no .model cusp_gain_fit cusp_gain line" % path)
    params = {}
    for word in m.group(1).split():
        name, eq, value = word.partition("=")
        if not eq or name not in CARD_UNITS:
            raise MeasError("%s: parameter %r is not one of the model's" % (path, word))
        try:
            params[name] = float(value)
        except ValueError:
            raise MeasError("%s: %s=%r is not a number" % (path, name, value)) from None
    missing = [n for n in CARD_UNITS if n not in params]
    if missing:
        raise MeasError("%s lacks %s" % (path, ", ".join(missing)))
    return params


def card_with_c3(text, terms):
    """The card's text with the terms {name: value} set; each must appear exactly once."""
    for name, value in terms.items():
        text, count = re.subn(r"\b%s=\S+" % name, "%s=%.9g" % (name, value), text)
        if count != 1:
            raise MeasError("the card sets %s %d times, not once" % (name, count))
    return text


def write_record(path, text, code):
    """Write the record and hand back the exit code."""
    with open(path, "w") as fh:
        fh.write(text)
    log("wrote %s" % path)
    return code


def run_stamp():
    """Date and short commit of the run; a tree with uncommitted changes says so."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasError("git %s failed: %s" % (" ".join(args), done.stderr.strip()))
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain"):
        commit += " (the working tree held uncommitted changes)"
    return datetime.date.today().isoformat(), commit


def head(title, target, stamp, source):
    """The first lines of a record: the generator, its title and what the figures are."""
    date, commit = stamp
    return ["<!-- generated by `make %s` (meas/record_model.py); do not edit -->" % target,
            "# %s" % title, "",
            "The figures are from the Verilog-A model (model/cusp_gain.va) fitted on the circuit "
            "(schematic with the drawn core extracted) at tt%s." % source,
            "They were made by `make %s` on %s at commit %s, and this file was generated by "
            "meas/record_model.py." % (target, date, commit)]


def failed(lines, reason):
    """A record's text for a run that failed."""
    return "\n".join(lines + ["", "**The run failed:** %s. No figure of this run is recorded."
                              % reason]) + "\n"


def status_note(name, status):
    """A sentence on a non-zero exit of signoff sim whose figures were all read."""
    if status == 0:
        return []
    return ["", "`signoff sim` of the %s bench exited %d, as it does when a row of the "
            "specification is missed. Every figure below was read from its runs." % (name, status)]


# ---- the sweep ----------------------------------------------------------------------

def sweep_of(folder, card):
    """vc ascending, the model's x and its gain in dB from model_va_sweep.raw."""
    plot = plot_of(folder, "model_va_sweep", ["vc", "gain", "x_pin"])
    vc, x_pin = real(plot, "vc"), real(plot, "x_pin")
    g = gain_db(vector(plot, "gain"))
    step = np.diff(vc)
    if len(vc) < 3 or not (np.all(step > 0) or np.all(step < 0)):
        raise MeasError("the sweep's vc is neither strictly ascending nor descending")
    order = np.argsort(vc)
    return vc[order], card["x_slope"] * x_pin[order] + card["x_offset"], g[order]


def law_figures(vc, g):
    """Minimax dB line over the design window, law error of every step, and the ranges."""
    lo, hi = DESIGN_WINDOW
    x, y = with_ends(vc, g, lo, hi)
    inside = (x >= lo - 1e-9) & (x <= hi + 1e-9)
    slope, icpt, window_err = minimax_line(x[inside], y[inside])
    i0, i1, span, _ = widest_window(vc, g, 1.0)
    j0, j1, span2, _ = widest_window(vc, g, 2.0)
    return {"slope": slope, "icpt": icpt, "law_err_db": window_err,
            "error": g - (slope * vc + icpt),
            "range_db": span, "vc_range": (vc[i0], vc[i1]),
            "range2_db": span2, "vc_range2": (vc[j0], vc[j1])}


def parameter_table(card):
    """The card's parameters: name, value, unit."""
    rows = ["| parameter | value | unit |", "|---|---|---|"]
    for name, value in card.items():
        scale, unit = CARD_UNITS[name]
        rows.append("| %s | %.6g | %s |" % (name, value * scale, unit))
    return rows


def sweep_table(vc, x, g, error):
    """One row a 0.5 dB step: vc, x, gain and law error."""
    rows = ["| vc (V) | x | gain (dB) | law error (dB) |", "|---|---|---|---|"]
    rows += ["| %.4f | %.4f | %.2f | %+.3f |" % row for row in zip(vc, x, g, error)]
    return rows


def sweep_report(stamp, card, bench, vc, x, g, status=0):
    """The text of docs/runs/model-sweep.md."""
    law = law_figures(vc, g)
    lines = head("Verilog-A model: the control sweep at tt", "model-sweep", stamp,
                 ", in the model bench's own run")
    lines += status_note("model", status)
    lines += ["", "## Model against transistors", "",
              "The model bench fits the card on the circuit and compares the two gain curves "
              "in the same run (meas/model.py).", "",
              "| figure | value | unit | meaning |", "|---|---|---|---|"]
    lines += ["| %s | %.6g | %s | %s |" % (n, bench[n], u, about) for n, u, about in BENCH_FIGURES]
    lines += ["", "## Fitted card", "",
              "The card cusp_gain_fit as the bench wrote it (model_card.inc). The bench leaves "
              "the third-order terms at zero.", ""]
    lines += parameter_table(card)
    lo, hi = DESIGN_WINDOW
    lines += ["", "## Gain law", "",
              "The model's gain was swept over vc %.2f..%.2f V at %d points 0.5 dB apart. The law error "
              "is the gain minus the minimax dB line fitted over the design window "
              "(vc %.3f..%.3f V, with the window's ends interpolated as on the gainlaw bench). "
              "The ranges are the widest windows of steps whose own minimax line stays within "
              "the tolerance." % (vc[0], vc[-1], len(vc), lo, hi), "",
              "| figure | value | unit |", "|---|---|---|",
              "| minimax line slope | %.3f | dB/V |" % law["slope"],
              "| minimax line at vc = 0 | %.3f | dB |" % law["icpt"],
              "| law error over the design window | %.3f | dB |" % law["law_err_db"],
              "| range within +-1 dB | %.2f | dB |" % law["range_db"],
              "| vc of the +-1 dB range | %.4f..%.4f | V |" % law["vc_range"],
              "| range within +-2 dB | %.2f | dB |" % law["range2_db"],
              "| vc of the +-2 dB range | %.4f..%.4f | V |" % law["vc_range2"]]
    ends = [tol for tol, key in (("+-1 dB", "vc_range"), ("+-2 dB", "vc_range2"))
            if law[key][0] == vc[0] or law[key][1] == vc[-1]]
    if ends:
        lines += ["", "The %s range ends at an end of the sweep, so it may be wider than "
                  "the sweep shows." % " and the ".join(ends)]
    lines += ["", "## Sweep", "",
              "x is the model's control ratio, x_slope vc/(2 vref) + x_offset with vc and vref at "
              "its pins.", ""]
    lines += sweep_table(vc, x, g, law["error"])
    return "\n".join(lines) + "\n"


def sweep_main(args, stamp):
    """The sweep record; returns the exit code."""
    title = head("Verilog-A model: the control sweep at tt", "model-sweep", stamp,
                 ", in the model bench's own run")
    try:
        log("reading %s" % args.run)
        bench = printed_figures(os.path.join(args.run, "command.log"), [n for n, _, _ in BENCH_FIGURES])
        card = read_card(os.path.join(args.run, "model_card.inc"))
        text = sweep_report(stamp, card, bench, *sweep_of(args.run, card), status=args.status)
        code = 0
    except (MeasError, ArithmeticError, OSError) as exc:
        reason = str(exc)
        if args.status:
            reason = "`signoff sim` of the model bench exited %d, and %s" % (args.status, reason)
        text, code = failed(title, reason), 1
        print("meas.record_model: error: %s" % reason, file=sys.stderr)
    return write_record(args.out, text, code)


# ---- the harmonics ------------------------------------------------------------------

def vc_of(gsel):
    """The source vc of a gsel (bench/nominal.inc)."""
    return VC_BOTTOM - VC_SPAN * gsel


def transistor_figures(thd_dir):
    """{gsel: figures} of the thd bench's runs at tt, from each run's thd.raw (8 cycles)."""
    out = {}
    names = os.listdir(thd_dir) if os.path.isdir(thd_dir) else []
    for name in sorted(names):
        m = THD_FOLDER.match(name)
        if not m:
            continue
        folder = os.path.join(thd_dir, name)
        log("reading %s" % folder)
        plot = plot_of(folder, "thd", ["time", "vout", "vin"])
        t, vout, vin = vector(plot, "time"), vector(plot, "vout"), vector(plot, "vin")
        out[float(m.group(1))] = {
            "hd3_dbc": hd3_dbc(t, vout, F0, THD_CYCLES),
            "thd_dbc": thd_dbc(t, vout, F0, THD_CYCLES),
            "a_in": spectrum(t, vin, F0, THD_CYCLES)[1],
            "a_out": spectrum(t, vout, F0, THD_CYCLES)[1],
        }
    if sorted(out) != list(GSELS):
        raise MeasError("%s holds runs at gsel %s, not at %s" % (
            thd_dir, ", ".join("%g" % g for g in sorted(out)) or "none",
            ", ".join("%g" % g for g in GSELS)))
    return out


def input_c3(a_in, hd3_ratio):
    """Input-referred c3 of v - c3 v^3 that gives HD3 ratio r at a tone of peak a_in.

    The tone's fundamental is a (1 - 3 c3 a^2/4) and its third harmonic c3 a^3/4, so
    c3 = 4 r / (a^2 (1 + 3 r))."""
    a_in, ratio = np.asarray(a_in, dtype=float), np.asarray(hd3_ratio, dtype=float)
    if a_in.shape != ratio.shape or not (np.all(np.isfinite([a_in, ratio])) and np.all(a_in > 0)
                                         and np.all(ratio > 0)):
        raise MeasError("c3 needs positive finite amplitudes and HD3, one of each a point")
    return 4 * ratio / (a_in ** 2 * (1 + 3 * ratio))


def spur(t, v, f0, cycles):
    """Largest bin away from DC and the harmonics of f0: (frequency, dBc)."""
    t1 = float(np.asarray(t)[-1])
    n = PTS_PER_PERIOD * cycles
    amp = np.abs(np.fft.rfft(resample(t, v, t1 - cycles / f0, t1, n))) * 2.0 / n
    bins = np.arange(len(amp))
    away = (bins % cycles != 0)
    k = int(bins[away][np.argmax(amp[away])])
    return k * f0 / cycles, float(20 * np.log10(amp[k] / amp[cycles]))


def model_figures(t, vout, vin, f0=F0, cycles=MODEL_CYCLES):
    """Harmonics 2..9, THD and largest spur of the model's record, and its amplitudes."""
    amp = spectrum(t, vout, f0, cycles)
    if not amp[1] > 0:
        raise MeasError("the model's record holds no fundamental")
    out = {"hd%d_dbc" % k: float(20 * np.log10(max(amp[k], 1e-300) / amp[1])) for k in HARMONICS}
    out["thd_dbc"] = thd_dbc(t, vout, f0, cycles)
    out["spur_hz"], out["spur_dbc"] = spur(t, vout, f0, cycles)
    out["a_out"] = amp[1]
    out["a_in"] = spectrum(t, vin, f0, cycles)[1]
    return out


def run_model(model_dir, work, gsel, terms):
    """The model with the fitted terms in bench/model_thd.sp at one gsel; its figures."""
    folder = os.path.abspath(os.path.join(work, "gsel_%g" % gsel))
    os.makedirs(folder, exist_ok=True)

    # copy the compiled model, set the card's terms and the run's parameters
    shutil.copy(os.path.join(model_dir, "cusp_gain.osdi"), folder)
    card = read_text(os.path.join(model_dir, "model_card.inc"))
    with open(os.path.join(folder, "model_card.inc"), "w") as fh:
        fh.write(card_with_c3(card, terms))
    vdd = VDD.search(read_text(os.path.join(model_dir, "header.spice")))
    if not vdd:
        raise MeasError("%s sets no vdd" % os.path.join(model_dir, "header.spice"))
    with open(os.path.join(folder, "model_thd_at.inc"), "w") as fh:
        fh.write(".param vdd=%s gsel=%g vin_ppd=0\n" % (vdd.group(1), gsel))

    # run and read the last 200 cycles
    spice(prepare("model_thd.sp", folder, []), folder, 10)
    plot = plot_of(folder, "model_thd", ["time", "vout", "vin"])
    return model_figures(vector(plot, "time"), vector(plot, "vout"), vector(plot, "vin"))


def c3_lines(tr, terms, x_at):
    """The table of the input terms, one a gsel."""
    rows = ["| gsel | x | Ain (mV peak) | HD3 (dBc) | knot | c3 (1/V^2) |", "|---" * 6 + "|"]
    for gsel, f in sorted(tr.items()):
        rows.append("| %g | %.3f | %.2f | %.1f | %s | %.4g |" % (
            gsel, x_at[gsel], 1e3 * f["a_in"], f["hd3_dbc"], KNOTS[gsel], terms[KNOTS[gsel]]))
    return rows


def offset_hd2_dbc(vos, c3, a_in):
    """HD2 that an input offset ahead of the input cubic makes: 1.5 c3 vos A."""
    ratio = 1.5 * abs(vos) * c3 * a_in
    return float(20 * np.log10(ratio)) if ratio > 0 else -np.inf


def thd_report(stamp, tr, terms, x_at, vos, model, seconds=None, status=None):
    """The text of docs/runs/model-thd.md."""
    lines = head("Verilog-A model: harmonics at tt against the transistors", "model-thd", stamp,
                 ", and the transistors' figures are from the thd bench on the same circuit")
    for name, code in sorted((status or {}).items()):
        lines += status_note(name, code)
    took = " The bench's run of the three took %d s." % seconds if seconds is not None else ""
    lines += ["", "## Transistors", "",
              "The thd bench (bench/thd.sp) was run at gsel 0, 0.5 and 1 with a 1 MHz tone at the "
              "lesser of 400 mVppd output or input. Its figures are taken over the last %d cycles "
              "of each thd.raw.%s" % (THD_CYCLES, took), "",
              "| gsel | vc (V) | vin (mVppd) | vout (mVppd) | HD3 (dBc) | THD (dBc) |",
              "|---|---|---|---|---|---|"]
    for gsel, f in sorted(tr.items()):
        lines.append("| %g | %.3f | %.1f | %.1f | %.1f | %.1f |" % (
            gsel, vc_of(gsel), 2e3 * f["a_in"], 2e3 * f["a_out"], f["hd3_dbc"], f["thd_dbc"]))
    lines += ["", "## Third-order terms", "",
              "The model's input cubic v1 = vid - c3 vid^3 takes its coefficient from three "
              "knots, at the x of gsel 1, 0.5 and 0, and runs linearly in x between them. Each "
              "knot is the input-referred coefficient that gives the transistors' HD3 at that "
              "gsel's input amplitude: c3 = 4 HD3/(Ain^2 (1 + 3 HD3)), with HD3 as an amplitude "
              "ratio and Ain the differential input peak. The output term c3_out stays at zero, "
              "and the model's HD3 takes its size from the transistors', never its phase.", ""]
    lines += c3_lines(tr, terms, x_at)
    lines += ["", "## Model", "",
              "The model ran with these terms in bench/model_thd.sp at the thd bench's amplitude "
              "rule, with 5 us of settling and then %d cycles at a maximum step of 1/256 of the "
              "period. Its spectrum is taken over the last %d cycles. The spur is the largest bin "
              "away from DC and the harmonics." % (MODEL_CYCLES, MODEL_CYCLES), "",
              "| gsel | " + " | ".join("HD%d (dBc)" % k for k in HARMONICS)
              + " | THD (dBc) | spur (dBc) | spur (MHz) |", "|---" * (len(HARMONICS) + 4) + "|"]
    for gsel, f in sorted(model.items()):
        lines.append("| %g | " % gsel + " | ".join("%.1f" % f["hd%d_dbc" % k] for k in HARMONICS)
                     + " | %.1f | %.1f | %.3f |" % (f["thd_dbc"], f["spur_dbc"], f["spur_hz"] / 1e6))
    lines += ["", "The model against the transistors, each at its own amplitude by the rule. The "
              "gain is the fundamental's vout over vin, and the last column is the HD2 that the "
              "card's input offset makes ahead of the input cubic (below).", "",
              "| gsel | vin (mVppd) | vout (mVppd) | gain against transistors (dB) | HD3 (dBc) "
              "| HD3 against transistors (dB) | HD2 of the offset (dBc) |",
              "|---|---|---|---|---|---|---|"]
    for gsel, f in sorted(model.items()):
        t = tr[gsel]
        lines.append("| %g | %.1f | %.1f | %+.2f | %.1f | %+.1f | %.1f |" % (
            gsel, 2e3 * f["a_in"], 2e3 * f["a_out"],
            20 * np.log10(f["a_out"] / f["a_in"] * t["a_in"] / t["a_out"]), f["hd3_dbc"],
            f["hd3_dbc"] - t["hd3_dbc"], offset_hd2_dbc(vos, terms[KNOTS[gsel]], f["a_in"])))
    even = max(f["hd%d_dbc" % k] for f in model.values() for k in HARMONICS if k % 2 == 0 and k > 2)
    spurs = max(f["spur_dbc"] for f in model.values())
    hd2_gap = max(abs(f["hd2_dbc"] - offset_hd2_dbc(vos, terms[KNOTS[g]], f["a_in"]))
                  for g, f in model.items())
    misses = ["gsel %g (%+.1f dB)" % (g, f["hd3_dbc"] - tr[g]["hd3_dbc"]) for g, f in sorted(model.items())
              if not abs(f["hd3_dbc"] - tr[g]["hd3_dbc"]) <= FIT_MISS_DB]
    text = ("A cubic makes odd harmonics only, but an offset ahead of it adds an HD2 of "
            "1.5 c3 vos A for a tone of peak A. The model's HD2 is within %.1f dB "
            "of that of the card's vos (%.3g nV)." % (hd2_gap, 1e9 * vos))
    if max(even, spurs) < FLOOR_DBC:
        text += (" Its HD4, HD6 and HD8 (%.1f dBc at most) and its spurs (%.1f dBc at most) "
                 "stay below %g dBc, at the simulation's floor." % (even, spurs, FLOOR_DBC))
    else:
        text += (" Yet its HD4, HD6 and HD8 reach %.1f dBc and its spurs %.1f dBc, above the "
                 "%g dBc that is taken as the simulation's floor, and a cubic cannot make them."
                 % (even, spurs, FLOOR_DBC))
    if misses:
        text = ("The model's HD3 lies more than %g dB from the transistors' at %s. "
                % (FIT_MISS_DB, ", ".join(misses))) + text
    else:
        text = ("The model's HD3 lies within %g dB of the transistors' at every gsel. "
                % FIT_MISS_DB) + text
    lines += ["", text]
    return "\n".join(lines) + "\n"


def thd_main(args, stamp):
    """The harmonics record; returns the exit code."""
    title = head("Verilog-A model: harmonics at tt against the transistors", "model-thd", stamp,
                 ", and the transistors' figures are from the thd bench on the same circuit")
    try:
        tr = transistor_figures(args.thd)
        gsels = sorted(tr)
        c3 = input_c3([tr[g]["a_in"] for g in gsels], [10 ** (tr[g]["hd3_dbc"] / 20) for g in gsels])
        terms = {KNOTS[g]: float(c) for g, c in zip(gsels, c3)}
        terms["c3_out"] = 0.0
        log(", ".join("%s = %.6g" % item for item in terms.items()))
        card = read_card(os.path.join(args.model, "model_card.inc"))
        x_at = {0.0: card["x_bottom"], 0.5: card["x_middle"], 1.0: card["x_top"]}
        model = {g: run_model(args.model, args.work, g, terms) for g in gsels}
        text = thd_report(stamp, tr, terms, x_at, card["vos"], model, args.thd_seconds,
                          {"model": args.model_status, "thd": args.thd_status})
        code = 0
    except (MeasError, ArithmeticError, OSError) as exc:
        reason = str(exc)
        exits = ["the %s bench exited %d" % (name, code) for name, code in
                 (("model", args.model_status), ("thd", args.thd_status)) if code]
        if exits:
            reason = "`signoff sim` of %s, and %s" % (" and ".join(exits), reason)
        text, code = failed(title, reason), 1
        print("meas.record_model: error: %s" % reason, file=sys.stderr)
    return write_record(args.out, text, code)


def main(argv=None):
    """Script entry; returns the exit code."""
    parser = argparse.ArgumentParser(prog="python3 -m meas.record_model",
                                     description="records of the Verilog-A model at tt")
    sub = parser.add_subparsers(dest="record", required=True)
    sweep = sub.add_parser("sweep", help="the model's control sweep (make model-sweep)")
    sweep.add_argument("run", help="the model bench's run folder (spec/model/tt)")
    sweep.add_argument("out", help="the record to write")
    sweep.add_argument("--status", type=int, default=0, help="exit code of signoff sim")
    thd = sub.add_parser("thd", help="the model's harmonics against the transistors' (make model-thd)")
    thd.add_argument("model", help="the model bench's run folder (spec/model/tt)")
    thd.add_argument("thd", help="the thd bench's spec folder (spec/thd), with tt_gsel_G runs")
    thd.add_argument("work", help="the folder for the model's runs")
    thd.add_argument("out", help="the record to write")
    thd.add_argument("--model-status", type=int, default=0, help="exit code of the model bench")
    thd.add_argument("--thd-status", type=int, default=0, help="exit code of the thd bench")
    thd.add_argument("--thd-seconds", type=int, help="run time of the thd bench")
    args = parser.parse_args(argv)
    try:
        stamp = run_stamp()
    except MeasError as exc:
        print("meas.record_model: error: the run cannot be named: %s" % exc, file=sys.stderr)
        return 1
    return sweep_main(args, stamp) if args.record == "sweep" else thd_main(args, stamp)


if __name__ == "__main__":
    sys.exit(main())
