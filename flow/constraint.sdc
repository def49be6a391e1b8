# Divrise controller constraints

set period 1000.0
set falling_outputs [get_ports {drv_en seg_en seg_hold done parity ramp_run ramp_slow}]
set asynchronous_inputs [get_ports {pd seg_req nch[*]}]

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads of the charger's top level
# Every port meets a kit buffer outside the macro. An output load is two kit-cell inputs and about 50 um of metal 2.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports pd]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {seg_req nch[*]}]
set_load 0.015 [all_outputs]

# bound the asynchronous inputs
# PD and SEG_REQ have no fixed phase to CLK. PD resets every register and its release passes a two-flop synchroniser,
# as SEG_REQ does, and N_ch is held steady from before PD is released until the charge ends. A bound of 20 ns, 2 % of
# the period, keeps each such path far inside a cycle.
set_max_delay 20 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# select settles inside the one-shot
# The DPWM's one-shot holds the array in reset for about 5 ns after the rising edge, and the select lines must settle
# inside it, so they get 4 ns from the CLK pin.
set_output_delay -max [expr {$period - 4.0}] -clock clk [get_ports {select[*]}]
set_output_delay -min 0 -clock clk [get_ports {select[*]}]

# falling-edge outputs
# They move half a period away from the DPWM's one-shot at the rising edge, and are given 50 ns of that half period.
set_output_delay -max [expr {$period - 50.0}] -clock clk -clock_fall $falling_outputs
set_output_delay -min 0 -clock clk -clock_fall $falling_outputs

# derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
