// ----------------------------------------------------------------------------
// tones.sv    multi-tone drive of rxfe_model for the model bench
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module tones;

    localparam real PI = 3.14159265358979;

    real        ant_re, ant_im, vctrl;
    logic [7:0] tsel;
    logic       pk_en, pk_rst;
    real        bb_ip, bb_in, bb_qp, bb_qn, atest;

    rxfe_model dut (
        .ant_re(ant_re), .ant_im(ant_im), .vctrl(vctrl), .tsel(tsel),
        .pk_en(pk_en), .pk_rst(pk_rst),
        .bb_ip(bb_ip), .bb_in(bb_in), .bb_qp(bb_qp), .bb_qn(bb_qn), .atest(atest)
    );

    // fitted parameters of the run
    `include "model_parameters.svh"

    real    offset [0:3];
    real    amplitude [0:3];
    real    stop_ns, time_s, value;
    integer count, index, file;
    string  path, key;

    initial begin
        count = 0;
        stop_ns = 1000.0;
        vctrl = 0.9;
        path = "tones.txt";
        for (index = 0; index < 4; index = index + 1) begin
            offset[index] = 0.0;
            amplitude[index] = 0.0;
        end
        void'($value$plusargs("tones=%d", count));
        for (index = 0; index < 4; index = index + 1) begin
            $sformat(key, "offset%0d=%%f", index);
            if ($value$plusargs(key, value)) offset[index] = value;
            $sformat(key, "amplitude%0d=%%f", index);
            if ($value$plusargs(key, value)) amplitude[index] = value;
        end
        void'($value$plusargs("vctrl=%f", vctrl));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("out=%s", path));
        if (count < 1 || count > 4) begin
            $display("tones: +tones must be 1 to 4, is %0d", count);
            $finish;
        end

        tsel = 8'b0;
        pk_en = 1'b0;
        pk_rst = 1'b0;
        file = $fopen(path, "w");
        $fdisplay(file, "time ant_re ant_im mix_i mix_q bb_i bb_q");

        // inputs change halfway between the model's samples
        #10;
        while ($realtime < stop_ns) begin
            $fdisplay(file, "%.6e %.9e %.9e %.9e %.9e %.9e %.9e", ($realtime - 10.0) * 1e-9, ant_re, ant_im,
                      dut.mix_i, dut.mix_q, bb_ip - bb_in, bb_qp - bb_qn);
            time_s = ($realtime + 10.0) * 1e-9;
            ant_re = 0.0;
            ant_im = 0.0;
            for (index = 0; index < count; index = index + 1) begin
                ant_re = ant_re + amplitude[index] * $cos(2.0 * PI * offset[index] * time_s);
                ant_im = ant_im + amplitude[index] * $sin(2.0 * PI * offset[index] * time_s);
            end
            #20;
        end
        $fclose(file);
        $finish;
    end

endmodule
