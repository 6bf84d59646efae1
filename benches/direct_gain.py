#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# direct_gain.py    whole-circuit conversion gain at 100 kHz
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import receiver  # noqa: E402
from measure.direct import direct_gain_db  # noqa: E402
from measure.lo import frequency  # noqa: E402
from measure.netlist import core_devices  # noqa: E402
from measure.spectral import db, tone, whole_periods  # noqa: E402
from measure.wave import MeasureError, column, figure, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

OFFSET = 100e3
DEFAULT_CHANNEL_MHZ = 418
TONE_START = 100e-9
# about seven time constants of the 200 kHz baseband pole
SETTLE = 5.8e-6
# one period of the offset, with room for an LO a few percent off its search
STOP = 16.2e-6

WORK = ROOT / "build" / "direct_gain"
SCRATCH = WORK / "scratch"
RUN = WORK / "run"
CONFIG = "signoff/rxfe.toml"
BENCH = """
# whole-circuit gain at 100 kHz, outside CI
[[bench]]
name    = "direct_gain"
command = "python3 benches/direct_gain.py"
cell    = ["lna", "vco", "mixer_core", "mixer_load", "mixer_bias", "bb_amp", "peak_detector", "test_mux"]
minutes = 120
"""


# ----------------------------------------------------------------------------
# Control, as the receiver bench finds it
# ----------------------------------------------------------------------------

def control(folder, header, netlist, vdd, channel, devices):
    curve, vctrl = receiver.search(folder, header, netlist, vdd, channel)
    vctrl, lo_frequency, *_ = receiver.tuned_receiver(folder, header, netlist, vdd, channel,
                                                      curve, vctrl, devices)
    return vctrl, lo_frequency


# ----------------------------------------------------------------------------
# Long transient of the whole receiver
# ----------------------------------------------------------------------------

def transient(folder, header, netlist, vdd, vctrl, tone_frequency):
    circuit = f"""{receiver.top_level()}
{receiver.supplies(vdd)}
vsource source 0 sin(0 {receiver.EMF_PEAK} {tone_frequency:.1f} {TONE_START})
rsource source ant 50
cpad ant 0 1p
vcontrol control 0 {vctrl:.5f}
rcontrol control vctrl 10k
{receiver.port_loads()}
{receiver.bench_ports()}
* ring start, as in benches/receiver/receiver.sp
ikick xdut.lo4 xdut.lo0 pulse(0 100u 0 0.1n 0.1n 1n 1)
"""
    waves = ["v(ant)", "v(bb_ip)", "v(bb_in)", "v(bb_qp)", "v(bb_qn)", "v(xdut.lo0)", "v(xdut.lo4)"]
    circuit += "\n".join(f".save {vector}" for vector in waves) + "\n"
    control_lines = f"""tran {receiver.STEP} {STOP} 0 {receiver.STEP}
wrdata direct.txt {' '.join(waves)}"""
    receiver.run(folder, "direct", receiver.deck("direct gain transient", header, netlist,
                                                 circuit, control_lines))
    return read_table(folder / "direct.txt")


def measure(folder, header, netlist, vdd, channel):
    devices = core_devices(receiver.text_of(netlist))

    receiver.step(f"control search for {channel / 1e6:.0f} MHz")
    vctrl, search_lo = control(folder, header, netlist, vdd, channel, devices)
    tone_frequency = 2 * search_lo + OFFSET

    receiver.step(f"direct transient, {STOP * 1e6:.1f} us, tone at {tone_frequency / 1e6:.4f} MHz")
    table = transient(folder, header, netlist, vdd, vctrl, tone_frequency)
    time = column(table, "time")

    # the offset as the long run itself sets it
    start = TONE_START + SETTLE
    lo_frequency = frequency(time, column(table, "v(xdut.lo0)") - column(table, "v(xdut.lo4)"),
                             start, STOP)
    offset = tone_frequency - 2 * lo_frequency
    if not 0.5 * OFFSET < offset < 2 * OFFSET:
        raise MeasureError(f"the offset came out at {offset / 1e3:.2f} kHz")
    # one step past the period, so that the fit's window holds all of it
    stop = whole_periods(start, STOP - 2 * receiver.STEP, offset) + 2 * receiver.STEP

    port = tone(time, column(table, "v(ant)"), tone_frequency, start, stop, order=1)
    out_i = tone(time, column(table, "v(bb_ip)") - column(table, "v(bb_in)"), offset, start, stop, order=3)
    out_q = tone(time, column(table, "v(bb_qp)") - column(table, "v(bb_qn)"), offset, start, stop, order=3)

    return [
        ("vctrl_v", vctrl),
        ("f_lo_mhz", lo_frequency / 1e6),
        ("offset_khz", offset / 1e3),
        ("direct_gain_i_db", db(abs(out_i) / abs(port))),
        ("direct_gain_q_db", db(abs(out_q) / abs(port))),
        ("direct_gain_db", direct_gain_db(port, out_i, out_q)),
    ]


def bench():
    folder, header, netlist, vdd = receiver.bench_setup()
    channel = float(os.environ.get("SIGNOFF_CHANNEL_MHZ") or DEFAULT_CHANNEL_MHZ) * 1e6
    for name, value in measure(folder, header, netlist, vdd, channel):
        print(figure(name, value))


# ----------------------------------------------------------------------------
# Scratch configuration and run
# ----------------------------------------------------------------------------

def launch():
    if SCRATCH.exists():
        shutil.rmtree(SCRATCH)
    shutil.copytree(ROOT / "signoff", SCRATCH / "signoff")
    with open(SCRATCH / CONFIG, "a") as handle:
        handle.write(BENCH)
    subprocess.run(["make", "layout"], cwd=ROOT, check=True)

    # the receiver runs first in the same folder, for its cg_db at this channel
    command = ["signoff", "sim", str((SCRATCH / CONFIG).relative_to(ROOT)), "receiver", "direct_gain",
               "--corner", "tt", "--samples", "0", "--at", f"channel_mhz={DEFAULT_CHANNEL_MHZ}",
               "-j", "1", "--out", str(RUN.relative_to(ROOT))]
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    print(" ".join(command), flush=True)
    began = clock.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment)
    print(f"direct_gain: {(clock.monotonic() - began) / 60:.1f} minutes, exit {result.returncode}", flush=True)
    return result.returncode


if __name__ == "__main__":
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit(launch())
    try:
        bench()
    except (receiver.BenchError, MeasureError) as error:
        print(f"direct_gain: {error}", file=sys.stderr)
        sys.exit(1)
