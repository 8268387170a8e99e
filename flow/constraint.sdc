# Timing of balun_cal: one 20 MHz clock; the comparator and the analog blocks around it.

# CLOCK
create_clock -name CLK -period 50.0 [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK RSTN Q}]
# Q: the comparator's latch changes only after CMP_CLK rises (its decision 0.75 ns at the
# least, 10 ns the specification's bound) and holds through reset; the logic takes it one
# period later. -max: the bound plus CMP_CLK's tree, flip-flop and buffer. -min: the least
# decision alone, without them, so hold is judged pessimistically.
set_input_delay -clock CLK -max 12.5 [get_ports Q]
set_input_delay -clock CLK -min 0.75 [get_ports Q]
# RSTN: asserts at any time and clears the synchroniser, which clears the rest at once; its
# release goes through the synchroniser's two stages, so a removal miss costs a cycle only
set_input_delay -clock CLK -max 12.5 [get_ports RSTN]
set_input_delay -clock CLK -min 0.0 [get_ports RSTN]
set_false_path -hold -from [get_ports RSTN]

# OUTPUTS
# trim switch gates and their wiring
set_load 0.025 [get_ports {T[*] HALF}]
# StrongARM clock input
set_load 0.050 [get_ports CMP_CLK]
# detector crossbar and enables
set_load 0.025 [get_ports {SWAP DET_EN}]
# IP pin and status lines
set_load 0.010 [get_ports {DONE CODE[*]}]
# settled 10 ns before the next edge (20 %): the logic waits M_BIT periods before a decision
set_output_delay -clock CLK -max 10.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
