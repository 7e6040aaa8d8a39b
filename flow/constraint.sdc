current_design trim_sar

# CLOCK
set period 500.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The pins meet the tester or the analog blocks, so a fifth of the period on each side is ample.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# STROBE GATE
# Synthesis makes the strobe one mux2 with the clock on its select. OpenSTA infers clock-gating
# checks only on AND and OR type cells whose output clocks a register, so this gate gets none and
# its checks are declared as data checks. The flow reads this file once, on the synthesis netlist
# where the mux still drives the port, and writes the checks out by pin name for later steps.
set strobe_gate [get_cells -of_objects [get_pins -of_objects [get_nets strobe] -filter "direction == output"]]
if {[llength $strobe_gate] != 1 || ![string match *__mux2_* [get_property $strobe_gate ref_name]]} {
  error "the strobe is not driven by one mux2, so no clock-gating check would cover it"
}
set gate [get_full_name $strobe_gate]
if {[get_full_name [get_nets -of_objects [get_pins $gate/S]]] ne "clk"} {
  error "the clock is not on the select of $gate, so no clock-gating check would cover it"
}

# A1 passes the high phase and A0 the low phase. Each clock edge must reach the select before the
# enable of the term it closes changes, and after the enable of the term it opens has settled.
# The clock is the data of both checks, so OpenSTA lists the first among its setup checks and the
# second among its hold checks.
set_data_check -from $gate/A1 -fall_to $gate/S -setup 0
set_data_check -from $gate/A0 -rise_to $gate/S -setup 0

# A hold data check compares the enable with the clock edge one period after the next opening
# edge, so a margin of one period brings it back to that edge.
set_data_check -from $gate/A1 -rise_to $gate/S -hold $period
set_data_check -from $gate/A0 -fall_to $gate/S -hold $period

# One group for each clock edge at the gate, so weaver.flow can count these checks on their own.
group_path -name gating_clk_rise -rise_to $strobe_gate
group_path -name gating_clk_fall -fall_to $strobe_gate
