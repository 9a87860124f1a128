# cg_core layout

import math
import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIR = os.path.join(ROOT, "cir")
OUT = os.path.join(ROOT, "build", "layout", "cg_core.gds")
TOP = "cg_core"
FILES = ["cg_core", "cg_ctrl", "cg_att", "cg_ota2", "cg_ota_fs", "cg_cmamp"]

# layers (GDS layer, datatype)
L = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0),
    "m4pin": (50, 2), "m4txt": (50, 25),
}

# wiring pitches (um): columns on Metal2, tracks on Metal3, trunks on Metal4
WIRE = 0.28
PITCH = 0.6
VIA = 0.19
RES_MAX = 60.0       # longest strip segment; longer strips are cut into equal series segments
GAP = 1.6            # space between devices in a row
X_ROWS = 2.0         # left end of every row
WELL_GAP = 3.0       # space between wells of different bulk nets


def log(msg):
    print(msg, flush=True)


# ---------------------------------------------------------------- schematic

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text, params):
    text = text.strip().strip("{}")
    def unit(m):
        return "(%s*%r)" % (m.group(1), SI[m.group(2).lower()])
    expr = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumk])\b", unit, text, flags=re.I)
    return float(eval(expr, {"__builtins__": {}}, dict(params)))


def read_subckts():
    subckts = {}
    for name in FILES:
        lines = []
        for raw in open(os.path.join(CIR, name + ".spice")):
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        current = None
        for line in lines:
            tok = line.split()
            if tok[0].lower() == ".subckt":
                ports = [t for t in tok[2:] if "=" not in t]
                defaults = dict(t.split("=") for t in tok[2:] if "=" in t)
                current = subckts[tok[1]] = {"ports": ports, "defaults": defaults, "body": []}
            elif tok[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["body"].append(tok)
    return subckts


def flatten(subckts, name, prefix, netmap, params, devices):
    sub = subckts[name]
    scope = {}
    for key, value in sub["defaults"].items():
        scope[key] = number(value, scope)
    scope.update(params)
    def net(n):
        if n in netmap:
            return netmap[n]
        return prefix + n
    for tok in sub["body"]:
        kind = tok[0][0].lower()
        inst = prefix + tok[0].lower()
        if kind in "cv":
            raise SystemExit("core.py: ideal element %s in the core cannot be drawn" % inst)
        if kind != "x":
            raise SystemExit("core.py: unknown element %s" % inst)
        args = [t for t in tok[1:] if "=" not in t]
        values = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
        model = args[-1]
        nodes = [net(n) for n in args[:-1]]
        if model in subckts:
            child = {k: number(v, scope) for k, v in values.items()}
            flatten(subckts, model, inst + ".", dict(zip(subckts[model]["ports"], nodes)), child, devices)
            continue
        dev = {"name": inst, "model": model, "nodes": nodes}
        for key in ("w", "l", "ng"):
            if key in values:
                dev[key] = number(values[key], scope)
        devices[inst] = dev


# ---------------------------------------------------------------- drawing helpers

class Canvas:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(TOP)
        self.layer = {k: self.ly.layer(*v) for k, v in L.items()}
        self.cells = {}
        self.oy = 0.0

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = y1 + self.oy, y2 + self.oy
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y, rot=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit("core.py: the kit has no PCell %s" % name)
            self.cells[key] = cell
        cell = self.cells[key]
        trans = db.DCplxTrans(1, rot, False, x, y + self.oy)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def via(self, kind, x, y):
        h = VIA / 2
        self.box(kind, x - h, y - h, x + h, y + h)

    def pad(self, layer, x, y, half=0.2):
        self.box(layer, x - half, y - half, x + half, y + half)


def um(v):
    return "%gu" % round(v * 1e6, 4)


def snap(v, grid=0.005):
    return round(round(v / grid) * grid, 4)


# ---------------------------------------------------------------- devices
# Each drawer places one device with its origin at (x, 0) of the row and returns
# its extent and its pins as (terminal, x, y); every pin is a Metal1 pad that
# takes a Via1 and a Metal2 column up to the row's channel.

def mos_size(dev):
    ng = int(round(dev.get("ng", 1)))
    wf = dev["w"] * 1e6 / ng
    lg = dev["l"] * 1e6
    return ng, wf, lg, ng * (lg + 0.38) + 0.3


def draw_mos(cv, dev, x0):
    ng, wf, lg, wact = mos_size(dev)
    pmos = dev["model"].endswith("pmos")
    cv.pcell("pmos" if pmos else "nmos",
             {"w": um(dev["w"]), "l": um(dev["l"]), "ng": str(ng)}, x0 + 1.1, 0)
    ax = x0 + 1.1
    pitch = lg + 0.38
    stripes = [ax + 0.15 + i * pitch for i in range(ng + 1)]
    # source stripes down to a strap, drain stripes up over the gate bar to a strap
    src = stripes[0::2]
    drn = stripes[1::2]
    for sx in src:
        cv.box("m1", sx - 0.08, -0.52, sx + 0.08, 0.0)
    cv.box("m1", src[0] - 0.16, -0.52, src[-1] + 0.16, -0.2)
    for dx in drn:
        cv.box("m1", dx - 0.08, wf, dx + 0.08, wf + 0.99)
    cv.box("m1", drn[0] - 0.16, wf + 0.67, drn[-1] + 0.16, wf + 0.99)
    # gate bar over the finger ends, contacted left of the device
    gx = x0 + 0.3
    cv.box("poly", gx - 0.15, wf + 0.12, ax + 0.34 + (ng - 1) * pitch + lg, wf + 0.48)
    cv.box("cont", gx - 0.08, wf + 0.22, gx + 0.08, wf + 0.38)
    cv.box("m1", gx - 0.16, wf + 0.15, gx + 0.16, wf + 1.0)
    pins = [("s", src[0], -0.36), ("d", drn[0], wf + 0.83), ("g", gx, wf + 0.8)]
    return ax + wact + 0.31, pins


def res_segments(dev):
    l = dev["l"] * 1e6
    n = max(1, math.ceil(l / RES_MAX - 1e-9))
    while abs(snap(l / n) * n - l) > 1e-6:
        n += 1
    return n, snap(l / n)


def draw_res(cv, dev, x0, seg_l):
    w = dev["w"] * 1e6
    cv.pcell(dev["model"], {"w": um(dev["w"]), "l": um(seg_l * 1e-6)}, x0 + 0.2, 0.61)
    bx = x0 + 0.2
    ylo, yhi = 0.61 - 0.28, 0.61 + seg_l + 0.28
    return bx + w + 0.2, [("a", bx + 0.2, ylo), ("b", bx + w - 0.2, yhi)]


CAP_TAB = 4.5


def draw_cap(cv, dev, x0):
    w, l = dev["w"] * 1e6, dev["l"] * 1e6
    cx, cy = x0 + 0.6, 0.6
    cv.pcell("cmim", {"w": um(dev["w"]), "l": um(dev["l"])}, cx, cy)
    top = cy + l
    py = top + 3.0
    # bottom plate: Metal5 tab up to a via stack
    bx = cx + 0.3
    cv.box("m5", bx - 0.3, top + 0.5, bx + 0.3, top + CAP_TAB)
    # top plate: TopMetal1 tab down through 2 x 2 TopVia1 to a Metal5 island
    # (Magic reads a lone TopVia1 as no contact)
    tx = cx + w - 1.6
    cv.box("tm1", tx - 1.1, top - 3.0, tx + 1.1, top + CAP_TAB)
    for dx in (-0.42, 0.42):
        for dy in (-0.42, 0.42):
            cv.box("tv1", tx + dx - 0.21, py + dy - 0.21, tx + dx + 0.21, py + dy + 0.21)
    cv.box("m5", tx - 0.73, py - 0.73, tx + 0.73, py + 0.73)
    pins = []
    for term, px in (("b", bx), ("t", tx)):
        for via, lay in (("v4", "m4"), ("v3", "m3"), ("v2", "m2")):
            cv.via(via, px, py)
            cv.pad(lay, px, py)
        pins.append((term, px, py, "m2"))
    return cx + w + 0.6, pins


# ---------------------------------------------------------------- netlist

def core_devices():
    subckts = read_subckts()
    top = subckts[TOP]
    devices = {}
    flatten(subckts, TOP, "", {p: p for p in top["ports"]}, {}, devices)
    return top["ports"], devices


# ---------------------------------------------------------------- parts
# A part is one drawn device: a whole device, one of the equal parts a matched
# device is cut into (name/k), one series segment of a long strip (name#k), or a
# dummy (tied to one net, so LVS drops it).

class Part:
    def __init__(self, name, dev, nets, seg_l=None, dummy=False):
        self.name, self.dev, self.nets, self.seg_l, self.dummy = name, dev, nets, seg_l, dummy

    @property
    def kind(self):
        m = self.dev["model"]
        return "mos" if "mos" in m else ("cap" if m == "cap_cmim" else "res")

    @property
    def bulk(self):
        return self.dev["nodes"][3] if self.kind == "mos" else None


class Parts:
    def __init__(self, devices, splits):
        self.devices = devices
        self.splits = splits
        self.used = set()

    def part(self, ref):
        if ref in self.used:
            raise SystemExit("core.py: %s placed twice" % ref)
        self.used.add(ref)
        name, _, k = ref.partition("/")
        dev = self.devices[name]
        nodes = dev["nodes"]
        if dev["model"].endswith("mos"):
            n = self.splits.get(name, 1)
            sub = dict(dev, w=dev["w"] / n, ng=dev.get("ng", 1) / n)
            return Part(ref, sub, {"d": nodes[0], "g": nodes[1], "s": nodes[2]})
        if dev["model"] == "cap_cmim":
            return Part(ref, dev, {"t": nodes[0], "b": nodes[1]})
        raise SystemExit("core.py: %s is a strip: place its segments" % ref)

    def segments(self, name):
        dev = self.devices[name]
        n, seg_l = res_segments(dev)
        a, b = dev["nodes"][0], dev["nodes"][1]
        out = []
        for k in range(n):
            ref = "%s#%d" % (name, k)
            if ref in self.used:
                raise SystemExit("core.py: %s placed twice" % ref)
            self.used.add(ref)
            na = a if k == 0 else "%s#%d" % (name, k - 1)
            nb = b if k == n - 1 else "%s#%d" % (name, k)
            out.append(Part(ref, dev, {"a": na, "b": nb}, seg_l=seg_l))
        return out

    def dummy_mos(self, like, net, bulk=None):
        dev = self.devices[like.partition("/")[0]]
        n = self.splits.get(like.partition("/")[0], 1)
        ng = dev.get("ng", 1) / n
        sub = dict(dev, w=dev["w"] / n / ng, ng=1)
        sub["nodes"] = [net, net, net, bulk or dev["nodes"][3]]
        return Part("dummy", sub, {"d": net, "g": net, "s": net}, dummy=True)

    def dummy_res(self, like, net="vss"):
        dev = self.devices[like]
        n, seg_l = res_segments(dev)
        return Part("dummy", dev, {"a": net, "b": net}, seg_l=seg_l, dummy=True)

    def missing(self):
        out = []
        for name, dev in self.devices.items():
            if dev["model"] in ("rppd", "rhigh"):
                n, _ = res_segments(dev)
                refs = ["%s#%d" % (name, k) for k in range(n)]
            elif name in self.splits:
                refs = ["%s/%d" % (name, k) for k in range(self.splits[name])]
            else:
                refs = [name]
            out += [r for r in refs if r not in self.used]
        return out


# ---------------------------------------------------------------- rows

TAP_Y = 0.3          # tap strip in a transistor row
DEV_Y = 2.0          # device origin above the row's base in a transistor row


class Row:
    def __init__(self, kind, title, parts):
        self.kind, self.title, self.parts = kind, title, parts
        self.pins = []           # (net, x, y, layer)
        self.top = 0.0


def place_row(cv, row, x_start, y_base, quiet=False):
    cv.oy = y_base
    x = x_start
    top = 0.0
    tapped = row.kind in ("n", "p")
    segment = None               # current well: [bulk, x0]
    wells = []
    if tapped and row.kind == "n":
        x += 1.2                 # room for the tap's column
    for part in row.parts:
        if row.kind == "p":
            bulk = part.bulk
            if segment is None or segment[0] != bulk:
                if segment is not None:
                    wells.append((segment[0], segment[1], x - GAP))
                    x += WELL_GAP - GAP
                segment = [bulk, x]
                x += 1.2
        if part.kind == "mos":
            cv.oy = y_base + DEV_Y
            right, pins = draw_mos(cv, part.dev, x)
            _, wf, _, _ = mos_size(part.dev)
            top = max(top, DEV_Y + wf + 1.0)
            y0 = DEV_Y
        elif part.kind == "res":
            y0 = DEV_Y if tapped else 0.0
            cv.oy = y_base + y0
            right, pins = draw_res(cv, part.dev, x, part.seg_l)
            top = max(top, y0 + part.seg_l + 1.22)
        else:
            y0 = 0.0
            cv.oy = y_base
            right, pins = draw_cap(cv, part.dev, x)
            top = max(top, 0.6 + part.dev["l"] * 1e6 + CAP_TAB)
        for pin in pins:
            term, px, py = pin[0], pin[1], pin[2]
            layer = pin[3] if len(pin) > 3 else "m1"
            row.pins.append((part.nets[term], px, y_base + y0 + py, layer))
        quiet or log("  place %-28s x %8.2f  %s" % (part.name, x, " ".join(
            "%s=%s" % (k, v) for k, v in sorted(part.nets.items()))))
        x = right + GAP
    cv.oy = y_base
    x_end = x - GAP
    if tapped and row.kind == "n":
        cv.pcell("ptap1", {"w": "0.5u", "l": um((x_end - x_start) * 1e-6)}, x_end, TAP_Y, rot=90)
        tx = x_start + 0.5
        cv.box("m1", tx - 0.16, TAP_Y + 0.09, tx + 0.16, TAP_Y + 0.41)
        row.pins.append(("vss", tx, y_base + TAP_Y + 0.25, "m1"))
    if row.kind == "p":
        wells.append((segment[0], segment[1], x_end))
        for bulk, x0, x1 in wells:
            cv.pcell("ntap1", {"w": "1u", "l": um((x1 - x0) * 1e-6)}, x1, TAP_Y, rot=90)
            cv.box("nwell", x0 - 0.31, TAP_Y - 0.24, x1 + 0.31, top + 0.31)
            tx = x0 + 0.5
            row.pins.append((bulk, tx, y_base + TAP_Y + 0.5, "m1"))
            quiet or log("  well %s x %.2f..%.2f" % (bulk, x0, x1))
    row.top = y_base + top


# ---------------------------------------------------------------- wiring

def plan_trunks(rows, ports):
    """One Metal4 trunk a net that spans rows, near the middle of its pins."""
    span, xs, blocked = {}, {}, []
    for i, row in enumerate(rows):
        for net, x, y, layer in row.pins:
            span.setdefault(net, set()).add(i)
            xs.setdefault(net, []).append(x)
            if layer == "m2":
                blocked.append(x)         # Metal4 pads of the capacitor via stacks
    nets = [n for n in span if len(span[n]) > 1 or n in ports]
    taken = set()
    trunk_x = {}
    for net in sorted(nets, key=lambda n: (-len(xs[n]), n)):
        want = sorted(xs[net])[len(xs[net]) // 2]
        slot0 = int(round(want / PITCH))
        for step in range(4000):
            slot = slot0 + (step + 1) // 2 * (1 if step % 2 else -1)
            x = slot * PITCH
            if slot in taken or x < 1.0 or any(abs(x - b) < 0.7 for b in blocked):
                continue
            taken.add(slot)
            trunk_x[net] = x
            break
        else:
            raise SystemExit("core.py: no free trunk place for %s" % net)
    return trunk_x


def wire_row(cv, row, trunk_x, trunk_y):
    cv.oy = 0.0
    cols = {}
    for net, x, y, layer in row.pins:
        cols.setdefault(net, []).append((x, y, layer))

    # columns of different nets must be a Metal2 pitch apart
    xs = sorted((x, net) for net, c in cols.items() for x, _, _ in c)
    for (xa, na), (xb, nb) in zip(xs, xs[1:]):
        if na != nb and xb - xa < WIRE + 0.21:
            raise SystemExit("core.py: row %s: columns of %s and %s %.3f apart" % (row.title, na, nb, xb - xa))

    # tracks by the left-edge rule
    spans = []
    for net, c in cols.items():
        lo = min(x for x, _, _ in c)
        hi = max(x for x, _, _ in c)
        if net in trunk_x:
            lo, hi = min(lo, trunk_x[net]), max(hi, trunk_x[net])
        hi = max(hi, lo + 0.5)          # Metal3 minimum area
        spans.append((lo, hi, net))
    spans.sort()
    ends = []
    track = {}
    for lo, hi, net in spans:
        for k, end in enumerate(ends):
            if end + 0.8 <= lo:
                ends[k] = hi
                track[net] = k
                break
        else:
            track[net] = len(ends)
            ends.append(hi)

    # draw tracks, columns and vias
    base = row.top + 1.0
    for lo, hi, net in spans:
        ty = base + track[net] * PITCH
        cv.box("m3", lo - 0.145, ty - WIRE / 2, hi + 0.145, ty + WIRE / 2)
        for x, y, layer in cols[net]:
            if layer == "m1":
                cv.via("v1", x, y)
            cv.box("m2", x - WIRE / 2, y - 0.145, x + WIRE / 2, ty + 0.145)
            cv.via("v2", x, ty)
        if net in trunk_x:
            cv.via("v3", trunk_x[net], ty)
            trunk_y.setdefault(net, []).append(ty)
    log("wire row %-30s %3d nets on %2d tracks" % (row.title, len(cols), len(ends)))
    return base + len(ends) * PITCH + 0.6


def wire_trunks(cv, trunk_x, trunk_y, ports):
    cv.oy = 0.0
    for net, ys in sorted(trunk_y.items()):
        x = trunk_x[net]
        y1, y2 = min(ys) - 0.145, max(ys) + 0.145
        y2 = max(y2, y1 + 1.0)
        cv.box("m4", x - WIRE / 2, y1, x + WIRE / 2, y2)
        if net in ports:
            cv.box("m4pin", x - WIRE / 2, y1, x + WIRE / 2, y2)
            cv.top.shapes(cv.layer["m4txt"]).insert(db.DText(net, db.DTrans(db.DVector(x, y1 + 0.5))))
        log("wire trunk %-28s x %7.2f  %d tracks" % (net, x, len(ys)))
    for net in ports:
        if net not in trunk_y:
            raise SystemExit("core.py: port %s has no pin in the layout" % net)


# ---------------------------------------------------------------- floorplan

# matched transistors cut into equal parts for ABBA placement
SPLITS = {
    "xctrl.xm1a": 2, "xctrl.xm1b": 2, "xctrl.xm2a": 2, "xctrl.xm2b": 2,
    "xctrl.xm3a": 2, "xctrl.xm3b": 2, "xctrl.xm4a": 2, "xctrl.xm4b": 2,
    "xatt.xota.xfs.xm1": 2, "xatt.xota.xfs.xm2": 2,
    "xatt.xcma.xma1": 2, "xatt.xcma.xma2": 2, "xatt.xcma.xmb1": 2, "xatt.xcma.xmb2": 2,
}


def abba(parts, a, b, net, bulk=None):
    """A pair as dummy, A B B A, dummy."""
    row = [parts.dummy_mos(a + "/0", net, bulk)]
    row += [parts.part(r) for r in (a + "/0", b + "/0", b + "/1", a + "/1")]
    row.append(parts.dummy_mos(a + "/0", net, bulk))
    return row


def interleave(parts, a, b):
    """Segments of two matched strip strings as A B B A A B B A, dummies at the ends."""
    sa = [s for name in a for s in parts.segments(name)]
    sb = [s for name in b for s in parts.segments(name)]
    row = [parts.dummy_res(a[0]), parts.dummy_res(a[0])]
    for k, (x, y) in enumerate(zip(sa, sb)):
        row += [x, y] if k % 2 == 0 else [y, x]
    row += [parts.dummy_res(a[0]), parts.dummy_res(a[0])]
    return row


def centroid(parts, groups, dummy):
    """Strips of several groups mirrored about the row's centre, dummies at the ends."""
    left, right, middle = [], [], []
    for names in groups:
        names = list(names)
        if len(names) % 2:
            middle.append(names.pop())
        half = len(names) // 2
        left.append(names[:half])
        right.append(names[half:])
    def weave(lists):
        out = []
        while any(lists):
            for lst in lists:
                if lst:
                    out.append(lst.pop(0))
        return out
    order = weave(left) + middle + list(reversed(weave(right)))
    row = [parts.dummy_res(dummy)]
    for name in order:
        row += parts.segments(name)
    return row + [parts.dummy_res(dummy)]


def strips(parts, names):
    return [s for name in names for s in parts.segments(name)]


def floorplan(parts):
    c, a, o, f, m = "xctrl.", "xatt.", "xatt.xota.", "xatt.xota.xfs.", "xatt.xcma."
    P = parts.part
    rows = []

    # control generator: compensation capacitors, transistors, then its strips
    caps = [c + "xc4" + k for k in "abcdefghij"] + [c + "xc3" + k for k in "abcde"] \
        + [c + "xc1a", c + "xc1b", c + "xc2a", c + "xc2b", c + "xcvt"]
    for k in range(0, len(caps), 7):
        rows.append(Row("c", "ctrl capacitors %d" % (k // 7 + 1), [P(n) for n in caps[k:k + 7]]))
    rows.append(Row("n", "ctrl bias and tails", [P(c + n) for n in (
        "xmb0a", "xmb0b", "xmb1a", "xmb1b", "xmb2a", "xm3t1", "xm3t2", "xm3t3",
        "xm4t1", "xm4t2", "xm4t3", "xm3g", "xm4g", "xmcc", "xmr", "xmc",
        "xmnb1", "xmnb2", "xm3n", "xm3h", "xm4n", "xm4h")]))
    rows.append(Row("p", "ctrl PMOS", [P(c + n) for n in (
        "xmpb0a", "xmpb0b", "xmpb1", "xm1t1", "xm1t2", "xm2t1", "xm2t2", "xm1l1", "xm2l1",
        "xm4l1", "xm4l2", "xm4l3", "xm4l4", "xms", "xms2", "xmpd",
        "xmcb1", "xmcb2", "xm3c", "xm3d", "xm4c", "xm4d")]))
    rows.append(Row("n", "A1 and A2 loads", [parts.dummy_mos(c + "xm1c", "vss")] + [P(c + n) for n in (
        "xm1c", "xm1d", "xm1e", "xm2e", "xm2d", "xm2c")] + [parts.dummy_mos(c + "xm1c", "vss")]))
    rows.append(Row("p", "A1 and A2 pairs", abba(parts, c + "xm1a", c + "xm1b", c + "t1", c + "t1")
        + abba(parts, c + "xm2a", c + "xm2b", c + "t2", c + "t2")))
    rows.append(Row("n", "A3 sensing pair", abba(parts, c + "xm3a", c + "xm3b", "vss")))
    rows.append(Row("n", "A4 sensing pair", abba(parts, c + "xm4a", c + "xm4b", "vss")))
    rows.append(Row("n", "fold mirrors", [P(c + n) for n in (
        "xm3x", "xm3e", "xm3f", "xm4f", "xm4e", "xm4x")]))
    for half, ks in (("upper", range(1, 4)), ("lower", range(4, 7))):
        rows.append(Row("r", "dividers, %s strips" % half, interleave(parts,
            [c + "xrdc%d" % k for k in ks], [c + "xrdr%d" % k for k in ks])))
    rows.append(Row("r", "fold tops and nulling strips",
        interleave(parts, [c + "xrt3a"], [c + "xrt3b"]) + interleave(parts, [c + "xrt4a"], [c + "xrt4b"])
        + strips(parts, [c + "xrcb", c + "xrnb", c + "xrz1", c + "xrz2", c + "xrz3", c + "xrz4"])))

    # unit strips of the gain law next to the cells they set
    rows.append(Row("r", "unit strips", centroid(parts, [
        [c + "xra%d" % k for k in range(1, 12)], [c + "xrv%d" % k for k in range(1, 9)],
        [c + "xrc%d" % k for k in range(1, 9)], [c + "xrb1", c + "xrb2"], [a + "xr2p", a + "xr2n"]],
        c + "xra1") + strips(parts, [c + "xrcc%d" % k for k in range(1, 9)]
        + [c + "xrg%d" % k for k in range(1, 5)])))
    units = []
    for k in range(1, 6):
        units += [P(c + "xmu%d" % k), P(a + "xr1p%d" % k), P(a + "xr1n%d" % k)]
    rows.append(Row("p", "R1 cells and replica",
        [parts.dummy_mos(c + "xmu1", "vt", "vt")] + units + [parts.dummy_mos(c + "xmu1", "vt", "vt")]))

    # attenuator OTA and CM amplifier
    rows.append(Row("n", "attenuator OTA",
        abba(parts, f + "xm1", f + "xm2", "vss") + [P(f + n) for n in (
            "xmb0", "xm5", "xmb2", "xm12", "xm10", "xm11")]
        + [P(o + n) for n in ("xm7", "xm8", "xm7c", "xm8c", "xmsp", "xmsn")]))
    rows.append(Row("p", "OTA and CM amplifier PMOS",
        [P(f + "xm3c"), P(f + "xm4c"), P(f + "xmpc"), P(m + "xmpc"), P(m + "xmcx"), P(m + "xmcy")]))
    rows.append(Row("n", "CM amplifier and copies",
        [P(m + n) for n in ("xmb0", "xmsc", "xmta", "xmtb")]
        + abba(parts, m + "xma1", m + "xma2", "vss") + abba(parts, m + "xmb1", m + "xmb2", "vss")
        + [P(m + n) for n in ("xmnxc", "xmnyc", "xmnx", "xmny")]
        + [P(a + n) for n in ("xmls", "xmcp", "xmcn")]))
    rows.append(Row("r", "OTA and CM amplifier strips",
        strips(parts, [f + n for n in ("xrb0", "xrt", "xr3", "xr4", "xrpc1", "xrpc2", "xrpc3",
                                       "xrb2", "xrct")]
               + [o + n for n in ("xr7", "xr8", "xrcp", "xrcn", "xrca", "xrsp", "xrsn", "xrlp", "xrln")]
               + [a + n for n in ("xrls", "xrdcp", "xrdcn")])
        + interleave(parts, [m + "xrtx1", m + "xrtx2"], [m + "xrty1", m + "xrty2"])
        + strips(parts, [m + n for n in ("xrcb1", "xrcb2", "xrcb3", "xrsb", "xrdx", "xrdy")])))
    rows.append(Row("c", "attenuator capacitors", [P(n) for n in (
        [a + "xccp", a + "xccn", a + "xcgp", a + "xcgn"] + [a + "xccm" + k for k in "abcde"])]))
    return rows


def main():
    ports, devices = core_devices()
    log("core: %d devices, ports %s" % (len(devices), " ".join(ports)))
    parts = Parts(devices, SPLITS)
    rows = floorplan(parts)
    missing = parts.missing()
    if missing:
        raise SystemExit("core.py: not placed: %s" % " ".join(missing))
    # first pass: the pins' places, for the trunks
    draft = Canvas()
    for row in rows:
        place_row(draft, row, X_ROWS, 0.0, quiet=True)
    trunk_x = plan_trunks(rows, ports)
    cv = Canvas()
    trunk_y = {}
    y = 0.0
    for row in rows:
        row.pins = []
        log("row %s (%s) at y %.2f" % (row.title, row.kind, y))
        place_row(cv, row, X_ROWS, y)
        y = wire_row(cv, row, trunk_x, trunk_y)
    wire_trunks(cv, trunk_x, trunk_y, ports)
    box = cv.top.dbbox()
    log("cg_core: %.1f x %.1f um, %.0f um2" % (box.width(), box.height(), box.width() * box.height()))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    cv.ly.write(OUT)
    log("wrote %s" % OUT)


main()
