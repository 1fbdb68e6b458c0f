# lna_wake timing constraints

# The platform reads the synthesis clock period from the clk_period line below.
set clk_period 31.25

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n wake}]
set_load 0.01 [get_ports {en ready}]

# wake synchroniser
# wake comes from outside the clock domain and reaches only the first synchroniser stage,
# so its path is false. The second stage takes care of metastability.
set_false_path -from [get_ports wake]

# reset
# rst_n is asynchronous. It clears the reset synchroniser at once and is released through its two
# stages, so its path is false; the synchroniser's output is timed to every other register's clear
# as an ordinary path, with recovery and removal checked.
set_false_path -from [get_ports rst_n]

# outputs
# en goes to the analog core and ready to the system that raised wake. A quarter
# of the period is left to the wiring and the receiving register.
set_output_delay -clock clk -max [expr {0.25 * $clk_period}] [get_ports {en ready}]
set_output_delay -clock clk -min 0.0 [get_ports {en ready}]
