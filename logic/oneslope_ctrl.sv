// =============================================================================
// oneslope_ctrl.sv     conversion control of the oneslope sensor
// =============================================================================

`timescale 1ns / 1ps

module oneslope_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  sel,
    input  logic        cmp_a,
    input  logic        cmp_b,
    output logic        rst_a,
    output logic        rst_b,
    output logic [15:0] code,
    output logic        done
);

    localparam int PREP_CYCLES = 4;
    localparam logic [11:0] GUARD_EDGES = 12'd4095;

    typedef enum logic [1:0] {IDLE, PREP, RUN} state_t;

    // -------------------------------------------------------------------------
    // Reset and input synchronisers
    // -------------------------------------------------------------------------

    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    logic start_meta, start_sync;
    logic a_meta, a_sync, b_meta, b_sync;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            {start_sync, start_meta} <= 2'b00;
            {a_sync, a_meta}         <= 2'b00;
            {b_sync, b_meta}         <= 2'b00;
        end else begin
            {start_sync, start_meta} <= {start_meta, start};
            {a_sync, a_meta}         <= {a_meta, cmp_a};
            {b_sync, b_meta}         <= {b_meta, cmp_b};
        end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    state_t      state;
    logic        armed;
    logic [7:0]  periods;
    logic [7:0]  trips;
    logic [2:0]  prep_count;
    logic        a_active;
    logic        a_hold, b_hold;
    logic [2:0]  a_held, b_held;
    logic        a_arm, b_arm;
    logic [15:0] count;
    logic [11:0] window_edges;

    logic trip, last_trip, overrun, accept;

    assign trip      = (state == RUN) && (a_active ? a_sync : b_sync);
    assign last_trip = trip && (trips + 8'd1 == periods);
    assign overrun   = (state == RUN) && (window_edges == GUARD_EDGES);
    assign accept    = (state == IDLE) && start_sync && armed;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            state        <= IDLE;
            armed        <= 1'b1;
            periods      <= 8'd2;
            trips        <= 8'd0;
            prep_count   <= 3'd0;
            a_active     <= 1'b1;
            a_hold       <= 1'b1;
            b_hold       <= 1'b1;
            count        <= 16'd0;
            window_edges <= 12'd0;
            done         <= 1'b0;
        end else begin
            if (!start_sync)
                armed <= 1'b1;

            case (state)
                IDLE:
                    if (accept) begin
                        armed      <= 1'b0;
                        done       <= 1'b0;
                        periods    <= 8'd2 << (2 * sel);
                        prep_count <= 3'd0;
                        state      <= PREP;
                    end

                PREP: begin
                    prep_count <= prep_count + 3'd1;
                    if (prep_count == PREP_CYCLES - 1) begin
                        a_hold       <= 1'b0;
                        a_active     <= 1'b1;
                        trips        <= 8'd0;
                        count        <= 16'd0;
                        window_edges <= 12'd0;
                        state        <= RUN;
                    end
                end

                RUN: begin
                    count        <= count + 16'd1;
                    window_edges <= trip ? 12'd0 : window_edges + 12'd1;

                    if (overrun) begin
                        a_hold <= 1'b1;
                        b_hold <= 1'b1;
                        done   <= 1'b1;
                        state  <= IDLE;
                    end else if (trip) begin
                        trips    <= trips + 8'd1;
                        a_active <= !a_active;
                        if (last_trip) begin
                            a_hold <= 1'b1;
                            b_hold <= 1'b1;
                            done   <= 1'b1;
                            state  <= IDLE;
                        end else if (a_active) begin
                            a_hold <= 1'b1;
                            b_hold <= 1'b0;
                        end else begin
                            a_hold <= 1'b0;
                            b_hold <= 1'b1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end

    // -------------------------------------------------------------------------
    // Capacitor resets
    // -------------------------------------------------------------------------
    // A held capacitor is released by the other comparator's trip, without
    // waiting for a ring edge, so the ramps follow each other with no dead
    // time. The arm flag opens that path only after four cycles of reset and
    // only when another ramp is due. It falls one cycle after the hold does,
    // so the reset line never glitches high at the synchronised trip.

    logic another_ramp;
    assign another_ramp = (state == RUN) && (trips + 8'd1 < periods);

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            a_held <= 3'd0;
            b_held <= 3'd0;
            a_arm  <= 1'b0;
            b_arm  <= 1'b0;
        end else begin
            a_held <= !a_hold ? 3'd0 : (a_held == 3'd7 ? a_held : a_held + 3'd1);
            b_held <= !b_hold ? 3'd0 : (b_held == 3'd7 ? b_held : b_held + 3'd1);
            a_arm  <= a_hold && (a_held >= PREP_CYCLES - 1) && another_ramp && !a_active;
            b_arm  <= b_hold && (b_held >= PREP_CYCLES - 1) && another_ramp && a_active;
        end

    assign rst_a = a_hold && !(cmp_b && a_arm);
    assign rst_b = b_hold && !(cmp_a && b_arm);

    // -------------------------------------------------------------------------
    // Result
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync)
            code <= 16'd0;
        else if (state == RUN && overrun)
            code <= 16'hFFFF;
        else if (state == RUN && last_trip)
            code <= count + 16'd1;

endmodule
