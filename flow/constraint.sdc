# LADCOL decimator constraints

set period 10.0
set derate 0.05

# sample clock
create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty 0.1 [get_clocks sclk]

# inputs
set inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports sclk]]
set_input_delay [expr 0.2 * $period] -clock sclk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs

# column lines, launched by the row clocks and sampled 7.5 ns into each slot
# A far row's swing reaches the receiver's output up to 6 ns into its slot, which is
# 8.5 ns after the sclk edge of the slot before.
set_input_delay 8.5 -clock sclk [get_ports {col[*]}]

# outputs
set_output_delay [expr 0.2 * $period] -clock sclk [all_outputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early [expr 1.0 - $derate]
set_timing_derate -late [expr 1.0 + $derate]
