"""Model bench: the Verilog-A model fitted on the circuit and compared with it."""
import math
import os
import re
import subprocess
import sys

import numpy as np

from meas import MeasError
from meas.ac import f3db, gain_db
from meas.cli import format_figures
from meas.raw import find_plot, read_raw, vector

DESIGN_WINDOW = (0.163, 0.837)
VC_MIDDLE = 0.5
STEP_DB = 0.5
SWEEP_VC = (0.10, 0.90)
INPUT_STEP = 1e-3
SOURCE_OHMS = 100.0
R_CTRL = 1.5e6
CARD = "cusp_gain_fit"
BOLTZMANN = 1.380649e-23

# a model that is off its own fit by more than these is a fault of the model, not a figure
LAW_TOLERANCE_DB = 0.01
POLE_TOLERANCE = 0.02
NOISE_TOLERANCE = 0.02

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench")
VA = os.path.join(ROOT, "model", "cusp_gain.va")

SPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
    r"no such command|Unable to open|^Undefined parameter|cannot open|"
    r"^Too (few|many) parameters for subcircuit", re.M)
OP_FALLBACK = re.compile(r"transient op|optran|Transient op", re.I)


def log(text):
    """Progress on stderr, so that stdout holds figures only."""
    print("model: " + text, file=sys.stderr, flush=True)


# ---- the law and its fit ------------------------------------------------------------

def law(x):
    """(1/x)(1 - x)/(1 + x)."""
    x = np.asarray(x, dtype=float)
    return (1.0 - x) / (x * (1.0 + x))


def law_inverse(a):
    """x in (0, 1) with law(x) = a, for a > 0: the positive root of a x^2 + (a + 1) x - 1."""
    a = np.asarray(a, dtype=float)
    if np.any(a <= 0) or not np.all(np.isfinite(a)):
        raise MeasError("the law takes only positive finite gains")
    return (-(a + 1.0) + np.sqrt((a + 1.0) ** 2 + 4.0 * a)) / (2.0 * a)


def fit_x(x_pin, x, window=DESIGN_WINDOW):
    """Slope and offset of x = slope x_pin + offset, least squares over the window."""
    x_pin, x = np.asarray(x_pin, dtype=float), np.asarray(x, dtype=float)
    if x_pin.shape != x.shape or not (np.all(np.isfinite(x_pin)) and np.all(np.isfinite(x))):
        raise MeasError("x and the pin ratio must be finite and of one length")
    inside = (x_pin >= window[0]) & (x_pin <= window[1])
    if np.count_nonzero(inside) < 3:
        raise MeasError("%d points of x fall in the window %g..%g: at least 3 are needed"
                        % (np.count_nonzero(inside), window[0], window[1]))
    slope, offset = np.polyfit(x_pin[inside], x[inside], 1)
    if not 0.5 < slope < 2.0:
        raise MeasError("x slope %.4g against the pin ratio is off any working cg_ctrl" % slope)
    return float(slope), float(offset)


def fit_k(gain_top, x_top, gain_bottom, x_bottom):
    """K at each end of the window and their geometric mean, which splits the error."""
    k_top = gain_top / float(law(x_top))
    k_bottom = gain_bottom / float(law(x_bottom))
    if not (k_top > 0 and k_bottom > 0):
        raise MeasError("K must be positive (top %.4g, bottom %.4g)" % (k_top, k_bottom))
    return k_top, k_bottom, math.sqrt(k_top * k_bottom)


def sweep_gains(vc, vodp, vodn, window=DESIGN_WINDOW):
    """vc and the incremental gain (linear) of two DC sweeps, within the window, first point dropped."""
    vc = np.asarray(vc, dtype=float)[1:]
    gain = np.abs(np.asarray(vodp, dtype=float) - np.asarray(vodn, dtype=float))[1:] / INPUT_STEP
    inside = (vc >= window[0] - 1e-9) & (vc <= window[1] + 1e-9)
    if np.count_nonzero(inside) < 3 or not np.all(np.isfinite(gain[inside])):
        raise MeasError("the sweep holds too few finite points in the window")
    if abs(vc[inside][0] - window[0]) > 1e-6 or abs(vc[inside][-1] - window[1]) > 1e-6:
        raise MeasError("the sweep does not reach both ends of the window %g..%g" % window)
    return vc[inside], gain[inside]


def offset_at_top(vodp, vodn):
    """Input-referred offset (V) at the first kept point, for an inverting amplifier."""
    vodp, vodn = float(vodp[1]), float(vodn[1])
    gain = (vodn - vodp) / INPUT_STEP
    if gain <= 0:
        raise MeasError("the output does not invert the input (incremental gain %.4g)" % gain)
    return -0.5 * (vodp + vodn) / gain


def compare(vc_a, g_a, vc_b, g_b):
    """Largest gap in dB between two gain curves on the same vc points, and where it lies."""
    vc_a, vc_b = np.asarray(vc_a, dtype=float), np.asarray(vc_b, dtype=float)
    if vc_a.shape != vc_b.shape or np.max(np.abs(vc_a - vc_b)) > 1e-9:
        raise MeasError("the two curves are not on the same vc points")
    gap = np.abs(gain_db(g_a) - gain_db(g_b))
    i = int(np.argmax(gap))
    return float(gap[i]), float(vc_a[i])


def sweep_points(params, vref_pin, pin_per_source, span=SWEEP_VC, step_db=STEP_DB):
    """Source values of vc that step the model's gain by step_db over span (vc falling gain)."""
    def gain_at(vc_source):
        x = params["x_slope"] * vc_source * pin_per_source / (2 * vref_pin) + params["x_offset"]
        return 20 * math.log10(params["k"] * float(law(x)))

    top, bottom = gain_at(span[0]), gain_at(span[1])
    if not top > bottom:
        raise MeasError("the model's gain does not fall with vc")
    targets = top - step_db * np.arange(int((top - bottom) / step_db) + 1)
    x = law_inverse(10 ** (targets / 20) / params["k"])
    x_pin = (x - params["x_offset"]) / params["x_slope"]
    return 2 * vref_pin * x_pin / pin_per_source


def model_card(params):
    """The .model line of the fitted model."""
    keys = ["x_slope", "x_offset", "k", "x_top", "x_middle", "x_bottom", "pole_top", "pole_bottom",
            "vos", "vn", "c3_top", "c3_middle", "c3_bottom", "c3_out", "idd", "r_ctrl"]
    return ".model %s cusp_gain %s\n" % (CARD, " ".join("%s=%.9g" % (k, params[k]) for k in keys))


def write_points(path, vc):
    """An ASCII raw file with one real vector vc, as ngspice's load reads it."""
    lines = ["Title: model sweep points", "Date: -", "Plotname: model sweep points", "Flags: real",
             "No. Variables: 1", "No. Points: %d" % len(vc), "Variables:", "\t0\tvc\tvoltage",
             "Values:"]
    lines += [" %d\t%.12g" % (i, v) for i, v in enumerate(vc)]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


# ---- simulation ---------------------------------------------------------------------

def prepare(deck, folder, includes):
    """Copy a bench deck into folder with includes after its title and local paths made absolute."""
    with open(os.path.join(BENCH, deck)) as fh:
        lines = fh.read().split("\n")
    out = [lines[0]] + ['.include "%s"' % path for path in includes]
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match and not os.path.isabs(match[1]) and os.path.exists(os.path.join(BENCH, match[1])):
            line = '.include "%s"' % os.path.normpath(os.path.join(BENCH, match[1]))
        out.append(line)
    path = os.path.join(folder, deck)
    with open(path, "w") as fh:
        fh.write("\n".join(out))
    return path


def spice(deck, folder, minutes):
    """Run ngspice on deck in folder; raises on a failed run. Returns the number of op fallbacks."""
    name = os.path.splitext(os.path.basename(deck))[0]
    log_path = os.path.join(folder, name + ".log")
    log("ngspice %s" % name)
    with open(log_path, "w") as fh:
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=fh,
                                  stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise MeasError("ngspice %s ran past %d minutes" % (name, minutes)) from None
    text = open(log_path, errors="replace").read()
    bad = SPICE_ERROR.search(text)
    if done.returncode != 0 or bad:
        raise MeasError("ngspice %s failed (exit %d%s); see %s" % (
            name, done.returncode, ", '%s'" % bad[0].strip() if bad else "", log_path))
    return len(OP_FALLBACK.findall(text))


def plot_of(folder, name, vectors):
    """The plot of folder/name.raw that holds vectors."""
    return find_plot(read_raw(os.path.join(folder, name + ".raw")), vectors)


def real(plot, name):
    """A vector as real floats; raises on an imaginary part."""
    v = np.asarray(vector(plot, name))
    if np.iscomplexobj(v):
        if np.any(v.imag != 0):
            raise MeasError("vector %s has an imaginary part" % name)
        v = v.real
    return v.astype(float)


def at_frequency(plot, hz):
    """The complex response vout at frequency hz, which the sweep must hold."""
    freq = real(plot, "frequency")
    i = int(np.argmin(np.abs(freq / hz - 1)))
    if abs(freq[i] / hz - 1) > 1e-6:
        raise MeasError("the AC sweep has no point at %g Hz" % hz)
    return complex(vector(plot, "vout")[i])


def dc_curve(folder, name):
    """vc, vodp and vodn of a pair of DC sweeps; both sweeps must be on the same points."""
    plot = plot_of(folder, name, ["vc", "vodp", "vodn", "vc_check"])
    vc, check = real(plot, "vc"), real(plot, "vc_check")
    if vc.shape != check.shape or np.max(np.abs(vc - check)) > 1e-9:
        raise MeasError("%s: the two sweeps are not on the same vc points" % name)
    return vc, real(plot, "vodp"), real(plot, "vodn")


def input_noise(folder, name, temp_c):
    """Input-referred noise density at 1 MHz (V/rtHz), the source resistors' own taken out."""
    plot = plot_of(folder, name, ["inoise_spectrum"])
    total = float(np.abs(vector(plot, "inoise_spectrum"))[0])
    source = 4 * BOLTZMANN * (temp_c + 273.15) * SOURCE_OHMS
    if not total ** 2 > source:
        raise MeasError("input noise %.4g V/rtHz is below the source resistors' own" % total)
    return math.sqrt(total ** 2 - source)


def env(name):
    """A variable that signoff sets for a command bench; raises when it is missing."""
    value = os.environ.get(name)
    if not value:
        raise MeasError("%s is not set: the model bench runs under signoff" % name)
    return value


def run():
    """Fit the model on the circuit, run it, and return the figures."""
    folder, header, netlist = env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    temp_c = float(env("SIGNOFF_TEMP"))
    fallbacks = 0

    # compile the model
    log("openvaf %s" % VA)
    osdi = os.path.join(folder, "cusp_gain.osdi")
    done = subprocess.run(["openvaf", VA, "-o", osdi], capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(osdi):
        raise MeasError("openvaf failed: %s" % (done.stdout + done.stderr).strip()[-400:])

    # x against vc on cg_ctrl
    fallbacks += spice(prepare("ctrl_x.sp", folder, [header, netlist]), folder, 30)
    ctrl = plot_of(folder, "ctrl_x", ["vc_source", "x", "x_pin"])
    x_slope, x_offset = fit_x(real(ctrl, "x_pin"), real(ctrl, "x"))

    # the whole circuit: gain on the grid, response, noise, supply
    fallbacks += spice(prepare("model_tr.sp", folder, [header, netlist]), folder, 30)
    vc_grid, vodp, vodn = dc_curve(folder, "model_tr_dc")
    vc_tr, gain_tr = sweep_gains(vc_grid, vodp, vodn)
    vos = offset_at_top(vodp, vodn)
    op = {end: plot_of(folder, "model_tr_op_" + end, ["idd", "vc_pin", "vref_pin", "vc_source"])
          for end in ("top", "bottom")}
    ac = {end: plot_of(folder, "model_tr_ac_" + end, ["frequency", "vout"]) for end in ("top", "bottom")}
    params = {"x_slope": x_slope, "x_offset": x_offset, "c3_top": 0.0, "c3_middle": 0.0,
              "c3_bottom": 0.0, "c3_out": 0.0, "r_ctrl": R_CTRL}
    gains = {}
    for end in ("top", "bottom"):
        x_pin = real(op[end], "vc_pin")[0] / (2 * real(op[end], "vref_pin")[0])
        params["x_" + end] = x_slope * x_pin + x_offset
        h = at_frequency(ac[end], 1e5)
        if h.real >= 0:
            raise MeasError("the response at 100 kHz does not invert (%s of the window)" % end)
        gains[end] = abs(h)
        params["pole_" + end] = f3db(vector(ac[end], "frequency"), vector(ac[end], "vout"))
    k_top, k_bottom, params["k"] = fit_k(gains["top"], params["x_top"], gains["bottom"],
                                         params["x_bottom"])
    params["vos"] = vos
    params["vn"] = input_noise(folder, "model_tr_noise", temp_c)
    params["idd"] = real(op["top"], "idd")[0]
    vref_pin = real(op["top"], "vref_pin")[0]
    pin_per_source = real(op["top"], "vc_pin")[0] / real(op["top"], "vc_source")[0]
    params["x_middle"] = x_slope * VC_MIDDLE * pin_per_source / (2 * vref_pin) + x_offset
    with open(os.path.join(folder, "model_card.inc"), "w") as fh:
        fh.write("* cusp_gain model card, written by meas/model.py from this run's circuit figures\n")
        fh.write(model_card(params))

    # the model: the same grid, its response, noise and the 0.5 dB sweep
    points = sweep_points(params, vref_pin, pin_per_source)
    write_points(os.path.join(folder, "model_sweep_points.raw"), points)
    spice(prepare("model_va.sp", folder, [header]), folder, 10)
    vc_va, gain_va = sweep_gains(*dc_curve(folder, "model_va_dc"))
    err_db, err_vc = compare(vc_va, gain_va, vc_tr, gain_tr)
    va_ac = plot_of(folder, "model_va_ac_top", ["frequency", "vout"])
    va_pole = f3db(vector(va_ac, "frequency"), vector(va_ac, "vout"))
    va_vn = input_noise(folder, "model_va_noise", temp_c)
    sweep = plot_of(folder, "model_va_sweep", ["vc", "gain", "x_pin"])
    sweep_db = gain_db(vector(sweep, "gain"))
    law_db = 20 * np.log10(params["k"] * law(x_slope * real(sweep, "x_pin") + x_offset))
    law_gap = float(np.max(np.abs(sweep_db - law_db)))
    step_gap = float(np.max(np.abs(np.diff(sweep_db) + STEP_DB)))

    # the model against its own fit
    if law_gap > LAW_TOLERANCE_DB:
        raise MeasError("the model's gain is %.3g dB off its law" % law_gap)
    if abs(va_pole / params["pole_top"] - 1) > POLE_TOLERANCE:
        raise MeasError("the model's pole %.4g Hz is off its fit %.4g Hz" % (va_pole, params["pole_top"]))
    if abs(va_vn / params["vn"] - 1) > NOISE_TOLERANCE:
        raise MeasError("the model's noise %.4g is off its fit %.4g" % (va_vn, params["vn"]))

    return {
        "err_db": err_db, "err_vc": err_vc, "points": len(vc_tr),
        "x_slope": x_slope, "x_offset": x_offset,
        "k": params["k"], "k_top": k_top, "k_bottom": k_bottom,
        "gain_top_db": float(gain_db(gains["top"])), "gain_bottom_db": float(gain_db(gains["bottom"])),
        "pole_top_mhz": params["pole_top"] / 1e6, "pole_bottom_mhz": params["pole_bottom"] / 1e6,
        "vos_mv": vos * 1e3, "vn_nv": params["vn"] * 1e9, "idd_ma": params["idd"] * 1e3,
        "sweep_steps": len(sweep_db), "sweep_step_err_db": step_gap, "sweep_law_err_db": law_gap,
        "va_pole_mhz": va_pole / 1e6, "va_vn_nv": va_vn * 1e9, "op_fallbacks": fallbacks,
    }


def main(argv=None):
    """Command entry: print the figures; exit 1 on any failure."""
    try:
        lines = format_figures(run())
    except (MeasError, ArithmeticError, OSError) as exc:
        print("meas.model: error: %s" % exc, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
