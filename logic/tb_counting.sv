// =============================================================================
// tb_counting.sv       fractional counting across alternating ramps
// =============================================================================

`timescale 1ns / 1ps

module tb_counting;

    localparam real PERIOD  = 800.0;
    localparam int  LATENCY = 2;
    localparam int  M       = 128;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  sel = 2'b11;
    logic        cmp_a = 1'b0, cmp_b = 1'b0;
    logic        rst_a, rst_b;
    logic [15:0] code;
    logic        done;

    real ramp;
    int  failures = 0;

    oneslope_ctrl dut (.*);

    always #(PERIOD / 2) clk = !clk;

    `include "window_model.svh"

    initial begin
        #(3.3 * PERIOD) rst_n = 1'b1;
        #(5 * PERIOD);

        for (int step = 0; step <= 20; step++) begin
            real error;
            ramp = 60.0 + 0.05 * step;

            start = 1'b1;
            @(posedge done);
            #(1.7 * PERIOD) start = 1'b0;
            #(3 * PERIOD);

            error = (real'(code) - LATENCY) / M - ramp;
            $display("ramp %6.2f periods  code %5d  error %7.4f", ramp, code, error);
            if (error > 0.02 || error < -0.02)
                failures++;
        end

        $display("counting: %0d passed, %0d failed", 21 - failures, failures);
        $finish;
    end

    initial begin
        #(21 * 140 * 62 * PERIOD);
        $display("counting: time-out");
        $fatal(1);
    end

endmodule
