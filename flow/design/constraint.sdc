# errff_1's window is stated at this period in doc/datasheets/errff_1.csv.
set period 4.0

create_clock -name clk -period $period [get_ports CLK]
set_input_transition 0.08 [get_ports CLK]
set_load 0.005 [all_outputs]
