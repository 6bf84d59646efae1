#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iip3_trials.py    linearity trials on scratch copies
# ----------------------------------------------------------------------------

import csv
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossings import judged_rows, log_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "iip3_trials"
TABLE = WORK / "figures.csv"
TRIALS = ROOT / "benches" / "trials"

CONFIG = "signoff/rxfe.toml"
CORNER = "tt"
WORKERS = 3

# longest first, so that the pool ends together
BENCHES = ["model", "receiver"]

# figures printed in the summary, with every other one kept in the table
SUMMARY = {
    "model":    ["iip3_dbm", "iip3_lna_dbm", "iip3_mixer_dbm", "iip3_baseband_dbm", "cg_db",
                 "mixer_gain_db", "baseband_gain_db"],
    "receiver": ["cg_db", "nf_dsb_db", "noise_rf_share", "noise_baseband_share", "noise_switch_share",
                 "gm_margin_v", "tail_margin_v", "power_mw"],
}

COLUMNS = ["trial", "bench", "point", "figure", "value", "command"]


# ----------------------------------------------------------------------------
# Scratch copies
# ----------------------------------------------------------------------------

def fresh_copy(name, patch):
    tree = WORK / name / "tree"
    shutil.copytree(ROOT, tree, symlinks=True,
                    ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tree, check=True)

    # the drawn core is built in each copy, never copied
    subprocess.run(["make", "layout"], cwd=tree, check=True, stdout=subprocess.DEVNULL)
    return tree


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(job):
    name, bench = job
    tree = WORK / name / "tree"
    out = WORK / name / "runs" / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0", "-j", "1",
               "--out", str(out)]
    shown = " ".join(command).replace(str(WORK) + "/", "")
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")

    print(f"start  {name} {bench}", flush=True)
    result = subprocess.run(command, cwd=tree, env=environment, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (WORK / name / "runs" / f"{bench}.txt").write_text(result.stdout)
    print(f"done   {name} {bench}, exit {result.returncode}", flush=True)
    return name, bench, shown, result.returncode, result.stdout


def point_figures(out, bench):
    """Every name = number line of each point's command log, by point folder."""
    points = {}
    for log in sorted((out / "spec" / bench).glob("*/command.log")):
        points[log.parent.name] = log_figures(log)
    return points


def summary(names):
    """The main figures of each trial and point, or why a point printed none."""
    for name in names:
        for bench in BENCHES:
            out = WORK / name / "runs" / bench
            for point, figures in point_figures(out, bench).items():
                shown = ", ".join(f"{figure} {figures[figure]:.4g}" for figure in SUMMARY[bench]
                                  if figure in figures)
                if not figures:
                    log = (out / "spec" / bench / point / "command.log").read_text(errors="replace")
                    lines = log.strip().splitlines()
                    shown = "no figures: " + (lines[-1] if lines else "empty log")
                print(f"{name:36} {point:22} {shown}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    if WORK.exists():
        shutil.rmtree(WORK)
    trials = [("design", None)] + [(patch.stem, patch) for patch in sorted(TRIALS.glob("*.patch"))]
    for name, patch in trials:
        fresh_copy(name, patch)
        (WORK / name / "runs").mkdir(parents=True)

    jobs = [(name, bench) for bench in BENCHES for name, _ in trials]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run, jobs))

    lines, failed = [], []
    for name, bench, shown, code, stdout in results:
        points = point_figures(WORK / name / "runs" / bench, bench)
        # signoff sim exits non-zero for a missed row too, so a run counts
        # as failed where a point printed no figure
        if not points or not all(points.values()):
            failed.append(f"{name} {bench}, exit {code}")
        for point, figures in points.items():
            for figure, value in figures.items():
                lines.append({"trial": name, "bench": bench, "point": point, "figure": f"{bench}.{figure}",
                              "value": f"{value:.6g}", "command": shown})
        for row, verdict in judged_rows(stdout).items():
            lines.append({"trial": name, "bench": bench, "point": "", "figure": f"row {row}",
                          "value": verdict, "command": shown})

    with open(TABLE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(lines)

    print(f"{len(lines)} figures in {TABLE.relative_to(ROOT)}")
    summary([name for name, _ in trials])
    for line in lines:
        if line["figure"].startswith("row ") and line["value"] != "met":
            print(f"{line['value']:10}  {line['trial']:36} {line['figure'][4:]}")
    for item in failed:
        print(f"no figures  {item}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
