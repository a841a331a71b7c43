# CLOCKS
# sar_ctrl runs on both edges of clk, so every path between its halves has half a period.
create_clock -name clk -period 62.5 [get_ports clk]

# lap is the comparator ring's buffered tap and clocks lap_limit. It is timed at the lap floor of
# 0.8 ns, the fastest lap of any corner or crossing, at both library corners.
create_clock -name lap -period 0.8 [get_ports lap]

# The margin between the lap limit and the closing clk edge belongs to the frame, not to this
# timing. The 24 laps at the slow_cold lap time (1.96 ns, 2.2 ns budgeted) plus the latency must end
# inside the 62.5 ns comparison window, which the lap time of comparator_energy and the converter
# benches show.

# The ring runs free of clk. Left related, the timer gives the halt to bit path about 0.1 ns from a
# lap edge to the next clk edge, and setup fails at both corners by 1 ns or more.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks lap]

# ASYNCHRONOUS CLEAR
# window, from the clk flops of sar_ctrl, clears the lap counter and halt. With the clear arcs on,
# the clk paths from window through the clear of halt to start and, through decision, to the
# sar_ctrl flops are timed for setup and hold, and rst_n is timed by recovery and removal at the
# clk flops. The grouping leaves out the halt to bit capture and the release of window against lap
# edges (recovery and removal at the lap flops), which the comparator orders, because the ring only
# runs after start has risen with window.
set sta_preset_clear_arcs_enabled 1
set sta_recovery_removal_checks_enabled 1

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The ring's taps reach the logic through sg13g2_buf_1, as in the converter benches.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {lap phase level}]

# Every output drives a cell input of the analog core over a short wire.
set_load 0.01 [all_outputs]

# INPUTS
# phase and level settle within the comparison, which ends at most 24 laps of 2.2 ns (52.8 ns)
# after the edge that opens the window, 21.6 ns past the middle edge. 25 ns leaves the rest for the
# latency of start and the taps. Either edge can be the middle one, so both launch them.
set comparator_inputs [get_ports {phase level}]
set_input_delay -clock clk -max 25.0 $comparator_inputs
set_input_delay -clock clk -clock_fall -add_delay -max 25.0 $comparator_inputs
set_input_delay -clock clk -min 0.0 $comparator_inputs
set_input_delay -clock clk -clock_fall -add_delay -min 0.0 $comparator_inputs

# rst_n is expected from a register on the rising edge of clk. Its release is timed at both halves.
set_input_delay -clock clk -max 12.5 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# OUTPUTS
# Outputs are timed from both edges and must settle within 3.125 ns, a tenth of the half period, so
# that the DAC and the switches keep the rest of it.
set_output_delay -clock clk -max 28.125 [all_outputs]
set_output_delay -clock clk -clock_fall -add_delay -max 28.125 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -clock_fall -add_delay -min 0.0 [all_outputs]
