#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    shortest benches at the crossing corners
# ----------------------------------------------------------------------------

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from scratch import (ROOT, add_corners, copy_tree, judged_rows, limit_text, log_figures,  # noqa: E402,F401
                     printed_figures, sim, simple_table, specs)

WORK = ROOT / "build" / "crossings"
TREE = WORK / "tree"
RUNS = WORK / "runs"
TABLE = WORK / "figures.csv"

CONFIG = "signoff/rxfe.toml"
LIMITS = "signoff/rxfe.limits.toml"
WORKERS = 7

# passives against transistors, both temperatures at both supply ends
CORNERS = [
    # name                  process  vdd   temp  res     cap
    ("ss_lowrc_hot",        "ss",    1.71, 70,   "low",  "low"),
    ("ss_lowrc_cold",       "ss",    1.71, 0,    "low",  "low"),
    ("ff_highrc_hot",       "ff",    1.71, 70,   "high", "high"),
    ("ff_highrc_cold",      "ff",    1.71, 0,    "high", "high"),
    ("ss_lowrc_hot_1v89",   "ss",    1.89, 70,   "low",  "low"),
    ("ss_lowrc_cold_1v89",  "ss",    1.89, 0,    "low",  "low"),
    ("ff_highrc_hot_1v89",  "ff",    1.89, 70,   "high", "high"),
    ("ff_highrc_cold_1v89", "ff",    1.89, 0,    "high", "high"),
]

# longest first, so that the pool ends together
BENCHES = [
    ("receiver", ["--at", "channel_mhz=434"]),
    ("vco",      []),
    ("lna",      []),
    ("testpath", []),
]

COLUMNS = ["corner", "bench", "figure", "value", "row", "limit", "status", "mixer_core", "command"]


# ----------------------------------------------------------------------------
# Scratch copy
# ----------------------------------------------------------------------------

def fresh_copy():
    copy_tree(WORK, TREE, CONFIG)
    add_corners(TREE / LIMITS, CORNERS, "crossings outside CI")


def rows_by_figure(tree=TREE, config=CONFIG):
    """Rows of the copy's configuration and its includes, by figure."""
    rows = {}
    for spec in specs(tree, config):
        # --samples 0 leaves the mismatch rows out
        if spec.get("samples"):
            continue
        rows.setdefault(spec["figure"], []).append((spec["name"], limit_text(spec)))
    return rows


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(job):
    corner, bench, extra = job
    shown, code, stdout = sim(TREE, CONFIG, bench, corner, RUNS / corner / bench, extra=extra)
    return corner, bench, shown, code, stdout


def core_view(out):
    """Whether the run simulated the drawn core's extraction or its schematic."""
    if (out / "netlists" / "mixer_core.spice").exists():
        return "extracted"
    if (out / "netlists" / "mixer_core.schematic.spice").exists():
        return "schematic"
    return ""


def table_lines(result, rows, out=None):
    corner, bench, shown, code, stdout = result
    out = out or RUNS / corner / bench
    figures = printed_figures(out, bench)
    verdicts = judged_rows(stdout)
    core = core_view(out)
    lines = []

    names = list(figures)
    names += [figure.split(".", 1)[1] for figure in rows
              if figure.startswith(bench + ".") and figure.split(".", 1)[1] not in figures]
    for name in names:
        value = figures.get(name, "")
        held = rows.get(f"{bench}.{name}", [("", "")])
        for row, limit in held:
            if row:
                status = verdicts.get(row, "run failed" if code else "not judged")
            else:
                status = "" if name in figures else "run failed"
            lines.append({"corner": corner, "bench": bench, "figure": f"{bench}.{name}",
                          "value": value if value == "" else f"{value:.6g}", "row": row,
                          "limit": limit, "status": status, "mixer_core": core, "command": shown})
    if not names:
        lines.append({"corner": corner, "bench": bench, "figure": "", "value": "", "row": "",
                      "limit": "", "status": "run failed", "mixer_core": core, "command": shown})
    return lines


# ----------------------------------------------------------------------------
# Tables for the verification record
# ----------------------------------------------------------------------------

def rst_table(lines, bench, corners):
    """One bench's figures at some corners, a row a figure, as a simple table."""
    figures, cells = [], {}
    for line in lines:
        if line["bench"] != bench or not line["figure"]:
            continue
        name = line["figure"].split(".", 1)[1]
        if name not in figures:
            figures.append(name)
            cells[name] = {"row": line["row"], "limit": line["limit"]}
        cells[name][line["corner"]] = f"{float(line['value']):.4g}" if line["value"] else line["status"]
    header = ["Figure", "Row", "Limit", *corners]
    body = [[name, cells[name]["row"], cells[name]["limit"], *(cells[name].get(corner, "not run") for corner in corners)]
            for name in figures]
    return simple_table(header, body)


def print_tables():
    with open(TABLE, newline="") as handle:
        lines = list(csv.DictReader(handle))
    if not lines:
        print(f"{TABLE} holds no figures", file=sys.stderr)
        return 1
    for vdd in sorted({corner[2] for corner in CORNERS}):
        corners = [corner[0] for corner in CORNERS if corner[2] == vdd]
        for bench, _ in BENCHES:
            print(f"{bench} at {vdd:.2f} V\n")
            print("\n".join(rst_table(lines, bench, corners)) + "\n")
    return 0


def main():
    fresh_copy()
    rows = rows_by_figure()
    jobs = [(corner[0], bench, extra) for bench, extra in BENCHES for corner in CORNERS]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run, jobs))

    lines = [line for result in results for line in table_lines(result, rows)]
    with open(TABLE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(lines)

    # signoff sim exits non-zero for a missed row as well as for a failed run
    print(f"{len(lines)} figures in {TABLE.relative_to(ROOT)}")
    for line in lines:
        if line["status"] in ("missed", "run failed", "not judged"):
            print(f"{line['status']:10}  {line['corner']:15} {line['row'] or line['figure']:20} {line['value']}")
    exits = [f"{corner} {bench}" for corner, bench, _, code, _ in results if code]
    for item in exits:
        print(f"non-zero exit  {item}")
    return 1 if exits or any(line["status"] == "run failed" for line in lines) else 0


if __name__ == "__main__":
    sys.exit(print_tables() if sys.argv[1:] == ["--tables"] else main())
