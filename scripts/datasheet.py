#!/usr/bin/env python3
"""Electrical-characteristics tables of the datasheet, from the spec/values.csv files of a signoff run."""

import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- BEGIN GENERATED TABLES -->"
END = "<!-- END GENERATED TABLES -->"
COLUMNS = ("row", "where", "value", "unit", "netlist")
TYPICAL = "tt"

# Benches whose figures come from no circuit netlist
BENCH_SOURCES = {
    "model": "model",
    "logic_sim": "RTL in Icarus",
    "logic_flow": "routed logic",
}

# Undrawn leaves that converter benches hold beside the extracted core
FRONT_END = {"clkgen", "comp", "subadc_front", "adc10_logic"}

TITLES = {
    "adc10": "Macro",
    "mdac": "MDAC core, leaves extracted one by one",
    "core": "Placed MDAC core, extracted as one",
}


class DatasheetError(Exception):
    pass


# CONFIGURATIONS
def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}")


def read_config(path, root):
    """Name, corners, library cells and rows of a configuration with its included files."""
    path = Path(path)
    data = read_toml(path)
    merged = {"corner": [], "spec": [], "cells": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        inner = read_config(Path(root) / name, root)
        for key in merged:
            merged[key] += inner[key]
    merged["corner"] += data.get("corner", [])
    merged["spec"] += data.get("spec", [])
    merged["cells"] += data.get("library", {}).get("cells", [])
    merged["name"] = data.get("name", path.stem.removesuffix(".limits"))
    return merged


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"≥ {low:g}"
    if high is not None:
        return f"≤ {high:g}"
    raise DatasheetError(f"row {spec['name']} has neither min nor max")


def within(spec, value):
    low, high = spec.get("min"), spec.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def worst(spec, values):
    """The value furthest on the failing side of the limit."""
    if spec.get("max") is not None and spec.get("min") is None:
        return max(values)
    if spec.get("min") is not None and spec.get("max") is None:
        return min(values)
    low, high = spec["min"], spec["max"]
    return max(values, key=lambda value: max(low - value, value - high))


# PENDING LIST
def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list at {path}")
    entries = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: '{key}' has no reason")
        entries[key] = reason.strip()
    return entries


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


# VALUES
def parse_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read_values(path):
    """{row: [(corner, where, value, unit, netlist)]} from one values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file at {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in COLUMNS):
            raise DatasheetError(f"{path} needs the columns {', '.join(COLUMNS)}, and has {reader.fieldnames}")
        rows = {}
        for number, record in enumerate(reader, start=2):
            place = f"{path}:{number}"
            if any(record.get(name) in (None, "") for name in ("row", "where", "value", "netlist")):
                raise DatasheetError(f"{place}: an empty field")
            value = parse_value(record["value"], place)
            corner = record["where"].split()[0]
            rows.setdefault(record["row"], []).append((corner, record["where"], value, record["unit"], record["netlist"]))
    return rows


def gather(folders):
    """{row: (records, spec folder)} over the spec folders of one configuration."""
    merged = {}
    for folder in folders:
        for name, records in read_values(Path(folder) / "values.csv").items():
            if name in merged:
                raise DatasheetError(f"row {name} is in both {merged[name][1]} and {folder}")
            merged[name] = (records, Path(folder))
    return merged


# SOURCE OF A ROW
def held_cells(folder, cells):
    """(held, extracted) leaf cells of one run, from the netlist signoff wrote for it."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"no cells.spice in {folder}")
    text = path.read_text(errors="replace")
    held = {name for name in cells if re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", text)}
    extracted = {name for name in cells if re.search(rf"(?im)^\*\s*{re.escape(name)}, extracted by", text)}
    return held, extracted


def source_label(held, extracted, cell=None):
    """What a row's figure was simulated on, from the leaves its bench held and the row's own cell."""
    plain = held - extracted
    if not held:
        return None
    if not plain:
        return "extracted"
    if not extracted:
        return "schematic"
    if not plain <= FRONT_END:
        return f"extracted {' and '.join(sorted(extracted))}, schematic {' and '.join(sorted(plain))}"
    parts = [part for cells, part in ((("clkgen",), "clock generator"), (("comp", "subadc_front"), "sub-ADC")) if plain & {*cells}]
    if cell in extracted:
        return f"extracted (schematic {' and '.join(parts)} around it)"
    if cell in plain:
        drawn = "core" if {"ota", "cmfb", "mdac_array"} <= extracted else " and ".join(sorted(extracted))
        return f"schematic (extracted {drawn} around it)"
    label = "extracted core, schematic " + " and ".join(parts)
    return label + ", logic as kit-cell transistors" * ("adc10_logic" in plain)


def row_source(spec_dir, bench, cells, records, cell=None):
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    bench_dir = Path(spec_dir) / bench
    folders = sorted({re.sub(r"[^\w.+-]", "_", where) for _, where, _, _, _ in records})
    labels = set()
    for name in folders:
        held, extracted = held_cells(bench_dir / name, cells)
        labels.add(source_label(held, extracted, cell))
    if None in labels or len(labels) != 1:
        raise DatasheetError(f"bench {bench} has runs on different netlists or none: {sorted(map(str, labels))}")
    label = labels.pop()
    written = {netlist for *_, netlist in records}
    if ("schematic" in written) != ("schematic" in label):
        raise DatasheetError(f"bench {bench}: values.csv says {sorted(written)}, its runs hold {label}")
    return label


# TABLES
def number(value):
    return f"{value:.4g}"


def table_lines(config, values, pending, partial=False):
    lines = [
        "| Row | Description | Limit | Min | Typ | Max | Unit | Worst at | Source | Bench |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    notes = []
    corners = [corner["name"] for corner in config["corner"]]
    known = {spec["name"] for spec in config["spec"]}
    if unknown := sorted(set(values) - known):
        raise DatasheetError(f"values of {config['name']} hold rows that its configuration lacks: {', '.join(unknown)}")
    for spec in config["spec"]:
        name, figure = spec["name"], spec.get("figure", "")
        bench = figure.split(".")[0]
        unit = spec.get("unit", "")
        label = name + " (stretch)" * bool(spec.get("stretch"))
        about = spec.get("about", "").replace("|", "\\|")
        records, spec_dir = values.get(name, (None, None))
        reason = pending_reason(pending, config["name"], name)
        if not records:
            if reason is None and spec.get("stretch"):
                reason = pending.get(bench)
            if reason is None and partial:
                lines.append(f"| {label} | {about} | {limit_text(spec)} | not run | not run | not run | {unit} |  | "
                             f"{BENCH_SOURCES.get(bench, '')} | {bench} |")
                continue
            if reason is None:
                raise DatasheetError(f"row {config['name']}:{name} is not in the run's values and not on the pending list")
            lines.append(f"| {label} | {about} | {limit_text(spec)} | pending | pending | pending | {unit} |  | "
                         f"{BENCH_SOURCES.get(bench, '')} | {bench} |")
            notes.append(f"- {name}: pending, because {reason}.")
            continue
        for corner, where, _, written, _ in records:
            if corner not in corners:
                raise DatasheetError(f"row {name} has a value at '{where}', and {config['name']} has no corner {corner}")
            if written != unit:
                raise DatasheetError(f"row {name} is in '{written}' in the values, and in '{unit}' in its configuration")
        numbers = [value for _, _, value, _, _ in records]
        typical = [value for corner, _, value, _, _ in records if corner == TYPICAL]
        extreme = worst(spec, numbers)
        worst_at = next(where for _, where, value, _, _ in records if value == extreme)
        source = row_source(spec_dir, bench, config["cells"], records, spec.get("cell"))
        typ = number(worst(spec, typical)) if typical else "not at tt"
        lines.append(f"| {label} | {about} | {limit_text(spec)} | {number(min(numbers))} | {typ} | "
                     f"{number(max(numbers))} | {unit} | {worst_at} | {source} | {bench} |")
        if not all(within(spec, value) for value in numbers):
            state = f"pending, because {reason}" if reason else "not on the pending list"
            notes.append(f"- {name}: unmet at {worst_at} ({number(extreme)} {unit}), {state}.")
    return lines, notes


def generate(configs, signoff_dir, pending_path, run, root, sims=(), partial=False):
    pending = read_pending(pending_path)
    parts = [
        BEGIN,
        "",
        f"The tables below are generated by scripts/datasheet.py from the spec/values.csv files of {run}. "
        "Do not edit them by hand. Min and max are taken over every corner, input and sample that the row holds. "
        "Typ is the value at tt, or the worst at tt where the row has several inputs or samples. "
        "Worst at names the run of the value furthest toward the limit.",
    ]
    if partial:
        parts[-1] += " Rows marked not run were not simulated in this run and are not on the pending list."
    for path in configs:
        config = read_config(path, root)
        own = [sim.partition("=")[2] or sim for sim in sims if sim.partition("=")[0] == config["name"]
               or "=" not in sim and path == configs[0]]
        folders = [Path(sim) / "spec" for sim in own] or [Path(signoff_dir) / config["name"] / "spec"]
        lines, notes = table_lines(config, gather(folders), pending, partial)
        title = TITLES.get(config["name"], config["name"])
        parts += ["", f"### {title} (signoff/{Path(path).name})", "", *lines]
        if notes:
            parts += ["", *notes]
    parts += ["", END]
    return "\n".join(parts)


def replace_section(document, section):
    if not Path(document).is_file():
        raise DatasheetError(f"no datasheet at {document}")
    text = Path(document).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError(f"{document} needs exactly one '{BEGIN}' line followed by one '{END}' line")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(document).write_text(head + section + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff", help="folder holding one output folder a configuration")
    parser.add_argument("--config", action="append", help="configuration, once for each table (default: adc10, mdac, core)")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", required=True, help="the run that made the values, as the tables name it")
    parser.add_argument("--doc", default="doc/datasheet.md")
    parser.add_argument("--root", default=".", help="project root, for included files")
    parser.add_argument("--sim", action="append", default=[], metavar="[CONFIG=]FOLDER",
                        help="a signoff sim output folder, of the first configuration unless named; with --partial")
    parser.add_argument("--partial", action="store_true", help="print rows that the run lacks as not run instead of failing")
    args = parser.parse_args(argv)
    configs = args.config or ["signoff/adc10.toml", "signoff/mdac.toml", "signoff/core.toml"]
    if args.sim and not args.partial:
        parser.error("--sim runs hold only some rows, so they need --partial")
    try:
        section = generate(configs, args.signoff, args.pending, args.run, Path(args.root), args.sim, args.partial)
        replace_section(args.doc, section)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: tables of {len(configs)} configurations written to {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
