# =============================================================================
# constraint.sdc       timing of the conversion control
# =============================================================================

# Ring clock
# The fastest ring, 2.16 MHz (462 ns) at ff_hot and 125 C
# (runs/conversions.rst), has a period about 15 % longer than this clock.
set period 400.0
create_clock -name ring -period $period [get_ports clk]
set_clock_transition 2.0 [get_clocks ring]

# Host and window inputs
set_input_transition 2.0 [all_inputs]
set_input_delay 0 -clock ring [get_ports {rst_n start sel[*] cmp_a cmp_b}]
set_load 0.01 [all_outputs]
set_output_delay [expr {0.2 * $period}] -clock ring [get_ports {code[*] done}]

# The capacitor resets drive analog switches, which need no time from the
# ring edge beyond the rest of the cycle.
set_output_delay 0 -clock ring [get_ports {rst_a rst_b}]

# The host's rst_n, start and sel reach synchronisers or are held steady
# from the request until done falls, so they have no timed path.
set_false_path -from [get_ports {rst_n start sel[*]}]

# Each comparator is asynchronous to the ring. Into its synchroniser it has
# no timed path, and through the release gate to the other capacitor's
# reset it must arrive within 10 ns, a fifth of the ramp gap allowed.
set_false_path -from [get_ports {cmp_a cmp_b}] -to [all_registers -data_pins]
set_max_delay 10.0 -from [get_ports cmp_a] -to [get_ports rst_b]
set_max_delay 10.0 -from [get_ports cmp_b] -to [get_ports rst_a]
set_false_path -from [get_ports cmp_a] -to [get_ports rst_a]
set_false_path -from [get_ports cmp_b] -to [get_ports rst_b]

# Slow and fast corners each carry a 5 % derate.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
