"""Strict reader for ngspice raw files, binary (``Binary:``) and ASCII (``Values:``).

A file holds one or more plots, each a header followed by its data. Anything that does not
parse exactly (a cut header, a short data block, trailing bytes, a wrong variable count,
a non-finite value) raises RawError. Binary data are little-endian doubles, as ngspice
writes them on this machine; a complex plot stores every value as (real, imag).
"""
import re
from dataclasses import dataclass, field

import numpy as np

from meas import MeasError


class RawError(MeasError):
    """A raw file is missing, cut short, garbled or lacks a vector asked for."""


@dataclass
class Plot:
    """One plot of a raw file: header fields, lowercase variable names and their arrays."""

    title: str
    plotname: str
    flags: str
    variables: list
    types: list
    data: dict = field(default_factory=dict)

    @property
    def is_complex(self):
        """True when the plot holds complex values (an AC analysis)."""
        return "complex" in self.flags.split()

    @property
    def npoints(self):
        """Number of points of each vector."""
        return len(self.data[self.variables[0]]) if self.variables else 0


_KEY = re.compile(r"^([A-Za-z][A-Za-z0-9 .]*):[ \t]*(.*)$")
_VAR = re.compile(r"^\s+(\d+)\s+(\S+)\s+(\S+)(\s.*)?$")
MAX_HEADER_LINE = 4096


def _line(buf, pos):
    """Return the header line starting at pos (without newline) and the next position."""
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawError("header cut short: no end of line after byte %d" % pos)
    raw = buf[pos:end]
    if len(raw) > MAX_HEADER_LINE or b"\0" in raw:
        raise RawError("garbled header line at byte %d" % pos)
    return raw.decode("latin-1").rstrip("\r"), end + 1


def _int_field(hdr, key):
    """Return the non-negative integer header field key, or raise."""
    if key not in hdr:
        raise RawError("header has no '%s:' line" % key)
    try:
        val = int(hdr[key].strip())
    except ValueError:
        raise RawError("header field '%s: %s' is not an integer" % (key, hdr[key])) from None
    if val < 0:
        raise RawError("header field '%s' is negative" % key)
    return val


def _variables(buf, pos, nvars):
    """Read exactly nvars variable lines; return names, types and the next position."""
    names, types = [], []
    for i in range(nvars):
        text, pos = _line(buf, pos)
        m = _VAR.match(text)
        if not m or int(m.group(1)) != i:
            raise RawError("variable %d of %d does not parse: %r" % (i, nvars, text))
        names.append(m.group(2).lower())
        types.append(m.group(3).lower())
    return names, types, pos


def _header(buf, pos):
    """Parse one plot header from pos; return (fields, names, types, format, data position)."""
    text, pos = _line(buf, pos)
    m = _KEY.match(text)
    if not m or m.group(1) != "Title":
        raise RawError("plot does not start with 'Title:' at byte %d" % (pos - len(text) - 1))
    hdr = {"Title": m.group(2)}
    names = types = None
    while True:
        text, pos = _line(buf, pos)
        m = _KEY.match(text)
        if not m:
            raise RawError("header line does not parse: %r" % text)
        key, val = m.group(1), m.group(2)
        if key in ("Binary", "Values"):
            break
        if key == "Variables":
            if names is not None or val.strip():
                raise RawError("malformed 'Variables:' section")
            names, types, pos = _variables(buf, pos, _int_field(hdr, "No. Variables"))
        else:
            hdr[key] = val
    if names is None:
        raise RawError("header has no 'Variables:' section")
    return hdr, names, types, key, pos


def _flags(hdr):
    """Return the plot's flags after checking it is exactly one of real or complex."""
    words = hdr.get("Flags", "").lower().split()
    if ("real" in words) == ("complex" in words):
        raise RawError("flags %r name neither real nor complex" % hdr.get("Flags"))
    return " ".join(words)


def _binary(buf, pos, npts, nvars, cplx):
    """Decode a binary data block; return (points x variables array, next position)."""
    width = 16 if cplx else 8
    size = npts * nvars * width
    if len(buf) - pos < size:
        raise RawError("data truncated: %d of %d bytes" % (len(buf) - pos, size))
    vals = np.frombuffer(buf, dtype="<f8", count=size // 8, offset=pos)
    if cplx:
        vals = vals[0::2] + 1j * vals[1::2]
    return vals.reshape(npts, nvars), pos + size


def _ascii_value(tok, cplx):
    """Parse one ASCII value, 're,im' in a complex plot."""
    try:
        if cplx:
            re_, im_ = tok.split(",")
            return complex(float(re_), float(im_))
        return float(tok)
    except ValueError:
        raise RawError("value %r does not parse" % tok) from None


def _ascii_tokens(buf, pos, count):
    """Collect count whitespace-separated tokens from pos; return them and the next position."""
    toks = []
    while len(toks) < count:
        end = buf.find(b"\n", pos)
        if end < 0:
            raise RawError("data truncated: %d of %d ASCII fields, last line unended"
                           % (len(toks), count))
        toks.extend(buf[pos:end].decode("latin-1").split())
        pos = end + 1
    if len(toks) != count:
        raise RawError("ASCII data has extra fields on the last point's line")
    return toks, pos


def _ascii(buf, pos, npts, nvars, cplx):
    """Decode an ASCII data block; return (points x variables array, next position)."""
    toks, pos = _ascii_tokens(buf, pos, npts * (nvars + 1))
    out = np.empty((npts, nvars), dtype=complex if cplx else float)
    for p in range(npts):
        row = toks[p * (nvars + 1):(p + 1) * (nvars + 1)]
        if not row[0].isdigit() or int(row[0]) != p:
            raise RawError("ASCII point %d has index %r" % (p, row[0]))
        out[p] = [_ascii_value(tok, cplx) for tok in row[1:]]
    return out, pos


def _plot(buf, pos):
    """Parse one plot starting at pos; return (Plot, next position)."""
    hdr, names, types, fmt, pos = _header(buf, pos)
    nvars, npts = _int_field(hdr, "No. Variables"), _int_field(hdr, "No. Points")
    if nvars < 1:
        raise RawError("plot has no variables")
    flags = _flags(hdr)
    cplx = "complex" in flags.split()
    decode = _binary if fmt == "Binary" else _ascii
    table, pos = decode(buf, pos, npts, nvars, cplx)
    if not np.all(np.isfinite(table)):
        raise RawError("plot %r holds a non-finite value" % hdr.get("Plotname", ""))
    plot = Plot(hdr["Title"], hdr.get("Plotname", ""), flags, names, types)
    for i, name in enumerate(names):
        plot.data.setdefault(name, table[:, i].copy())
    return plot, _skip_blank(buf, pos) if fmt == "Values" else pos


def _skip_blank(buf, pos):
    """Skip the blank lines that ASCII data end with (binary data allow none)."""
    while pos < len(buf) and buf[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
        pos += 1
    return pos


def read_raw(path):
    """Read every plot of an ngspice raw file; returns {0: Plot, 1: Plot, ...} in file order."""
    try:
        with open(path, "rb") as fh:
            buf = fh.read()
    except OSError as exc:
        raise RawError("cannot read raw file %s: %s" % (path, exc.strerror)) from None
    if not buf:
        raise RawError("raw file %s is empty" % path)
    plots, pos = {}, 0
    while pos < len(buf):
        if plots and not buf.startswith(b"Title:", pos):
            raise RawError("trailing bytes after plot %d at byte %d" % (len(plots) - 1, pos))
        plot, pos = _plot(buf, pos)
        plots[len(plots)] = plot
    return plots


def _bare(name):
    """Strip one v(...) wrapper and case from a vector name."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def vector(plot, name):
    """The array of vector name in plot, case-insensitive, 'out' matching 'v(out)'."""
    key = name.strip().lower()
    if key in plot.data:
        return plot.data[key]
    hits = [n for n in plot.variables if _bare(n) == _bare(key)]
    if len(set(hits)) != 1:
        what = "ambiguous" if hits else "missing"
        raise RawError("vector %r %s in plot %r (has: %s)" % (
            name, what, plot.plotname, ", ".join(plot.variables)))
    return plot.data[hits[0]]


def has_vector(plot, name):
    """True when vector(plot, name) would find exactly one vector."""
    try:
        vector(plot, name)
    except RawError:
        return False
    return True


def find_plot(plots, names):
    """The last plot that holds every vector in names; raises RawError naming what is missing."""
    for idx in sorted(plots, reverse=True):
        if all(has_vector(plots[idx], n) for n in names):
            return plots[idx]
    have = "; ".join("%s: %s" % (p.plotname, ", ".join(p.variables)) for p in plots.values())
    raise RawError("no plot holds all of %s (plots: %s)" % (", ".join(names), have))
