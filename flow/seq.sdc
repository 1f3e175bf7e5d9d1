# ------------------------------------------------------------------------------
# seq.sdc  timing constraints of the phase sequencer
# ------------------------------------------------------------------------------

# Master clock
create_clock -name clk -period 312.5 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Cell and net derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# RST_N and RANGE are asynchronous and enter two-flop synchronisers, so they
# keep a bound with no hold check
set_max_delay 10 -ignore_clock_latency -from [get_ports {rst_n range}]
set_false_path -hold -from [get_ports {rst_n range}]

# OVL and OVLV pass the overload comparators' latches a few ns after st rises
# on a rising edge and are taken by falling edges while st is high. In the
# level shift they follow the comparators and may move at any time; the
# falling edge that takes them then waits one edge longer, so a late move
# costs half a tick of reaction. 20 ns covers st's clock to output, the latch
# and the route.
set_input_delay -max 20 -clock clk [get_ports {ovl ovlv}]
set_input_delay -min 0  -clock clk [get_ports {ovl ovlv}]

# Phase outputs to the analog cells
set_output_delay -max 0 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
