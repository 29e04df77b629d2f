# Clock and boundary of the shift register. aleff path reads the input transition and the
# load from here and applies the same to the transistor-level deck. Units are the Liberty's:
# ps and fF.
create_clock -name clk -period 1000 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 20 [all_inputs]
set_load 2.88 [all_outputs]
