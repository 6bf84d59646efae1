#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# receiver.py    whole-receiver bench: search, transient, fixture, check
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.baseband import linear_swing  # noqa: E402
from measure.conversion import iq_phase_deg, mixer_gain_db, whole_gain_db  # noqa: E402
from measure.deck import filled  # noqa: E402
from measure.lo import adjacent_crossings, frequency, levels  # noqa: E402
from measure.netlist import (LO_NETS, core_devices, device_path, flicker_patterns,  # noqa: E402
                             subcircuit_lines)
from measure.noise import (commutated_flicker, noise_figure_db, noise_shares,  # noqa: E402
                           source_density, summary_density)
from measure.search import (check_channel, control_and_gain, corrected_control, settled_control,  # noqa: E402
                            tuning_curve)
from measure.spectral import dbm, tone, whole_periods  # noqa: E402
from measure.wave import MeasureError, column, figure, read_print, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "receiver"

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

VCTRL_LOW = 0.3
VCTRL_HIGH = 1.5
SEARCH_STEP = 0.1
SEARCH_FIRST = 100e-9
SEARCH_LENGTH = 60e-9
SEARCH_SETTLE = 30e-9

OFFSET = 5e6
EMF_PEAK = 1e-3
LEAK_START = 150e-9
LEAK_PERIODS = 20
TONE_SETTLE = 40e-9
TONE_PERIODS = 2
CORRECTIONS = 2
STEP = 20e-12

# The search takes 40 ps steps, twice the receiver's, because the settled
# runs take out whatever bias that leaves.
SEARCH_TIME_STEP = 40e-12

# settled runs, and their misses at the channel
SETTLED_RUNS = 3
SETTLED_AIM = 0.25e6
SETTLED_TRUST = 2e6

BASEBAND_SPOT = 100e3
BASEBAND_DC = 1e3
SWING_SWEEP = 0.3
SWING_STEP = 0.002

LO_NAMES = [f"lo{index}" for index in range(8)]
SPINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlists and runs
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench under signoff")
    return value


def text_of(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None


def switch_geometry():
    """Size and junctions of one switch as drawn in the core's schematic."""
    schematic = text_of(ROOT / "circuits" / "mixer_core.spice")
    for line in subcircuit_lines(schematic, "mixer_core"):
        words = line.split()
        if words[0].startswith("x") and len(words) > 5 and words[2] in LO_NETS:
            return " ".join(word for word in words if "=" in word)
    raise BenchError("no switch in circuits/mixer_core.spice")


def run(folder, name, body):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(body)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                            cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|too small|singular|aborted|fatal", line, re.IGNORECASE)
                and "no error" not in line.lower()]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {result.returncode}"
        raise BenchError(f"ngspice {name} failed: {detail} (see {log})")
    return text


def simulate(folder, name, values, deck_name=None):
    """Fill benches/receiver/DECK.sp and run it in the folder as NAME.sp."""
    run(folder, name, filled(DECKS / f"{deck_name or name}.sp", values))


# ----------------------------------------------------------------------------
# Decks built in Python, for the direct gain bench
# ----------------------------------------------------------------------------

def top_level():
    return text_of(ROOT / "circuits" / "rxfe.spice")


BIAS_PINS = ("ib_lna", "ib_mix", "ib_vco", "ib_bb", "ib_pk")


def supplies(vdd, pins=BIAS_PINS):
    lines = [f"vsupply vdd 0 {vdd}"]
    for pin in pins:
        # bias currents are drawn from vdd so that the supply counts them
        lines.append(f"i{pin} vdd {pin} 10u")
    return "\n".join(lines)


def deck(title, header, netlist, circuit, control):
    return f"""* {title}
.include {header}
.include {netlist}
{circuit}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
{control}
.endc
.end
"""


def port_loads():
    """Receive-mode controls and the pin loads of the architecture."""
    lines = [f"vtsel{index} tsel{index} 0 0" for index in range(8)]
    lines += ["vpk_en pk_en 0 0", "vpk_rst pk_rst 0 0"]
    lines += [f"c{pin} {pin} 0 1p" for pin in ("bb_ip", "bb_in", "bb_qp", "bb_qn")]
    lines += ["catest atest 0 10p", "ratest atest 0 1meg"]
    return "\n".join(lines)


def bench_ports():
    selects = " ".join(f"tsel{index}" for index in range(8))
    return (f"xdut ant vctrl bb_ip bb_in bb_qp bb_qn atest ib_lna ib_mix ib_vco ib_bb ib_pk "
            f"{selects} pk_en pk_rst vdd 0 rxfe")


# ----------------------------------------------------------------------------
# 1. Control search on the VCO with its mixer load
# ----------------------------------------------------------------------------

def search_schedule():
    """PWL points of the stepped control, (vctrl, start, stop) of each step, and the end."""
    controls = np.round(np.arange(VCTRL_LOW, VCTRL_HIGH + 1e-9, SEARCH_STEP), 6)
    points, steps = [], []
    start = 0.0
    for index, vctrl in enumerate(controls):
        length = SEARCH_FIRST if index == 0 else SEARCH_LENGTH
        if index:
            points.append(f"{start:.4e} {controls[index - 1]:.4f} {start + 1e-9:.4e} {vctrl:.4f}")
        else:
            points.append(f"0 {vctrl:.4f}")
        steps.append((float(vctrl), start + 1e-9, start + length - 1e-9))
        start += length
    return points, steps, start


def search(folder, header, netlist, vdd, channel):
    """Tuning curve of the small VCO deck, and the channel's control on it."""
    points, steps, stop = search_schedule()
    simulate(folder, "search", {"HEADER": header, "NETLIST": netlist, "CONTROL_STEPS": " ".join(points),
                                "STEP": SEARCH_TIME_STEP, "STOP": f"{stop:.6e}"})
    table = read_table(folder / "search.txt")
    time = column(table, "time")
    difference = table[[name for name in table if name != "time"][0]]
    curve = tuning_curve(time, difference, steps, SEARCH_SETTLE)
    return curve, control_and_gain(curve, channel / 2)[0]


# ----------------------------------------------------------------------------
# 2. Whole receiver transient, and its settled start
# ----------------------------------------------------------------------------

MARGIN_ROLES = ("gm_p", "gm_n", "tail")
FIXTURE_MARGINS = ("gpm", "gnm", "tlm")


def margins(devices, prefix, names):
    """Lines that set each name to vds minus vdsat of one device of its role."""
    lines = []
    for name, role in zip(names, MARGIN_ROLES, strict=True):
        path = device_path(prefix, devices[role][0])
        lines.append(f"let {name} = @{path}[vds]-@{path}[vdsat]")
    return "\n".join(lines)


def receiver_timing(tone_frequency):
    """Leakage window, tone start and the end of the run."""
    leak_stop = LEAK_START + LEAK_PERIODS / (tone_frequency / 2)
    tone_start = leak_stop + 10e-9
    stop = tone_start + TONE_SETTLE + TONE_PERIODS / (OFFSET - 1e6) + 10e-9
    return leak_stop, tone_start, stop


def receiver(folder, header, netlist, vctrl, tone_frequency, devices, name="receiver", stop=None):
    """One rxfe transient. A given stop ends it early, before the tone."""
    leak_stop, tone_start, full_stop = receiver_timing(tone_frequency)
    saves = []
    for role in MARGIN_ROLES:
        path = device_path("xdut.xcore", devices[role][0])
        saves.append(f".save @{path}[vds] @{path}[vdsat]")
    names = [f"margin_{role}" for role in MARGIN_ROLES]
    simulate(folder, name, {"HEADER": header, "NETLIST": netlist, "TOP_LEVEL": ROOT / "circuits" / "rxfe.spice",
                            "EMF_PEAK": EMF_PEAK, "TONE": f"{tone_frequency:.6e}",
                            "TONE_START": f"{tone_start:.6e}", "VCTRL": f"{vctrl:.5f}",
                            "MARGIN_SAVES": "\n".join(saves), "MARGINS": margins(devices, "xdut.xcore", names),
                            "STEP": STEP, "STOP": f"{stop or full_stop:.6e}", "OUTPUT": f"{name}.txt"},
             "receiver")
    table = read_table(folder / f"{name}.txt")
    return table, (LEAK_START, leak_stop), (tone_start + TONE_SETTLE, full_stop - 5e-9)


def lo_of(table, leak):
    time = column(table, "time")
    difference = column(table, "v(xdut.lo0)") - column(table, "v(xdut.lo4)")
    return frequency(time, difference, leak[0], leak[1])


def settled_lo(folder, header, netlist, vctrl, tone_frequency, devices, index):
    """LO of the receiver transient at vctrl, from its start alone.

    The run is the receiver deck itself, ended 2 ns after its LO window.
    Up to there it takes the same steps as the whole transient, and its
    devices are the same instances, so it draws the same mismatch and
    reads the same LO.
    """
    leak_stop, _, _ = receiver_timing(tone_frequency)
    table, leak, _ = receiver(folder, header, netlist, vctrl, tone_frequency, devices,
                              name=f"settled{index}", stop=leak_stop + 2e-9)
    return lo_of(table, leak)


# ----------------------------------------------------------------------------
# 3. Fixture with held switch gates
# ----------------------------------------------------------------------------

def fixture_values(header, netlist, gates, devices):
    values = {"HEADER": header, "NETLIST": netlist, "MARGINS": margins(devices, "xcore", FIXTURE_MARGINS)}
    values.update({f"GATE{index}": f"{gate:.5f}" for index, gate in enumerate(gates)})
    return values


def fixture_baseband(folder, header, netlist, vdd, crossing, offset, devices):
    values = fixture_values(header, netlist, [crossing] * 8, devices)
    values.update(BASEBAND_DC=BASEBAND_DC, BASEBAND_SPOT=BASEBAND_SPOT, OFFSET=f"{offset:.6e}")
    simulate(folder, "fixture_baseband", values)


def fixture_rf(folder, header, netlist, vdd, high, low, channel, devices):
    values = fixture_values(header, netlist, [high] + [low] * 7, devices)
    values.update(CHANNEL=f"{channel:.6e}")
    simulate(folder, "fixture_rf", values)


def swing_transfer(folder, header, netlist, level, sweep, step):
    """DC transfer of one baseband amplifier about an input level."""
    simulate(folder, "swing", {"HEADER": header, "NETLIST": netlist, "LEVEL": f"{level:.5f}",
                               "SWEEP": sweep, "SWEEP_STEP": step})
    table = read_table(folder / "swing.txt")
    return column(table, column_name(table, 0)), column(table, column_name(table, 1))


def baseband_swing(folder, header, netlist, vdd, level):
    """Linear output swing of one baseband amplifier about the mixer output level."""
    return linear_swing(*swing_transfer(folder, header, netlist, level, SWING_SWEEP, SWING_STEP))


def switch_flicker(folder, header, netlist, gate, source, drain):
    """Gate-referred flicker density of one switch at the crossing point."""
    simulate(folder, "switch", {"HEADER": header, "NETLIST": netlist, "GATE": f"{gate:.5f}",
                                "SOURCE": f"{source:.5f}", "DRAIN": f"{drain:.5f}",
                                "SWITCH_GEOMETRY": switch_geometry(), "BASEBAND_SPOT": BASEBAND_SPOT})
    gain = abs(column(read_table(folder / "switch_ac.txt"), "v(drain)")[0])
    terms = read_print(folder / "switch_noise.txt")
    flicker = [value for name, value in terms.items()
               if name.startswith("onoise.m.xswitch.") and name.endswith(".1overf")]
    if len(flicker) != 1:
        raise MeasureError(f"expected one flicker term for the switch, found {len(flicker)}")
    return flicker[0] / gain ** 2


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def step(text):
    print(f"receiver: {text}", file=sys.stderr, flush=True)


def bench_setup():
    """Run folder, header, netlist and supply of the run under signoff."""
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPINIT)
    return folder, header, netlist, vdd


def tuned_receiver(folder, header, netlist, vdd, channel, curve, vctrl, devices):
    """Settled runs from the search's control, then the receiver transient.

    Returns the control, the LO, the transient with its two windows, and
    the tuning record (settled runs, corrections, trials). A receiver
    transient that still misses the channel by more than 1 MHz is
    corrected by the secant through the last two runs, and the run fails
    when vctrl ends at a range limit or the last transient still misses.
    """
    tone_frequency = channel + OFFSET
    target = channel / 2
    _, slope = control_and_gain(curve, target)
    trials = []
    for index in range(1, SETTLED_RUNS + 1):
        step(f"settled run at vctrl {vctrl:.4f} V")
        lo_frequency = settled_lo(folder, header, netlist, vctrl, tone_frequency, devices, index)
        step(f"vctrl {vctrl:.4f} V settles at {lo_frequency / 1e6:.3f} MHz")
        trials.append((vctrl, lo_frequency))
        vctrl, final = settled_control(trials, target, slope, SETTLED_AIM / 2, SETTLED_TRUST / 2)
        if final:
            break
    settled = len(trials)

    for attempt in range(CORRECTIONS + 1):
        step(f"receiver transient at vctrl {vctrl:.4f} V")
        table, leak, signal = receiver(folder, header, netlist, vctrl, tone_frequency, devices)
        lo_frequency = lo_of(table, leak)
        step(f"vctrl {vctrl:.4f} V gives {lo_frequency / 1e6:.3f} MHz")
        trials.append((vctrl, lo_frequency))
        if abs(2 * lo_frequency - channel) <= 1e6 or attempt == CORRECTIONS:
            break
        vctrl = corrected_control(trials, target, slope)
    check_channel(vctrl, lo_frequency, channel, VCTRL_LOW, VCTRL_HIGH)
    tuning = {"settled": settled, "corrections": attempt, "trials": trials, "slope": slope}
    return vctrl, lo_frequency, table, leak, signal, tuning


def mixer_phasors(table, tone_frequency, lo_frequency, signal):
    """Offset, window, and the port and mixer phasors over the tone window."""
    time = column(table, "time")
    offset = tone_frequency - 2 * lo_frequency
    start = signal[0]
    stop = whole_periods(start, signal[1], offset)
    port = tone(time, column(table, "v(ant)"), tone_frequency, start, stop, order=1)
    mix_i = tone(time, column(table, "v(xdut.mix_ip)") - column(table, "v(xdut.mix_in)"), offset, start, stop)
    mix_q = tone(time, column(table, "v(xdut.mix_qp)") - column(table, "v(xdut.mix_qn)"), offset, start, stop)
    return offset, start, stop, port, mix_i, mix_q


def baseband_gains(path):
    """I and Q differential gains of a fixture .ac file."""
    table = read_table(path)
    return column(table, "v(bb_ip)-v(bb_in)")[0], column(table, "v(bb_qp)-v(bb_qn)")[0]


def main():
    folder, header, netlist, vdd = bench_setup()
    channel = float(environment("SIGNOFF_CHANNEL_MHZ")) * 1e6
    devices = core_devices(text_of(netlist))
    figures = []

    # 1. control search
    step(f"control search for {channel / 1e6:.0f} MHz")
    curve, vctrl = search(folder, header, netlist, vdd, channel)
    step(f"search gives vctrl {vctrl:.4f} V")

    # 2. settled runs, whole receiver, and 4. channel check
    vctrl, lo_frequency, table, leak, signal, tuning = tuned_receiver(folder, header, netlist, vdd, channel,
                                                                      curve, vctrl, devices)
    tone_frequency = channel + OFFSET
    time = column(table, "time")
    phases = [column(table, f"v(xdut.{name})") for name in LO_NAMES]
    figures.append(("vctrl_v", vctrl))
    figures.append(("f_lo_mhz", lo_frequency / 1e6))
    figures.append(("kvco_mhz_per_v", tuning["slope"] / 1e6))
    figures.append(("settled_runs", tuning["settled"]))
    figures.append(("corrections", tuning["corrections"]))

    # LO levels and crossings for the fixture
    high, low = levels(time, phases, leak[0], leak[1])
    crossing, lo_slope = adjacent_crossings(time, phases, leak[0], leak[1])

    # leakage at the port before the tone
    leak_stop = whole_periods(leak[0], leak[1], lo_frequency)
    leak_phasor = tone(time, column(table, "v(ant)"), 2 * lo_frequency, leak[0], leak_stop, order=1)
    figures.append(("lo_leak_dbm", dbm(abs(leak_phasor))))

    # mixer DC difference before the tone, settled through its fast pole
    keep = (time >= leak[0]) & (time <= leak_stop)
    mix_dc = [np.mean(column(table, f"v(xdut.mix_{side}p)")[keep] - column(table, f"v(xdut.mix_{side}n)")[keep])
              for side in ("i", "q")]

    # mixer and baseband phasors at the offset
    offset, start, stop, port, mix_i, mix_q = mixer_phasors(table, tone_frequency, lo_frequency, signal)
    out_i = tone(time, column(table, "v(bb_ip)") - column(table, "v(bb_in)"), offset, start, stop, order=3)
    out_q = tone(time, column(table, "v(bb_qp)") - column(table, "v(bb_qn)"), offset, start, stop, order=3)

    supply = column(table, "i(vsupply)")
    keep = (time >= start) & (time <= stop)
    figures.append(("power_mw", -np.trapezoid(supply[keep], time[keep]) / (stop - start) * vdd * 1e3))

    # saturation of the gm pair and the tail over the tone window
    figures.append(("gm_margin_v", min(column(table, f"margin_{role}")[keep].min() for role in ("gm_p", "gm_n"))))
    figures.append(("tail_margin_v", column(table, "margin_tail")[keep].min()))

    # 3. fixture
    step("fixture: baseband .ac and .noise")
    fixture_baseband(folder, header, netlist, vdd, crossing, offset, devices)
    gain_i, gain_q = baseband_gains(folder / "fixture_ac_spot.txt")
    far_i, far_q = baseband_gains(folder / "fixture_ac_offset.txt")

    cg = mixer_gain_db(port, mix_i, mix_q, gain_i, gain_q)
    figures.append(("cg_db", cg))
    figures.append(("cg_whole_db", whole_gain_db(port, out_i, out_q, gain_i, gain_q, far_i, far_q)))
    figures.append(("iq_phase_deg", iq_phase_deg(mix_i, mix_q, gain_i, gain_q)))

    # baseband offset: the mixer's DC difference through the amplifier's DC
    # gain, plus the amplifier's own offset at the fixture's operating point
    operating = read_table(folder / "fixture_op.txt")
    dc_levels = read_table(folder / "fixture_offset.txt")
    at_dc = read_table(folder / "fixture_ac_dc.txt")
    mix_level = column(operating, "vmix")[0]
    swing = baseband_swing(folder, header, netlist, vdd, mix_level)
    for index, side in enumerate(("i", "q")):
        gain_dc = column(at_dc, f"v(bb_{side}p)-v(bb_{side}n)")[0].real
        own = column(dc_levels, f"bb_{side}_dc")[0] - gain_dc * column(dc_levels, f"mix_{side}_dc")[0]
        output_offset = gain_dc * mix_dc[index] + own
        figures.append((f"offset_{side}_mv", output_offset * 1e3))
        figures.append((f"swing_left_{side}_mv", (swing - abs(output_offset)) * 1e3))

    # the noise runs hold only while the fixture keeps the pair saturated
    fixture_margin = min(column(operating, name)[0] for name in FIXTURE_MARGINS)
    node_current = column(operating, "switches")[0] / 2
    # differential load at 100 kHz, one side's share
    load = abs(column(read_table(folder / "fixture_load.txt"), "v(mix_ip)-v(mix_in)")[0]) / 2
    source_level = column(operating, "vsp")[0]

    step("fixture: RF .noise")
    fixture_rf(folder, header, netlist, vdd, high, low, channel, devices)
    rf_operating = read_table(folder / "fixture_rf_op.txt")
    fixture_margin = min(fixture_margin, *(column(rf_operating, name)[0] for name in FIXTURE_MARGINS))
    figures.append(("fixture_margin_v", fixture_margin))
    if fixture_margin < 0:
        raise BenchError(f"the fixture leaves the gm pair or tail out of saturation ({fixture_margin:.3f} V)")

    rf_density = read_print(folder / "fixture_noise_rf.txt").get("inoise_spectrum")
    if rf_density is None:
        raise MeasureError("the RF noise run printed no inoise_spectrum")
    moved = flicker_patterns("xcore", devices["switch"] + devices["gm_p"] + devices["gm_n"])
    baseband_density = max(summary_density(read_print(folder / f"fixture_noise_{side}.txt"), moved)
                           for side in ("i", "q"))

    step("switch flicker")
    gate_density = switch_flicker(folder, header, netlist, crossing, source_level, mix_level)
    switch_density = commutated_flicker(node_current, gate_density, lo_slope, 1 / lo_frequency, load,
                                        max(abs(gain_i), abs(gain_q)))

    # every term against the source EMF
    gain = 10 ** (cg / 20)
    port_ratio = abs(port) / EMF_PEAK
    source = source_density()
    figures.append(("port_ratio", port_ratio))
    figures.append(("nf_dsb_db", noise_figure_db(rf_density, baseband_density, switch_density,
                                                 gain, port_ratio, source)))
    shares = noise_shares(rf_density, baseband_density, switch_density, gain, port_ratio, source)
    for name, share in shares.items():
        figures.append((f"noise_{name}_share", share))

    for name, value in figures:
        print(figure(name, value))


def column_name(table, index):
    return list(table)[index]


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"receiver: {error}", file=sys.stderr)
        sys.exit(1)
