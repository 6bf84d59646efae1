// ----------------------------------------------------------------------------
// test_ctrl_reset_tb.sv    outputs known after reset from any input state
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module test_ctrl_reset_tb;

    localparam real CLOCK_NS = 20.0;
    localparam int  TRIALS   = 16;
    localparam int  OUTPUTS  = 15;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en;
    logic       step;
    logic [7:0] tsel;
    logic       pk_en, pk_rst, ready, done;
    logic [2:0] check_id;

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

    always #(CLOCK_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown outputs, each bit counted once
    // ------------------------------------------------------------------------

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] seen_unknown = '0;
    bit                 watching = 1'b0;
    int                 samples = 0;

    assign outputs = {tsel, pk_en, pk_rst, ready, done, check_id};

    always @(negedge clk) begin
        if (watching) begin
            samples++;
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
                if ($isunknown(outputs[bit_index]) && !seen_unknown[bit_index]) begin
                    seen_unknown[bit_index] = 1'b1;
                    $display("output bit %0d unknown at %.0f ns", bit_index, $realtime);
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Trials
    // ------------------------------------------------------------------------

    // Even trials hold every input unknown through reset, odd ones hold
    // random levels. Either way the inputs are known once reset is released,
    // as they are on the tester.
    integer seed = 20261222;

    task automatic drive_inputs(input bit unknown);
        if (unknown) begin
            test_en = 1'bx;
            step = 1'bx;
        end else begin
            test_en = $random(seed);
            step = $random(seed);
        end
    endtask

    initial begin
        rst_n = 1'bx;
        drive_inputs(1'b1);
        #(3.3 * CLOCK_NS);

        for (int trial = 0; trial < TRIALS; trial++) begin
            rst_n = 1'b0;
            #1;
            watching = 1'b1;
            repeat (4 + trial % 3) begin
                drive_inputs(trial % 2 == 0);
                #(CLOCK_NS * 1.37);
            end

            // release between clock edges, then run with random inputs
            test_en = $random(seed);
            step = $random(seed);
            #(CLOCK_NS * (0.1 + ($random(seed) & 7) / 10.0));
            rst_n = 1'b1;
            repeat (200 + 50 * trial) begin
                @(posedge clk);
                #7;
                if (($random(seed) & 63) == 0) test_en = ~test_en;
                if (($random(seed) & 3) == 0) step = ~step;
            end
        end

        $display("reset samples %0d of at least %0d", samples, TRIALS * 200);
        if (samples < TRIALS * 200) begin
            $display("test_ctrl_reset_tb stopped early");
            $fatal(1);
        end
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $display("test_ctrl_reset_tb finished");
        $finish;
    end

    initial begin
        #(2_000_000);
        $display("test_ctrl_reset_tb timed out");
        $fatal(1);
    end

endmodule
