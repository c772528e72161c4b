"""Writes the datasheet's characteristics (doc/characteristics.rst) from a sign-off run's spec/values.csv."""

import argparse
import csv
import fnmatch
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

NETLIST_WORDS = {"schematic", "layout", "configured"}
PLACE = re.compile(r"^(?P<corner>[\w+-]+)(?: sample (?P<sample>\d+))?$")


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    bench: str
    unit: str
    low: float | None
    high: float | None
    places: list
    samples: int
    stretch: bool
    own: bool
    values: dict = field(default_factory=dict)
    netlist: str = ""


# configuration

def load_config(path, root, seen=None, included=False):
    """The configuration with its includes, each included file ahead of the one that includes it.

    The rows of the top file are the project's own when it includes others.
    """
    seen = seen or set()
    full = os.path.normpath(os.path.join(root, path))
    if full in seen:
        raise DatasheetError(f"{path} is included twice")
    seen.add(full)
    try:
        with open(full, "rb") as handle:
            text = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    includes = text.get("include", [])
    parts = [load_config(name, root, seen, True) for name in ([includes] if isinstance(includes, str) else includes)]
    merged = {"corner": [], "bench": [], "spec": []}
    for key in merged:
        for part in parts:
            merged[key] += part[key]
        merged[key] += [dict(entry, own=bool(parts) and not included) for entry in text.get(key, [])]
    merged["name"] = text.get("name") or os.path.splitext(os.path.basename(path))[0]
    return merged


def typical_corner(corners):
    for corner in corners:
        if corner.get("process") == "tt":
            return corner["name"]
    raise DatasheetError("no corner has the tt process")


def config_rows(config):
    corners = [corner["name"] for corner in config["corner"]]
    if not corners:
        raise DatasheetError("the configuration has no corners")
    benches = {bench["name"] for bench in config["bench"]}
    rows = []
    for spec in config["spec"]:
        name = spec["name"]
        samples = int(spec.get("samples", 0))
        default = [typical_corner(config["corner"])] if samples else corners
        chosen = spec.get("corners", default)
        unknown = [corner for corner in chosen if corner not in corners]
        if unknown:
            raise DatasheetError(f"row {name} names an unknown corner {unknown[0]}")
        if samples:
            places = [f"{corner} sample {index}" for corner in chosen for index in range(1, samples + 1)]
        else:
            places = list(chosen)
        bench = spec["figure"].split(".")[0]
        rows.append(Row(name=name, about=spec.get("about", name), bench=bench if bench in benches else "",
                        unit=spec.get("unit", ""), low=spec.get("min"), high=spec.get("max"), places=places,
                        samples=samples, stretch=bool(spec.get("stretch")), own=spec.get("own", False)))
    return rows


def pending_rows(path, config_name):
    """Rows listed in the pending file as NAME:spec:ROW, with their reasons."""
    found = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for line in lines:
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(config_name, parts[0]):
            found[parts[2]] = reason.strip()
    return found


# run

def read_values(path, rows):
    """Every value of values.csv on its row and place. A value that the configuration does not expect is an error."""
    by_name = {row.name: row for row in rows}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, not 5")
        name, where, text, unit, netlist = line
        row = by_name.get(name)
        if row is None:
            raise DatasheetError(f"{path}:{number}: row {name} is not in the configuration")
        if not row.bench:
            raise DatasheetError(f"{path}:{number}: row {name} has a value, but its bench is not in the configuration")
        if not PLACE.match(where) or where not in row.places:
            raise DatasheetError(f"{path}:{number}: row {name} is not run at {where!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unreadable value {text!r} of {name}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text} of {name} is not finite")
        if unit != row.unit:
            raise DatasheetError(f"{path}:{number}: unit {unit!r} of {name}, the configuration says {row.unit!r}")
        if netlist not in NETLIST_WORDS:
            raise DatasheetError(f"{path}:{number}: unknown netlist {netlist!r}")
        row.values.setdefault(where, []).append(value)


def check_complete(rows, pending):
    """Places without a value are an error, unless the pending file lists the row."""
    for row in rows:
        if not row.bench:
            continue
        missing = [place for place in row.places if place not in row.values]
        if missing and row.name not in pending:
            raise DatasheetError(f"row {row.name} has no value at {missing[0]}, and signoff/pending does not list it")


def bench_netlist(run, bench):
    """Which cells the bench's runs took from a layout, from the headers of their cells.spice."""
    folder = os.path.join(run, "spec", bench)
    try:
        runs = sorted(os.listdir(folder))
    except OSError:
        raise DatasheetError(f"no run folder of bench {bench} in {run}/spec") from None
    found = set()
    for name in runs:
        path = os.path.join(folder, name, "cells.spice")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError:
            raise DatasheetError(f"{path} is missing") from None
        found.add(tuple(sorted(re.findall(r"^\* (\S+), extracted\b", text, re.M))))
    if len(found) != 1:
        raise DatasheetError(f"the runs of bench {bench} differ in their extracted cells")
    extracted = found.pop()
    return f"{', '.join(extracted)} extracted" if extracted else "schematic"


# figures

def worst(row, values):
    """The value nearest to, or furthest beyond, the row's limit."""
    def margin(value):
        margins = []
        if row.high is not None:
            margins.append(row.high - value)
        if row.low is not None:
            margins.append(value - row.low)
        return min(margins) if margins else 0.0
    return min(values, key=margin)


def place_figures(row):
    return {place: worst(row, values) for place, values in row.values.items()}


def number(value):
    """Four significant digits at most, without an exponent."""
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.0f}" if abs(value) >= 1 else f"{value:.6f}".rstrip("0")
    return text


def limit_text(row):
    words = []
    if row.low is not None:
        words.append(f"at least {number(row.low)}")
    if row.high is not None:
        words.append(f"at most {number(row.high)}")
    text = " and ".join(words) or "none"
    return text + " (stretch)" if row.stretch else text


def conditions(row, corners):
    chosen = list(dict.fromkeys(PLACE.match(place)["corner"] for place in row.places))
    if row.samples:
        return f"{row.samples} mismatch samples at {', '.join(chosen)}"
    if chosen == corners:
        return "every corner"
    return ", ".join(chosen)


def characteristics(row, typical):
    figures = place_figures(row)
    values = list(figures.values())
    typ = "n/a" if row.samples or typical not in row.places else (
        number(figures[typical]) if typical in figures else "open")
    if not values:
        return "open", typ, "open"
    return number(min(values)), typ, number(max(values))


# text

def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def corner_table(config):
    params = sorted({name for corner in config["corner"] for name in corner.get("params", {})})
    header = ["Corner", "Process", "Temperature (C)", "VDD (V)"] + [f"{name.upper()} (V)" for name in params] + ["Passives"]
    body = []
    for corner in config["corner"]:
        passives = sorted({corner.get(part, "typical") for part in ("res", "cap", "hbt")})
        body.append([corner["name"], corner["process"], number(corner["temp"]), number(corner["vdd"])]
                    + [number(corner.get("params", {})[name]) if name in corner.get("params", {}) else "not set"
                       for name in params]
                    + [", ".join(passives)])
    return list_table(header, body)


def render(rows, config, commit, command):
    corners = [corner["name"] for corner in config["corner"]]
    typical = typical_corner(config["corner"])
    built = [row for row in rows if row.bench]
    lines = [f".. Generated by `{command}` (measure/datasheet.py) from the sign-off run of commit {commit}; do not edit.",
             "",
             f"Every figure below comes from the sign-off run of commit {commit}. The corners are:",
             ""]
    lines += corner_table(config)
    lines += [f"Min and max are taken over the corners or samples in the conditions, each at its worst point "
              f"against the limit, and typ is the figure at {typical}. A row of mismatch samples, or one not run at "
              f"{typical}, has no typ (n/a).",
              ""]

    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source run"]
    for title, own in (("Specification", False), ("Design budgets", True)):
        chosen = [row for row in built if row.own == own]
        if not chosen:
            continue
        lines += [title, "~" * len(title), ""]
        body = []
        for row in chosen:
            low, typ, high = characteristics(row, typical)
            body.append([f"{row.about} ({row.name})", conditions(row, corners), low, typ, high,
                         limit_text(row), row.unit or "none", f"{commit}, {row.netlist}"])
        lines += list_table(header, body, [34, 14, 8, 8, 8, 12, 6, 12])

    title = "Every corner"
    lines += [title, "~" * len(title), ""]
    body = []
    for row in built:
        figures = place_figures(row)
        cells = []
        for corner in corners:
            if row.samples or corner not in row.places:
                cells.append("not run")
            else:
                cells.append(number(figures[corner]) if corner in figures else "open")
        if row.samples:
            values = list(figures.values())
            missing = len(row.places) - len(figures)
            words = [f"{number(min(values))} to {number(max(values))}"] if values else []
            cells.append(", ".join(words + ([f"{missing} open"] if missing else [])))
        else:
            cells.append("not run")
        body.append([row.name, limit_text(row), row.unit or "none"] + cells)
    lines += list_table(["Row", "Limit", "Unit"] + corners + ["Samples"], body)

    opened = [row.name for row in built if len(row.values) < len(row.places)]
    if opened:
        lines += [f"A figure marked open has no value in this run, and signoff/pending gives the reason "
                  f"({', '.join(opened)}).", ""]
    absent = [row.name for row in rows if not row.bench]
    if absent:
        lines += [f"These rows have no bench in the configuration yet and no figure: {', '.join(absent)}.", ""]
    return "\n".join(lines).rstrip() + "\n"


def build(run, config_path, commit, command, root, pending_path=None):
    config = load_config(config_path, root)
    rows = config_rows(config)
    pending = pending_rows(pending_path or os.path.join(root, "signoff", "pending"), config["name"])
    read_values(os.path.join(run, "spec", "values.csv"), rows)
    check_complete(rows, pending)
    for row in rows:
        if row.bench:
            row.netlist = bench_netlist(run, row.bench)
    return render(rows, config, commit, command)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the sign-off run's folder, as build/signoff/quatiq")
    parser.add_argument("--commit", required=True, help="the commit whose run it is")
    parser.add_argument("--config", default="signoff/quatiq.toml")
    parser.add_argument("--pending", help="default signoff/pending")
    parser.add_argument("--out", default="doc/characteristics.rst")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        parser.error(f"{args.commit!r} is no commit hash")
    command = f"python3 -m measure.datasheet {args.run} --commit {args.commit}"
    if args.config != parser.get_default("config"):
        command += f" --config {args.config}"
    try:
        text = build(args.run, args.config, args.commit, command, os.getcwd(), args.pending)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
