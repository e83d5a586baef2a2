// =============================================================================
// logic_reset_tb.sv    outputs of the conversion control after reset
// =============================================================================

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD = 1400.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [1:0]  sel = 2'b00;
    logic        cmp_a = 1'b0, cmp_b = 1'b0;
    logic        rst_a, rst_b;
    logic [15:0] code;
    logic        done;
    bit          ring_on = 1'b0;

`ifdef GATE_LEVEL
    // Synthesised netlist, with its bus ports split
    oneslope_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .\sel[0] (sel[0]), .\sel[1] (sel[1]),
        .cmp_a(cmp_a), .cmp_b(cmp_b), .rst_a(rst_a), .rst_b(rst_b),
        .\code[0] (code[0]), .\code[1] (code[1]), .\code[2] (code[2]), .\code[3] (code[3]),
        .\code[4] (code[4]), .\code[5] (code[5]), .\code[6] (code[6]), .\code[7] (code[7]),
        .\code[8] (code[8]), .\code[9] (code[9]), .\code[10] (code[10]), .\code[11] (code[11]),
        .\code[12] (code[12]), .\code[13] (code[13]), .\code[14] (code[14]), .\code[15] (code[15]),
        .done(done));
`else
    oneslope_ctrl dut (.*);
`endif

    always #(PERIOD / 2.0) if (ring_on) clk = !clk;

    int unknown = 0;
    int not_idle = 0;

    task automatic count_unknown(input string when);
        logic [18:0] outputs = {rst_a, rst_b, done, code};
        int found = 0;
        for (int bit_index = 0; bit_index < 19; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                found++;
        if (found > 0)
            $display("%s: %0d unknown outputs (rst_a rst_b done code = %b)", when, found, outputs);
        unknown += found;
    endtask

    task automatic expect_idle(input string when);
        if (rst_a !== 1'b1 || rst_b !== 1'b1 || done !== 1'b0 || code !== 16'd0) begin
            $display("%s: not idle (rst_a %b rst_b %b done %b code %h)", when, rst_a, rst_b, done, code);
            not_idle++;
        end
    endtask

    // The ring may not run yet when reset is asserted at power-up, so the
    // first check is made with the clock stopped.
    initial begin
        #10 rst_n = 1'b0;
        #20;
        count_unknown("reset, clock stopped");
        expect_idle("reset, clock stopped");

        ring_on = 1'b1;
        #(5 * PERIOD);
        count_unknown("reset, clock running");
        expect_idle("reset, clock running");

        rst_n = 1'b1;
        #(5 * PERIOD);
        count_unknown("after reset");
        expect_idle("after reset");

        $display("unknown_outputs = %0d", unknown);
        $display("not_idle = %0d", not_idle);
        $finish;
    end

endmodule
