#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
"""Usage: python3 doc/plots.py [--label TEXT] [--out FOLDER] RUN

RUN is the folder of a `signoff run` or `signoff sim` of signoff/rxfe.toml,
such as build/signoff/rxfe. The PNG files are written into doc/.
"""

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import receiver  # noqa: E402
from datasheet_tables import RUN_FOLDER, TableError, bench_runs, corner_order  # noqa: E402
from measure.lo import frequency  # noqa: E402
from measure.search import tuning_curve  # noqa: E402
from measure.sparam import reflection_db  # noqa: E402
from measure.wave import MeasureError, column, read_table  # noqa: E402

COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
NETLIST = "extracted mixer_core, other blocks schematic"
SIZE = (6.4, 3.4)
DPI = 110


def label_axes(axis, xlabel, ylabel):
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # a palette of 64 colours keeps each picture near 30 kB
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


# ----------------------------------------------------------------------------
# Conversion gain and noise figure across the band
# ----------------------------------------------------------------------------

def gain_noise(run, label, out):
    runs = bench_runs(run, "receiver")
    if not runs:
        raise TableError(f"{run} holds no receiver run")
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, name, title, limit in ((axes[0], "cg_db", "Conversion gain", ("min", 28)),
                                     (axes[1], "nf_dsb_db", "DSB noise figure (estimate)", ("max", 15))):
        for corner in sorted({run[0] for run in runs}, key=corner_order):
            points = sorted((channel, figures[name]) for c, channel, sample, figures in runs
                            if c == corner and sample is None and name in figures)
            if points:
                axis.plot(*zip(*points), "o-", color=COLOURS.get(corner, "grey"), label=corner, markersize=4)
            samples = [(channel, figures[name]) for c, channel, sample, figures in runs
                       if c == corner and sample is not None and name in figures]
            if samples:
                axis.plot(*zip(*samples), "x", color=COLOURS.get(corner, "grey"), markersize=4,
                          label=f"{corner}, mismatch")
        axis.axhline(limit[1], color="grey", linestyle="--", linewidth=1)
        axis.set_title(title, fontsize=9)
        label_axes(axis, "channel (MHz)", "dB")
        axis.set_xlim(400, 436)
    axes[0].legend(fontsize=6, ncol=2)
    figure.suptitle(f"Receiver bench, {NETLIST}\n{label}", fontsize=7)
    save(figure, out / "datasheet_gain_noise.png")


# ----------------------------------------------------------------------------
# S11 across the band
# ----------------------------------------------------------------------------

def s11(run, label, out):
    folders = sorted((Path(run) / "spec" / "lna").glob("*/lna_s11.txt"), key=lambda path: corner_order(path.parent.name))
    if not folders:
        raise TableError(f"{run} holds no lna sweep")
    figure, axis = plt.subplots(figsize=SIZE)
    for path in folders:
        table = read_table(path)
        corner = path.parent.name
        levels = reflection_db(column(table, "v(ant)"), column(table, "v(emf)"))
        axis.plot(column(table, "frequency").real / 1e6, levels, color=COLOURS.get(corner, "grey"), label=corner)
    axis.axhline(-8, color="grey", linestyle="--", linewidth=1)
    label_axes(axis, "frequency (MHz)", "S11 (dB)")
    axis.legend(fontsize=7)
    axis.set_title(f"S11 at the port with 1 pF pad, lna bench, {NETLIST}\n{label}", fontsize=7)
    save(figure, out / "datasheet_s11.png")


# ----------------------------------------------------------------------------
# VCO tuning curve from the receiver's control search
# ----------------------------------------------------------------------------

def vco_tuning(run, label, out):
    curves = {}
    for folder in sorted((Path(run) / "spec" / "receiver").glob("*/search.txt")):
        match = RUN_FOLDER.match(folder.parent.name)
        # every channel of a corner runs the same search
        if not match or match["sample"] or match["corner"] in curves:
            continue
        table = read_table(folder)
        names = [name for name in table if name != "time"]
        curves[match["corner"]] = tuning_curve(column(table, "time"), table[names[0]], receiver.search_schedule()[1],
                                               receiver.SEARCH_SETTLE)
    if not curves:
        raise TableError(f"{run} holds no receiver search")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in sorted(curves, key=corner_order):
        controls, frequencies = zip(*curves[corner])
        axis.plot(controls, np.array(frequencies) / 1e6, "o-", markersize=3, color=COLOURS.get(corner, "grey"),
                  label=corner)
    axis.axhspan(201, 217, color="grey", alpha=0.2, label="201 to 217 MHz")
    label_axes(axis, "vctrl (V)", "VCO frequency (MHz)")
    axis.legend(fontsize=7)
    axis.set_title(f"VCO with its mixer load, receiver control search, {NETLIST}\n{label}", fontsize=7)
    save(figure, out / "datasheet_vco_tuning.png")


# ----------------------------------------------------------------------------
# One LO period
# ----------------------------------------------------------------------------

def lo_period(run, label, out):
    candidates = sorted((Path(run) / "spec" / "receiver").glob("tt_channel_mhz_*/receiver.txt"))
    candidates = [path for path in candidates if "sample" not in path.parent.name]
    if not candidates:
        raise TableError(f"{run} holds no receiver transient at tt")
    path = next((path for path in candidates if "418" in path.parent.name), candidates[0])
    table = read_table(path)
    time = column(table, "time")
    phases = [column(table, f"v(xdut.lo{index})") for index in range(8)]
    start = receiver.LEAK_START
    lo_frequency = frequency(time, phases[0] - phases[4], start, start + 40e-9)

    # from one rising crossing of lo0 - lo4, so that the period starts at 0 degrees
    difference = phases[0] - phases[4]
    rising = np.nonzero((time[:-1] >= start) & (difference[:-1] < 0) & (difference[1:] >= 0))[0]
    if rising.size == 0:
        raise MeasureError("lo0 - lo4 never rises after the leakage window opens")
    begin = time[rising[0]]
    keep = (time >= begin) & (time <= begin + 1 / lo_frequency)
    channel = RUN_FOLDER.match(path.parent.name)["channel"]

    figure, axis = plt.subplots(figsize=SIZE)
    for index, phase in enumerate(phases):
        axis.plot((time[keep] - begin) * lo_frequency * 360, phase[keep], label=f"lo{index}",
                  color=plt.cm.viridis(index / 8))
    label_axes(axis, "phase of lo0 (degrees)", "V")
    axis.set_xlim(0, 360)
    axis.set_xticks(range(0, 361, 45))
    axis.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axis.set_title(f"LO at the switch gates, tt, {float(channel):g} MHz channel ({lo_frequency / 1e6:.1f} MHz)\n"
                   f"receiver bench, {NETLIST}, {label}", fontsize=7)
    save(figure, out / "datasheet_lo.png")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("run", help="run folder of signoff/rxfe.toml, such as build/signoff/rxfe")
    parser.add_argument("--label", help="words that name the run in the titles (default: the folder)")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    label = arguments.label or arguments.run
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    failures = []
    for plot in (gain_noise, s11, vco_tuning, lo_period):
        try:
            plot(arguments.run, label, out)
        except (TableError, MeasureError) as error:
            failures.append(f"{plot.__name__}: {error}")
    for failure in failures:
        print(f"plots: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
