# kr_ctrl timing constraints

set ref_period 16.0
set div_period 16.0

# Band search counts ps on the fastest band too, where the static prescaler
# gives a quarter of 1.5 GHz at the slow corner, so ps is timed at 2.6 ns.
# The fast corner's top band (2.87 GHz, ps at 1.39 ns) is met by the fast
# library with room to spare.
set ps_period 2.6

set io_budget [expr {0.25 * $ref_period}]

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div -period $div_period [get_ports div]
create_clock -name ps -period $ps_period [get_ports ps]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register port and reset, synchronous to ref. kr_ctrl has no reset
# synchroniser of its own, so the release of rst_n must come from a
# ref-clocked one outside and is timed like the register port.
set ref_inputs [get_ports {rst_n wr_en addr[*] wdata[*]}]
set_input_delay -clock ref_clk -max $io_budget $ref_inputs
set_input_delay -clock ref_clk -min 0.0 $ref_inputs

# The ring and the divider stay stopped while rst_n is low and until the
# sequencer enables them, so the reset release never meets a div or ps edge.
set_false_path -from [get_ports rst_n] -to [get_clocks {div ps}]

# The TDC code is counted as it arrives and taken on the falling edge of ref.
# Its last bit settled 1.81 ns after the div edge at slow in the tdc bench with
# the reset of x (runs/tdc.md), and in lock div lies within a few TDC steps of
# ref, so the code is budgeted at 2.5 ns after ref.
set tdc_budget 2.5
set_input_delay -clock ref_clk -max $tdc_budget [get_ports {q[*]}]
set_input_delay -clock ref_clk -min 0.0 [get_ports {q[*]}]

# Prescaler agreement and ring acknowledge are asynchronous and enter
# through two flip-flops, so they keep a bound and lose the hold check.
set async_inputs [get_ports {nor_ok ring_ack}]
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay $io_budget -from $async_inputs
set_false_path -hold -from $async_inputs

set_output_delay -clock ref_clk -max $io_budget [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# Crossings. The ps Gray count is sampled by two ref flip-flops, so its bits
# must arrive within one ps period of each other.
set_max_delay $ps_period -ignore_clock_latency -from [get_clocks ps] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ps] -to [get_clocks ref_clk]

# The ref edge count, lock and the clear request enter the div domain through
# two flip-flops on the falling edge of div. In lock that edge comes half a
# ref period after the ref edge, so the crossing is bound to half a period.
set_max_delay [expr {0.5 * $ref_period}] -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div]

# lost sets hold asynchronously, and two ref flip-flops time its release.
set_max_delay [expr {0.5 * $ref_period}] -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]
