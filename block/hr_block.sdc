create_clock -name lanes -period 2.0
set_input_delay 0.2 -clock lanes [all_inputs]
set_output_delay 0.2 -clock lanes [all_outputs]
# Each output drives the input of a like block, 16 fF with its wiring, plus the wire between the blocks.
set_load 0.02 [all_outputs]
# Each input gets the edge that a like block's output gives into that load at tt, at most 0.12 ns.
set_input_transition 0.12 [all_inputs]
