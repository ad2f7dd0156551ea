# ==============================================================================
# run.tcl   sequencer through the stock OpenROAD flow
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        puts stderr "flow: $name is not set to a folder"
        exit 1
    }
}

# The flow's make keeps its own state, so a fresh run starts from an empty folder.
file delete -force $work
file mkdir $work

set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]
set log   [file join $work flow.log]
set start [clock seconds]
set status [catch {
    exec make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work \
        NUM_CORES=$cores \
        finish >& $log
} message]
set minutes [expr {([clock seconds] - $start) / 60.0}]

if {$status} {
    puts stderr "flow: failed after [format %.1f $minutes] min, see $log"
    exit 1
}
puts "flow: routed in [format %.1f $minutes] min, results in [file join $work results]"
