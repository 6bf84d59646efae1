// ----------------------------------------------------------------------------
// test_ctrl.sv    test-mode controller for the analog test mux
// ----------------------------------------------------------------------------

module test_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       step,
    output logic [7:0] tsel,
    output logic       pk_en,
    output logic       pk_rst,
    output logic       ready,
    output logic       done,
    output logic [2:0] check_id
);

    localparam int RESET_CYCLES = 16;
    localparam int WAIT_CYCLES  = 256;

    typedef enum logic [1:0] {
        IDLE,
        PULSE,
        SETTLE,
        HOLD
    } state_t;

    state_t     state;
    logic [7:0] count;

    logic step_meta, step_sync, step_last;
    logic enable_meta, enable_sync;
    logic step_rise, accept, pulse_end, settle_end;

    // tester inputs, two-stage synchronisers
    // The step path resets high so that a step held through reset is not
    // read as a rising edge. With test_en low, step_last follows only a
    // falling step, which keeps a step raised just ahead of test_en as an
    // edge until test_en has passed its own synchroniser.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_meta <= 1'b1;
            step_sync <= 1'b1;
            step_last <= 1'b1;
        end else begin
            step_meta <= step;
            step_sync <= step_meta;
            if (enable_sync || !step_sync) step_last <= step_sync;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= test_en;
            enable_sync <= enable_meta;
        end
    end

    assign pk_en = enable_sync;

    // Steps are accepted only outside the pulse and the wait. Once done is
    // raised they are ignored until test_en falls, so vctrl stays on atest.
    assign step_rise  = step_sync & ~step_last;
    assign accept     = enable_sync & step_rise & ~done & (state == IDLE || state == HOLD);
    assign pulse_end  = (state == PULSE)  && (count == '0);
    assign settle_end = (state == SETTLE) && (count == '0);

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
        end else if (!enable_sync) begin
            state <= IDLE;
            count <= '0;
        end else if (accept) begin
            state <= PULSE;
            count <= 8'(RESET_CYCLES - 1);
        end else if (pulse_end) begin
            state <= SETTLE;
            count <= 8'(WAIT_CYCLES - 1);
        end else if (settle_end) begin
            state <= HOLD;
        end else if (state == PULSE || state == SETTLE) begin
            count <= count - 8'd1;
        end
    end

    // mux select, one-hot, and check number
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tsel     <= '0;
            check_id <= '0;
        end else if (!enable_sync) begin
            tsel     <= '0;
            check_id <= '0;
        end else if (accept) begin
            if (tsel == '0) begin
                tsel     <= 8'b0000_0001;
                check_id <= 3'd0;
            end else begin
                tsel     <= tsel << 1;
                check_id <= check_id + 3'd1;
            end
        end
    end

    // handshake flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pk_rst <= 1'b0;
            ready  <= 1'b0;
            done   <= 1'b0;
        end else if (!enable_sync) begin
            pk_rst <= 1'b0;
            ready  <= 1'b0;
            done   <= 1'b0;
        end else if (accept) begin
            pk_rst <= 1'b1;
            ready  <= 1'b0;
        end else if (pulse_end) begin
            pk_rst <= 1'b0;
        end else if (settle_end) begin
            ready <= 1'b1;
            done  <= tsel[7];
        end
    end

endmodule
