// =============================================================================
// tb_request.sv        held start request and a following short request
// =============================================================================

`timescale 1ns / 1ps

module tb_request;

    localparam real PERIOD  = 800.0;
    localparam int  LATENCY = 2;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  sel = 2'b01;
    logic        cmp_a = 1'b0, cmp_b = 1'b0;
    logic        rst_a, rst_b;
    logic [15:0] code;
    logic        done;

    real ramp = 30.3;
    int  failures = 0;
    int  checks = 0;

    oneslope_ctrl dut (.*);

    always #(PERIOD / 2) clk = !clk;

    `include "window_model.svh"

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("request: FAILED %s", what);
        end
    endtask

    task automatic check_code(input int periods);
        real expected;
        expected = periods * ramp + LATENCY;
        check(code >= expected - 1.0 && code <= expected + 1.0,
              $sformatf("code %0d at M = %0d, expected %0.1f", code, periods, expected));
    endtask

    initial begin
        #(3.3 * PERIOD) rst_n = 1'b1;
        #(5 * PERIOD);

        // Request held high past done, M = 8
        start = 1'b1;
        @(posedge done);
        check_code(8);
        repeat (40) @(posedge clk);
        check(done, "done cleared while start stayed high");
        check(rst_a && rst_b, "a capacitor released while start stayed high");

        // Short request at M = 2, 10 us high
        start = 1'b0;
        sel   = 2'b00;
        #(20 * PERIOD);
        start = 1'b1;
        #10000 start = 1'b0;
        @(posedge done);
        check_code(2);

        $display("request: %0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

    initial begin
        #(400 * ramp * PERIOD);
        $display("request: time-out");
        $fatal(1);
    end

endmodule
