// ----------------------------------------------------------------------------
// test_ctrl_tb.sv    test-mode sequence against the receiver model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module test_ctrl_tb;

    localparam real CLOCK_NS     = 20.0;
    localparam int  RESET_CYCLES = 16;
    localparam int  WAIT_CYCLES  = 256;

    // Two synchroniser stages and the edge register put the select on the
    // third clock edge after step rises, so four periods bound it.
    localparam int  LATENCY_CYCLES = 4;

    // atest must match the selected node within the 10 mV that the test
    // path is held to at transistor level, plus what the node moved in the
    // last 100 ns. A ramping node leaves atest behind by its slope times
    // the time constant of the mux resistance into the 10 pF pin load, and
    // the 100 ns covers any resistance up to 10 kohm.
    localparam real TOLERANCE_V = 0.010;
    localparam real SETTLE_NS   = 100.0;
    localparam int  SAMPLES     = 6;

    // tone 20 kHz above the channel, about -29 dBm at the port
    localparam real TONE_V    = 0.010;
    localparam real OFFSET_HZ = 20e3;
    localparam real PI        = 3.141592653589793;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       step = 1'b0;
    logic [7:0] tsel;
    logic       pk_en, pk_rst, ready, done;
    logic [2:0] check_id;

    real ant_re = 0.0;
    real ant_im = 0.0;
    real vctrl;
    real bb_ip, bb_in, bb_qp, bb_qn, atest;
    bit  tone_on = 1'b0;

    int checks = 0;
    int failures = 0;

    test_ctrl ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .test_en  (test_en),
        .step     (step),
        .tsel     (tsel),
        .pk_en    (pk_en),
        .pk_rst   (pk_rst),
        .ready    (ready),
        .done     (done),
        .check_id (check_id)
    );

    rxfe_model dut (
        .ant_re (ant_re),
        .ant_im (ant_im),
        .vctrl  (vctrl),
        .tsel   (tsel),
        .pk_en  (pk_en),
        .pk_rst (pk_rst),
        .bb_ip  (bb_ip),
        .bb_in  (bb_in),
        .bb_qp  (bb_qp),
        .bb_qn  (bb_qn),
        .atest  (atest)
    );

    // ------------------------------------------------------------------------
    // Tester clock and tone
    // ------------------------------------------------------------------------

    always #(CLOCK_NS / 2) clk = ~clk;

    always #5 begin
        if (tone_on) begin
            ant_re = TONE_V * $cos(2.0 * PI * OFFSET_HZ * $realtime * 1e-9);
            ant_im = TONE_V * $sin(2.0 * PI * OFFSET_HZ * $realtime * 1e-9);
        end else begin
            ant_re = 0.0;
            ant_im = 0.0;
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %.0f ns: %s", $realtime, what);
        end
    endtask

    function automatic real node_value(input int index);
        case (index)
            0: return dut.pk_out;
            1: return dut.pk_ref;
            2: return bb_ip;
            3: return bb_in;
            4: return bb_qp;
            5: return bb_qn;
            6: return dut.mix_ip;
            default: return vctrl;
        endcase
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // edge times in clock cycles
    int  cycle = 0;
    int  rst_rise_cycle, rst_fall_cycle, ready_rise_cycle;
    int  pulses = 0;
    logic pk_rst_last = 1'b0, ready_last = 1'b0;

    always @(posedge clk) begin
        cycle++;
    end

    // sampled between edges, away from every register update
    always @(negedge clk) begin
        if (pk_rst && !pk_rst_last) begin
            rst_rise_cycle = cycle;
            pulses++;
        end
        if (!pk_rst && pk_rst_last) rst_fall_cycle = cycle;
        if (ready && !ready_last) ready_rise_cycle = cycle;
        pk_rst_last = pk_rst;
        ready_last = ready;
    end

    // one-hot selects, every cycle after reset
    int  select_faults = 0;
    int  select_samples = 0;
    always @(negedge clk) begin
        if (rst_n) begin
            select_samples++;
            if (!$onehot0(tsel) || $isunknown(tsel)) begin
                select_faults++;
                $display("FAIL at %.0f ns: tsel = %b is not one-hot", $realtime, tsel);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Tester actions
    // ------------------------------------------------------------------------

    // Tester edges step through 19 phases of the clock, since step and
    // test_en are asynchronous. Pulses last three periods.
    int phase_ns = 0;

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        phase_ns = (phase_ns + 7) % 19;
        #(1 + phase_ns);
    endtask

    task automatic pulse_step();
        step = 1'b1;
        wait_cycles(3);
        step = 1'b0;
        wait_cycles(3);
    endtask

    task automatic wait_ready(output bit seen);
        int left = RESET_CYCLES + WAIT_CYCLES + 2 * LATENCY_CYCLES;
        seen = 1'b0;
        while (!seen && left > 0) begin
            @(negedge clk);
            seen = (ready === 1'b1);
            left--;
        end
    endtask

    task automatic set_enable(input bit level);
        test_en = level;
        wait_cycles(LATENCY_CYCLES);
        check(pk_en === level, $sformatf("pk_en = %b does not follow test_en = %b", pk_en, level));
        if (!level) begin
            check(tsel === 8'h00, $sformatf("tsel = %b with test_en low", tsel));
            check(ready === 1'b0, "ready high with test_en low");
            check(done === 1'b0, "done high with test_en low");
            check(pk_rst === 1'b0, "pk_rst high with test_en low");
        end
    endtask

    // ready and select held, nothing restarted
    task automatic check_idle_hold(input int index, input int count, input string why);
        int start_pulses = pulses;
        wait_cycles(count);
        check(ready === 1'b1, $sformatf("ready dropped %s", why));
        check(check_id === 3'(index), $sformatf("check_id moved to %0d %s", check_id, why));
        check(tsel === 8'(1 << index), $sformatf("tsel moved to %b %s", tsel, why));
        check(pulses == start_pulses, $sformatf("pk_rst pulsed %s", why));
    endtask

    // no check started
    task automatic check_no_start(input int count, input string why);
        int start_pulses = pulses;
        wait_cycles(count);
        check(tsel === 8'h00, $sformatf("tsel = %b %s", tsel, why));
        check(ready === 1'b0, $sformatf("ready high %s", why));
        check(pulses == start_pulses, $sformatf("pk_rst pulsed %s", why));
    endtask

    // atest against the selected node while ready is high
    real worst_excess = -1.0;
    real worst_deviation, worst_allowance;

    task automatic check_atest(input int index, output real reading);
        real earlier, later, deviation, allowance;
        reading = 0.0;
        for (int k = 0; k < SAMPLES; k++) begin
            earlier = node_value(index);
            #(SETTLE_NS);
            later = node_value(index);
            deviation = magnitude(atest - later);
            allowance = TOLERANCE_V + magnitude(later - earlier);
            if (deviation - allowance > worst_excess) begin
                worst_excess = deviation - allowance;
                worst_deviation = deviation;
                worst_allowance = allowance;
            end
            check(deviation <= allowance,
                  $sformatf("check %0d: atest = %.4f V, node = %.4f V", index, atest, later));
            check(ready === 1'b1 && tsel === 8'(1 << index),
                  $sformatf("check %0d: select or ready lost while measuring", index));
            reading += atest / SAMPLES;
        end
    endtask

    // One check. The step is a pulse, is held until ready, or comes with a
    // second pulse inside the reset pulse and the wait. The first check of a
    // pass may also raise step while test_en is still low, either 2 ns ahead
    // of test_en across a clock edge or 10 cycles ahead, and then the select
    // is timed from test_en.
    typedef enum {PULSE_STEP, HELD_STEP, STEP_IN_WAIT, STEP_WITH_ENABLE, STEP_BEFORE_ENABLE} style_t;

    localparam int EARLY_CYCLES = 10;

    task automatic run_check(input int index, input style_t style, output real reading);
        realtime step_time;
        bit      seen;
        int      start_pulses = pulses;
        bit      early = (style == STEP_WITH_ENABLE || style == STEP_BEFORE_ENABLE);

        if (index > 0) check(ready === 1'b1, $sformatf("check %0d: ready low before the step", index));
        if (style == STEP_WITH_ENABLE) begin
            @(posedge clk);
            #(CLOCK_NS - 1.0);
            step = 1'b1;
            #2;
            test_en = 1'b1;
        end else if (style == STEP_BEFORE_ENABLE) begin
            step = 1'b1;
            wait_cycles(EARLY_CYCLES);
            check(tsel === 8'h00 && pulses == start_pulses,
                  $sformatf("check %0d: started with test_en low", index));
            test_en = 1'b1;
        end else begin
            step = 1'b1;
        end
        step_time = $realtime;

        do
            @(negedge clk);
        while (tsel !== 8'(1 << index) && $realtime - step_time <= LATENCY_CYCLES * CLOCK_NS);
        check(tsel === 8'(1 << index) && $realtime - step_time <= LATENCY_CYCLES * CLOCK_NS,
              $sformatf("check %0d: tsel = %b, %.0f ns after %s", index, tsel, $realtime - step_time,
                        early ? "test_en" : "step"));
        check(ready === 1'b0, $sformatf("check %0d: ready not cleared by the step", index));
        check(pk_rst === 1'b1, $sformatf("check %0d: no pk_rst pulse", index));

        if (style != HELD_STEP) begin
            wait_cycles(2);
            step = 1'b0;
        end
        if (style == STEP_IN_WAIT) begin
            wait_cycles(6);
            pulse_step();
            wait_cycles(RESET_CYCLES + 40);
            pulse_step();
        end

        // a missing ready fails here and in every check below, so the count
        // of checks stays the same
        wait_ready(seen);
        check(seen, $sformatf("check %0d: no ready", index));

        check(pulses == start_pulses + 1,
              $sformatf("check %0d: %0d pk_rst pulses", index, pulses - start_pulses));
        check(rst_fall_cycle - rst_rise_cycle == RESET_CYCLES,
              $sformatf("check %0d: pk_rst high for %0d cycles", index, rst_fall_cycle - rst_rise_cycle));
        check(ready_rise_cycle - rst_fall_cycle == WAIT_CYCLES,
              $sformatf("check %0d: ready %0d cycles after pk_rst", index, ready_rise_cycle - rst_fall_cycle));
        check(check_id === 3'(index), $sformatf("check %0d: check_id = %0d", index, check_id));
        check(tsel === 8'(1 << index), $sformatf("check %0d: tsel = %b", index, tsel));
        check(done === (index == 7), $sformatf("check %0d: done = %b", index, done));
        check(pk_en === 1'b1, $sformatf("check %0d: pk_en low", index));

        if (style == HELD_STEP) begin
            check_idle_hold(index, 4, "with step still held");
            step = 1'b0;
            check_idle_hold(index, 20, "after a held step fell");
        end else if (style == STEP_IN_WAIT) begin
            check_idle_hold(index, 20, "after steps inside the wait");
        end

        check_atest(index, reading);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    real readings[8];
    real zero_out, zero_ref, detector;

    initial begin
        // VCO on the channel, from the model's own tuning curve
        vctrl = dut.VCO_CENTER_V;

        // reset
        wait_cycles(10);
        rst_n = 1'b1;
        wait_cycles(4);
        check(tsel === 8'h00 && ready === 1'b0 && done === 1'b0,
              $sformatf("after reset tsel = %b, ready = %b, done = %b", tsel, ready, done));
        check(pk_en === 1'b0 && pk_rst === 1'b0, "peak detector not off after reset");

        // step ignored with test_en low
        pulse_step();
        wait_cycles(LATENCY_CYCLES);
        check(tsel === 8'h00 && pulses == 0, "step accepted with test_en low");

        // detector zero, no tone
        run_check(0, STEP_WITH_ENABLE, zero_out);
        run_check(1, HELD_STEP, zero_ref);
        set_enable(1'b0);

        // tone on, test_en falls inside check 3
        tone_on = 1'b1;
        run_check(0, STEP_BEFORE_ENABLE, readings[0]);
        run_check(1, STEP_IN_WAIT, readings[1]);
        run_check(2, PULSE_STEP, readings[2]);
        step = 1'b1;
        wait_cycles(100);
        step = 1'b0;
        check(tsel === 8'b0000_1000 && ready === 1'b0, "check 3 not under way");
        set_enable(1'b0);
        pulse_step();
        wait_cycles(LATENCY_CYCLES);
        check(tsel === 8'h00 && ready === 1'b0, "step accepted after test_en fell");

        // test_en falls inside the pk_rst pulse, step still high
        set_enable(1'b1);
        step = 1'b1;
        wait_cycles(LATENCY_CYCLES + 2);
        check(tsel === 8'b0000_0001 && pk_rst === 1'b1, "check 0 pulse not under way");
        test_en = 1'b0;
        #(3 * CLOCK_NS);
        check(pk_rst === 1'b0, "pk_rst high 3 cycles after test_en fell inside the pulse");
        check(tsel === 8'h00 && ready === 1'b0 && done === 1'b0 && pk_en === 1'b0,
              $sformatf("3 cycles after test_en fell inside the pulse tsel = %b, ready = %b, pk_en = %b",
                        tsel, ready, pk_en));
        check_no_start(RESET_CYCLES + 4, "with test_en low after the cut pulse");
        step = 1'b0;

        // reset inside check 0, test_en and step held high
        set_enable(1'b1);
        check(tsel === 8'h00 && ready === 1'b0 && done === 1'b0, "restart not clean");
        step = 1'b1;
        wait_cycles(LATENCY_CYCLES + 2);
        check(tsel === 8'b0000_0001 && pk_rst === 1'b1, "check 0 not under way before reset");
        @(posedge clk);
        #3 rst_n = 1'b0;
        #25 rst_n = 1'b1;
        check_no_start(300, "after a reset with step held high");
        check(pk_en === 1'b1, "pk_en low after a reset with test_en held high");
        step = 1'b0;
        wait_cycles(3);

        // all eight, the first from a new step
        for (int index = 0; index < 8; index++) begin
            run_check(index, index == 1 ? HELD_STEP : index == 2 ? STEP_IN_WAIT : PULSE_STEP,
                      readings[index]);
        end

        // step after done ignored, also when held across test_en
        pulse_step();
        check_idle_hold(7, 300, "after a step past done");
        check(done === 1'b1, "done dropped after a step past done");
        step = 1'b1;
        wait_cycles(LATENCY_CYCLES);
        set_enable(1'b0);
        set_enable(1'b1);
        check_no_start(20, "from a step held across test_en");
        step = 1'b0;
        set_enable(1'b0);

        detector = (readings[0] - readings[1]) - (zero_out - zero_ref);
        $display("detector reading %.2f mV, tone less zero", detector * 1e3);
        $display("atest error %.2f mV against %.2f mV allowed, closest sample",
                 worst_deviation * 1e3, worst_allowance * 1e3);
        check(select_samples > 1000, $sformatf("one-hot monitor ran %0d times", select_samples));
        failures += select_faults;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("test_ctrl_tb finished");
        $finish;
    end

    // cycle limit, a hung sequence ends here without its summary
    initial begin
        #(2_000_000);
        $display("test_ctrl_tb timed out");
        $fatal(1);
    end

endmodule
