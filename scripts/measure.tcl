# ==============================================================================
# measure.tcl   waveform and code measurements of the benches
# ==============================================================================

namespace eval measure {}

# table from wrdata
# wrdata with wr_singlescale writes one time column and then one column a
# vector. Every row must hold that many numbers.
proc measure::read_table {path names} {
    if {![file exists $path]} { error "no waveform file $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set columns [expr {[llength $names] + 1}]
    set table [dict create time {}]
    foreach name $names { dict set table $name {} }
    set rows 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $columns} { error "row [expr {$rows + 1}] of $path has [llength $line] columns, not $columns" }
        foreach value $line {
            if {![string is double -strict $value]} { error "row [expr {$rows + 1}] of $path holds '$value'" }
        }
        dict lappend table time [lindex $line 0]
        foreach name $names value [lrange $line 1 end] { dict lappend table $name $value }
        incr rows
    }
    if {$rows < 2} { error "$path holds $rows rows" }
    return $table
}

# value at a time, linear between samples
proc measure::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# crossings of a level in one direction (rise or fall), as interpolated times
proc measure::crossings {times values level direction {from -1e99} {to 1e99}} {
    if {$direction ni {rise fall}} { error "direction must be rise or fall, not $direction" }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up   [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set crossing [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
            if {$crossing >= $from && $crossing <= $to} { lappend found $crossing }
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# first crossing after a time, or an empty string
proc measure::first_crossing {times values level direction from {to 1e99}} {
    return [lindex [crossings $times $values $level $direction $from $to] 0]
}

# least-squares line through points
proc measure::best_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} { error "best_fit needs two or more equal-length lists" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} { error "best_fit: all x values are equal" }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $offset]
}

# largest distance of a code from the best-fit line, in codes
proc measure::inl {levels codes} {
    lassign [best_fit $levels $codes] slope offset
    set worst 0.0
    foreach level $levels code $codes {
        set distance [expr {abs($code - ($slope * $level + $offset))}]
        if {$distance > $worst} { set worst $distance }
    }
    return $worst
}

# code from bit voltages, highest bit first
proc measure::code {bits threshold} {
    set code 0
    foreach bit $bits { set code [expr {2 * $code + ($bit > $threshold)}] }
    return $code
}

# average of a waveform between two times, by trapezoids
proc measure::average {times values from to} {
    if {$to <= $from} { error "average: empty interval $from to $to" }
    set area 0.0
    set t0 $from
    set v0 [value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set area [expr {$area + 0.5 * ($v0 + $value) * ($time - $t0)}]
        set t0 $time
        set v0 $value
    }
    set v1 [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($v0 + $v1) * ($to - $t0)}]
    return [expr {$area / ($to - $from)}]
}

# largest of a list, with the index where it stands
proc measure::worst {values} {
    if {[llength $values] == 0} { error "worst: no values" }
    set index 0
    set largest [lindex $values 0]
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > $largest} {
            set largest [lindex $values $i]
            set index $i
        }
    }
    return [list $largest $index]
}

# settling error left at the last of equally spaced samples
# The comparator kicks the plates back once it fires, so the settled value is
# not seen. A plate that moves monotonically over the last three samples is
# extrapolated as a single exponential (Aitken), and one that keeps its speed
# or speeds up without a turn has not settled. A plate that turns within the
# samples rings about its settled value, which then lies within the range it
# swept, so the error is bounded by the farthest sample. Steps below the floor
# are solver noise or creep on a settled plate, and a last step below it
# leaves no more than the last two steps.
proc measure::residue {samples floor} {
    if {[llength $samples] < 3} { error "residue: [llength $samples] samples, at least 3 needed" }
    foreach value [concat $samples [list $floor]] {
        if {![string is double -strict $value]} { error "residue: '$value' is not a number" }
    }
    lassign [lrange $samples end-2 end] first second third
    set early [expr {$second - $first}]
    set late  [expr {$third - $second}]
    set turns 0
    set previous 0
    foreach a [lrange $samples 0 end-1] b [lrange $samples 1 end] {
        set step [expr {$b - $a}]
        if {abs($step) < $floor} continue
        set sign [expr {$step > 0 ? 1 : -1}]
        if {$previous != 0 && $sign != $previous} { set turns 1 }
        set previous $sign
    }
    set reach 0.0
    foreach value $samples { set reach [expr {max($reach, abs($value - $third))}] }

    if {$turns} { return $reach }
    if {abs($late) < $floor} { return [expr {abs($early) + abs($late)}] }
    set ratio [expr {$early == 0 ? 1e99 : $late / $early}]
    if {$ratio > 0 && $ratio < 1} { return [expr {abs($late) * $ratio / (1 - $ratio)}] }
    return 1e99
}

# one SAR comparison
# The comparison is timed from the clock edge that updated the DAC to the
# first comparator output crossing half the supply after the comparator clock
# rose and before the next registering edge. A comparison with no decision, or
# with a plate error over half an LSB, has an infinite cycle time.
proc measure::comparison {table update period half lsb} {
    foreach name {time cmpclk cmpp cmpn topp topn vref} {
        if {![dict exists $table $name]} { error "comparison: no waveform $name" }
    }
    set time [dict get $table time]
    set fire [first_crossing $time [dict get $table cmpclk] $half rise [expr {$update + 1e-9}]]
    if {$fire eq "" || $fire > $update + $period} {
        error "comparison: no comparator clock within the cycle after [expr {$update * 1e9}] ns"
    }
    set register [expr {$update + $period}]
    set up   [first_crossing $time [dict get $table cmpp] $half rise $fire $register]
    set down [first_crossing $time [dict get $table cmpn] $half rise $fire $register]
    set decided [lsort -real [concat $up $down]]
    set decision [lindex $decided 0]
    set side [expr {$decision eq "" ? "" : ($decision eq $up ? "p" : "n")}]

    set difference {}
    foreach before {4 3 2 1 0} {
        set at [expr {$fire - $before * 1e-9}]
        lappend difference [expr {[value_at $time [dict get $table topp] $at] - [value_at $time [dict get $table topn] $at]}]
    }
    set settle [expr {[residue $difference [expr {0.05 * $lsb}]] / $lsb}]

    if {$decision eq "" || $settle > 0.5} {
        set cycle 1e99
    } else {
        set cycle [expr {($decision - $update) * 1e9}]
    }
    return [dict create fire $fire decision $decision side $side cycle_ns $cycle settle_lsb $settle \
        difference_lsb [expr {[lindex $difference end] / $lsb}] vref [value_at $time [dict get $table vref] $fire]]
}

# decision against the sign of the plate difference
# A rising p output means topp stood above topn. A difference within the
# margin may go either way, and no decision is never against.
proc measure::against {side difference margin} {
    if {$side ni {p n ""}} { error "against: side must be p, n or empty, not '$side'" }
    if {![string is double -strict $difference] || ![string is double -strict $margin]} {
        error "against: difference '$difference' and margin '$margin' must be numbers"
    }
    expr {($side eq "p" && $difference < -$margin) || ($side eq "n" && $difference > $margin)}
}
