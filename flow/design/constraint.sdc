# The monitor row's period, period_ps in flow/design/row.toml, which the timing budget sets.
set period 3.75

create_clock -name clk -period $period [get_ports CLK]
set_input_transition 0.08 [get_ports CLK]
set_load 0.005 [all_outputs]
