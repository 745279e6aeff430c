#!/usr/bin/env python3
"""Writes the README's table of results from the last signoff run's spec/values.csv.

Generated output: the block between the results markers in README.md is written by this script
(`make readme`) and is not edited by hand.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
POINTS_BEGIN, POINTS_END = "<!-- offset points:begin -->", "<!-- offset points:end -->"
OFFSET_POINTS = (("low", "vmid - 0.2 V"), ("mid", "vmid"), ("high", "vmid + 0.2 V"))

# Where each bench's figures come from
SOURCES = {
    "model": "model, parameters from schematic runs at the corner",
    "settle": "schematic (bias, PFD, pump and filter as transistors; oscillator and dividers fitted)",
    "transfer": "schematic (bias, PFD, pump and filter as transistors; oscillator and dividers fitted at the lock point)",
    "logic": "logic simulation",
    "flow": "OpenROAD flow",
}


class TableError(Exception):
    pass


def load_rows(config):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    text = tomllib.loads(Path(config).read_text())
    rows = []
    include = text.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        rows += load_rows(Path(config).parent.parent / name)
    return rows + text.get("spec", [])


def pending_keys(path):
    keys = {}
    if not Path(path).is_file():
        return keys
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            keys[key] = reason.strip()
    return keys


def read_values(path):
    """{row: [(value, where, netlist)]} from values.csv. A garbled line raises TableError."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected header {header}")
        for number, line in enumerate(reader, 2):
            if len(line) != 5:
                raise TableError(f"{path}:{number}: expected 5 fields, got {len(line)}")
            try:
                value = float(line[2])
            except ValueError:
                raise TableError(f"{path}:{number}: {line[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {line[2]!r} is not finite")
            found.setdefault(line[0], []).append((value, line[1], line[4]))
    return found


def margin(row, value):
    bars = [(1, row.get("min")), (-1, row.get("max"))]
    return min((sign * (value - bar) for sign, bar in bars if bar is not None), default=0.0)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f">= {low:g}{unit}"
    if high is not None:
        return f"<= {high:g}{unit}"
    return "none"


# Random jitter comes from simulated sensitivities and device noise, never from a noisy run.
ESTIMATES = {"model.jitter_rms_ps": "model estimate: noise budget from schematic sensitivities and device noise"}


def source_of(row, netlist):
    if row.get("figure") in ESTIMATES:
        return ESTIMATES[row["figure"]]
    bench = row.get("figure", "").partition(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if netlist == "layout":
        return "extracted layout"
    return "schematic (transistors)"


def table(rows, values, pending, name="wurtx"):
    lines = ["| Row | Figure | Limit | Value | Status | Run | Source |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"], [])
        key = f"{name}:spec:{row['name']}"
        stretch = " (stretch)" if row.get("stretch") else ""
        if found:
            value, where, netlist = min(found, key=lambda entry: margin(row, entry[0]))
            shown = f"{value + 0.0:.4g}"  # no negative zero
            met = all(margin(row, entry[0]) >= 0 for entry in found)
            status = "pending" if key in pending else "met" if met else "missed"
            run = f"signoff run, bench {row['figure'].partition('.')[0]}, worst at {where}"
            source = source_of(row, netlist)
        else:
            shown, run, source = "", "no value in the last run", ""
            status = "pending" if key in pending or row.get("stretch") else "not measured"
        lines.append(f"| {row['name']}{stretch} | {row.get('figure', '')} | {limit_text(row)} | {shown} | {status} | {run} | {source} |")
    return "\n".join(lines)


# STATIC PHASE ERROR BY WINDOW POINT
def sample_figures(folder):
    """{corner: [{name: value}]} from the command.log of every mismatch sample of a bench's runs."""
    found = {}
    for log in sorted(Path(folder).glob("*_sample_*/command.log")):
        corner = log.parent.name.partition("_sample_")[0]
        figures = {}
        for line in log.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name.startswith("static_phase_error"):
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise TableError(f"{log}: {line!r} is not a figure") from None
        found.setdefault(corner, []).append(figures)
    if not found:
        raise TableError(f"{folder} holds no sampled runs")
    return found


def offset_points(samples):
    """Mean and 3 sigma of each window point's static phase error over the samples of each corner: in each
    sample the worse of the point's constant-phase crossing and its modulated zero, sign kept, as the row takes
    its worst point."""
    lines = ["| Corner | Samples | " + " | ".join(label for _, label in OFFSET_POINTS) + " |",
             "|---|---|" + "---|" * len(OFFSET_POINTS)]
    for corner, runs in samples.items():
        cells = []
        for point, _ in OFFSET_POINTS:
            worse = []
            for figures in runs:
                names = (f"static_phase_error_{point}_ps", f"static_phase_error_modulated_{point}_ps")
                if not all(name in figures and math.isfinite(figures[name]) for name in names):
                    raise TableError(f"a {corner} sample has no {point} zeros")
                worse.append(max((figures[name] for name in names), key=abs))
            mean = sum(worse) / len(worse)
            sigma = math.sqrt(sum((value - mean) ** 2 for value in worse) / (len(worse) - 1)) if len(worse) > 1 else 0.0
            cells.append(f"{mean:+.2f} ps, {3 * sigma:.2f} ps")
        lines.append(f"| {corner} | {len(runs)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def splice(readme, text, begin=BEGIN, end=END):
    old = Path(readme).read_text()
    if begin not in old or end not in old:
        raise TableError(f"{readme} has no {begin} and {end} markers")
    head, rest = old.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(readme).write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/wurtx.toml")
    parser.add_argument("--values", default="build/signoff/wurtx/spec/values.csv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--offset-runs", default="build/signoff/wurtx/spec/pump_offset",
                        help="the sampled pump_offset runs of the same signoff run")
    parser.add_argument("--print", action="store_true", help="print the table instead of writing the README")
    args = parser.parse_args(argv)
    try:
        text = table(load_rows(args.config), read_values(args.values), pending_keys(args.pending))
        if args.print:
            print(text)
        else:
            points = offset_points(sample_figures(args.offset_runs))
            splice(args.readme, text)
            splice(args.readme, points, POINTS_BEGIN, POINTS_END)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
