#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# receiver_crossings.py    receiver at both band edges, two crossings
# ----------------------------------------------------------------------------

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import crossings  # noqa: E402
from scratch import ROOT, add_corners, copy_tree, sim, simple_table  # noqa: E402

WORK = ROOT / "build" / "receiver_crossings"
TREE = WORK / "tree"
RUNS = WORK / "runs"
TABLE = WORK / "figures.csv"

CONFIG = crossings.CONFIG
LIMITS = crossings.LIMITS
BENCH = "receiver"
WORKERS = 2

# where the bottom of the VCO range is highest and where its top and LO edge are lowest
CORNERS = ["ff_highrc_hot_1v89", "ss_lowrc_cold"]
CHANNELS = [402, 434]


def label(corner, channel):
    return f"{corner} {channel}"


def run(job):
    corner, channel = job
    out = RUNS / corner / f"{BENCH}_{channel}"
    shown, code, stdout = sim(TREE, CONFIG, BENCH, corner, out, extra=["--at", f"channel_mhz={channel}"])
    return (label(corner, channel), BENCH, shown, code, stdout), out


def verdict_table(lines, columns):
    """Every row's verdict at each corner and channel."""
    rows, cells = [], {}
    for line in lines:
        if not line["row"]:
            continue
        if line["row"] not in cells:
            rows.append(line["row"])
            cells[line["row"]] = {"limit": line["limit"]}
        cells[line["row"]][line["corner"]] = line["status"]
    body = [[row, cells[row]["limit"], *(cells[row].get(column, "not run") for column in columns)] for row in rows]
    return simple_table(["Row", "Limit", *columns], body)


def main():
    copy_tree(WORK, TREE, CONFIG)
    added = [corner for corner in crossings.CORNERS if corner[0] in CORNERS]
    add_corners(TREE / LIMITS, added, "receiver crossings outside CI")
    rows = crossings.rows_by_figure(TREE, CONFIG)

    jobs = [(corner, channel) for corner in CORNERS for channel in CHANNELS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run, jobs))

    lines = [line for result, out in results for line in crossings.table_lines(result, rows, out)]
    with open(TABLE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=crossings.COLUMNS)
        writer.writeheader()
        writer.writerows(lines)

    columns = [label(corner, channel) for corner, channel in jobs]
    print(f"\nFigures, {len(lines)} lines in {TABLE.relative_to(ROOT)}\n")
    print("\n".join(crossings.rst_table(lines, BENCH, columns)))
    print("\nRows\n")
    print("\n".join(verdict_table(lines, columns)))

    # signoff sim exits non-zero for a missed row as well as for a failed run
    failed = sorted({line["corner"] for line in lines if line["status"] not in ("met", "missed", "")})
    for item in failed:
        print(f"run failed  {item}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
