# ----------------------------------------------------------------------------
# test_model.py    rxfe_model in Icarus
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.intermod import phasors
from measure.spectral import wrap_degrees

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "rxfe_model.sv"

# a plain parameter set with round numbers
PLAIN = {
    "LNA_GAIN": 10.0, "LNA_PHASE_DEG": 0.0, "LNA_CUBIC": 0.0,
    "VCO_CENTER_V": 0.6, "VCO_FIRST_V": 0.3, "VCO_STEP_V": 0.1,
    **{f"VCO_HZ_{index}": 179e6 + 10e6 * index for index in range(13)},
    "MIXER_GAIN": 2.0, "MIXER_GAIN_ERROR_DB": 0.0, "MIXER_PHASE_ERROR_DEG": 0.0, "MIXER_CUBIC": 0.0,
    "MIXER_OFFSET_I_V": 0.0, "MIXER_OFFSET_Q_V": 0.0, "MIXER_POLE_HZ": 25e6, "MIXER_COMMON_V": 1.2,
    "BASEBAND_GAIN": 5.0, "BASEBAND_POLE_HZ": 200e3, "BASEBAND_CUBIC": 0.0, "BASEBAND_COMMON_V": 1.3,
    "DETECTOR_REF_V": 0.6, "DETECTOR_SLOPE": 1.0, "DETECTOR_KNEE_V": 0.4, "DETECTOR_TAU_NS": 50.0,
    "MUX_ON_OHM": 10e3,
}

BENCH = """`timescale 1ns/1ps
module bench;
    real ant_re = 0.0, ant_im = 0.0, vctrl = 0.6;
    logic [7:0] tsel = 8'b0;
    logic pk_en = 1'b0, pk_rst = 1'b0;
    real bb_ip, bb_in, bb_qp, bb_qn, atest;
    real offset = 5e6, amplitude = 1e-3, now;
    rxfe_model #(PARAMETERS) dut (.ant_re(ant_re), .ant_im(ant_im), .vctrl(vctrl), .tsel(tsel),
        .pk_en(pk_en), .pk_rst(pk_rst), .bb_ip(bb_ip), .bb_in(bb_in), .bb_qp(bb_qp), .bb_qn(bb_qn),
        .atest(atest));
    task automatic drive(input real stop_ns);
        while ($realtime < stop_ns) begin
            now = ($realtime + 10.0) * 1e-9;
            ant_re = amplitude * $cos(2.0 * 3.14159265358979 * offset * now);
            ant_im = amplitude * $sin(2.0 * 3.14159265358979 * offset * now);
            #10;
            $display("%.6e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", $realtime * 1e-9, ant_re,
                     dut.mix_i, dut.mix_q, bb_ip - bb_in, bb_qp - bb_qn, dut.pk_out, dut.pk_ref, atest,
                     dut.lo_hz);
            #10;
        end
    endtask
    initial begin
        #10;
STEPS
        $finish;
    end
endmodule
"""
COLUMNS = ("time", "ant", "mix_i", "mix_q", "bb_i", "bb_q", "pk_out", "pk_ref", "atest", "lo")


def simulate(tmp_path, steps, **changes):
    for tool in ("iverilog", "vvp"):
        # a missing simulator fails the test rather than skipping it
        assert shutil.which(tool), f"{tool} is not installed"
    parameters = dict(PLAIN, **changes)
    text = BENCH.replace("PARAMETERS", ", ".join(f".{k}({v!r})" for k, v in parameters.items()))
    (tmp_path / "bench.sv").write_text(text.replace("STEPS", steps))
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(tmp_path / "bench.sv"), str(MODEL)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
    data = np.array(rows, dtype=float)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def fitted(run, name, frequency, start, stop):
    return phasors(run["time"], run[name], [frequency], start, stop)[0]


def test_q_leads_i_above_the_channel(tmp_path):
    run = simulate(tmp_path, "drive(3000);")
    mix_i, mix_q = (fitted(run, name, 5e6, 1e-6, 3e-6) for name in ("mix_i", "mix_q"))
    assert wrap_degrees(math.degrees(np.angle(mix_q) - np.angle(mix_i))) == pytest.approx(90.0, abs=0.01)


def test_q_lags_i_below_the_channel(tmp_path):
    run = simulate(tmp_path, "offset = -5e6; drive(3000);")
    mix_i, mix_q = (fitted(run, name, 5e6, 1e-6, 3e-6) for name in ("mix_i", "mix_q"))
    assert wrap_degrees(math.degrees(np.angle(mix_q) - np.angle(mix_i))) == pytest.approx(-90.0, abs=0.01)


def test_phase_and_gain_errors_reach_q(tmp_path):
    run = simulate(tmp_path, "drive(3000);", MIXER_PHASE_ERROR_DEG=3.0, MIXER_GAIN_ERROR_DB=-1.0)
    mix_i, mix_q = (fitted(run, name, 5e6, 1e-6, 3e-6) for name in ("mix_i", "mix_q"))
    assert wrap_degrees(math.degrees(np.angle(mix_q) - np.angle(mix_i))) == pytest.approx(93.0, abs=0.01)
    assert 20 * math.log10(abs(mix_q) / abs(mix_i)) == pytest.approx(-1.0, abs=0.01)


def test_gain_of_known_parameters(tmp_path):
    # 10 x 2 through the 25 MHz pole at 5 MHz, then 5 through 200 kHz at 100 kHz
    run = simulate(tmp_path, "drive(3000);")
    port = fitted(run, "ant", 5e6, 1e-6, 3e-6)
    expected = 20.0 / math.sqrt(1 + (5 / 25) ** 2)
    assert abs(fitted(run, "mix_i", 5e6, 1e-6, 3e-6)) / abs(port) == pytest.approx(expected, rel=0.01)

    run = simulate(tmp_path, "offset = 100e3; drive(30000);")
    ratio = fitted(run, "bb_i", 100e3, 10e-6, 30e-6) / fitted(run, "mix_i", 100e3, 10e-6, 30e-6)
    assert abs(ratio) == pytest.approx(5.0 / math.sqrt(1 + 0.25), rel=0.01)


def test_compression_follows_the_cubic(tmp_path):
    # 20 mV at the port is 200 mV at lna_out, where the mixer's cubic of 2.5 takes 10 %
    run = simulate(tmp_path, "amplitude = 20e-3; drive(3000);", MIXER_CUBIC=2.5)
    gain = abs(fitted(run, "mix_i", 5e6, 1e-6, 3e-6)) / abs(fitted(run, "ant", 5e6, 1e-6, 3e-6))
    assert gain == pytest.approx(0.9 * 20.0 / math.sqrt(1 + 0.04), rel=0.01)


def test_compression_never_falls(tmp_path):
    # cubics near the typical fit, tone 1 MHz above the channel
    cubics = {"LNA_CUBIC": 70.0, "MIXER_CUBIC": 50.0, "BASEBAND_CUBIC": 22.0}
    levels = [1e-3, 2e-3, 3e-3, 5e-3, 8e-3, 13.5e-3, 20e-3, 40e-3, 80e-3, 150e-3, 300e-3]
    hold = 8000
    steps = "offset = 1e6;\n" + "\n".join(f"amplitude = {level!r}; drive({hold * (index + 1)});"
                                         for index, level in enumerate(levels))
    run = simulate(tmp_path, steps, **cubics)
    outputs = [abs(fitted(run, "bb_i", 1e6, (index + 0.5) * hold * 1e-9, (index + 1) * hold * 1e-9 - 20e-9))
               for index in range(len(levels))]
    # the held output may move by a few ppm with the sampling phase
    assert all(later >= earlier * (1 - 1e-4) for earlier, later in zip(outputs, outputs[1:]))
    assert outputs[-1] > 1.5 * outputs[0]

    # the 1 mV gain keeps every cubic term, so it is the small-signal gain less each stage's share
    lna = 10.0 * 1e-3 * (1 - cubics["LNA_CUBIC"] * 1e-6)
    warped = 50e6 / math.pi * math.tan(math.pi * 1e6 / 50e6)
    mixer = lna * 2.0 * (1 - cubics["MIXER_CUBIC"] * lna ** 2) / math.sqrt(1 + (warped / 25e6) ** 2)
    baseband = 5.0 * mixer * (1 - 0.75 * cubics["BASEBAND_CUBIC"] * mixer ** 2)
    assert outputs[0] == pytest.approx(baseband / math.sqrt(1 + (warped / 200e3) ** 2), rel=2e-3)


def test_vco_follows_its_table_and_holds_at_the_ends(tmp_path):
    # a curved table like the search's, flat at the bottom and bending over at the top
    table = [173.3, 173.5, 176.0, 188.3, 212.4, 240.0, 263.1, 278.8, 289.4, 296.9, 302.5, 306.4, 308.3]
    controls = [0.1] + [round(0.3 + 0.05 * index, 3) for index in range(25)] + [1.8]
    steps = "\n".join(f"vctrl = {value!r}; drive({200 * (index + 1)});" for index, value in enumerate(controls))
    run = simulate(tmp_path, steps, **{f"VCO_HZ_{index}": value * 1e6 for index, value in enumerate(table)})
    ends = np.searchsorted(run["time"], [(index + 1) * 200e-9 - 30e-9 for index in range(len(controls))])
    vco = {value: run["lo"][end] / 2 / 1e6 for value, end in zip(controls, ends, strict=True)}
    for index, value in enumerate(table):
        assert vco[round(0.3 + 0.1 * index, 3)] == pytest.approx(value, abs=0.5)
    # halfway between points, on the chord
    assert vco[0.65] == pytest.approx((188.3 + 212.4) / 2, abs=0.5)
    assert vco[0.1] == pytest.approx(table[0], abs=1e-6)
    assert vco[1.8] == pytest.approx(table[-1], abs=1e-6)


def test_control_off_channel_rotates_the_baseband(tmp_path):
    # 10 mV above the centre raises the doubled VCO by 2 MHz, so 5 MHz lands at 3 MHz
    run = simulate(tmp_path, "vctrl = 0.61; drive(3000);")
    values = phasors(run["time"], run["mix_i"], [3e6, 5e6], 1e-6, 3e-6)
    assert abs(values[0]) > 100 * abs(values[1])


def test_detector_follows_holds_and_resets(tmp_path):
    steps = """
        amplitude = 10e-3; pk_en = 1'b1; drive(1000);
        pk_en = 1'b0; amplitude = 0.0; drive(2000);
        pk_rst = 1'b1; drive(2100);
    """
    run = simulate(tmp_path, steps)
    time, pk_out, pk_ref = run["time"], run["pk_out"], run["pk_ref"]
    level = 0.1 ** 2 / (0.1 + 0.4)
    at = np.searchsorted(time, [990e-9, 1990e-9, 2090e-9])
    assert pk_ref[at[0]] == pytest.approx(0.6)
    assert pk_out[at[0]] - pk_ref[at[0]] == pytest.approx(level, rel=1e-3)
    # held with the tone gone while disabled
    assert pk_out[at[1]] == pytest.approx(pk_out[at[0]], rel=1e-9)
    assert pk_out[at[2]] == pytest.approx(pk_ref[at[2]])


def test_atest_follows_the_selected_node(tmp_path):
    steps = """
        amplitude = 0.0; vctrl = 0.9; tsel = 8'b1000_0000; drive(3000);
        tsel = 8'b0000_0100; drive(6000);
        tsel = 8'b0; drive(7000);
    """
    run = simulate(tmp_path, steps)
    time, atest = run["time"], run["atest"]
    at = np.searchsorted(time, [2990e-9, 5990e-9, 6990e-9])
    assert atest[at[0]] == pytest.approx(0.9 * 1e6 / (1e6 + 10e3), rel=1e-4)
    # bb_ip sits at its common mode with no signal
    assert atest[at[1]] == pytest.approx(1.3 * 1e6 / (1e6 + 10e3), rel=1e-4)
    # every select low, 10 pF discharges through 1 Mohm
    assert atest[at[2]] == pytest.approx(atest[at[1]] * math.exp(-1e-6 / 10e-6), rel=0.01)
