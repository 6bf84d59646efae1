#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    shortest benches at the crossing corners
# ----------------------------------------------------------------------------

import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
ROW_LINE = re.compile(r"^row (\w+), (.+?): (.*)$")
COLUMNS = ["corner", "bench", "figure", "value", "row", "limit", "status", "mixer_core", "command"]


# ----------------------------------------------------------------------------
# Scratch copy
# ----------------------------------------------------------------------------

def fresh_copy():
    if WORK.exists():
        shutil.rmtree(WORK)
    shutil.copytree(ROOT, TREE, symlinks=True,
                    ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))

    with open(TREE / LIMITS, "a") as handle:
        handle.write("\n# crossings outside CI\n")
        for name, process, vdd, temp, res, cap in CORNERS:
            handle.write(f'\n[[corner]]\nname    = "{name}"\nprocess = "{process}"\n'
                         f"vdd     = {vdd:.2f}\ntemp    = {temp}\n"
                         f'res     = "{res}"\ncap     = "{cap}"\n')

    # a drawn cell needs its GDS, which is built and never copied
    config = tomllib.loads((TREE / CONFIG).read_text())
    if any(cell.get("layout") for cell in config.get("cell", [])) or config.get("library", {}).get("layout"):
        subprocess.run(["make", "layout"], cwd=TREE, check=True)


def rows_by_figure():
    """Rows of the copy's configuration and its includes, by figure."""
    rows = {}
    pending = [TREE / CONFIG]
    while pending:
        config = tomllib.loads(pending.pop().read_text())
        includes = config.get("include", [])
        pending += [TREE / path for path in ([includes] if isinstance(includes, str) else includes)]
        for spec in config.get("spec", []):
            # --samples 0 leaves the mismatch rows out
            if spec.get("samples"):
                continue
            limits = []
            if "min" in spec:
                limits.append(f"at least {spec['min']:g}")
            if "max" in spec:
                limits.append(f"at most {spec['max']:g}")
            rows.setdefault(spec["figure"], []).append((spec["name"], ", ".join(limits)))
    return rows


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(job):
    corner, bench, extra = job
    out = RUNS / corner / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", *extra,
               "-j", "1", "--out", str(out)]
    shown = " ".join(command).replace(str(ROOT) + "/", "")
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")

    out.parent.mkdir(parents=True, exist_ok=True)
    print(f"start  {shown}", flush=True)
    result = subprocess.run(command, cwd=TREE, env=environment, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (out.parent / f"{bench}.txt").write_text(result.stdout)
    print(f"done   {corner} {bench}, exit {result.returncode}", flush=True)
    return corner, bench, shown, result.returncode, result.stdout


def log_figures(log):
    """Every name = number line of one log."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def printed_figures(out, bench):
    """Every name = number line of the post script or command logs."""
    figures = {}
    for log in sorted((out / "spec" / bench).glob("*/*.log")):
        if log.name in ("post.log", "command.log"):
            figures.update(log_figures(log))
    return figures


def judged_rows(stdout):
    """Row verdicts as signoff printed them."""
    verdicts = {}
    for line in stdout.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            verdicts[match.group(1)] = match.group(2).split(" on the ")[0]
    return verdicts


def core_view(out):
    """Whether the run simulated the drawn core's extraction or its schematic."""
    if (out / "netlists" / "mixer_core.spice").exists():
        return "extracted"
    if (out / "netlists" / "mixer_core.schematic.spice").exists():
        return "schematic"
    return ""


def table_lines(result, rows):
    corner, bench, shown, code, stdout = result
    figures = printed_figures(RUNS / corner / bench, bench)
    verdicts = judged_rows(stdout)
    core = core_view(RUNS / corner / bench)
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
    widths = [max(len(text) for text in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    def text(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, text(header), rule, *(text(row) for row in body), rule]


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
