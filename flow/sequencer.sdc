current_design sequencer

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port drive and load
set inputs [get_ports {rst_n test}]
set outputs [get_ports {freeze code[*] strobe}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 $outputs

# The tester drives rst_n and test 1 to 6 ns after the clock edge, pads and wiring included.
# test is asynchronous to clk and passes a two-flop synchroniser, so its budget only bounds the wire to the first stage.
set_input_delay -clock clk -max 6.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs

# The tester compares the outputs 14 ns into the cycle, after pads and wiring.
set_output_delay -clock clk -max 6.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
