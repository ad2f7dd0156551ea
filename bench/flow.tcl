# ==============================================================================
# flow.tcl   routed sequencer: violations, slack and port delays
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set dir  [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow_bench]}]
file mkdir $dir
source [file join $root scripts flow_reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

if {[catch {exec tclsh [file join $root flow run.tcl] 2>@1} message]} { fail $message }
puts $message

set work    [file join $root build flow]
set results [file join $work results sky130hd texsar_sequencer base]
set reports [file join $work reports sky130hd texsar_sequencer base]
set logs    [file join $work logs sky130hd texsar_sequencer base]

# KLayout DRC of the final GDS, with the flow's own sky130hd deck
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                WORK_HOME=$work drc >& [file join $dir drc.log]} message]} {
    fail "KLayout DRC failed, see [file join $dir drc.log]"
}

# ------------------------------------------------------------------------------
# Timing, one corner a session
# ------------------------------------------------------------------------------

set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set groups [dict create \
    controls {ctlp[*] ctln[*]} \
    threshold {thr} \
    strobes  {sample fire cmp_clk} \
    code     {dout[*] dvalid}]

set session {
read_db $odb
read_liberty $lib
set ::clock_tree_built 1
read_sdc $sdc
read_spef $spef
set_timing_derate -early 0.95
set_timing_derate -late  1.05

puts "texsar setup_slack [sta::worst_slack -max]"
puts "texsar hold_slack [sta::worst_slack -min]"
puts "texsar antenna_nets [check_antennas]"

# Delay from the launching edge at the clk pin, taken from the clock edge in
# the tag of the path's start.
proc port_delay {ports side} {
    set worst ""
    foreach end [find_timing_paths -to [get_ports $ports] -path_delay $side -endpoint_path_count 8 -group_path_count 200] {
        set start [[$end path] start_path]
        if {![regexp {^\S+ \S+ [v^](?:max|min) (\S+) ([v^]) } [$start tag] -> clock mark]} {
            error "no launching clock in [$start tag]"
        }
        set edge [[sta::find_clock $clock] time [expr {$mark eq "^" ? "rise" : "fall"}]]
        set delay [sta::time_sta_ui [expr {[$end data_arrival_time] - $edge}]]
        if {$worst eq "" || ($side eq "max" ? $delay > $worst : $delay < $worst)} { set worst $delay }
    }
    if {$worst eq ""} { error "no timed path to $ports" }
    return $worst
}
foreach {group ports} $groups {
    puts "texsar ${group}_max [port_delay $ports max]"
    puts "texsar ${group}_min [port_delay $ports min]"
}
}

set names {setup_slack hold_slack antenna_nets}
foreach group [dict keys $groups] { lappend names ${group}_max ${group}_min }

foreach {corner lib} {slow ss_n40C_1v60 fast ff_100C_1v95} {
    set script [file join $dir timing_$corner.tcl]
    set channel [open $script w]
    puts $channel "set odb  [list [file join $results 6_final.odb]]"
    puts $channel "set spef [list [file join $results 6_final.spef]]"
    puts $channel "set sdc  [list [file join $root flow constraints.sdc]]"
    puts $channel "set lib  [list [file join $library sky130_fd_sc_hd__$lib.lib]]"
    puts $channel "set groups [list $groups]"
    puts -nonewline $channel $session
    close $channel
    if {[catch {exec openroad -no_init -exit -threads 1 $script 2>@1} output]} { fail "timing at $lib: $output" }
    set log [open [file join $dir timing_$corner.log] w]
    puts $log $output
    close $log
    if {[catch {flow_reports::figures $output $names} found]} { fail "timing at $lib: $found" }
    set timing($corner) $found
}

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

# DRC: markers of the KLayout deck in the final GDS. Routing: the detailed
# router's own count after its last pass. Antenna: check_antennas on the
# final database in the slow timing session.
if {[catch {
    set drc     [flow_reports::drc_items [flow_reports::read_text [file join $reports 6_drc.lyrdb]]]
    set routing [flow_reports::metric [flow_reports::read_text [file join $logs 5_2_route.json]] detailedroute__route__drc_errors]
} message]} { fail $message }
set antenna [dict get $timing(slow) antenna_nets]
puts "drc $drc, routing $routing, antenna $antenna"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc ns {value} { format %.3f $value }

puts "violations = [expr {$drc + $routing + $antenna}]"
puts "setup_slack_ns = [ns [dict get $timing(slow) setup_slack]]"
puts "hold_slack_ns = [ns [dict get $timing(fast) hold_slack]]"
foreach group [dict keys $groups] {
    puts "delay_${group}_ns = [ns [dict get $timing(slow) ${group}_max]]"
}
puts "delay_strobes_min_ns = [ns [dict get $timing(fast) strobes_min]]"
