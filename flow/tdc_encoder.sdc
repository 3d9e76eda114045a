# tdc_encoder constraints, one 250 MHz clock from the PLL

# the sign-off command's port helpers, found by scripts/encoder_flow.tcl
source $::env(SIGNOFF_SDC_TCL)

# clock
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port delays count from the mean clock arrival at the registers, so the
# tree's insertion delay gives the raw bits no extra time.
set outside [at_mean_arrival clk]
set raw_bits [get_ports {therm[*] flag_over flag_under}]

# raw bits from the analog flip-flops
set_input_delay {*}$outside -max 3.5 $raw_bits
# They change no earlier than about 1.3 ns after the edge at the fast corner,
# and we keep 0.3 ns of that estimate in hand.
set_input_delay {*}$outside -min 1.0 $raw_bits

# rst_n leaves a synchroniser clocked on the falling edge of clk, so its
# release is timed from that edge, with recovery against the next rising one.
set_input_delay {*}$outside -clock_fall -max 0.8 [get_ports rst_n]
set_input_delay {*}$outside -clock_fall -min 0.1 [get_ports rst_n]

# Half the period is left for the route to the loop filter and its first
# stage of logic, whose registers share this clock tree.
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
