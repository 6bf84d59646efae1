#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase_noise.py    VCO phase-noise estimate at the band centre
# ----------------------------------------------------------------------------
"""Usage: python3 benches/phase_noise.py [CORNER ...]

ngspice has no periodic noise analysis, so the VCO's phase noise is
estimated from two shares at the control voltage that puts it at 209 MHz,
found from settled transients. The netlists are those of the rxfe_vco
tuning bench at each corner (its run.sp model header and its cells.spice),
loaded as in that bench, so an extracted VCO is taken as it comes.

Control path. A starved ring has no true operating point, so the four
stages are replaced by a source at the ring's running mean rail voltage,
in series with a noiseless 1 ohm sense resistor. .noise of that resistor's
current is turned into phase noise with the tuning gain per rail current,
Kf = df/dI_rail, from settled runs 50 mV either side of the control.
The rail current of that deck is checked against the running one.

Ring. The impulse sensitivity h(x) of ring nodes r0 and r4 is measured at
32 phases each: small charges are injected into one long settled run
three periods apart, and the shift of the LO crossings against an
identical run without injections is read once the ring has settled.
The noise currents into each node at the same phases come from .noise
with every ring node and the rail frozen at the reference run's voltages
at that moment (each node held by a source through a noiseless 1 ohm
sense resistor), and are combined as in Hajimiri and Lee:
white noise through mean(h^2 W), each device's flicker through
mean(h sqrt(F))^2.

Assumptions and approximations:
- The ring is symmetric, so the eight ring nodes contribute alike and the
  ring's share is four times that of r0 and r4. r0 takes positive charges
  and r4 negative ones, so the two shares also check the sign linearity.
- Each device's noise is taken at the frozen bias of its phase, white
  from the summary at the carrier and flicker at the offset, and the
  flicker of one device is fully correlated over a period.
- Noise enters at the ring nodes only. Gate noise, the rail end of the
  PMOS noise and the control path's noise are left out of the ring share,
  the last because it is the other share.
- The LO rounding resistors' noise is taken at the carrier, with the LO
  nodes at their DC level for the frozen ring.
- The shares are uncorrelated and add as powers. L = S_phi / 2 at the VCO,
  and the doubled LO is 6 dB higher.
"""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from doc.results import ResultsError, read_cells  # noqa: E402
from measure.netlist import ring_variant  # noqa: E402
from measure.oscillator import crossings, cycle_mean, frequency, window  # noqa: E402
from measure.phase_noise import (control_share, corner_frequency, cycle_average, dbc,  # noqa: E402
                                 figure_of_merit, injection_shifts, lag_frequency, power_sum_db,
                                 rail_gain, ring_phase_density, sensitivity, split_summary)
from measure.search import control_and_gain  # noqa: E402
from measure.wave import MeasureError, column, read_print, read_table  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CONFIG         = "signoff/rxfe_vco.toml"
BENCH          = "tuning"
WORK           = ROOT / "build" / "phase_noise"
TABLE          = WORK / "phase_noise.csv"
LOAD           = ROOT / "benches" / "phase_noise" / "load.sp"
NEIGHBOURS     = [ROOT / "circuits" / "mixer_bias.spice", ROOT / "circuits" / "mixer_load.spice"]
WORKERS        = 2

TARGET         = 209e6
OFFSETS        = (100e3, 300e3, 1e6)
FOM_OFFSET     = 1e6

# The frequency still moves by about 0.8 MHz between 80 and 100 ns at tt,
# so every settled figure is read after 100 ns.
SETTLE         = 100e-9
SETTLED_STOP   = 160e-9
STEP           = 20e-12
AIM            = 0.15e6
SECANT_RUNS    = 10
KF_STEP        = 0.05
VCTRL_RANGE    = (0.3, 1.5)
BIAS_CURRENT   = 10e-6
RAIL_AGREEMENT = 0.05

# impulse sensitivity
# 5 fC moves the LO crossings by at most about 26 ps (0.035 rad) at tt,
# against about 0.02 ps of numerical scatter between the two runs. Three
# periods let the amplitude settle to within 0.03 ps.
ISF_POINTS     = 32
ISF_CYCLES     = 3
ISF_CHARGE     = 5e-15
ISF_PULSE      = 20e-12
ISF_STEP       = 10e-12
ISF_NODES      = (("r0", 1.0), ("r4", -1.0))
RING_NODES     = [f"r{index}" for index in range(8)]

SPINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
SETTLED_SAVES = ["v(lo0)", "v(lo4)", "i(vivco)", "v(xvco.vring)", "v.xvco.vrailmeter#branch"]
RING_SAVES = [f"v(xvco.{node})" for node in RING_NODES]


# ----------------------------------------------------------------------------
# Netlists and runs
# ----------------------------------------------------------------------------

def corners():
    """Corner names of the VCO configuration and its includes."""
    names, pending = [], [ROOT / CONFIG]
    while pending:
        config = tomllib.loads(pending.pop().read_text())
        includes = config.get("include", [])
        pending += [ROOT / path for path in ([includes] if isinstance(includes, str) else includes)]
        names += [corner["name"] for corner in config.get("corner", [])]
    if not names:
        raise MeasureError(f"{CONFIG} names no corner")
    return names


def bench_files(corner):
    """run.sp, cells.spice and post.log of the tuning bench at one corner."""
    out = WORK / corner / "bench"
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(out.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    # a missed row also exits non-zero, so the files decide
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    runs = [path for path in (out / "spec" / BENCH).glob("*") if (path / "run.sp").exists()]
    if len(runs) != 1:
        raise MeasureError(f"signoff sim left {len(runs)} runs of {BENCH} in {out}")
    folder = runs[0]
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).exists():
            raise MeasureError(f"no {name} in {folder}")
    return folder


def model_header(run_deck):
    """Lines of run.sp from after its title to its cells, and the supply."""
    lines = Path(run_deck).read_text().splitlines()
    cells = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(cells) != 1:
        raise MeasureError(f"{run_deck} does not include cells.spice exactly once")
    header = lines[1:cells[0]]
    vdd = [re.match(r"^\.param\s+vdd\s*=\s*(\S+)$", line.strip(), re.IGNORECASE) for line in header]
    vdd = [match for match in vdd if match]
    if len(vdd) != 1 or not any(line.lower().startswith(".temp") for line in header):
        raise MeasureError(f"{run_deck} has no single .param vdd and .temp before its cells")
    if not any(line.lower().startswith(".include") for line in header):
        raise MeasureError(f"{run_deck} includes no models")
    return "\n".join(header) + "\n", float(vdd[0].group(1))


def netlist_label(cells_path):
    """Which VCO and core netlists a run simulated, from its cells.spice."""
    try:
        _, cells = read_cells(cells_path)
    except ResultsError as error:
        raise MeasureError(str(error)) from None
    if "vco" not in cells:
        raise MeasureError(f"{cells_path} holds no vco")
    words = [f"{name} {'extracted' if drawn else 'schematic'}" for name, drawn in sorted(cells.items())]
    return ", ".join(words)


class Corner:
    """Header, cells and run folder of one corner's scratch decks."""

    def __init__(self, name, bench):
        self.name = name
        self.folder = WORK / name
        self.header, self.vdd = model_header(bench / "run.sp")
        self.cells = (bench / "cells.spice").read_text()
        self.netlist = netlist_label(bench / "cells.spice")
        self.post = bench / "post.log"

    def run(self, name, cells, vctrl, control, options=""):
        """Write one deck with its own cells and run it in its own folder."""
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(SPINIT)
        (folder / "header.spice").write_text(self.header)
        (folder / "cells.spice").write_text(cells)
        includes = "\n".join(f".include {path}" for path in NEIGHBOURS)
        (folder / "run.sp").write_text(f"""* phase noise, {name} at {self.name}
.include header.spice
{options}
.include cells.spice
{includes}
.include {LOAD}
.param vc = {vctrl:.6f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
{control}
.endc
.end
""")
        log = folder / "run.log"
        result = subprocess.run(["ngspice", "-b", "-o", str(log), "run.sp"], cwd=folder,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace") if log.exists() else ""
        problems = [line for line in text.splitlines()
                    if re.search(r"\berror\b|too small|singular|aborted|fatal|giving up", line, re.IGNORECASE)
                    and "no error" not in line.lower()]
        if result.returncode != 0 or problems:
            detail = problems[0] if problems else f"exit code {result.returncode}"
            raise MeasureError(f"ngspice {name} at {self.name} failed: {detail} (see {log})")
        return folder


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: job(), jobs))


# ----------------------------------------------------------------------------
# Settled runs
# ----------------------------------------------------------------------------

def metered(corner, extra=()):
    return ring_variant(corner.cells, extra=["vrailmeter vring vring_ring 0", *extra])


def settled(corner, name, vctrl, stop=SETTLED_STOP, step=STEP, extra=(), ring=False):
    saves = SETTLED_SAVES + (RING_SAVES if ring else [])
    control = f"""save {' '.join(saves)}
tran {step:.3e} {stop:.6e}
wrdata settled.txt {' '.join(saves)}"""
    folder = corner.run(name, metered(corner, extra), vctrl, control)
    table = read_table(folder / "settled.txt")

    # The last step can end within the printed precision of the stop time,
    # which repeats a time value, so such points are dropped.
    keep = np.concatenate(([True], np.diff(column(table, "time")) > 0))
    return {name: values[keep] for name, values in table.items()}


def running(table, vdd):
    """Frequency, mean rail voltage and current, and supply power after SETTLE."""
    t = column(table, "time")
    difference = column(table, "v(lo0)") - column(table, "v(lo4)")
    t_settled, reference = window(t, difference, SETTLE)

    def mean(name):
        return cycle_mean(t_settled, window(t, column(table, name), SETTLE)[1], reference)

    return {
        "frequency": frequency(t_settled, reference, level=0.0),
        "rail_v": mean("v(xvco.vring)"),
        "rail_a": mean("v.xvco.vrailmeter#branch"),
        "power_w": vdd * (mean("i(vivco)") + BIAS_CURRENT),
    }


def range_ends(corner):
    """(vctrl, frequency) at both control ends, as the tuning bench measured them."""
    values = read_print(corner.post)
    try:
        low, high = values["f_min_mhz"] * 1e6, values["f_max_mhz"] * 1e6
    except KeyError:
        raise MeasureError(f"{corner.post} lacks the range ends") from None
    if not low < TARGET < high:
        raise MeasureError(f"{TARGET / 1e6:.0f} MHz lies outside {low / 1e6:.1f} to {high / 1e6:.1f} MHz")
    return [(VCTRL_RANGE[0], low), (VCTRL_RANGE[1], high)]


def next_controls(ends, runs):
    """Up to two controls to try next: the target on a monotone cubic through
    the range ends and every run, and a secant through the two runs nearest
    the target where it falls inside their bracket."""
    curve = sorted(ends + runs)
    if any(later[1] <= earlier[1] for earlier, later in zip(curve, curve[1:])):
        raise MeasureError("the settled runs do not rise with the control")
    candidates = [control_and_gain(curve, TARGET)[0]]
    if len(runs) >= 2:
        below = max(point[0] for point in curve if point[1] < TARGET)
        above = min(point[0] for point in curve if point[1] > TARGET)
        (v1, f1), (v2, f2) = sorted(runs, key=lambda point: abs(point[1] - TARGET))[:2]
        secant = v1 + (TARGET - f1) * (v2 - v1) / (f2 - f1)
        if below < secant < above:
            candidates.append(secant)
    chosen = []
    for vctrl in candidates:
        if all(abs(vctrl - other) > 1e-3 for other in [point[0] for point in runs] + chosen):
            chosen.append(vctrl)
    return chosen


def operating_point(corner):
    """vctrl for 209 MHz from settled runs, two at a time, and the runs made.

    The curve bends at the top of the range (at ss_lowrc_cold a secant
    from a first pair near 1.1 V lands 27 MHz low), so each step runs the
    target on a monotone cubic through all points beside a secant held
    inside the bracket.
    """
    ends = range_ends(corner)
    first = next_controls(ends, [])[0]
    controls = [first, first - KF_STEP]
    runs, count = [], 0
    while True:
        results = parallel([lambda v=v, k=k: running(settled(corner, f"secant{k}", v), corner.vdd)
                            for k, v in enumerate(controls, start=count)])
        count += len(controls)
        runs += [(v, result["frequency"]) for v, result in zip(controls, results)]
        best = min(runs, key=lambda point: abs(point[1] - TARGET))
        if abs(best[1] - TARGET) < AIM:
            return best[0], runs
        controls = next_controls(ends, runs)
        if count >= SECANT_RUNS or not controls:
            raise MeasureError(f"no settled run within {AIM / 1e6:.2f} MHz of the target after {count} runs")


# ----------------------------------------------------------------------------
# Control path
# ----------------------------------------------------------------------------

def control_path(corner, vctrl, rail_v):
    """Rail current, its noise densities and its response from vctrl."""
    cells = ring_variant(corner.cells, drop_ring=True,
                         extra=["rsense vring vring_ring 1 noisy=0", f"vrail vring_ring vss dc {rail_v:.6f}"])
    spots = "\n".join(f"noise v(xvco.vring,xvco.vring_ring) vctrl lin 1 {offset:.6e} {offset:.6e}\n"
                      f"print onoise_spectrum > noise_{index}.txt" for index, offset in enumerate(OFFSETS))
    control = f"""op
print i(v.xvco.vrail) > rail.txt
{spots}
ac dec 20 1k 1g
wrdata response.txt v(xvco.vring,xvco.vring_ring)"""
    # KLU breaks .noise
    folder = corner.run("control_path", cells, vctrl, control, options=".option sparse")
    current = read_print(folder / "rail.txt")
    densities = [math.sqrt(read_print(folder / f"noise_{index}.txt")["onoise_spectrum"])
                 for index in range(len(OFFSETS))]
    table = read_table(folder / "response.txt")
    response = column(table, "v(xvco.vring,xvco.vring_ring)")
    if not np.iscomplexobj(response):
        raise MeasureError("the response holds no phase")
    return {"rail_a": list(current.values())[0], "densities": densities,
            "frequencies": column(table, "frequency"), "response": response}


# ----------------------------------------------------------------------------
# Ring, impulse sensitivity
# ----------------------------------------------------------------------------

def injection_plan(period):
    """(node, charge, pulse centre) of every injection, and the run's end."""
    plan = []
    spacing = (ISF_CYCLES + 1.0 / ISF_POINTS) * period
    for index in range(ISF_POINTS * len(ISF_NODES)):
        node, sign = ISF_NODES[index // ISF_POINTS]
        plan.append((node, sign * ISF_CHARGE, SETTLE + index * spacing + ISF_PULSE / 2))
    return plan, plan[-1][2] + (ISF_CYCLES + 1) * period


def injection_sources(plan):
    lines = []
    for node, _ in ISF_NODES:
        points = ["0 0"]
        for target, charge, centre in plan:
            if target == node:
                peak = 2 * charge / ISF_PULSE
                start = centre - ISF_PULSE / 2
                points.append(f"{start:.6e} 0 {centre:.6e} {peak:.6e} {start + ISF_PULSE:.6e} 0")
        lines.append(f"iinj{node} vss {node} pwl({' '.join(points)})")
    return lines


def isf_runs(corner, vctrl):
    """Reference and injected runs; the reference also gives the operating point."""
    plan, stop = injection_plan(1 / TARGET)
    reference, injected = parallel([
        lambda: settled(corner, "reference", vctrl, stop, ISF_STEP, ring=True),
        lambda: settled(corner, "injected", vctrl, stop, ISF_STEP, extra=injection_sources(plan)),
    ])
    return plan, reference, injected


def ring_states(reference, times):
    t = column(reference, "time")
    names = RING_SAVES + ["v(xvco.vring)"]
    return [{name: float(np.interp(moment, t, column(reference, name))) for name in names} for moment in times]


def frozen_noise(corner, vctrl, nodes, states, frequencies):
    """.noise into one ring node at each frozen state, per frequency."""
    extra = [f"rsense vring vring_ring 1 noisy=0", "vrail vring_ring vss dc 0"]
    for node in RING_NODES:
        extra += [f"rpin{node} {node} pin{node} 1 noisy=0", f"vpin{node} pin{node} vss dc 0"]
    cells = ring_variant(corner.cells, extra=extra)
    control = []
    for index, (node, state) in enumerate(zip(nodes, states)):
        for other in RING_NODES:
            control.append(f"alter v.xvco.vpin{other} dc = {state[f'v(xvco.{other})']:.6f}")
        control.append(f"alter v.xvco.vrail dc = {state['v(xvco.vring)']:.6f}")
        for spot, value in enumerate(frequencies):
            control.append(f"noise v(xvco.{node},xvco.pin{node}) vctrl lin 1 {value:.6e} {value:.6e} 1")
            control.append(f"print all > frozen_{index}_{spot}.txt")
            control.append("destroy all")
    folder = corner.run("frozen", cells, vctrl, "\n".join(control), options=".option sparse")
    return [[read_print(folder / f"frozen_{index}_{spot}.txt") for spot in range(len(frequencies))]
            for index in range(len(states))]


def lo_crossings(table):
    """Rising LO crossings from shortly before the first injection."""
    marks = crossings(column(table, "time"), column(table, "v(lo0)") - column(table, "v(lo4)"), 0.0)
    return marks[marks > SETTLE - 30e-9]


def ring_share(plan, phases, isf, frozen):
    """S_phi of the ring at each offset, each measured node's share at 1 MHz and h_rms of r0."""
    totals = np.zeros(len(OFFSETS))
    by_node = {}
    for node, _ in ISF_NODES:
        keep = [index for index, (target, _, _) in enumerate(plan) if target == node]
        white = [split_summary(frozen[index][-1])[0] for index in keep]
        for spot, offset in enumerate(OFFSETS):
            flicker = {}
            for position, index in enumerate(keep):
                for device, value in split_summary(frozen[index][spot])[1].items():
                    flicker.setdefault(device, np.zeros(len(keep)))[position] = value
            density = ring_phase_density(phases[keep], isf[keep], white, flicker, offset)
            totals[spot] += density
            if offset == FOM_OFFSET:
                by_node[node] = density
    scale = len(RING_NODES) / len(ISF_NODES)
    rms = math.sqrt(cycle_average(phases[:ISF_POINTS], isf[:ISF_POINTS] ** 2))
    return totals * scale, by_node, rms


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def step(corner, text):
    print(f"{clock.strftime('%H:%M:%S')}  {corner}: {text}", flush=True)


def measure(name):
    began = clock.monotonic()
    step(name, "tuning bench for the netlists")
    corner = Corner(name, bench_files(name))
    step(name, f"netlist: {corner.netlist}")

    step(name, "secant on settled runs")
    vctrl, points = operating_point(corner)
    for v, f in points:
        step(name, f"  vctrl {v:.4f} V: {f / 1e6:.3f} MHz")

    step(name, f"reference and injected runs at vctrl {vctrl:.4f} V")
    plan, reference, injected = isf_runs(corner, vctrl)
    op = running(reference, corner.vdd)
    f0 = op["frequency"]
    if abs(f0 - TARGET) > 1e6:
        raise MeasureError(f"the reference run sits at {f0 / 1e6:.3f} MHz")

    step(name, f"Kf runs at {vctrl - KF_STEP:.4f} and {vctrl + KF_STEP:.4f} V")
    low, high = parallel([lambda v=v, k=k: running(settled(corner, f"kf_{k}", v), corner.vdd)
                          for k, v in enumerate((vctrl - KF_STEP, vctrl + KF_STEP))])
    gain = rail_gain((low["frequency"], low["rail_a"]), (high["frequency"], high["rail_a"]))

    step(name, "control path and frozen ring .noise")
    marks = [lo_crossings(run) for run in (reference, injected)]
    phases, shifts, frozen_times = injection_shifts(*marks, [centre for _, _, centre in plan])
    isf = sensitivity(shifts, [charge for _, charge, _ in plan], f0)
    states = ring_states(reference, frozen_times)
    nodes = [node for node, _, _ in plan]
    path, frozen = parallel([
        lambda: control_path(corner, vctrl, op["rail_v"]),
        lambda: frozen_noise(corner, vctrl, nodes, states, list(OFFSETS) + [f0]),
    ])
    ring, by_node, isf_rms = ring_share(plan, phases, isf, frozen)

    agreement = path["rail_a"] / op["rail_a"] - 1
    if abs(agreement) > RAIL_AGREEMENT:
        raise MeasureError(f"the replaced ring carries {path['rail_a'] * 1e6:.1f} uA against "
                           f"{op['rail_a'] * 1e6:.1f} uA running")

    rows = []
    for spot, offset in enumerate(OFFSETS):
        control = control_share(gain, path["densities"][spot], offset)
        ring_level = dbc(ring[spot] / 2)
        total = power_sum_db(control, ring_level)
        rows.append({
            "corner": name, "netlist": corner.netlist, "vctrl_v": vctrl, "f0_mhz": f0 / 1e6,
            "offset_khz": offset / 1e3, "control_dbc_hz": control, "ring_dbc_hz": ring_level,
            "total_dbc_hz": total, "doubled_lo_dbc_hz": total + 20 * math.log10(2),
            "fom_db": figure_of_merit(total, f0, offset, op["power_w"]) if offset == FOM_OFFSET else "",
            "rail_density_pa": path["densities"][spot] * 1e12,
        })
    summary = {
        "corner": name, "netlist": corner.netlist, "vctrl_v": vctrl, "f0_mhz": f0 / 1e6,
        "power_mw": op["power_w"] * 1e3, "rail_v": op["rail_v"], "rail_running_ua": op["rail_a"] * 1e6,
        "rail_replaced_ua": path["rail_a"] * 1e6, "rail_agreement_pct": agreement * 100,
        "kf_mhz": (high["frequency"] - low["frequency"]) / 1e6,
        "kf_ua": (high["rail_a"] - low["rail_a"]) * 1e6, "kf_mhz_per_ua": gain / 1e12,
        "control_bandwidth_mhz": corner_frequency(path["frequencies"], path["response"]) / 1e6,
        "lowest_pole_mhz": lag_frequency(path["frequencies"], path["response"]) / 1e6,
        "isf_rms_per_fc": isf_rms * 1e-15,
        **{f"ring_{node}_dbc_hz": dbc(value * len(RING_NODES) / 2) for node, value in by_node.items()},
        "minutes": (clock.monotonic() - began) / 60,
    }
    return rows, summary


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(rows, summary):
    s = summary
    print(f"\n{s['corner']}: {s['netlist']}")
    print(f"  vctrl {s['vctrl_v']:.4f} V, f0 {s['f0_mhz']:.3f} MHz, VCO power {s['power_mw']:.3f} mW")
    print(f"  rail {s['rail_v']:.4f} V, {s['rail_running_ua']:.1f} uA running, "
          f"{s['rail_replaced_ua']:.1f} uA with the ring replaced ({s['rail_agreement_pct']:+.2f} %)")
    print(f"  Kf {s['kf_mhz']:.2f} MHz for {s['kf_ua']:.1f} uA ({s['kf_mhz_per_ua']:.4f} MHz/uA)")
    print(f"  control_bandwidth_mhz = {s['control_bandwidth_mhz']:.4g}")
    print(f"  lowest_pole_mhz = {s['lowest_pole_mhz']:.4g}  (45 degree lag, a lower bound)")
    print(f"  ring share at 1 MHz from r0 {s['ring_r0_dbc_hz']:.2f}, from r4 {s['ring_r4_dbc_hz']:.2f} dBc/Hz "
          f"(each taken for all eight nodes)")
    print("  offset    rail noise   control    ring       total      doubled LO   (dBc/Hz at the VCO)")
    for row in rows:
        print(f"  {row['offset_khz']:6.0f} kHz {row['rail_density_pa']:6.1f} pA   {row['control_dbc_hz']:8.2f}  "
              f"{row['ring_dbc_hz']:8.2f}  {row['total_dbc_hz']:8.2f}   {row['doubled_lo_dbc_hz']:8.2f}")
    fom = [row["fom_db"] for row in rows if row["fom_db"] != ""]
    print(f"  FOM at 1 MHz {fom[0]:.2f} dB")
    print(f"  {s['minutes']:.1f} minutes", flush=True)


def write_table(lines):
    fields = list(lines[0])
    with open(TABLE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for line in lines:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in line.items()})


def main():
    parser = argparse.ArgumentParser(description="VCO phase-noise estimate at 209 MHz")
    parser.add_argument("corners", nargs="*", help="corners of the VCO configuration, all by default")
    names = parser.parse_args().corners or corners()
    unknown = sorted(set(names) - set(corners()))
    if unknown:
        print(f"phase_noise: unknown corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    WORK.mkdir(parents=True, exist_ok=True)

    lines, worst, failed = [], None, []
    for name in names:
        try:
            rows, summary = measure(name)
        except MeasureError as error:
            print(f"phase_noise: {name}: {error}", file=sys.stderr, flush=True)
            failed.append(name)
            continue
        report(rows, summary)
        lines += [{**row, **{key: value for key, value in summary.items() if key not in row}} for row in rows]
        at_fom = [row for row in rows if row["offset_khz"] == FOM_OFFSET / 1e3][0]
        if worst is None or at_fom["total_dbc_hz"] > worst[1]:
            worst = (name, at_fom["total_dbc_hz"])

    if lines:
        write_table(lines)
        print(f"\n{len(lines)} rows in {TABLE.relative_to(ROOT)}")
    if worst:
        print(f"worst total at 1 MHz: {worst[0]}, {worst[1]:.2f} dBc/Hz at the VCO, "
              f"{worst[1] + 20 * math.log10(2):.2f} dBc/Hz at the doubled LO")
    if failed:
        print(f"phase_noise: no estimate at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
