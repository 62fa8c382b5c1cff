# Controller timing constraints

current_design controller

# clock
create_clock -name CLK -period 10.0 -waveform {0.0 5.0} [get_ports CLK]

# ports
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay 2.0 -clock CLK $inputs
set_output_delay 2.0 -clock CLK [all_outputs]

# derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
