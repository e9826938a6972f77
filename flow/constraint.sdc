# tmctl timing constraints

source /opt/signoff/sdc.tcl

# clock at 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# set drivers and loads
set inputs [get_ports {rst_n csn sck sdi}]
set outputs [get_ports {tm_short atb_en atb_sel[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n csn sck sdi}]
set_load 0.010 $outputs

# The tester drives csn, sck and sdi from its own timing, at any phase of clk,
# and two flip-flops synchronise them. The budget only keeps the path from the
# pin to the first stage short. It lets the pins change right at the clock edge
# (-min 0) or up to half a period after it (-max 10), where a tester places its
# drive edges for a 50 MHz clock. rst_n comes from the same tester and gets the
# same budget for the recovery and removal checks at the reset synchroniser.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# The outputs only set the level shifters of the analog cell, which sample
# nothing, and get a notional fifth of the period.
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
