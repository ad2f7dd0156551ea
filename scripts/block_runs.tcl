# ==============================================================================
# block_runs.tcl   block benches run inside a command bench
# ==============================================================================

namespace eval block_runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable queue {}
    variable running {}
    variable done [dict create]
    variable limit 3
    variable seconds [dict create]
}

# runnable deck
# The bench deck's title line is kept, and the corner's header and netlist are
# included right after it. $ROOT is written out as signoff does for a deck.
# Each pair of edits is a literal replacement that must match at least once.
proc block_runs::deck {bench name {edits {}}} {
    variable root
    global env
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($key)]} { error "$key is not set" }
    }
    set source [file join $root bench $bench.spice]
    if {![file exists $source]} { error "no bench deck $source" }
    set channel [open $source]
    set text [read $channel]
    close $channel

    foreach {old new} $edits {
        if {[string first $old $text] < 0} { error "edit of $bench does not match: $old" }
        set text [string map [list $old $new] $text]
    }
    set text [string map [list {$ROOT} $root] $text]

    set newline [string first \n $text]
    if {$newline < 0} { error "$source has no title line" }
    set title [string range $text 0 [expr {$newline - 1}]]
    set body  [string range $text [expr {$newline + 1}] end]
    set path [file join $env(SIGNOFF_DIR) $name.spice]
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts -nonewline $channel $body
    close $channel
    return $path
}

# figures
# Every "name = number" line counts, and the last value of a name wins.
proc block_runs::parse {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# A run fails on any error line of ngspice, on an abort, or on a nonzero exit.
proc block_runs::check {name text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|simulation\(s\) aborted|timestep too small|^\s*fatal\y} $line]} {
            error "block run $name: ngspice reports: [string trim $line]"
        }
    }
}

# required figures, as numbers
proc block_runs::require {name figures names} {
    set values [dict create]
    foreach figure $names {
        if {![dict exists $figures $figure]} { error "block run $name printed no $figure" }
        set value [dict get $figures $figure]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "block run $name printed $figure = $value"
        }
        dict set values $figure $value
    }
    return $values
}

# queue
proc block_runs::add {name deck figures} {
    variable queue
    lappend queue [list $name $deck $figures]
}

proc block_runs::launch {} {
    variable queue
    variable running
    variable limit
    global env
    while {[llength $queue] > 0 && [dict size $running] < $limit} {
        set queue [lassign $queue item]
        lassign $item name deck figures
        set here [pwd]
        cd $env(SIGNOFF_DIR)
        set channel [open "|ngspice -b [list $deck] 2>@1" r]
        cd $here
        fconfigure $channel -blocking 0
        dict set running $name [dict create channel $channel deck $deck figures $figures text "" start [clock milliseconds]]
        fileevent $channel readable [list block_runs::collect $name]
    }
}

proc block_runs::collect {name} {
    variable running
    variable done
    variable finished
    set channel [dict get $running $name channel]
    set chunk [read $channel]
    dict set running $name text "[dict get $running $name text]$chunk"
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} { set status $message }
    set run [dict get $running $name]
    dict unset running $name
    dict set run status $status
    dict set run seconds [expr {([clock milliseconds] - [dict get $run start]) / 1000.0}]
    dict set done $name $run
    global env
    set log [open [file join $env(SIGNOFF_DIR) $name.log] w]
    puts -nonewline $log [dict get $run text]
    close $log
    launch
    set finished $name
}

# Runs everything queued and returns a dict of name to figures. The first
# failed run raises an error after all runs have ended.
proc block_runs::run {} {
    variable running
    variable done
    variable finished
    variable seconds
    set done [dict create]
    launch
    while {[dict size $running] > 0} { vwait block_runs::finished }

    set results [dict create]
    set failures {}
    foreach name [dict keys $done] {
        set run [dict get $done $name]
        if {[catch {
            if {[dict get $run status] ne "ok"} { error "block run $name: ngspice failed: [dict get $run status]" }
            check $name [dict get $run text]
            dict set results $name [require $name [parse [dict get $run text]] [dict get $run figures]]
        } message]} {
            lappend failures $message
        }
        dict set seconds $name [dict get $run seconds]
    }
    if {[llength $failures] > 0} { error [join $failures \n] }
    return $results
}
