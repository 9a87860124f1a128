"""Writers of small ngspice raw files for the tests (the format that ngspice-45 writes)."""
import numpy as np


def header(title, plotname, names, types, npoints, cplx, fmt):
    """Header text of one plot, ending with its 'Binary:' or 'Values:' line."""
    lines = ["Title: %s" % title, "Date: Thu Jan  1 00:00:00  2026", "Plotname: %s" % plotname,
             "Flags: %s" % ("complex" if cplx else "real"), "No. Variables: %d" % len(names),
             "No. Points: %d" % npoints, "Variables:"]
    lines += ["\t%d\t%s\t%s" % (i, n, t) for i, (n, t) in enumerate(zip(names, types))]
    return "\n".join(lines + [fmt + ":"]) + "\n"


def plot_bytes(plotname, vectors, binary=True, title="test"):
    """Bytes of one plot from a {name: array} dict (first entry is the scale)."""
    names = list(vectors)
    cols = [np.asarray(vectors[n]) for n in names]
    cplx = any(np.iscomplexobj(c) for c in cols)
    npts = len(cols[0])
    types = ["time" if n == "time" else "frequency" if n == "frequency" else "voltage"
             for n in names]
    head = header(title, plotname, names, types, npts, cplx, "Binary" if binary else "Values")
    table = np.column_stack([c.astype(complex if cplx else float) for c in cols])
    if binary:
        flat = table.reshape(-1)
        if cplx:
            flat = np.column_stack([flat.real, flat.imag]).reshape(-1)
        return head.encode() + flat.astype("<f8").tobytes()
    return head.encode() + _ascii(table, cplx).encode()


def _ascii(table, cplx):
    """ASCII data block: index and first value on one line, then a value a line."""
    fmt = (lambda z: "%.15e,%.15e" % (z.real, z.imag)) if cplx else (lambda v: "%.15e" % v)
    out = []
    for p, row in enumerate(table):
        out.append(" %d\t%s" % (p, fmt(row[0])))
        out += ["\t%s" % fmt(v) for v in row[1:]]
        out.append("")
    return "\n".join(out) + "\n"


def write_raw(path, plots, binary=True):
    """Write a raw file of several plots [(plotname, {name: array}), ...]; returns the path."""
    with open(path, "wb") as fh:
        for plotname, vectors in plots:
            fh.write(plot_bytes(plotname, vectors, binary))
    return path
