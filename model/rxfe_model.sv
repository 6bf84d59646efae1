// ----------------------------------------------------------------------------
// rxfe_model.sv    real-number model of the receive front end
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Defaults come from a tt fit made before the present VCO (bench model_fit
// at corner tt, run folder build/model_fix/fit_tt), and their VCO table does
// not describe it. A chip simulation includes the model bench's parameter
// file of its corner. The port signal is the complex envelope
// about CHANNEL_HZ, so a tone at the channel plus df enters as
// A exp(j 2 pi df t).

module rxfe_model #(
    parameter real CHANNEL_HZ            = 418e6,

    // LNA, port to lna_out
    parameter real LNA_GAIN              = 10.4071,       // V/V at the channel
    parameter real LNA_PHASE_DEG         = 171.742,
    parameter real LNA_CUBIC             = 71.6109,       // 1/V2 on the port envelope

    // VCO tuning curve, the control search's points from VCO_FIRST_V in
    // steps of VCO_STEP_V, and the control that puts the LO on the channel
    parameter real VCO_CENTER_V          = 0.686079,
    parameter real VCO_FIRST_V           = 0.3,
    parameter real VCO_STEP_V            = 0.1,
    parameter real VCO_HZ_0              = 173.3006e6,
    parameter real VCO_HZ_1              = 173.5434e6,
    parameter real VCO_HZ_2              = 176.0444e6,
    parameter real VCO_HZ_3              = 188.2508e6,
    parameter real VCO_HZ_4              = 212.3556e6,
    parameter real VCO_HZ_5              = 240.0317e6,
    parameter real VCO_HZ_6              = 263.1086e6,
    parameter real VCO_HZ_7              = 278.8262e6,
    parameter real VCO_HZ_8              = 289.3873e6,
    parameter real VCO_HZ_9              = 296.9179e6,
    parameter real VCO_HZ_10             = 302.5390e6,
    parameter real VCO_HZ_11             = 306.4145e6,
    parameter real VCO_HZ_12             = 308.2910e6,

    // Mixer, lna_out envelope to the differential outputs. The cubic comes
    // from a large tone with the real LO, so it holds the switches' cut-off
    // as well as the gm pair's own compression.
    parameter real MIXER_GAIN            = 4.80828,       // V/V below its pole, I
    parameter real MIXER_GAIN_ERROR_DB   = -0.12092,      // Q over I
    parameter real MIXER_PHASE_ERROR_DEG = 0.174529,      // Q minus I, less 90
    parameter real MIXER_CUBIC           = 50.6279,       // 1/V2 on the lna_out envelope
    parameter real MIXER_OFFSET_I_V      = 4.66342e-6,    // self-mixing
    parameter real MIXER_OFFSET_Q_V      = -104.682e-6,
    parameter real MIXER_POLE_HZ         = 26.7328e6,
    parameter real MIXER_COMMON_V        = 1.43738,

    // baseband amplifier, one a channel
    parameter real BASEBAND_GAIN         = 8.77564,       // V/V at DC
    parameter real BASEBAND_POLE_HZ      = 209.958e3,
    parameter real BASEBAND_CUBIC        = 21.988,        // 1/V2 on the differential input
    parameter real BASEBAND_COMMON_V     = 1.34146,

    // peak detector and test mux
    parameter real DETECTOR_REF_V        = 0.623146,
    parameter real DETECTOR_SLOPE        = 1.20371,
    parameter real DETECTOR_KNEE_V       = 0.362029,
    parameter real DETECTOR_TAU_NS       = 105.334,
    parameter real MUX_ON_OHM            = 156.63
) (
    input  real        ant_re, ant_im,
    input  real        vctrl,
    input  logic [7:0] tsel,
    input  logic       pk_en, pk_rst,
    output real        bb_ip, bb_in, bb_qp, bb_qn,
    output real        atest
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real STEP_NS     = 20.0;
    localparam real STEP_S      = STEP_NS * 1e-9;
    localparam real PI          = 3.14159265358979;
    localparam real ATEST_FARAD = 10e-12;
    localparam real ATEST_OHM   = 1e6;
    localparam real VCO_LAST    = 12.0;

    // ------------------------------------------------------------------------
    // Internal nodes, test mux inputs included
    // ------------------------------------------------------------------------

    real lna_re, lna_im;                 // lna_out envelope
    real lo_hz, lo_error_hz, lo_phase;   // doubled VCO and its rotation
    real mix_i, mix_q;                   // differential mixer outputs
    real drive_i_last, drive_q_last;
    real out_i, out_q;                   // differential baseband outputs
    real in_i_last, in_q_last;
    real pk_out, pk_ref, mix_ip;
    real atest_node;

    // One-pole filter by the bilinear transform. Its gain is exact at DC and
    // 0.01 dB low at 5 MHz through the mixer pole, where a step-invariant
    // form is 0.1 dB off.
    function automatic real pole_step(input real state, input real now, input real last,
                                      input real pole_hz);
        real ratio;
        ratio = 1.0 / (PI * pole_hz * STEP_S);
        return ((ratio - 1.0) * state + now + last) / (ratio + 1.0);
    endfunction

    // Gain factor of y = x (1 - c x^2). Past the cubic's peak at x^2 = 1/(3c)
    // the output is held at the peak, 2/3 of the linear output there, so it
    // never falls as the drive rises.
    function automatic real squeeze(input real cubic, input real square);
        if (cubic <= 0.0 || 3.0 * cubic * square <= 1.0)
            return 1.0 - cubic * square;
        return 2.0 / 3.0 / $sqrt(3.0 * cubic * square);
    endfunction

    // VCO frequency between the table's points, held at its ends
    function automatic real vco_point(input integer index);
        case (index)
            0:  return VCO_HZ_0;
            1:  return VCO_HZ_1;
            2:  return VCO_HZ_2;
            3:  return VCO_HZ_3;
            4:  return VCO_HZ_4;
            5:  return VCO_HZ_5;
            6:  return VCO_HZ_6;
            7:  return VCO_HZ_7;
            8:  return VCO_HZ_8;
            9:  return VCO_HZ_9;
            10: return VCO_HZ_10;
            11: return VCO_HZ_11;
            default: return VCO_HZ_12;
        endcase
    endfunction

    function automatic real vco_hz(input real control);
        real place;
        integer index;
        place = (control - VCO_FIRST_V) / VCO_STEP_V;
        if (place <= 0.0)
            return VCO_HZ_0;
        if (place >= VCO_LAST)
            return VCO_HZ_12;
        index = $rtoi(place);
        return vco_point(index) + (place - index) * (vco_point(index + 1) - vco_point(index));
    endfunction

    // settled peak detector reading above pk_ref for a carrier of this amplitude
    function automatic real detected(input real amplitude);
        return DETECTOR_SLOPE * amplitude * amplitude / (amplitude + DETECTOR_KNEE_V);
    endfunction

    real gain_re, gain_im, squeeze_lna, conversion, rot_re, rot_im;
    real base_re, base_im, drive_i, drive_q, q_gain, q_angle;
    real target, conductance, settle;
    integer index;

    initial begin
        lo_phase   = 0.0;
        mix_i      = MIXER_OFFSET_I_V;
        mix_q      = MIXER_OFFSET_Q_V;
        drive_i_last = mix_i; drive_q_last = mix_q;
        out_i      = BASEBAND_GAIN * mix_i;
        out_q      = BASEBAND_GAIN * mix_q;
        in_i_last  = mix_i;  in_q_last = mix_q;
        pk_out     = 0.0;
        pk_ref     = 0.0;
        atest_node = 0.0;
        lna_re     = 0.0;  lna_im = 0.0;
        forever begin
            update();
            #(STEP_NS);
        end
    end

    task automatic update();

        // LNA
        squeeze_lna = squeeze(LNA_CUBIC, ant_re * ant_re + ant_im * ant_im);
        gain_re = LNA_GAIN * $cos(LNA_PHASE_DEG * PI / 180.0) * squeeze_lna;
        gain_im = LNA_GAIN * $sin(LNA_PHASE_DEG * PI / 180.0) * squeeze_lna;
        lna_re  = gain_re * ant_re - gain_im * ant_im;
        lna_im  = gain_re * ant_im + gain_im * ant_re;

        // VCO at half the LO; its miss rotates the baseband
        lo_hz = 2.0 * vco_hz(vctrl);
        lo_error_hz = lo_hz - CHANNEL_HZ;
        lo_phase = lo_phase + 2.0 * PI * lo_error_hz * STEP_S;
        lo_phase = lo_phase - 2.0 * PI * $floor(lo_phase / (2.0 * PI));

        // mixer, gm pair and switches
        conversion = MIXER_GAIN * squeeze(MIXER_CUBIC, lna_re * lna_re + lna_im * lna_im);
        rot_re  = $cos(lo_phase);
        rot_im  = -$sin(lo_phase);
        base_re = conversion * (lna_re * rot_re - lna_im * rot_im);
        base_im = conversion * (lna_re * rot_im + lna_im * rot_re);

        // Q leads I by 90 degrees for a tone above the channel
        q_gain  = $pow(10.0, MIXER_GAIN_ERROR_DB / 20.0);
        q_angle = (90.0 + MIXER_PHASE_ERROR_DEG) * PI / 180.0;
        drive_i = base_re + MIXER_OFFSET_I_V;
        drive_q = q_gain * (base_re * $cos(q_angle) - base_im * $sin(q_angle)) + MIXER_OFFSET_Q_V;

        // mixer output pole
        mix_i = pole_step(mix_i, drive_i, drive_i_last, MIXER_POLE_HZ);
        mix_q = pole_step(mix_q, drive_q, drive_q_last, MIXER_POLE_HZ);
        drive_i_last = drive_i;
        drive_q_last = drive_q;
        mix_ip = MIXER_COMMON_V + 0.5 * mix_i;

        // baseband amplifier, input pair then output pole
        drive_i = BASEBAND_GAIN * mix_i * squeeze(BASEBAND_CUBIC, mix_i * mix_i);
        drive_q = BASEBAND_GAIN * mix_q * squeeze(BASEBAND_CUBIC, mix_q * mix_q);
        out_i = pole_step(out_i, drive_i, in_i_last, BASEBAND_POLE_HZ);
        out_q = pole_step(out_q, drive_q, in_q_last, BASEBAND_POLE_HZ);
        in_i_last = drive_i;
        in_q_last = drive_q;
        bb_ip = BASEBAND_COMMON_V + 0.5 * out_i;
        bb_in = BASEBAND_COMMON_V - 0.5 * out_i;
        bb_qp = BASEBAND_COMMON_V + 0.5 * out_q;
        bb_qn = BASEBAND_COMMON_V - 0.5 * out_q;

        // peak detector: follows while enabled, holds while off, reset to pk_ref
        if (pk_en === 1'b1) begin
            pk_ref = DETECTOR_REF_V;
            target = DETECTOR_REF_V + detected($sqrt(lna_re * lna_re + lna_im * lna_im));
            pk_out = target + (pk_out - target) * $exp(-STEP_NS / DETECTOR_TAU_NS);
        end
        if (pk_rst === 1'b1)
            pk_out = pk_ref;

        // test mux into 10 pF and 1 Mohm
        conductance = 1.0 / ATEST_OHM;
        target = 0.0;
        for (index = 0; index < 8; index = index + 1) begin
            if (tsel[index] === 1'b1) begin
                conductance = conductance + 1.0 / MUX_ON_OHM;
                target = target + mux_input(index) / MUX_ON_OHM;
            end
        end
        target = target / conductance;
        settle = $exp(-STEP_S * conductance / ATEST_FARAD);
        atest_node = target + (atest_node - target) * settle;
        atest = atest_node;
    endtask

    function automatic real mux_input(input integer select);
        case (select)
            0: return pk_out;
            1: return pk_ref;
            2: return bb_ip;
            3: return bb_in;
            4: return bb_qp;
            5: return bb_qn;
            6: return mix_ip;
            default: return vctrl;
        endcase
    endfunction

endmodule
