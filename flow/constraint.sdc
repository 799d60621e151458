# snipe-tally sequencer constraints
current_design sequencer

# Clock, 16 MHz
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]

# Drivers and loads
# Every output drives a phase-line driver or a macro pin, both at most 30 fF with the wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Comparator decisions
# The strobe rises at the start of slot 4 and a and b are taken on the falling edge in its
# middle. The strobe leaves its flip-flop within 2 ns, passes a phase-line driver (2 to 8 ns)
# and each comparator decides within 20 ns at the slow corner, so a and b settle within 30 ns
# of the rising edge and never move sooner than 2 ns after it.
set_input_delay -clock clk -max 30.0 [get_ports {a b}]
set_input_delay -clock clk -min 2.0 [get_ports {a b}]

# Start request
# start has no phase relation to clk and only feeds a two-stage synchroniser. Its hold check is
# cut, and its path to the first stage is bounded, so the synchroniser keeps its resolution time.
set_input_delay -clock clk 0 [get_ports start]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports start]
set_false_path -hold -from [get_ports start]

# Reset request
# pd and ready assert the reset at once and their release is resynchronised through two
# flip-flops, so their own recovery and removal against clk are cut. The path to the clear pins
# is bounded instead. The released reset then goes to every other register from a flip-flop,
# and its recovery and removal there are timed.
set_input_delay -clock clk 0 [get_ports {pd ready}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {pd ready}]
set_false_path -hold -from [get_ports {pd ready}]

# Phase lines
# Each line must switch within 2 ns of the clock edge at clk, so that the skew between lines
# stays inside the clock drivers' least dead time of 2 ns.
set phase_lines [get_ports {sin sinx stop1 tr1 sref1 srefx1 rst1 smp2 stop2 tr2 sref2 srefx2 rst2 keep swap cms cmt strobe}]
set_output_delay -clock clk -max [expr {$clk_period - 2.0}] $phase_lines
set_output_delay -clock clk -min 0 $phase_lines

# Result, read by the host once done is high
set result [get_ports {code[*] done}]
set_output_delay -clock clk -max [expr {$clk_period / 2}] $result
set_output_delay -clock clk -min 0 $result
