current_design sequencer

set period 4.0
set io_budget [expr {0.2 * $period}]
set inputs [list [get_ports rst_n] [get_ports mode*] [get_ports width*] [get_ports phase*]]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [list [get_ports gate] [get_ports crst]]

set_input_delay -max $io_budget -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs

set_output_delay -max $io_budget -clock clk [get_ports gate]
set_output_delay -min 0.0 -clock clk [get_ports gate]

# CRST rises from the rising-edge flop and falls from the falling-edge flop through one XOR, so it
# is timed as a double-data-rate output, each edge against the next clock edge of its own polarity.
# Both edges share the XOR and the output buffer, so its high and low times differ from half a bit
# only by the difference between the two flops' clock-to-output delays.
set_output_delay -max $io_budget -clock clk [get_ports crst]
set_output_delay -min 0.0 -clock clk [get_ports crst]
set_output_delay -max $io_budget -clock clk -clock_fall -add_delay [get_ports crst]
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay [get_ports crst]
set_false_path -setup -rise_from [get_clocks clk] -through [get_ports crst] -fall_to [get_clocks clk]
set_false_path -setup -fall_from [get_clocks clk] -through [get_ports crst] -rise_to [get_clocks clk]

# rst_n is asynchronous and only its release is synchronised, so it keeps its recovery bound
# and has no removal check.
set_false_path -hold -from [get_ports rst_n]
