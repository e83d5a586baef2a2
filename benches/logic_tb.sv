// =============================================================================
// logic_tb.sv          self-checking testbench of the conversion control
// =============================================================================

`timescale 1ns / 1ps

module logic_tb;

    localparam int  LATENCY      = 2;
    localparam int  GUARD_EDGES  = 4095;
    localparam real CMP_CLEAR_NS = 150.0;
    localparam real REQUEST_NS   = 10000.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  sel = 2'b00;
    logic        cmp_a = 1'b0, cmp_b = 1'b0;
    logic        rst_a, rst_b;
    logic [15:0] code;
    logic        done;

    oneslope_ctrl dut (.*);

    int failures = 0;
    int checks = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Ring clock
    // -------------------------------------------------------------------------

    real period = 1400.0;
    bit  ring_on = 1'b1;

    always begin
        #(period / 2.0);
        if (ring_on)
            clk = !clk;
    end

    // -------------------------------------------------------------------------
    // Window ramps
    // -------------------------------------------------------------------------
    // Each ramp lasts its own length in ring periods: the mean, a random spread
    // and a random fraction, so the trips fall at every ring phase. A trip
    // clears 150 ns after the capacitor is put back into reset.

    real ramp_mean = 40.0;
    real ramp_spread = 0.5;
    bit  trips_on = 1'b1;
    int  seed = 20261223;

    real ramp_sum_ns;
    int  ramp_count;
    int  releases;
    int  ramps_a, ramps_b;
    real hold_start_a = 0.0, hold_start_b = 0.0;
    real release_a, release_b;
    real length_a, length_b;
    real shortest_hold_ns;
    bit  released_off_edge;
    bit  order_broken;
    bit  last_was_a;

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    function automatic real next_ramp_ns();
        return (ramp_mean + ramp_spread * (2.0 * draw(10000) / 10000.0 - 1.0)) * period;
    endfunction

    task automatic note_release(input bit is_a);
        real held = $realtime - (is_a ? hold_start_a : hold_start_b);
        if (held < shortest_hold_ns)
            shortest_hold_ns = held;
        if (releases == 0 && !is_a)
            order_broken = 1'b1;
        if (releases > 0 && is_a == last_was_a)
            order_broken = 1'b1;
        last_was_a = is_a;
        releases++;
    endtask

    always @(posedge rst_a) hold_start_a = $realtime;
    always @(posedge rst_b) hold_start_b = $realtime;

    always @(negedge rst_a) if (rst_n) begin : ramp_a
        release_a = $realtime;
        length_a = next_ramp_ns();
        note_release(1'b1);
        if (releases == 1 && clk !== 1'b1)
            released_off_edge = 1'b1;
        fork : wait_a
            begin
                if (trips_on) begin
                    #(length_a) cmp_a = 1'b1;
                    ramp_sum_ns += $realtime - release_a;
                    ramps_a++;
                    ramp_count++;
                end else
                    wait (0);
            end
            @(posedge rst_a);
        join_any
        disable wait_a;
    end

    always @(negedge rst_b) if (rst_n) begin : ramp_b
        release_b = $realtime;
        length_b = next_ramp_ns();
        note_release(1'b0);
        fork : wait_b
            begin
                if (trips_on) begin
                    #(length_b) cmp_b = 1'b1;
                    ramp_sum_ns += $realtime - release_b;
                    ramps_b++;
                    ramp_count++;
                end else
                    wait (0);
            end
            @(posedge rst_b);
        join_any
        disable wait_b;
    end

    always @(posedge rst_a) #(CMP_CLEAR_NS) cmp_a = 1'b0;
    always @(posedge rst_b) #(CMP_CLEAR_NS) cmp_b = 1'b0;

    // -------------------------------------------------------------------------
    // Result watch
    // -------------------------------------------------------------------------
    // While done is high, code must hold its value.

    // Sampled at each ring edge, before the edge's own updates.
    logic        done_before = 1'b0;
    logic [15:0] code_before = 16'd0;

    always @(posedge clk) begin
        if (rst_n && done_before && done && code !== code_before)
            check(1'b0, $sformatf("code changed from %0d to %0d while done was high", code_before, code));
        done_before = done;
        code_before = code;
    end

    // -------------------------------------------------------------------------
    // Reference model of the counting rule
    // -------------------------------------------------------------------------
    // code = (T_1 + ... + T_M) / T_ring + L, within one count, where T_i runs
    // from each release to its trip.

    function automatic int periods_of(input logic [1:0] select);
        return 2 << (2 * select);
    endfunction

    task automatic clear_window();
        ramp_sum_ns = 0.0;
        ramp_count = 0;
        releases = 0;
        ramps_a = 0;
        ramps_b = 0;
        shortest_hold_ns = 1.0e12;
        released_off_edge = 1'b0;
        order_broken = 1'b0;
    endtask

    task automatic request(input real width_ns);
        start = 1'b1;
        #(width_ns) start = 1'b0;
    endtask

    task automatic wait_done(input int limit_periods, output bit finished);
        finished = 1'b0;
        fork : watch
            begin
                @(posedge done);
                finished = 1'b1;
            end
            #(limit_periods * period);
        join_any
        disable watch;
    endtask

    task automatic convert(input logic [1:0] select, input string label);
        int  m = periods_of(select);
        real expected;
        bit  finished;

        clear_window();
        sel = select;
        fork
            request(REQUEST_NS);
        join_none
        wait (!done);
        wait_done(int'(m * (ramp_mean + 2.0 * ramp_spread + 8.0)) + 20, finished);
        check(finished, {label, ": done did not rise"});
        if (!finished)
            return;

        expected = ramp_sum_ns / period + LATENCY;
        check(ramp_count == m, $sformatf("%s: %0d ramps for M = %0d", label, ramp_count, m));
        check(ramps_a == (m + 1) / 2 && ramps_b == m / 2,
              $sformatf("%s: %0d ramps on a and %0d on b", label, ramps_a, ramps_b));
        check(real'(code) >= expected - 1.0 && real'(code) <= expected + 1.0,
              $sformatf("%s: code %0d, reference %.2f", label, code, expected));
        check(shortest_hold_ns >= 4.0 * period - 1.0,
              $sformatf("%s: a capacitor was released after %.0f ns of reset", label, shortest_hold_ns));
        check(!released_off_edge, {label, ": the first release was not on a ring edge"});
        check(!order_broken, {label, ": the ramps did not alternate from a"});
        check(rst_a && rst_b, {label, ": a capacitor is not held after done"});
        $display("%-28s M = %3d  period %7.1f ns  ramp %6.2f  code %5d  reference %9.2f",
                 label, m, period, ramp_mean, code, expected);
        #(3 * period);
    endtask

    // -------------------------------------------------------------------------
    // Sequences
    // -------------------------------------------------------------------------

    initial begin
        bit finished;
        logic [15:0] old_code;

        $timeformat(-6, 3, " us", 12);
        #(2.3 * period) rst_n = 1'b1;
        #(4 * period);

        // Random ring periods and trip phases at every M
        for (int select = 0; select < 4; select++)
            for (int trial = 0; trial < (select == 3 ? 2 : 4); trial++) begin
                period = 555.0 + draw(3446);
                ramp_mean = 17.0 + draw(7300) / 100.0;
                convert(select[1:0], $sformatf("random %0d.%0d", select, trial));
            end

        // Start held past done
        period = 1400.0;
        ramp_mean = 39.5;
        sel = 2'b01;
        clear_window();
        start = 1'b1;
        @(posedge done);
        old_code = code;
        clear_window();
        #(200 * period);
        check(done && code == old_code && ramp_count == 0, "a held start began a second conversion");
        start = 1'b0;
        #(4 * period);

        // A request after a held one is taken
        convert(2'b00, "request after a held start");

        // sel changed during a conversion
        clear_window();
        sel = 2'b01;
        fork
            request(REQUEST_NS);
        join_none
        wait (!done);
        #(20 * period) sel = 2'b11;
        wait_done(int'(8 * (ramp_mean + 10.0)), finished);
        check(finished && ramp_count == 8, $sformatf("sel changed in a conversion: %0d ramps, 8 due",
                                                     ramp_count));
        #(4 * period);

        // Reset in the middle of a conversion
        sel = 2'b10;
        clear_window();
        fork
            request(REQUEST_NS);
        join_none
        wait (!done);
        #(100.3 * period) rst_n = 1'b0;
        #5;
        check(rst_a && rst_b && !done && code == 16'd0, "reset in a conversion left an output set");
        #(1000) rst_n = 1'b1;
        #(4 * period);
        check(rst_a && rst_b && !done, "the conversion resumed after a reset");
        convert(2'b00, "conversion after a reset");

        // A comparator that never trips
        trips_on = 1'b0;
        clear_window();
        sel = 2'b00;
        fork
            request(REQUEST_NS);
        join_none
        wait (!done);
        wait_done(GUARD_EDGES + 50, finished);
        check(finished && code == 16'hFFFF, $sformatf("no trip: done %0d, code %h", finished, code));
        check(rst_a && rst_b, "no trip: a capacitor is not held after the guard");
        trips_on = 1'b1;
        #(4 * period);

        // Slowest ring, 0.25 MHz
        period = 4000.0;
        ramp_mean = 20.3;
        convert(2'b00, "slowest ring");
        old_code = code;

        // A 50 ns start falls between edges and is lost
        @(posedge clk) #(0.3 * period);
        clear_window();
        request(50.0);
        #(8 * period);
        check(done && code == old_code && ramp_count == 0, "a 50 ns start between edges was taken");

        // done polled 1 us after a request still shows the last result
        sel = 2'b01;
        clear_window();
        fork
            request(REQUEST_NS);
        join_none
        #1000;
        check(done && code == old_code, "1 us after a request, done or code did not hold the last result");
        wait (!done);
        #(30 * period) sel = 2'b00;
        #(70 * period) rst_n = 1'b0;
        #5;
        check(rst_a && rst_b && !done && code == 16'd0, "reset at the slowest ring left an output set");
        #(3000) rst_n = 1'b1;
        #(4 * period);
        convert(2'b01, "slowest ring after a reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(400_000_000);
        $display("logic_tb: time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
