# Column slice timing constraints

# The slice has no clock. Its ports are timed against a virtual clock of 10 ns: an
# input arrives 2 ns after the edge and an output must be valid 2 ns before the next.
create_clock -name virtual_clock -period 10.0
set_input_delay 2.0 -clock virtual_clock [all_inputs]
set_output_delay 2.0 -clock virtual_clock [all_outputs]

# Drive inputs from our own inverter and load outputs with 20 fF.
set_driving_cell -lib_cell HVINV_X1 -pin Y [all_inputs]
set_load 0.020 [all_outputs]
