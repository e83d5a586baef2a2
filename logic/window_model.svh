// =============================================================================
// window_model.svh     behavioural window ramps for the logic tests
// =============================================================================

// A ramp trips `ramp` ring periods after its release and clears soon after
// its reset, as the window capacitor and comparator do. The including
// testbench declares ramp, PERIOD, rst_a, rst_b, cmp_a and cmp_b.

always @(negedge rst_a) fork : ramp_a
    #(ramp * PERIOD) cmp_a = 1'b1;
    @(posedge rst_a) disable ramp_a;
join
always @(posedge rst_a) #150 cmp_a = 1'b0;

always @(negedge rst_b) fork : ramp_b
    #(ramp * PERIOD) cmp_b = 1'b1;
    @(posedge rst_b) disable ramp_b;
join
always @(posedge rst_b) #150 cmp_b = 1'b0;
