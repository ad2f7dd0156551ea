# ==============================================================================
# run.tcl   project tests with a pass and fail count
# ==============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests]
file mkdir $scratch

# listed misses
# A case named here still runs and is reported, but its failure does not fail
# the run. Each line gives the case and why it fails.
set misses [dict create]
set channel [open [file join $root tests misses.txt]]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    dict set misses [lindex $line 0] [lrange $line 1 end]
}
close $channel

set passed 0
set failed 0
set missed 0

proc report {name ok detail} {
    global passed failed missed misses
    if {$ok} {
        incr passed
        puts "pass  $name"
        if {[dict exists $misses $name]} { puts "      $name is listed as a miss but passes" }
    } elseif {[dict exists $misses $name]} {
        incr missed
        puts "miss  $name ([dict get $misses $name])"
    } else {
        incr failed
        puts "FAIL  $name $detail"
    }
}

proc test {name body} {
    if {[catch {uplevel #0 $body} result]} {
        report $name 0 "error: $result"
    } else {
        report $name [expr {$result eq "1"}] "returned $result"
    }
}

proc expect_error {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# unit tests
foreach file [lsort [glob [file join $root tests test_*.tcl]]] {
    source $file
}

# co-simulation walk
set walk [file join $root tests cosim_walk.tcl]
set code [catch {exec tclsh $walk [file join $scratch cosim_walk] 2>@1} output]
puts $output
report cosim_walk [expr {$code == 0}] "exit $code"

puts "listed misses: $missed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
