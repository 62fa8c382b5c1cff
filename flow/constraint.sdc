# Controller timing constraints

current_design controller

# clock
create_clock -name CLK -period 10.0 -waveform {0.0 5.0} [get_ports CLK]

# ports
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
# inputs settle one 1 ns setup before the next rising edge and hold 0.2 ns after it
set_input_delay -max 9.0 -clock CLK $inputs
set_input_delay -min 0.2 -clock CLK $inputs

# The macro acts on each output only after the rising edge: the enables are gated by CLK,
# EN_B matters once RD_EN reaches the row drivers and SAME once SAE rises. An input that
# settles 1 ns before the edge passes the open operation latches, so the outputs are due
# 0.5 ns after the edge. The compute bench runs the same setup on the transistors.
set_output_delay -max -0.5 -clock CLK [all_outputs]
set_output_delay -min 0.0 -clock CLK [all_outputs]

# derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
