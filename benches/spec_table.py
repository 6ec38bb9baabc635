import argparse
import csv
import math
import os
import sys
import tomllib

HEADER = ["row", "where", "value", "unit", "netlist"]
UNITS = {"us": "µs"}


class TableError(ValueError):
    pass


def read_limits(paths, root="."):
    """Corner names and [[spec]] rows of limits or configuration files; an include is read from root."""
    corners, rows, seen = [], {}, {}

    def load(path):
        key = os.path.realpath(path)
        if key in seen:
            return seen[key]
        seen[key] = []
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as failure:
            raise TableError(f"{path}: {failure}")
        # a row without corners of its own holds at those of its file and the files it includes
        names = []
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            names += load(os.path.join(root, include))
        if any("name" not in corner for corner in data.get("corner", [])):
            raise TableError(f"{path}: a [[corner]] without name")
        names += [corner["name"] for corner in data.get("corner", [])]
        names = list(dict.fromkeys(names))
        corners.extend(name for name in names if name not in corners)
        for spec in data.get("spec", []):
            name = spec.get("name")
            if not name or "figure" not in spec:
                raise TableError(f"{path}: a [[spec]] row without name or figure")
            if name in rows:
                raise TableError(f"{path}: row {name} twice")
            if "min" not in spec and "max" not in spec:
                raise TableError(f"{path}: row {name} has neither min nor max")
            if "statistic" in spec:
                raise TableError(f"{path}: row {name} judges a statistic, which this table does not show")
            rows[name] = dict(spec, corners=spec.get("corners", names), source=path)
        seen[key] = names
        return names

    for path in paths:
        load(path)
    for name, row in rows.items():
        if not row["corners"]:
            raise TableError(f"{row['source']}: row {name} has no corners")
    return corners, rows


def read_values(paths, rows):
    """Figures by row and corner: lists of (value, text, netlist)."""
    figures, places = {}, set()
    for path in paths:
        try:
            with open(path, newline="", encoding="utf-8") as handle:
                lines = list(csv.reader(handle))
        except (OSError, UnicodeDecodeError, csv.Error) as failure:
            raise TableError(f"{path}: {failure}")
        if not lines or lines[0] != HEADER:
            raise TableError(f"{path}: the first line is not {','.join(HEADER)}")
        for number, line in enumerate(lines[1:], start=2):
            where = f"{path}, line {number}"
            if len(line) != len(HEADER):
                raise TableError(f"{where}: {len(line)} fields, not {len(HEADER)}")
            name, place, text, unit, netlist = (field.strip() for field in line)
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{where}: value {text!r} is not a number")
            if not math.isfinite(value):
                raise TableError(f"{where}: value {text!r} is not finite")
            if name not in rows:
                raise TableError(f"{where}: row {name!r} is in no limits file")
            if unit != rows[name].get("unit", ""):
                raise TableError(f"{where}: unit {unit!r}, the row's is {rows[name].get('unit', '')!r}")
            if not netlist:
                raise TableError(f"{where}: no netlist")
            corner = place.split(" ")[0]
            if corner not in rows[name]["corners"]:
                raise TableError(f"{where}: corner {corner!r} is not one of row {name}'s")
            if (name, place) in places:
                raise TableError(f"{where}: row {name} at {place} twice")
            places.add((name, place))
            figures.setdefault(name, {}).setdefault(corner, []).append((value, text, netlist))
    return figures


def breaks(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def worst(row, figures):
    """The figure nearest to or furthest past a bound."""
    def beyond(figure):
        above = figure[0] - row["max"] if "max" in row else -math.inf
        below = row["min"] - figure[0] if "min" in row else -math.inf
        return max(above, below)
    return max(figures, key=beyond)


def limit(row):
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"≥ {row['min']:g}"
    else:
        text = f"≤ {row['max']:g}"
    return f"{text} {unit}".strip()


def cell(row, figures):
    if not figures:
        return "not run"
    text = worst(row, figures)[1]
    return f"{text} (worst of {len(figures)})" if len(figures) > 1 else text


def status(row, by_corner):
    figures = [figure for corner in row["corners"] for figure in by_corner.get(corner, [])]
    if not figures:
        verdict = "not run"
    elif any(breaks(row, figure[0]) for figure in figures):
        verdict = "missed"
    elif all(corner in by_corner for corner in row["corners"]):
        verdict = "met"
    else:
        verdict = "met where run"
    return f"stretch, {verdict}" if row.get("stretch") else verdict


def table(limits_paths, values_paths, title="", root="."):
    corners, rows = read_limits(limits_paths, root)
    figures = read_values(values_paths, rows)
    sources = ", ".join(list(values_paths) + list(limits_paths))
    lines = [f".. generated by benches/spec_table.py from {sources}", "",
             f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    header = ["row", "limit"] + corners + ["view", "status"]
    body = []
    for name, row in rows.items():
        by_corner = figures.get(name, {})
        views = sorted({figure[2] for values in by_corner.values() for figure in values})
        body.append([name, limit(row)]
                    + [cell(row, by_corner.get(corner, [])) if corner in row["corners"] else ""
                       for corner in corners]
                    + [", ".join(views), status(row, by_corner)])
    for entries in [header] + body:
        lines.append(f"   * - {entries[0]}")
        lines.extend(f"     - {entry}".rstrip() for entry in entries[1:])
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="RST table of the [[spec]] rows against a run's values.csv files")
    parser.add_argument("--limits", action="append", required=True,
                        help="limits or configuration file (an include is followed)")
    parser.add_argument("--title", default="", help="table title, naming the run")
    parser.add_argument("--root", default=".", help="project root that includes are relative to")
    parser.add_argument("values", nargs="+", help="values.csv of a signoff run")
    options = parser.parse_args(arguments)
    try:
        sys.stdout.write(table(options.limits, options.values, options.title, options.root))
    except TableError as failure:
        print(f"spec_table: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
