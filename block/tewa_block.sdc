# TEWA block constraints

# Let a wave pass through every array cell in turn within one period at the
# slow corner, with room for a fifth row
create_clock -name clock -period 20.0 [get_ports clock]
set_clock_uncertainty 0.1 [get_clocks clock]

# Budget a fifth of the period outside the block
set inputs [delete_from_list [all_inputs] [get_ports clock]]
set budget [expr {0.2 * [get_property [get_clocks clock] period]}]
set_input_delay $budget -clock clock $inputs
set_output_delay $budget -clock clock [all_outputs]

# Drive from and load with kit cells
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set register_input [lindex [get_lib_pins */sg13g2_dfrbp_1/D] 0]
set_load [expr {4 * [get_property $register_input capacitance]}] [all_outputs]
