# Seavane encoder constraints

current_design seavane_enc

# CLKO at 50 MS/s
set clk_period 20.0
create_clock -name clko -period $clk_period [get_ports clk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Repair against the sign-off derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {t[*] rst_n}]
set_load 0.02 [all_outputs]

# Thermometer word from the slices
# A decision is valid 0.5 ns before CLKO rises (3.5 ns from PHI3 to CLKO less the 3 ns
# decision). The next PHI3 rises 3.4 ns or more after CLKO, because PHI3 to CLKO is at most
# 16.6 ns over the corners, so the word holds for 3 ns after the edge.
set_input_delay -clock clko -max [expr {$clk_period - 0.5}] [get_ports {t[*]}]
set_input_delay -clock clko -min 3.0 [get_ports {t[*]}]

# Reset
# RST_N is asserted at any time but released by the chip's reset synchroniser, a register
# on CLKO, within 2 ns of a rising edge. Its recovery and removal are timed against CLKO.
set_input_delay -clock clko -max 2.0 [get_ports rst_n]
set_input_delay -clock clko -min 0.0 [get_ports rst_n]

# Code and flags
# The control loop registers them on the next CLKO rising edge and keeps half the period
# for its own wiring and logic.
set_output_delay -clock clko -max [expr {$clk_period / 2}] [get_ports {code[*] over under}]
set_output_delay -clock clko -min 0.0 [get_ports {code[*] over under}]
