# ============================================================================
# control.sdc  timing constraints of the sram16x16 control
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# The flow takes the period for ABC from the first -period in this file, so
# it is written as a number.
create_clock -name clk -period 10.0 [get_ports clk]

# The flow's hook after clock tree synthesis reads this file again with the
# tree built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# Each output drives one input stage of the decoder, column or replica, taken
# as 5 fF with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# ----------------------------------------------------------------------------
# Access inputs and registered outputs
# ----------------------------------------------------------------------------
# Inputs arrive 0.5 ns before the rising edge, the address set-up of the read
# access budget, and hold until 0.5 ns before the next one.
set access_inputs [get_ports {cs we addr[*] din[*]}]
set_input_delay -clock clk 9.5 $access_inputs

# The predecoders and the matched en delay start from en and addr_q, so
# each must be valid 1.0 ns after the edge (clock to en in the budget).
set_output_delay -clock clk 9.0 [get_ports {en addr_q[*]}]

# The precharge must be off, and the write drivers, din_q and we_q set, by
# the time the wordline rises, 2.0 ns after the edge.
set_output_delay -clock clk 8.0 [get_ports {pch_b wen we_q din_q[*]}]

# ----------------------------------------------------------------------------
# Replica timing inputs
# ----------------------------------------------------------------------------
# done rises 3.5 to 4.5 ns after the edge at the slow corner and clears the
# access flag through its reset, an arc that the timer leaves out. What is
# timed is its fall, the reset's release, which the decoder bench's writes
# put 6.44 ns after the edge at ss.
set_input_delay -clock clk -max 6.5 [get_ports done]

# done falls after its own rise, the stop and the replica bitline's restore,
# 2.39 ns after the edge in a read at ff (model bench: clock to wordline
# 1.07, wordline to sae 0.56, stop 0.13, restore 0.63 ns), taken as 1.5 ns.
set_input_delay -clock clk -min 1.5 [get_ports done]

# rwl falls once done has stopped the row, taken as 0.5 ns after done's
# latest rise, and rises with the wordline, 1.07 ns after the edge at ff.
set_input_delay -clock clk -max 5.0 [get_ports rwl]
set_input_delay -clock clk -min 0.75 [get_ports rwl]

# rwl releases the precharge and the write drivers through one gate, given
# 1.0 ns. A path delay to an output counts both port delays, so the bound is
# rwl's arrival, the gate's 1.0 ns and the 8.0 ns output delay.
set_max_delay 14.0 -from [get_ports rwl] -to [get_ports {pch_b wen}]

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
# rst_n is released with no fixed relation to the clock, so its paths are
# bounded rather than checked against an edge. The release must reach every
# register within half a period.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
