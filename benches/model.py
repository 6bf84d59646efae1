#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    real-number model fit, check and intercept
# ----------------------------------------------------------------------------

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import receiver  # noqa: E402
from measure.conversion import iq_phase_deg, mixer_gain_db  # noqa: E402
from measure.deck import filled  # noqa: E402
from measure.direct import direct_gain_db  # noqa: E402
from measure.intermod import (envelope_intercept, limiting_stage, phasors, power_dbm,  # noqa: E402
                              product_slope, real_intercept, worst_intercept)
from measure.lo import adjacent_crossings, frequency  # noqa: E402
from measure.modelfit import (approach, detector_law, envelope_cubic, level_beside_tone, odd_cubic,  # noqa: E402
                              one_pole, parameter_lines, pole_hz, tuning_table)
from measure.netlist import core_devices  # noqa: E402
from measure.search import control_for, local_slope  # noqa: E402
from measure.spectral import db, tone, whole_periods, wrap_degrees  # noqa: E402
from measure.wave import MeasureError, column, figure, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "rxfe_model.sv"
BenchError = receiver.BenchError

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

CHANNEL_MHZ = 418.0
OFFSET = 5e6
STEP = 20e-12
SETTLE = 40e-9

# The mixer run takes 40 ps steps, which move its gain by under 0.01 dB
# against 20 ps at tt and save 45 s of CPU time.
MIXER_STEP = 40e-12

# Mixer run: the LO starts, then a small tone and a large one added in
# phase. The LO, its crossing level and the mixer offsets are read in the
# small tone's window, where a fit of the tone and a constant gives the level.
# Each window holds one period of the offset down to 3.2 MHz, because the
# search can leave the LO 0.5 MHz or more off the channel.
SMALL_START = 150e-9
MINIMUM_OFFSET = 3.2e6
WINDOW = 315e-9
RF_LEVEL = 0.55
RF_SMALL = 5e-3
RF_LARGE = 40e-3

# A mixer pole outside this span is not the load's pole, and the fit fails.
MIXER_POLE_SPAN = (5e6, 100e6)

# the search's points, 0.3 to 1.5 V, as VCO_HZ_0 .. VCO_HZ_12 of the model
VCO_POINTS = 13

# LNA levels, EMF peak
LNA_EMF = (1e-3, 30e-3, 60e-3)
LNA_STOP = 30e-9
LNA_WINDOW = 15e-9

# baseband spot frequencies and sweep
BASEBAND_LOW = 1e3
BASEBAND_SPOT = 100e3
MIXER_HIGH = 20e6
SWEEP = 0.2
SWEEP_STEP = 0.01
ATEST_OHM = 1e6

# Detector: no tone, then -40 and -25 dBm available at the port. The reading
# settles with a time constant near 110 ns and a tail of under 1 %, so each
# level is fitted as an exponential from DETECTOR_SKIP after its step, which
# gives the settled value that the controller reads 5 us after its reset.
DETECTOR_LOW_START = 100e-9
DETECTOR_HIGH_START = 450e-9
DETECTOR_STOP = 800e-9
DETECTOR_EMF = (6.32e-3, 35.6e-3)
DETECTOR_STEP = 50e-12
DETECTOR_READ = 50e-9
DETECTOR_SKIP = 60e-9
DETECTOR_BLOCK_PERIODS = 2

# model runs in Icarus
MODEL_AMPLITUDE = 1e-3
MODEL_TONE_STOP = 6e-6
MODEL_SPOT_SETTLE = 10e-6
MODEL_SPOT_STOP = 30e-6
TWO_TONE = (1.0e6, 1.9e6)
TWO_TONE_SETTLE = 10e-6
TWO_TONE_WINDOW = 10e-6
BACKOFF_DB = (25.0, 20.0)
SLOPE_TOLERANCE = 0.3


def step(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def simulate(folder, name, values):
    receiver.run(folder, name, filled(DECKS / f"{name}.sp", values))


def column_at(table, index=0):
    return column(table, list(table)[index])


# ----------------------------------------------------------------------------
# 1. Mixer with the VCO
# ----------------------------------------------------------------------------

def fit_mixer(folder, common, vctrl, channel, large=True):
    """LO, offsets and the mixer's gain at the small tone, and at the large one if asked."""
    tone_frequency = channel + OFFSET
    period = 1 / tone_frequency
    small_stop = SMALL_START + SETTLE + WINDOW
    # whole tone periods between the two starts keep the tones in phase
    large_start = SMALL_START + math.ceil((small_stop - SMALL_START) / period) * period
    stop = large_start + SETTLE + WINDOW + 20e-9 if large else small_stop + 20e-9
    simulate(folder, "mixer", dict(common, VCTRL=f"{vctrl:.5f}", TONE=f"{tone_frequency:.6e}",
                                   RF_LEVEL=RF_LEVEL, RF_SMALL=RF_SMALL, RF_LARGE=RF_LARGE,
                                   SMALL_START=f"{SMALL_START:.6e}", LARGE_START=f"{large_start:.9e}",
                                   STEP=MIXER_STEP, STOP=f"{stop:.6e}"))
    table = read_table(folder / "mixer.txt")
    time = column(table, "time")
    phases = [column(table, f"v(lo{index})") for index in range(8)]
    window = (SMALL_START + SETTLE, small_stop)
    lo_frequency = frequency(time, phases[0] - phases[4], *window)
    crossing, _ = adjacent_crossings(time, phases, *window)
    mix = {side: column(table, f"v(mix_{side}p)") - column(table, f"v(mix_{side}n)") for side in "iq"}

    offset = tone_frequency - 2 * lo_frequency
    if offset < MINIMUM_OFFSET:
        raise BenchError(f"the tone sits {offset / 1e6:.2f} MHz from the LO, below the "
                         f"{MINIMUM_OFFSET / 1e6:.1f} MHz that the windows allow")
    # offsets and the common level beside the small tone
    offsets = {side: level_beside_tone(time, mix[side], offset, *window) for side in "iq"}
    mix_level = level_beside_tone(time, column(table, "v(mix_ip)"), offset, *window)

    # The small tone is fitted over one whole period with a sloped baseline,
    # which reads within 0.001 dB of two periods with a quadratic one. The
    # large window may hold less than two periods, where a sloped baseline
    # trades against the tone, so it is fitted with a constant one.
    results = []
    windows = [(window[0], window[1], 1)]
    if large:
        windows.append((large_start + SETTLE, stop - 20e-9, 0))
    for start, end, order in windows:
        if order:
            # two steps past the period, so that the window holds all of it
            end = min(whole_periods(start, end, offset) + 2 * MIXER_STEP, end)
        drive = tone(time, column(table, "v(lna_out)"), tone_frequency, start, end, order=1)
        results.append((abs(drive), tone(time, mix["i"], offset, start, end, order=order),
                        tone(time, mix["q"], offset, start, end, order=order)))
    return dict(lo_frequency=lo_frequency, crossing=crossing, offset=offset,
                offsets=offsets, mix_level=mix_level, levels=results)


# ----------------------------------------------------------------------------
# 2. LNA
# ----------------------------------------------------------------------------

def fit_lna(folder, common, gate, channel):
    simulate(folder, "lna", dict(common, GATE=f"{gate:.5f}", EMF_SMALL=LNA_EMF[0],
                                 EMF_MIDDLE=LNA_EMF[1], EMF_LARGE=LNA_EMF[2],
                                 STEP=STEP, STOP=f"{LNA_STOP:.6e}"))
    small = read_table(folder / "lna_ac.txt")
    gain = column(small, "v(lna_out)")[0] / column(small, "v(ant)")[0]
    amplitudes, gains = [], []
    for index in range(len(LNA_EMF)):
        table = read_table(folder / f"lna_level{index}.txt")
        time = column(table, "time")
        start = LNA_STOP - LNA_WINDOW
        stop = whole_periods(start, LNA_STOP, channel)
        port = tone(time, column(table, "v(ant)"), channel, start, stop, order=1)
        out = tone(time, column(table, "v(lna_out)"), channel, start, stop, order=1)
        amplitudes.append(abs(port))
        gains.append(abs(out) / abs(port))
    _, cubic = envelope_cubic(amplitudes, gains)
    return dict(gain=gain, cubic=cubic, amplitudes=amplitudes, gains=gains)


# ----------------------------------------------------------------------------
# 3. Baseband amplifier, mixer output pole, mux
# ----------------------------------------------------------------------------

def fit_baseband(folder, common, gate, vdd):
    simulate(folder, "baseband", dict(common, GATE=f"{gate:.5f}", LOW=BASEBAND_LOW, SPOT=BASEBAND_SPOT,
                                      HIGH=MIXER_HIGH, VDD=vdd))
    operating = read_table(folder / "baseband_op.txt")
    low = column_at(read_table(folder / "baseband_low.txt"), 1)[0]
    spot = column_at(read_table(folder / "baseband_spot.txt"), 1)[0]
    mixer_common = float(column(operating, "mix_level")[0])
    inputs, outputs = receiver.swing_transfer(folder, common["HEADER"], common["NETLIST"], mixer_common,
                                              SWEEP, SWEEP_STEP)
    _, cubic = odd_cubic(inputs.real, outputs.real)
    load_spot = column_at(read_table(folder / "load_spot.txt"), 1)[0]
    load_high = column_at(read_table(folder / "load_high.txt"), 1)[0]
    mux = read_table(folder / "mux_op.txt")
    into, out = column(mux, "mux_in")[0], column(mux, "mux_out")[0]
    if not 0 < out < into:
        raise MeasureError(f"mux run reads {out:.4f} V from {into:.4f} V")
    return dict(gain=abs(low), pole=pole_hz(low, spot, BASEBAND_SPOT), cubic=cubic,
                mixer_pole=pole_hz(load_spot, load_high, MIXER_HIGH, MIXER_POLE_SPAN),
                common=float(column(operating, "bb_level")[0]),
                mixer_common=mixer_common,
                mux_ohm=(into - out) / out * ATEST_OHM)


# ----------------------------------------------------------------------------
# 4. Peak detector
# ----------------------------------------------------------------------------

def fit_detector(folder, common, gate, channel):
    simulate(folder, "detector", dict(common, GATE=f"{gate:.5f}", LOW_START=DETECTOR_LOW_START,
                                      HIGH_START=DETECTOR_HIGH_START, EMF_LOW=DETECTOR_EMF[0],
                                      EMF_HIGH=DETECTOR_EMF[1], STEP=DETECTOR_STEP,
                                      STOP=f"{DETECTOR_STOP:.6e}"))
    table = read_table(folder / "detector.txt")
    time = column(table, "time")
    difference = column(table, "v(pk_out)") - column(table, "v(pk_ref)")

    def mean(value, end):
        keep = (time >= end - DETECTOR_READ) & (time <= end)
        if np.count_nonzero(keep) < 4:
            raise MeasureError(f"too few detector points before {end:g} s")
        return float(np.mean(value[keep]))

    zero = mean(difference, DETECTOR_LOW_START)
    block = DETECTOR_BLOCK_PERIODS / channel
    readings, taus, amplitudes, ports = [], [], [], []
    for start, end in ((DETECTOR_LOW_START, DETECTOR_HIGH_START), (DETECTOR_HIGH_START, DETECTOR_STOP)):
        final, tau = approach(time, difference - zero, start + DETECTOR_SKIP, end, block)
        readings.append(final)
        taus.append(tau)
        begin = end - 2 * DETECTOR_READ
        stop = whole_periods(begin, end, channel)
        amplitudes.append(abs(tone(time, column(table, "v(lna_out)"), channel, begin, stop, order=1)))
        ports.append(abs(tone(time, column(table, "v(ant)"), channel, begin, stop, order=1)))
    slope, knee = detector_law(amplitudes[0], readings[0], amplitudes[1], readings[1])
    return dict(reference=mean(column(table, "v(pk_ref)"), DETECTOR_LOW_START), slope=slope, knee=knee,
                tau=taus[1], readings=readings, amplitudes=amplitudes, ports=ports, taus=taus)


# ----------------------------------------------------------------------------
# 5. The model in Icarus
# ----------------------------------------------------------------------------

class Model:
    def __init__(self, folder, parameters):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        self.folder = folder
        (folder / "model_parameters.svh").write_text(parameter_lines(parameters))
        self.binary = folder / "tones.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(self.binary),
                                 str(DECKS / "tones.sv"), str(MODEL)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
        self.runs = 0

    def run(self, tones, vctrl, stop):
        self.runs += 1
        path = self.folder / f"model_run{self.runs}.txt"
        arguments = [f"+tones={len(tones)}", f"+vctrl={vctrl:.9g}", f"+stop_ns={stop * 1e9:.6g}",
                     f"+out={path}"]
        for index, (offset, amplitude) in enumerate(tones):
            arguments += [f"+offset{index}={offset:.9g}", f"+amplitude{index}={amplitude:.9g}"]
        result = subprocess.run(["vvp", "-n", str(self.binary), *arguments],
                                capture_output=True, text=True, cwd=self.folder)
        if result.returncode != 0 or "tones:" in result.stdout:
            raise BenchError(f"model run failed: {result.stdout.strip()} {result.stderr.strip()}")
        return read_table(path)


def vco_table(parameters):
    """The model's tuning curve as (vctrl, VCO frequency) points."""
    first, spacing = parameters["VCO_FIRST_V"], parameters["VCO_STEP_V"]
    return [(first + index * spacing, parameters[f"VCO_HZ_{index}"]) for index in range(VCO_POINTS)]


def model_control(parameters, channel):
    """vctrl at which the model's doubled VCO sits on the channel."""
    return control_for(vco_table(parameters), channel / 2)


def model_gain(model, vctrl):
    """The model's conversion gain by the definition of receiver.cg_db."""
    table = model.run([(OFFSET, MODEL_AMPLITUDE)], vctrl, MODEL_TONE_STOP)
    time = column(table, "time")
    start = MODEL_TONE_STOP / 3
    stop = whole_periods(start, time[-1], OFFSET)
    port = tone(time, column(table, "ant_re"), OFFSET, start, stop, order=0)
    mix_i = tone(time, column(table, "mix_i"), OFFSET, start, stop, order=0)
    mix_q = tone(time, column(table, "mix_q"), OFFSET, start, stop, order=0)

    # the same 100 kHz run gives the whole gain, as direct_gain measures it
    table = model.run([(BASEBAND_SPOT, MODEL_AMPLITUDE)], vctrl, MODEL_SPOT_STOP)
    time = column(table, "time")
    stop = whole_periods(MODEL_SPOT_SETTLE, time[-1], BASEBAND_SPOT)
    spot_port = tone(time, column(table, "ant_re"), BASEBAND_SPOT, MODEL_SPOT_SETTLE, stop, order=0)
    spot, out = {}, {}
    for side in "iq":
        into = tone(time, column(table, f"mix_{side}"), BASEBAND_SPOT, MODEL_SPOT_SETTLE, stop, order=0)
        out[side] = tone(time, column(table, f"bb_{side}"), BASEBAND_SPOT, MODEL_SPOT_SETTLE, stop, order=0)
        spot[side] = out[side] / into
    return (mixer_gain_db(port, mix_i, mix_q, spot["i"], spot["q"]),
            iq_phase_deg(mix_i, mix_q, spot["i"], spot["q"]),
            direct_gain_db(spot_port, out["i"], out["q"]))


def model_intercept(model, vctrl, parameters):
    """Two-tone IIP3 from the model, with each stage's own intercept."""
    lna = parameters["LNA_GAIN"]
    mixer = parameters["MIXER_GAIN"]
    stages = {"lna": envelope_intercept(parameters["LNA_CUBIC"]),
              "mixer": envelope_intercept(parameters["MIXER_CUBIC"]) / lna,
              "baseband": real_intercept(parameters["BASEBAND_CUBIC"]) / (lna * mixer)}
    stage, estimate = limiting_stage(stages)
    if not math.isfinite(estimate):
        raise BenchError("no stage of the model compresses, so it has no intercept")

    low, high = TWO_TONE
    products = (2 * low - high, 2 * high - low)
    frequencies = [products[0], low, high, products[1]]
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW

    def outputs(tones):
        table = model.run(tones, vctrl, stop + 20e-9)
        time = column(table, "time")
        return {side: phasors(time, column(table, f"bb_{side}"), frequencies, TWO_TONE_SETTLE, stop)
                for side in "iq"}

    # response at every frequency from four tones far below compression
    small = estimate * 10 ** (-60 / 20)
    linear = outputs([(value, small) for value in frequencies])
    response = {side: [value / small for value in linear[side]] for side in "iq"}

    intercepts, level_tones, level_products = [], [], []
    for backoff in BACKOFF_DB:
        amplitude = estimate * 10 ** (-backoff / 20)
        intercept, tone_level, product = worst_intercept(outputs([(low, amplitude), (high, amplitude)]),
                                                         response)
        intercepts.append(intercept)
        level_tones.append(tone_level)
        level_products.append(product)
    slope = product_slope(level_tones, level_products)
    if abs(slope - 3) > SLOPE_TOLERANCE:
        raise BenchError(f"third-order products rise {slope:.2f} dB per dB, not near 3")
    # a stage without compression has no intercept to print
    printed = {name: power_dbm(value) for name, value in stages.items() if math.isfinite(value)}
    return power_dbm(intercepts[0]), slope, stage, printed


# ----------------------------------------------------------------------------
# 6. Chain on transistors
# ----------------------------------------------------------------------------

def transistor_gain(folder, header, netlist, vdd, channel, curve, vctrl):
    """receiver.cg_db at the channel, by the receiver bench's own steps."""
    devices = core_devices(receiver.text_of(netlist))
    vctrl, lo_frequency, table, leak, signal, tuning = receiver.tuned_receiver(folder, header, netlist, vdd,
                                                                               channel, curve, vctrl, devices)
    time = column(table, "time")
    phases = [column(table, f"v(xdut.{name})") for name in receiver.LO_NAMES]
    crossing, _ = adjacent_crossings(time, phases, leak[0], leak[1])
    offset, _, _, port, mix_i, mix_q = receiver.mixer_phasors(table, channel + receiver.OFFSET,
                                                               lo_frequency, signal)

    step("chain fixture")
    receiver.fixture_baseband(folder, header, netlist, vdd, crossing, offset, devices)
    gain_i, gain_q = receiver.baseband_gains(folder / "fixture_ac_spot.txt")
    return mixer_gain_db(port, mix_i, mix_q, gain_i, gain_q), vctrl, tuning


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def fit(folder, header, netlist, vdd, channel, with_detector=True, with_compression=True):
    common = {"HEADER": header, "NETLIST": netlist, "CHANNEL": f"{channel:.6e}"}

    step(f"control search for {channel / 1e6:.0f} MHz")
    curve, _ = receiver.search(folder, header, netlist, vdd, channel)
    # The model joins its table points by straight lines, so its centre and
    # the mixer run take the control on those lines, where the model's LO
    # sits exactly on the channel.
    vctrl = control_for(curve, channel / 2)

    step(f"mixer with the VCO at vctrl {vctrl:.4f} V")
    mixer = fit_mixer(folder, common, vctrl, channel, large=with_compression)
    gate = mixer["crossing"]
    step("LNA levels")
    lna = fit_lna(folder, common, gate, channel)
    step("baseband and mux")
    baseband = fit_baseband(folder, common, gate, vdd)
    detector = None
    if with_detector:
        step("peak detector")
        detector = fit_detector(folder, common, gate, channel)

    first, spacing = receiver.VCTRL_LOW, receiver.SEARCH_STEP
    table = tuning_table(curve, first, spacing, VCO_POINTS)
    slope = local_slope(curve, vctrl)
    # the model's LO at the channel's control against the circuit's in the mixer run
    lo_error = 2 * (float(np.interp(vctrl, [point[0] for point in curve], table)) - mixer["lo_frequency"])
    small_drive, small_i, small_q = mixer["levels"][0]
    # the mixer's gain at DC, its output pole taken out of the offset tone
    correction = one_pole(mixer["offset"], baseband["mixer_pole"])
    if with_compression:
        large_drive, large_i, _ = mixer["levels"][1]
        mixer_gain, mixer_cubic = envelope_cubic([small_drive, large_drive],
                                                 [abs(small_i) / small_drive / correction,
                                                  abs(large_i) / large_drive / correction])
    else:
        # without the large tone the model holds the small tone's gain, uncompressed
        mixer_gain, mixer_cubic = abs(small_i) / small_drive / correction, 0.0
    phase_error = wrap_degrees(math.degrees(np.angle(small_q) - np.angle(small_i))) - 90.0

    parameters = {
        "CHANNEL_HZ": channel,
        "LNA_GAIN": abs(lna["gain"]),
        "LNA_PHASE_DEG": math.degrees(np.angle(lna["gain"])),
        "LNA_CUBIC": lna["cubic"],
        "VCO_CENTER_V": vctrl,
        "VCO_FIRST_V": first,
        "VCO_STEP_V": spacing,
        **{f"VCO_HZ_{index}": value for index, value in enumerate(table)},
        "MIXER_GAIN": mixer_gain,
        "MIXER_GAIN_ERROR_DB": db(abs(small_q) / abs(small_i)),
        "MIXER_PHASE_ERROR_DEG": phase_error,
        "MIXER_CUBIC": mixer_cubic,
        "MIXER_OFFSET_I_V": mixer["offsets"]["i"],
        "MIXER_OFFSET_Q_V": mixer["offsets"]["q"],
        "MIXER_POLE_HZ": baseband["mixer_pole"],
        "MIXER_COMMON_V": mixer["mix_level"],
        "BASEBAND_GAIN": baseband["gain"],
        "BASEBAND_POLE_HZ": baseband["pole"],
        "BASEBAND_CUBIC": baseband["cubic"],
        "BASEBAND_COMMON_V": baseband["common"],
        "MUX_ON_OHM": baseband["mux_ohm"],
    }
    if detector:
        parameters.update({"DETECTOR_REF_V": detector["reference"], "DETECTOR_SLOPE": detector["slope"],
                           "DETECTOR_KNEE_V": detector["knee"], "DETECTOR_TAU_NS": detector["tau"] * 1e9})
    for name, value in parameters.items():
        step(f"{name:24s} {value:.6g}")
    points = zip(lna["amplitudes"], lna["gains"], strict=True)
    step("LNA gain at the levels " + ", ".join(f"{a * 1e3:.1f} mV {db(g):.2f} dB" for a, g in points))
    if with_compression:
        step(f"mixer drive {small_drive * 1e3:.2f} and {large_drive * 1e3:.2f} mV, "
             f"compression {db(abs(small_i) / small_drive) - db(abs(large_i) / large_drive):.3f} dB")

    figures = [("lna_gain_db", db(parameters["LNA_GAIN"])),
               ("mixer_gain_db", db(mixer_gain)),
               ("mixer_pole_mhz", parameters["MIXER_POLE_HZ"] / 1e6),
               ("baseband_gain_db", db(parameters["BASEBAND_GAIN"])),
               ("baseband_pole_khz", parameters["BASEBAND_POLE_HZ"] / 1e3),
               ("vco_slope_mhz_per_v", slope / 1e6),
               ("lo_error_mhz", lo_error / 1e6),
               ("mixer_gain_error_db", parameters["MIXER_GAIN_ERROR_DB"]),
               ("mixer_phase_error_deg", phase_error),
               ("mux_on_kohm", parameters["MUX_ON_OHM"] / 1e3)]
    if detector:
        step("detector settled " + ", ".join(
            f"{reading * 1e3:.3f} mV at port {port * 1e3:.3f} mV (tau {tau * 1e9:.1f} ns)"
            for reading, port, tau in zip(detector["readings"], detector["ports"], detector["taus"], strict=True)))
        figures += [("detector_low_mv", detector["readings"][0] * 1e3),
                    ("detector_high_mv", detector["readings"][1] * 1e3),
                    ("detector_tau_ns", parameters["DETECTOR_TAU_NS"])]
    return parameters, figures, curve, vctrl


def main():
    parser = argparse.ArgumentParser(description="real-number model bench")
    parser.add_argument("--fit-only", action="store_true", help="block runs and the model, no chain run")
    options = parser.parse_args()

    folder, header, netlist, vdd = receiver.bench_setup()
    channel = float(os.environ.get("SIGNOFF_CHANNEL_MHZ") or CHANNEL_MHZ) * 1e6

    # The detector and the mixer's compression take no part in the gain at
    # the receiver's level, so model_fit leaves out their runs.
    parameters, figures, curve, vctrl = fit(folder, header, netlist, vdd, channel,
                                            with_detector=not options.fit_only,
                                            with_compression=not options.fit_only)

    step("model in Icarus")
    model = Model(folder, parameters)
    model_vctrl = model_control(parameters, channel)
    cg, phase, cg_spot = model_gain(model, model_vctrl)
    figures = [("cg_db", cg), ("cg_spot_db", cg_spot), ("iq_phase_deg", phase)] + figures

    if not options.fit_only:
        iip3, slope, stage, stages = model_intercept(model, model_vctrl, parameters)
        step(f"IIP3 {iip3:.2f} dBm, limited by the {stage} "
             f"(stage intercepts at the port: {', '.join(f'{k} {v:.1f} dBm' for k, v in stages.items())})")
        figures += [("iip3_dbm", iip3), ("iip3_slope", slope)]
        figures += [(f"iip3_{name}_dbm", value) for name, value in stages.items()]

        transistors, chain_vctrl, tuning = transistor_gain(folder, header, netlist, vdd, channel, curve, vctrl)
        figures += [("transistor_cg_db", transistors), ("cg_error_db", abs(cg - transistors)),
                    ("chain_vctrl_v", chain_vctrl), ("chain_corrections", tuning["corrections"])]

    for name, value in figures:
        print(figure(name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
