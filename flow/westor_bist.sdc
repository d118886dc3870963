# ============================================================================
# westor_bist.sdc - self-test timing against the Westor macro
# ============================================================================
# The macro's CLK is taken from the same net as clk, at this block's clock
# port, so the port is the reference for the macro's pins.

set period         10.0
set macro_setup     1.0
set macro_hold      0.1
set macro_access    5.0
set system_budget   2.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# Macro pins
# ----------------------------------------------------------------------------
# EN, WE, A and D must settle the macro's setup ahead of the edge and hold
# past it. Q arrives at most one access time after the edge that took the
# read. Its earliest change is not characterised, so the hold check takes Q
# as changing right at the edge.

set macro_inputs [get_ports {mem_en mem_we mem_a[*] mem_d[*]}]
set_output_delay -clock clk -max $macro_setup          $macro_inputs
set_output_delay -clock clk -min [expr {-$macro_hold}] $macro_inputs
set_load 0.005 $macro_inputs

set_input_delay -clock clk -max $macro_access [get_ports {mem_q[*]}]
set_input_delay -clock clk -min 0.0           [get_ports {mem_q[*]}]

# ----------------------------------------------------------------------------
# System pins
# ----------------------------------------------------------------------------

set system_inputs  [get_ports {rst_n start}]
set system_outputs [get_ports {busy done fail fail_addr[*]}]
set_input_delay  -clock clk -max $system_budget $system_inputs
set_input_delay  -clock clk -min 0.0            $system_inputs
set_output_delay -clock clk -max $system_budget $system_outputs
set_output_delay -clock clk -min 0.0            $system_outputs
set_load 0.01 $system_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]

# ----------------------------------------------------------------------------
# Corners and derate
# ----------------------------------------------------------------------------
# The kit has no 125 C view of sky130_fd_sc_hd. The slow corner is timed in
# ss_n40C_1v60 and ss_100C_1v60, the fast corner in ff_n40C_1v95 and
# ff_100C_1v95, and the derate below is applied in every view on top of
# them. Setup and hold are each taken as the worst of all four views.

set_timing_derate -early 0.95
set_timing_derate -late  1.05
