#-----------------------------------------------------------------------
# constraint.sdc  Nesqo control logic timing constraints
#-----------------------------------------------------------------------
current_design nesqo_ctrl

# 16 MHz chip clock
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5 % on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n en_in band_in[*]}]
set_load 0.010 [all_outputs]

# ports on the chip clock
# The reset is asserted at any time but released by the chip's reset
# synchroniser on clk, so its release is timed (recovery and removal).
set budget [expr {0.2 * $period}]
set_input_delay  -max $budget -clock clk [get_ports {band_in[*] rst_n}]
set_input_delay  -min 0.0     -clock clk [get_ports {band_in[*] rst_n}]
set_output_delay -max $budget -clock clk [get_ports {band[*] ready}]
set_output_delay -min 0.0     -clock clk [get_ports {band[*] ready}]

# asynchronous EN
# en_in has no clock: it drives en straight through to the core and
# enters a synchroniser for ready. Its input delay on clk only marks it
# as a start point, because every path from it carries an exception: a
# bound of one period, and 5 ns on the pass-through out of the 100 ns
# start-up budget, which is counted from the EN pin.
set_input_delay 0.0 -clock clk [get_ports en_in]
set_max_delay $period -ignore_clock_latency -from [get_ports en_in]
set_max_delay 5.0 -from [get_ports en_in] -to [get_ports en]
set_false_path -hold -from [get_ports en_in]
