#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py    datasheet tables from a sign-off run
# ----------------------------------------------------------------------------
"""Usage: python3 doc/datasheet_tables.py [--label TEXT] [--config FILE] [--out FILE] RUN [RUN ...]

Each RUN is a folder written by `signoff run`, such as build/signoff/rxfe,
holding report.json and spec/values.csv. A folder of `signoff sim` holds
no report.json and needs --config. The tables of doc/datasheet_tables.rst
are written from them.
"""

import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import results  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "datasheet_tables.rst"

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
RUN_FOLDER = re.compile(r"^(?P<corner>\w+?)(?:_channel_mhz_(?P<channel>[0-9.]+))?(?:_sample_(?P<sample>\d+))?$")
TYPICAL = "tt"
TYPICAL_CHANNEL = 418.0

# benches whose figures come from no transistor netlist
SOURCES = {
    "model":     "the real-number model in Icarus and its transistor runs",
    "model_fit": "the real-number model in Icarus",
    "logic":     "the controller RTL in Icarus",
    "flow":      "the routed controller from the stock sky130hd flow",
}

NOISE_SHARES = [
    ("noise_rf_share",       "RF path at the channel, one switch on per node"),
    ("noise_baseband_share", "baseband at 100 kHz, moved flicker left out"),
    ("noise_switch_share",   "switch flicker through commutation"),
]


class TableError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def read_values(folder):
    """Rows of spec/values.csv as (row, where, value, unit, netlist)."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    values = []
    for number, line in enumerate(lines, start=2):
        try:
            value = float(line["value"])
            row = line["row"]
            where = line["where"]
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path} line {number} is not a row, place and number") from None
        if not row or not math.isfinite(value):
            raise TableError(f"{path} line {number} holds no finite value")
        values.append((row, where, value, line.get("unit") or "", line.get("netlist") or ""))
    return values


def read_report(folder):
    """report.json of the run, or None where `signoff sim` wrote none."""
    path = Path(folder) / "report.json"
    if not path.exists():
        return None
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None


def printed_figures(log):
    """Every name = number line of a bench's log."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise TableError(f"cannot read {log}: {error}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{log}: {match.group(2)!r} is not a number") from None
    return figures


def bench_runs(folder, bench, log="command.log"):
    """(corner, channel, sample, figures) of every run of a bench in a folder."""
    runs = []
    for path in sorted((Path(folder) / "spec" / bench).glob(f"*/{log}")):
        match = RUN_FOLDER.match(path.parent.name)
        if not match:
            raise TableError(f"cannot read the run folder name {path.parent.name}")
        channel = float(match["channel"]) if match["channel"] else None
        sample = int(match["sample"]) if match["sample"] else None
        runs.append((match["corner"], channel, sample, printed_figures(path)))
    return runs


def corner_order(name):
    return CORNERS.index(name) if name in CORNERS else len(CORNERS)


def where_of(corner, channel, sample):
    words = [corner]
    if channel is not None:
        words.append(f"channel_mhz={channel:g}")
    if sample is not None:
        words.append(f"sample {sample}")
    return " ".join(words)


# ----------------------------------------------------------------------------
# Rows and their spread
# ----------------------------------------------------------------------------

def spec_rows(config):
    """[[spec]] rows of the included limits, then the configuration's own."""
    text = tomllib.loads((ROOT / config).read_text())
    includes = text.get("include", [])
    rows = []
    for name in ([includes] if isinstance(includes, str) else includes) + [config]:
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows


def margin(value, low, high):
    """Distance inside the limits, negative outside, None with no limit."""
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins) if margins else None


def worst(points, low, high):
    """The (where, value) nearest the limits, or the highest with none."""
    if not points:
        raise TableError("no values to choose from")
    if low is None and high is None:
        return max(points, key=lambda point: point[1])
    return min(points, key=lambda point: margin(point[1], low, high))


def spread(points, low=None, high=None):
    """Least, typical and greatest value of (where, value) points, and the worst place.

    Typical is the value at tt without mismatch, at 418 MHz where the row
    holds several channels there and otherwise the worst of them. A row
    held only with mismatch takes the mean of its tt samples, and a row
    with one value and no corner takes that value. Otherwise typical is
    None.
    """
    if not points:
        raise TableError("no values to spread")
    values = [value for _, value in points]
    typical_points = [(where, value) for where, value in points
                      if where.split()[0] == TYPICAL and "sample" not in where]
    centre = [point for point in typical_points if f"channel_mhz={TYPICAL_CHANNEL:g}" in point[0]]
    samples = [value for where, value in points if where.split()[0] == TYPICAL and "sample" in where]
    if centre:
        typical, note = centre[0][1], ""
    elif typical_points:
        typical, note = worst(typical_points, low, high)[1], ""
    elif samples:
        typical, note = sum(samples) / len(samples), f"mean of {len(samples)} samples"
    elif len(points) == 1:
        typical, note = values[0], ""
    else:
        typical, note = None, ""
    return min(values), typical, max(values), worst(points, low, high)[0], note


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------

def grid(header, lines, widths):
    """Grid table with every cell wrapped to its column's width."""
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head_rule = rule.replace("-", "=")

    def block(cells):
        wrapped = [textwrap.wrap(str(cell), width) or [""] for cell, width in zip(cells, widths, strict=True)]
        height = max(len(cell) for cell in wrapped)
        return ["| " + " | ".join((cell[index] if index < len(cell) else "").ljust(width)
                                  for cell, width in zip(wrapped, widths, strict=True)) + " |"
                for index in range(height)]

    text = [rule] + block(header) + [head_rule]
    for line in lines:
        text += block(line) + [rule]
    return text


def source_of(folder, bench):
    """Netlist words for a bench's figures, from the cells.spice of its runs."""
    if bench in SOURCES:
        return SOURCES[bench]
    if not (Path(folder) / "spec" / bench).is_dir():
        return "no run of that bench"
    netlist = results.bench_netlist(folder, bench)
    if netlist == "schematic":
        return "the schematics"
    return f"the {netlist} and the schematics of the other blocks in its bench"


def configuration_of(folder, report, given):
    """The configuration a run folder belongs to, from its report or as given."""
    if report is not None:
        return f"signoff/{report['name']}.toml"
    if given is None:
        raise TableError(f"{folder} holds no report.json, so name its configuration with --config")
    return given


def configuration_tables(folder, given=None):
    report = read_report(folder)
    values = read_values(folder)
    config = configuration_of(folder, report, given)

    # a folder of `signoff sim` has values but no verdicts
    statuses = {}
    if report is not None:
        for name, _, _, _, _, status, _ in results.rows(report, {}, config):
            statuses[name] = status

    by_row = {}
    for row, where, value, _, _ in values:
        by_row.setdefault(row, []).append((where, value))

    groups = {}
    for row in spec_rows(config):
        groups.setdefault(row["figure"].split(".")[0], []).append(row)

    text = []
    for bench, rows in groups.items():
        source = source_of(folder, bench)
        lines = []
        for row in rows:
            points = by_row.get(row["name"], [])
            status = statuses.get(row["name"], "not judged")
            if points:
                least, typical, greatest, place, note = spread(points, row.get("min"), row.get("max"))
                cells = [number(least), number(typical) + (f" ({note})" if note else ""), number(greatest), place]
            else:
                cells = ["not run", "not run", "not run", ""]
                if not status.startswith(("open", "not measured")):
                    status = "not run"
            lines.append([row["name"], row.get("about", ""), *cells, row.get("unit", ""), limit_text(row), status])
        text += [f"The {bench} bench of {config} gives the rows below, taken from {source}.", "",
                 *grid(["Row", "Parameter", "Min", "Typ", "Max", "Worst at", "Unit", "Limit", "Status"], lines,
                       [19, 34, 8, 10, 8, 16, 7, 11, 24]), ""]

    checks = list(results.drawn(report)) if report is not None else []
    if checks:
        lines = [[name, result, status] for name, _, result, _, _, status, _ in checks]
        text += [f"The drawn cells of {config} are checked as below.", "",
                 *grid(["Check", "Result", "Status"], lines, [20, 60, 12]), ""]
    return text, config


def noise_table(folder, config):
    """F - 1 shares of the receiver runs without mismatch."""
    runs = [run for run in bench_runs(folder, "receiver") if run[2] is None]
    if not runs:
        return []
    lines = []
    names = [name for name, _ in NOISE_SHARES]
    for name, words in NOISE_SHARES + [("total", "total F - 1")]:
        points = []
        for corner, channel, sample, figures in runs:
            if name == "total":
                if all(share in figures for share in names):
                    points.append((where_of(corner, channel, sample), sum(figures[share] for share in names)))
            elif name in figures:
                points.append((where_of(corner, channel, sample), figures[name]))
        if not points:
            lines.append([words, "not run", "not run", "not run", ""])
            continue
        least, typical, greatest, place, _ = spread(points)
        lines.append([words, number(least), number(typical), number(greatest), place])
    return ["The noise figure splits into the shares below, each F - 1 in units of the source, "
            f"from the receiver runs without mismatch, taken from {source_of(folder, 'receiver')}.",
            "", *grid(["Contributor", "Min", "Typ", "Max", "Largest at"], lines, [46, 9, 9, 9, 22]), ""]


def vco_gain_table(folder):
    """VCO gain and control at each channel of the receiver runs without mismatch."""
    runs = sorted((run for run in bench_runs(folder, "receiver") if run[2] is None),
                  key=lambda run: (corner_order(run[0]), run[1] or 0))
    if not runs:
        return []
    lines = []
    for corner, channel, _, figures in runs:
        cells = [figures.get(name) for name in ("vctrl_v", "kvco_mhz_per_v", "settled_runs", "corrections")]
        if any(cell is None for cell in cells):
            raise TableError(f"the receiver run at {where_of(corner, channel, None)} printed no VCO gain")
        vctrl, gain, settled, corrections = cells
        lines.append([corner, f"{channel:g}", f"{vctrl:.3f}", f"{gain:.1f}", f"{settled:g}", f"{corrections:g}"])
    return ["The VCO gain at the channel's control, from the receiver's control search at half the channel "
            "frequency, is given below with the settled runs and the corrections that each run needed, "
            "for the receiver runs without mismatch.", "",
            *grid(["Corner", "Channel (MHz)", "vctrl (V)", "Gain (MHz/V)", "Settled runs", "Corrections"], lines,
                  [10, 14, 10, 13, 13, 12]), ""]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def write(folders, label, out, command, given=None):
    text = [f".. Generated by {command} from {label}. Do not edit.", ""]
    text += [f"Min and Max span every corner, channel and mismatch sample in {label}. "
             "Typ is the tt value without mismatch, at 418 MHz where the run holds it and otherwise "
             "the worst tt channel. Worst at names the place nearest the limit, and a row that the run "
             "holds no value for reads not run.", ""]
    for folder in folders:
        tables, config = configuration_tables(folder, given)
        text += tables
        if (Path(folder) / "spec" / "receiver").is_dir():
            text += noise_table(folder, config)
            text += vco_gain_table(folder)
    Path(out).write_text("\n".join(text).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables from sign-off runs")
    parser.add_argument("runs", nargs="+", help="run folders, such as build/signoff/rxfe")
    parser.add_argument("--label", help="words that name the run in the text (default: the folders)")
    parser.add_argument("--config", help="configuration of folders that hold no report.json")
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args(argv)
    label = arguments.label or " and ".join(arguments.runs)
    options = [f'--label "{arguments.label}"'] if arguments.label else []
    options += [f"--config {arguments.config}"] if arguments.config else []
    command = "python3 doc/datasheet_tables.py " + " ".join(options + arguments.runs)
    try:
        write(arguments.runs, label, arguments.out, command, arguments.config)
    except TableError as error:
        sys.exit(f"datasheet_tables: {error}")


if __name__ == "__main__":
    main()
