# Sequencer stand-in constraints

# clock the sequencer at 12.8 MHz
create_clock -name clk -period 78.125 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# drive the inputs and load the phase outputs as the switch drivers do
set_input_delay 5.0 -clock clk [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports rst_n]
set_input_transition 0.2 [get_ports clk]
set_output_delay 5.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
