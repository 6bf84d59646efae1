#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco_mismatch.py    VCO range and LO edge spread over samples
# ----------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from scratch import ROOT, log_figures, sample_figures, sim, simple_table  # noqa: E402
from measure.spread import spread  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

WORK = ROOT / "build" / "vco_mismatch"
CONFIG = "signoff/rxfe_vco.toml"
BENCH = "tuning"
SAMPLES = 30
WORKERS = 2

# the bottom of the range is highest at the first, the LO edge shortest at the second
CORNERS = ["ff_highrc_hot_1v89", "ss_lowrc_cold"]

# figure         unit       bound  target
FIGURES = [
    ("f_min_mhz",   "MHz",     "high", 201.0),
    ("f_max_mhz",   "MHz",     "low",  217.0),
    ("lo_edge_deg", "degrees", "low",  90.0),
]


def run(job):
    corner, samples = job
    shown, code, stdout = sim(ROOT, CONFIG, BENCH, corner, WORK / corner, samples=samples)
    return corner, shown, code, stdout


def corner_table(corner, samples):
    """Spread of each figure at one corner, against the band it must hold."""
    out = WORK / corner
    nominal_log = out / "spec" / BENCH / corner / "post.log"
    nominal = log_figures(nominal_log) if nominal_log.exists() else {}
    figures = sample_figures(out, BENCH, corner, samples)

    body = []
    for name, unit, bound, target in FIGURES:
        values = []
        for number, sample in enumerate(figures, start=1):
            if name not in sample:
                raise MeasureError(f"{corner} sample {number} printed no {name}")
            values.append(sample[name])
        result = spread(values)

        # the mean plus three sigma must stay below an upper target, minus three sigma above a lower one
        if bound == "high":
            held = result["high"] <= target
            against = f"mean + 3 sigma at most {target:g}"
        else:
            held = result["low"] >= target
            against = f"mean - 3 sigma at least {target:g}"
        body.append([name, unit, f"{nominal[name]:.5g}" if name in nominal else "none",
                     f"{result['mean']:.5g}", f"{result['sigma']:.3g}",
                     f"{result['least']:.5g}", f"{result['greatest']:.5g}",
                     f"{result['low']:.5g}", f"{result['high']:.5g}",
                     f"{against}, {'met' if held else 'missed'}"])
    header = ["Figure", "Unit", "Nominal", "Mean", "Sigma", "Min", "Max", "Mean - 3 sigma", "Mean + 3 sigma",
              "Target"]
    return simple_table(header, body)


def main():
    parser = argparse.ArgumentParser(description="mismatch spread of the tuning bench")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    options = parser.parse_args()
    corners = options.corner or CORNERS
    if options.samples < 2:
        parser.error("a spread needs two samples or more")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run, [(corner, options.samples) for corner in corners]))

    failed = []
    for corner, shown, code, _ in results:
        print(f"\n{corner}, {options.samples} samples ({shown})\n")
        try:
            lines = corner_table(corner, options.samples)
        except MeasureError as error:
            print(f"run failed: {error}")
            failed.append(corner)
            continue
        print("\n".join(lines))

    # signoff sim exits non-zero for a missed row as well as for a failed run
    for corner in failed:
        print(f"no figures from every sample at {corner}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
