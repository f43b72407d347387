# decoder: timing constraints for the stock flow (flow/config.mk).
# The decoder is combinational: no clock reaches it and it stores nothing. Its only paths run
# from the pins G0 G1 G2 to the outputs S0..S7 and SB0..SB7, and they are constrained by a
# virtual clock (no port) with input and output delays on it: the pins change 2 ns after an
# edge of vclk and the outputs must be settled 2 ns before the next, which leaves 6 ns from pin
# to output (the transistor decoder settles in 3.4 ns at ss into the real array). Hold is checked
# against the same edge.
current_design decoder

create_clock -name vclk -period 10

set_input_delay 2 -clock vclk [all_inputs]
set_output_delay 2 -clock vclk [all_outputs]

# The pins are driven by a buf_2 (as the port buffers are) and each output drives 20 fF:
# a few gate inputs and a short wire beyond the block's edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# 5% derate on cells and nets: early paths 5% faster, late paths 5% slower.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
