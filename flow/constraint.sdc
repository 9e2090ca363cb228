set period 6.25

create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Every pin passes through a kit cell at the macro's edge: clkbuf_2 on CLK, buf_1 on the other
# inputs, buf_4 on the lines to the array and buf_2 on the rest (input capacitance from the ss
# Liberty). CLK drives the five clock gates and nothing else, so no tree is built ahead of them.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs -no_clocks]
set_load 0.0024 [get_ports {pre_n rwle wwle wde sae_f sae_l sal}]
set_load 0.0017 [get_ports {bias_en rdy asleep raq[*] waq[*] wd[*]}]

# inputs
# The requests and rst_n come from the microcontroller's flops on the same CLK. Their clock to
# output, route and the macro's input buffer are taken as at most 30 % of the period. The least
# delay is zero, the edge at the pin itself, so the registers hold without any credit from the
# microcontroller's side.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.3 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs

# outputs
# The lines feed output cells and then the array, with no capturing register, so they are only
# required to settle before the next rising edge. Their clock-to-line delay is reported apart.
set_output_delay -clock clk -max 0 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
