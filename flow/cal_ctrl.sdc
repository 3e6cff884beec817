# Calibration logic constraints

current_design cal_ctrl

# Clock from the side 1 comparator
# clk is Q1 through a level shifter, one rising edge per coil cycle, so the
# period is that of the highest input frequency (500 kHz).
set period 2000.0
create_clock -name clk -period $period [get_ports clk]

# Allow for the comparator's edge moving from cycle to cycle
set_clock_uncertainty -setup 5.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Drive and load
# Every input comes from a level shifter whose g5v0d10v5 output inverter gives
# slow edges on the 1.8 V rail. Every output drives a kit buffer and its wire.
set_input_transition 1.0 [all_inputs]
set_load 0.02 [all_outputs]

# Detector flags
# A detector flag changes after its own side turns off, which is at least the
# comparator's blanking time (about 120 ns) after the clock edge, and settles
# 0.7 us before the next edge at 500 kHz.
set late_inputs [get_ports {late1 late2}]
set_input_delay -max [expr {$period - 700.0}] -clock clk $late_inputs
set_input_delay -min 100.0 -clock clk $late_inputs

# Offset codes and freeze flags
# The codes must reach the DAC within the blanking time after the edge, so the
# logic gets 50 ns and the buffer, level shifter and DAC the rest.
set_output_delay -max [expr {$period - 50.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Reset from power-good
# rst_n is asynchronous to clk and clears only the two synchroniser flops,
# whose first stage may go metastable at release and has a whole cycle to
# settle. Its release is bounded to 10 ns instead of timed to the clock, and
# its removal check is dropped.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
