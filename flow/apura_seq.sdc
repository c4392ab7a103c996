# Sequencer constraints, 16 MHz
current_design apura_seq

set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Every cell and net delay, clock and data paths alike, 5 % slower on late
# paths and 5 % faster on early ones.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads at the edge of the block
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets against the rising edge, while every register of the block
# takes the falling one. The comparators latch on the rising edge and the
# drivers hold hi and lo a few ns later; 20 ns covers that and the wires,
# and leaves 11 ns of the half cycle to the capture. rst_n is released from
# the same side with the same budget.
set inputs [get_ports {hi lo rst_n}]
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs

# The clock generator registers the phase enables on the rising edge half a
# cycle after they change, and the digital core takes dout and frame on the
# same edge. 15 ns of the half cycle is kept for their setup and wires.
set outputs [all_outputs]
set_output_delay -clock clk -max 15.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
