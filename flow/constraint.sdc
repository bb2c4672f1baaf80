current_design yards_cal

# Clock
set clk_period 78.125
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derates on cells and nets, data and clock
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Comparator decision
# BIT leaves the comparator latch at least 1 ns after the rising edge (the
# clock_hold row of the specification) and a few ns at most. The 10 ns late
# bound covers a slow latch at the slow corner with ample room in the period.
set_input_delay -clock CLK -min 1.0 [get_ports BIT]
set_input_delay -clock CLK -max 10.0 [get_ports BIT]

# Trim, resonator switch, bitstream and done
# These must settle well within the half period (39 ns) after the rising edge.
# A 10 ns budget leaves three quarters of it to the analog switches, and the
# outputs have no hold requirement beyond changing after the edge.
set_output_delay -clock CLK -max [expr {$clk_period - 10.0}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# Static pins
# RST_N is released at any time. Its release passes a two-register synchroniser,
# and WIN is latched on the edge after that, so neither has a cycle to meet. A
# 20 ns bound keeps their wires short, and their hold and removal checks are
# dropped.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {RST_N WIN[*]}]
set_false_path -hold -from [get_ports {RST_N WIN[*]}]
