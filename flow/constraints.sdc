# ==============================================================================
# constraints.sdc   sequencer timing at the converter interface
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 16.667
set half   [expr {$period / 2.0}]

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Every delay is timed 5% slow on late paths and 5% fast on early ones.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set controls    [get_ports {ctlp[*] ctln[*] thr}]
set strobes     [get_ports {sample fire cmp_clk}]
set code        [get_ports {dout[*] dvalid}]
set decisions   [get_ports {cmp_p cmp_n}]
set thermometer [get_ports {flash[*]}]

# drivers and loads
# Each line passes a buf_2 of the core on its way in, clkbuf_2 for the clock.
# Each output drives a buf_2 or buf_4 input (2.4 fF) and a few micrometres of
# wire, taken as 10 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [get_ports {rst_n cmp_p cmp_n flash[*]}]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# tree allowance
# Budgets below count from the registering edge at the flops. The clock tree
# of this block reaches its flops 0.7 to 0.8 ns after the clk pin at
# ss_n40C_1v60, so 1.0 ns is allowed for it on every port path.
set tree_allowance 1.0

# DAC and threshold plates
# 1.0 ns from the registering edge to the driver input leaves 6.0 ns of the
# half cycle for DAC and reference settling.
set control_budget 1.0
set_output_delay -clock clk -max [expr {$period - $tree_allowance - $control_budget}] $controls
set_output_delay -clock clk -min 0.0 $controls

# strobes
# sample, fire and cmp_clk change on both edges, so each edge's path is timed
# against the opposite edge half a cycle later. A late strobe shifts the
# comparator's window but does not shorten settling, which is measured from
# the same tree, so it gets 1.5 ns. The flop and the XOR alone take 1.3 ns at
# ss_n40C_1v60.
set strobe_budget 1.5
set_output_delay -clock clk -max [expr {$half - $tree_allowance - $strobe_budget}] $strobes
set_output_delay -clock clk -max [expr {$half - $tree_allowance - $strobe_budget}] -clock_fall -add_delay $strobes
set_output_delay -clock clk -min 0.0 $strobes
set_output_delay -clock clk -min 0.0 -clock_fall -add_delay $strobes

# code
# The chip's receiving register is placed elsewhere on the die and keeps half
# of the period for its own route and setup.
set_output_delay -clock clk -max $half $code
set_output_delay -clock clk -min 0.0   $code

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# comparator decisions
# The comparator fires within the tree allowance and the strobe budget of the
# falling edge and decides within 4.0 ns. The capturing flops see the same
# tree, which leaves about 2.6 ns for the decision logic.
set decision_time 4.0
set_input_delay -clock clk -clock_fall -max [expr {$tree_allowance + $strobe_budget + $decision_time}] $decisions

# flash code
# The thermometer code is taken as valid half a cycle before the rising edge
# that registers it.
set_input_delay -clock clk -max $half $thermometer

# precharge hazard
# The rising edge that registers a decision also ends the comparator's strobe,
# and the comparator then precharges and pulls both outputs low. The capture
# must hold against that. At ff_100C_1v95 the routed cmp_clk and fire leave
# the block at least 0.40 ns after the clk pin (the flow bench prints it), and
# the core's buf_2 and the latch reset add more, which is kept as margin.
set precharge_delay 0.40
set_input_delay -clock clk -min $precharge_delay -add_delay $decisions
set_input_delay -clock clk -min $precharge_delay $thermometer

# reset
# Reset is asynchronous. Every flop that it releases holds until the
# synchroniser starts the sequencer two edges later, so the release only has
# to reach every flop within one period, and needs no removal check.
set_max_delay $period -from [get_ports rst_n]
set_false_path -hold  -from [get_ports rst_n]
