"""Datasheet table of figures from a sign-off run"""
import csv
import os
import re
import statistics
import sys
import tomllib

from meas import MeasError, readme_table

BEGIN, END = "<!-- figures: begin -->", "<!-- figures: end -->"
DATASHEET = "docs/datasheet.md"

# where each bench's circuit comes from
SOURCES = {
    "ctrl_x": "schematic (cg_ctrl block bench)",
    "stb_ctrl": "schematic (cg_ctrl block bench)",
    "startup": "schematic (cg_bias block bench)",
    "model": "model against transistors (core extracted)",
    "core_att": "extracted (core alone)",
    "cg_core": "drawn (core layout)",
}
WHOLE_CIRCUIT = "transistors, core extracted"


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    with open(config, "rb") as fh:
        data = tomllib.load(fh)
    rows = []
    for path in ([data["include"]] if "include" in data else []):
        rows += rows_of(path)
    return rows + data.get("spec", [])


def read_values(folder):
    """{row: [(where, value)]} from a run's values.csv and {about: status} from its table.md."""
    values = {}
    try:
        with open(os.path.join(folder, "values.csv"), newline="") as fh:
            reader = csv.DictReader(fh)
            if reader.fieldnames[:3] != ["row", "where", "value"]:
                raise MeasError("%s/values.csv has columns %s" % (folder, reader.fieldnames))
            for line in reader:
                values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
        with open(os.path.join(folder, "table.md")) as fh:
            table = fh.read()
    except (OSError, ValueError, TypeError) as exc:
        raise MeasError("cannot read the run in %s: %s" % (folder, exc)) from None
    status = {}
    for line in table.splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise MeasError("unparsed line of %s/table.md: %s" % (folder, line))
        status[cells[0].replace(r"\|", "|")] = cells[7]
    return values, status


def number(value):
    """A figure in five significant digits."""
    return "%.4g" % value


def limit(row):
    """The row's limit in words."""
    if "min" in row and "max" in row:
        return "%s to %s" % (number(row["min"]), number(row["max"]))
    if "min" in row:
        return "at least %s" % number(row["min"])
    return "at most %s" % number(row["max"])


def listed(settings):
    """An `at` entry as a list: signoff takes a lone value for a list of one."""
    return settings if isinstance(settings, list) else [settings]


def conditions(row):
    """Corners, settings and samples of the row."""
    where = ", ".join(row.get("corners", [])) or ("tt" if row.get("samples") else "5 corners")
    for name, settings in row.get("at", {}).items():
        where += ", %s %s" % (name, ", ".join("%g" % s for s in listed(settings)))
    if row.get("samples"):
        where += ", %d seeds" % row["samples"]
        where += ", %s" % row["statistic"] if row.get("statistic") else ", every seed"
    return where


def entry(row, found, status):
    """One line of the table: figure, conditions, limit, min, typ, max, unit, source, status."""
    numbers = [value for _, value in found]
    bench = row["figure"].split(".")[0]
    if row.get("statistic") == "sigma":
        # signoff writes the sigma itself; a list of samples is reduced here
        sigma = numbers[0] if len(numbers) == 1 else statistics.stdev(numbers)
        low = typical = high = number(sigma)
    else:
        typ = [value for where, value in found if where.split()[0] == "tt" and "sample" not in where]
        settings = 1
        for values in row.get("at", {}).values():
            settings *= len(listed(values))
        if len(typ) > settings:
            # a bench that prints one figure a loop: the worst loop at tt
            typ = [min(typ) if "min" in row else max(typ)]
        typical = "/".join(number(value) for value in typ) if typ else "-"
        low, high = number(min(numbers)), number(max(numbers))
    name = row.get("about", row["name"])
    return [name, "layout" if bench == "cg_core" else conditions(row), limit(row) if ("min" in row or "max" in row) else "-", low,
            typical, high, row.get("unit", ""), SOURCES.get(bench, WHOLE_CIRCUIT), status]


def table(configs_and_runs):
    """Markdown table of every row of the configurations that the runs measured, op rows aside."""
    lines = ["| Figure | Conditions | Limit | Min | Typ (tt) | Max | Unit | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for config, folder in configs_and_runs:
        values, status = read_values(folder)
        for row in rows_of(config):
            if row["name"].startswith("op_"):
                continue
            about = row.get("about", row["name"])
            if row["name"] not in values:
                lines.append("| %s | %s | %s | - | - | - | %s | - | %s |" % (
                    about, conditions(row), limit(row) if ("min" in row or "max" in row) else "-",
                    row.get("unit", ""), status.get(about, "not measured")))
                continue
            if about not in status:
                raise MeasError("row %s is in values.csv but not in table.md" % row["name"])
            lines.append("| " + " | ".join(entry(row, values[row["name"]], status[about])) + " |")
    return "\n".join(lines)


def insert(path, block):
    """Replace the figures block of path with block; raises when the markers are missing."""
    try:
        readme_table.insert(path, block, BEGIN, END)
    except ValueError as exc:
        raise MeasError(str(exc)) from None


def main(argv=None):
    """Entry: RUN_NAME then CONFIG SPEC_FOLDER pairs; writes the datasheet's table."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or len(argv) % 2 != 1:
        print("usage: python3 -m meas.datasheet_table RUN_NAME CONFIG SPEC_DIR [CONFIG SPEC_DIR ...]",
              file=sys.stderr)
        return 1
    pairs = list(zip(argv[1::2], argv[2::2]))
    try:
        print("datasheet_table: %s" % ", ".join(folder for _, folder in pairs))
        block = ("<!-- generated by meas/datasheet_table.py from signoff's spec/values.csv and "
                 "spec/table.md; do not edit -->\nRun: %s.\n\n%s\n" % (argv[0], table(pairs)))
        insert(DATASHEET, block)
    except (ValueError, OSError, KeyError) as exc:
        print("meas.datasheet_table: error: %s" % exc, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
