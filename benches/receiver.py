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
from measure.lo import adjacent_crossings, frequency, levels  # noqa: E402
from measure.netlist import (LO_NETS, core_devices, device_path, flicker_patterns,  # noqa: E402
                             subcircuit_lines)
from measure.noise import (commutated_flicker, noise_figure_db, noise_shares,  # noqa: E402
                           source_density, summary_density)
from measure.search import (check_channel, control_for, corrected_control, local_slope,  # noqa: E402
                            tuning_curve)
from measure.spectral import dbm, tone, whole_periods  # noqa: E402
from measure.wave import MeasureError, column, figure, read_print, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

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

BASEBAND_SPOT = 100e3
BASEBAND_DC = 1e3
SWING_SWEEP = 0.3
SWING_STEP = 0.002
SOURCE_CELSIUS = 16.85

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


def top_level():
    return text_of(ROOT / "circuits" / "rxfe.spice")


def wire_loads(nodes=None):
    """The top level's wire-load capacitors, on the bench's ground."""
    lines = []
    for line in subcircuit_lines(top_level(), "rxfe"):
        words = line.split()
        if words[0].startswith("c") and len(words) == 4 and words[2] == "vss":
            if nodes is None or words[1] in nodes:
                lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
    if not lines:
        raise BenchError("rxfe.spice holds no wire loads for the bench")
    return "\n".join(lines)


def switch_geometry():
    """Size and junctions of one switch as drawn in the core's schematic."""
    schematic = text_of(ROOT / "circuits" / "mixer_core.spice")
    for line in subcircuit_lines(schematic, "mixer_core"):
        words = line.split()
        if words[0].startswith("x") and len(words) > 5 and words[2] in LO_NETS:
            return " ".join(word for word in words if "=" in word)
    raise BenchError("no switch in circuits/mixer_core.spice")


BIAS_PINS = ("ib_lna", "ib_mix", "ib_vco", "ib_bb", "ib_pk")


def supplies(vdd, pins=BIAS_PINS):
    lines = [f"vsupply vdd 0 {vdd}"]
    for pin in pins:
        # bias currents are drawn from vdd so that the supply counts them
        lines.append(f"i{pin} vdd {pin} 10u")
    return "\n".join(lines)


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
    points, steps, stop = search_schedule()

    circuit = f"""{supplies(vdd, ("ib_mix", "ib_vco"))}
vcontrol control 0 pwl({' '.join(points)})
rcontrol control vctrl 10k
xvco vctrl lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ib_vco vdd 0 vco
xcore gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mix_ip mix_in mix_qp mix_qn tail 0 mixer_core
xbias rf gp gn sp sn tail ib_mix vdd 0 mixer_bias
xload mix_ip mix_in mix_qp mix_qn vdd 0 mixer_load
vrf rf 0 0.55
{wire_loads(LO_NAMES)}
.ic v(lo0)={vdd} v(lo4)=0
"""
    control = f"""tran {STEP} {stop} 0 {STEP}
wrdata search.txt v(lo0)-v(lo4)"""
    run(folder, "search", deck("receiver control search", header, netlist, circuit, control))
    table = read_table(folder / "search.txt")
    time = column(table, "time")
    difference = table[[name for name in table if name != "time"][0]]
    curve = tuning_curve(time, difference, steps, SEARCH_SETTLE)
    return curve, control_for(curve, channel / 2)


# ----------------------------------------------------------------------------
# 2. Whole receiver transient
# ----------------------------------------------------------------------------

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


def receiver(folder, header, netlist, vdd, vctrl, tone_frequency, devices):
    leak_stop = LEAK_START + LEAK_PERIODS / (tone_frequency / 2)
    tone_start = leak_stop + 10e-9
    stop = tone_start + TONE_SETTLE + TONE_PERIODS / (OFFSET - 1e6) + 10e-9
    circuit = f"""{top_level()}
{supplies(vdd)}
vsource source 0 sin(0 {EMF_PEAK} {tone_frequency} {tone_start})
rsource source ant 50
cpad ant 0 1p
vcontrol control 0 {vctrl:.5f}
rcontrol control vctrl 10k
{port_loads()}
{bench_ports()}
.ic v(xdut.lo0)={vdd} v(xdut.lo4)=0
"""
    waves = ["v(ant)", "v(xdut.mix_ip)", "v(xdut.mix_in)", "v(xdut.mix_qp)", "v(xdut.mix_qn)",
             "v(bb_ip)", "v(bb_in)", "v(bb_qp)", "v(bb_qn)", "i(vsupply)"]
    waves += [f"v(xdut.{name})" for name in LO_NAMES]

    # vds and vdsat of one gm device a side and the tail, for their margins
    saved = list(waves)
    for role in MARGIN_ROLES:
        path = device_path("xdut.xcore", devices[role][0])
        saved += [f"@{path}[vds]", f"@{path}[vdsat]"]
    circuit += "\n".join(f".save {vector}" for vector in saved) + "\n"
    names = [f"margin_{role}" for role in MARGIN_ROLES]
    control = f"""tran {STEP} {stop} 0 {STEP}
{margins(devices, "xdut.xcore", names)}
wrdata receiver.txt {' '.join(waves)} {' '.join(names)}"""
    run(folder, "receiver", deck("receiver transient", header, netlist, circuit, control))
    table = read_table(folder / "receiver.txt")
    return table, (LEAK_START, leak_stop), (tone_start + TONE_SETTLE, stop - 5e-9)


# ----------------------------------------------------------------------------
# 3. Fixture with held switch gates
# ----------------------------------------------------------------------------

def fixture_circuit(vdd, gates):
    sources = "\n".join(f"vg{name} {name} 0 {gates[index]:.5f}" for index, name in enumerate(LO_NAMES))
    return f"""{supplies(vdd)}
vsource source 0 0 ac 1
rsource source ant 50 temp={SOURCE_CELSIUS}
cpad ant 0 1p
xlna ant lna_out lna_out ib_lna vdd 0 lna
xbias lna_out gp gn sp sn tail ib_mix vdd 0 mixer_bias
xcore gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 core_ip core_in core_qp core_qn tail 0 mixer_core
xload mix_ip mix_in mix_qp mix_qn vdd 0 mixer_load
vsenseip mix_ip core_ip 0
vsensein mix_in core_in 0
vsenseqp mix_qp core_qp 0
vsenseqn mix_qn core_qn 0
iloadi mix_ip mix_in dc 0 ac 0
{sources}
vinjip mix_ip in_ip 0 ac 0.5
vinjin mix_in in_in 0 ac 0.5 180
vinjqp mix_qp in_qp 0 ac 0.5
vinjqn mix_qn in_qn 0 ac 0.5 180
xbbi in_ip in_in bb_ip bb_in ib_bb vdd 0 bb_amp
xbbq in_qp in_qn bb_qp bb_qn ib_bb vdd 0 bb_amp
xpeak lna_out pk_out pk_ref pk_en pk_rst ib_pk vdd 0 peak_detector
xmux pk_out pk_ref bb_ip bb_in bb_qp bb_qn mix_ip hold {' '.join(f'tsel{i}' for i in range(8))} atest vdd 0 test_mux
vhold hold 0 0.9
{port_loads()}
{wire_loads()}
"""


MARGIN_ROLES = ("gm_p", "gm_n", "tail")
FIXTURE_MARGINS = ("gpm", "gnm", "tlm")


def margins(devices, prefix, names):
    """Lines that set each name to vds minus vdsat of one device of its role."""
    lines = []
    for name, role in zip(names, MARGIN_ROLES, strict=True):
        path = device_path(prefix, devices[role][0])
        lines.append(f"let {name} = @{path}[vds]-@{path}[vdsat]")
    return "\n".join(lines)


def fixture_baseband(folder, header, netlist, vdd, crossing, offset, devices):
    gates = [crossing] * 8
    control = f"""op
{margins(devices, "xcore", FIXTURE_MARGINS)}
let switches = i(vsenseip)+i(vsensein)+i(vsenseqp)+i(vsenseqn)
let vsp = v(sp)
let vmix = v(mix_ip)
wrdata fixture_op.txt gpm gnm tlm switches vsp vmix
let bb_i_dc = v(bb_ip)-v(bb_in)
let bb_q_dc = v(bb_qp)-v(bb_qn)
let mix_i_dc = v(mix_ip)-v(mix_in)
let mix_q_dc = v(mix_qp)-v(mix_qn)
wrdata fixture_offset.txt bb_i_dc bb_q_dc mix_i_dc mix_q_dc
ac lin 1 {BASEBAND_DC} {BASEBAND_DC}
wrdata fixture_ac_dc.txt v(bb_ip)-v(bb_in) v(bb_qp)-v(bb_qn)
ac lin 1 {BASEBAND_SPOT} {BASEBAND_SPOT}
wrdata fixture_ac_spot.txt v(bb_ip)-v(bb_in) v(bb_qp)-v(bb_qn)
ac lin 1 {offset} {offset}
wrdata fixture_ac_offset.txt v(bb_ip)-v(bb_in) v(bb_qp)-v(bb_qn)
noise v(bb_ip,bb_in) vsource lin 1 {BASEBAND_SPOT} {BASEBAND_SPOT} 1
print all > fixture_noise_i.txt
noise v(bb_qp,bb_qn) vsource lin 1 {BASEBAND_SPOT} {BASEBAND_SPOT} 1
print all > fixture_noise_q.txt
alter @vinjip[acmag] = 0
alter @vinjin[acmag] = 0
alter @vinjqp[acmag] = 0
alter @vinjqn[acmag] = 0
alter @iloadi[acmag] = 1
ac lin 1 {BASEBAND_SPOT} {BASEBAND_SPOT}
wrdata fixture_load.txt v(mix_ip)-v(mix_in)"""
    run(folder, "fixture_baseband",
        deck("receiver fixture, baseband", header, netlist, fixture_circuit(vdd, gates), control))


def fixture_rf(folder, header, netlist, vdd, high, low, channel, devices):
    gates = [high] + [low] * 7
    control = f"""op
{margins(devices, "xcore", FIXTURE_MARGINS)}
wrdata fixture_rf_op.txt gpm gnm tlm
noise v(sp,sn) vsource lin 1 {channel} {channel} 1
print inoise_spectrum > fixture_noise_rf.txt"""
    run(folder, "fixture_rf",
        deck("receiver fixture, RF path", header, netlist, fixture_circuit(vdd, gates), control))


def baseband_swing(folder, header, netlist, vdd, level):
    """DC transfer of one baseband amplifier about the mixer output level."""
    circuit = f"""{supplies(vdd, ("ib_bb",))}
vlevel level 0 {level:.5f}
vdiff inp level 0
xbb inp level outp outn ib_bb vdd 0 bb_amp
* the second amplifier shares the bias pin, as in rxfe
xtwin level level twinp twinn ib_bb vdd 0 bb_amp
coutp outp 0 1p
coutn outn 0 1p
"""
    control = f"""dc vdiff -{SWING_SWEEP} {SWING_SWEEP} {SWING_STEP}
wrdata swing.txt v(outp)-v(outn)"""
    run(folder, "swing", deck("receiver baseband swing", header, netlist, circuit, control))
    table = read_table(folder / "swing.txt")
    return linear_swing(column(table, column_name(table, 0)), column(table, column_name(table, 1)))


def switch_flicker(folder, header, netlist, gate, source, drain):
    """Gate-referred flicker density of one switch at the crossing point."""
    circuit = f"""vgate gate 0 {gate:.5f} ac 1
vsource sw_source 0 {source:.5f}
vdrain supply 0 {drain:.5f}
rsense supply drain 10
xswitch drain gate sw_source 0 sky130_fd_pr__nfet_01v8 {switch_geometry()}
"""
    control = f"""op
ac lin 1 {BASEBAND_SPOT} {BASEBAND_SPOT}
wrdata switch_ac.txt v(drain)
noise v(drain) vgate lin 1 {BASEBAND_SPOT} {BASEBAND_SPOT} 1
print all > switch_noise.txt"""
    run(folder, "switch", deck("receiver switch flicker", header, netlist, circuit, control))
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
    """Receiver transients, with corrections while the ring sits off channel.

    The run fails when vctrl ends at a range limit or twice the VCO frequency
    still misses the channel by more than 1 MHz.
    """
    slope = local_slope(curve, vctrl)
    trials = []
    for attempt in range(CORRECTIONS + 1):
        step(f"receiver transient at vctrl {vctrl:.4f} V")
        table, leak, signal = receiver(folder, header, netlist, vdd, vctrl, channel + OFFSET, devices)
        time = column(table, "time")
        difference = column(table, "v(xdut.lo0)") - column(table, "v(xdut.lo4)")
        lo_frequency = frequency(time, difference, leak[0], leak[1])
        step(f"vctrl {vctrl:.4f} V gives {lo_frequency / 1e6:.3f} MHz")
        trials.append((vctrl, lo_frequency))
        if abs(2 * lo_frequency - channel) <= 1e6 or attempt == CORRECTIONS:
            break
        vctrl = corrected_control(trials, channel / 2, slope)
    check_channel(vctrl, lo_frequency, channel, VCTRL_LOW, VCTRL_HIGH)
    return vctrl, lo_frequency, table, leak, signal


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

    # 2. whole receiver, and 4. channel check
    vctrl, lo_frequency, table, leak, signal = tuned_receiver(folder, header, netlist, vdd, channel,
                                                              curve, vctrl, devices)
    tone_frequency = channel + OFFSET
    time = column(table, "time")
    phases = [column(table, f"v(xdut.{name})") for name in LO_NAMES]
    figures.append(("vctrl_v", vctrl))
    figures.append(("f_lo_mhz", lo_frequency / 1e6))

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
