# ==============================================================================
# test_measure.tcl   known answers for the bench measurements
# ==============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# best-fit line
test best_fit_known_line {
    lassign [measure::best_fit {0 1 2 3} {2 5 8 11}] slope offset
    expr {[close_to $slope 3.0 1e-9] && [close_to $offset 2.0 1e-9]}
}
test best_fit_needs_points {
    expect_error {measure::best_fit {1} {2}}
}

# INL
# One code 2 high in the middle of a line: the fit moves by a fifth of it.
test inl_single_bump {
    set value [measure::inl {0 1 2 3 4} {0 1 4 3 4}]
    close_to $value 1.6 1e-9
}
test inl_straight_is_zero {
    close_to [measure::inl {-1 0 1} {10 20 30}] 0.0 1e-9
}

# crossings
set ramp_times  {0 1 2 3 4}
set ramp_values {0 1 2 1 0}
test rise_crossing {
    set found [measure::crossings $::ramp_times $::ramp_values 0.5 rise]
    expr {[llength $found] == 1 && [close_to [lindex $found 0] 0.5 1e-9]}
}
test fall_crossing {
    set found [measure::crossings $::ramp_times $::ramp_values 0.5 fall]
    expr {[llength $found] == 1 && [close_to [lindex $found 0] 3.5 1e-9]}
}
test first_crossing_after {
    set found [measure::first_crossing $::ramp_times $::ramp_values 1.5 fall 1.0]
    close_to $found 2.5 1e-9
}
test crossing_bad_direction {
    expect_error {measure::crossings {0 1} {0 1} 0.5 up}
}

# interpolation
test value_between_samples {
    close_to [measure::value_at {0 2} {0 4} 0.5] 1.0 1e-12
}
test value_outside_fails {
    expect_error {measure::value_at {0 1} {0 1} 2}
}

# average
# A triangle from 0 to 2 and back averages 1; half of it averages 0.5 to 1.
test average_triangle {
    close_to [measure::average $::ramp_times $::ramp_values 0 4] 1.0 1e-9
}
test average_part {
    close_to [measure::average $::ramp_times $::ramp_values 0 1] 0.5 1e-9
}
test average_empty_fails {
    expect_error {measure::average {0 1} {0 1} 1 1}
}

# code from bits
test code_msb_first {
    expr {[measure::code {1.8 0 0 0.1} 0.9] == 8}
}
test code_lsb {
    expr {[measure::code {0 0 0 1.7} 0.9] == 1}
}

# worst
test worst_both_orders {
    expr {[measure::worst {1 5 3}] eq {5 1} && [measure::worst {5 1 3}] eq {5 0} && [measure::worst {3 1 5}] eq {5 2}}
}

# waveform files
test table_missing_fails {
    expect_error {measure::read_table /nonexistent/texsar.dat {a}}
}
test table_garbled_fails {
    set path [file join $::scratch garbled.dat]
    set channel [open $path w]
    puts $channel "0 1\n1e-9 abc"
    close $channel
    expect_error {measure::read_table $path {a}}
}
test table_short_row_fails {
    set path [file join $::scratch short.dat]
    set channel [open $path w]
    puts $channel "0 1 2\n1e-9 2"
    close $channel
    expect_error {measure::read_table $path {a b}}
}
test table_reads_columns {
    set path [file join $::scratch good.dat]
    set channel [open $path w]
    puts $channel "0 1 2\n1e-9 3 4"
    close $channel
    set table [measure::read_table $path {a b}]
    expr {[dict get $table b] eq {2 4} && [dict get $table time] eq {0 1e-9}}
}

# INL picks the largest distance wherever it stands
# A bump of 3 at either end of six points leaves 10/7 after the fit.
test inl_worst_first_or_last {
    set first [measure::inl {0 1 2 3 4 5} {3 1 2 3 4 5}]
    set last  [measure::inl {0 1 2 3 4 5} {0 1 2 3 4 2}]
    expr {[close_to $first [expr {10.0 / 7}] 1e-9] && [close_to $last [expr {10.0 / 7}] 1e-9]}
}

# one comparison on made-up waveforms
# The DAC updates at 2 ns, the comparator clock rises at 10.3 ns and a
# decision crosses half the supply at 12 ns, so the cycle is 10 ns.
proc step_wave {times at from to} {
    lmap t $times {expr {$t < $at ? $from : ($t > $at + 0.2e-9 ? $to : $from + ($to - $from) * ($t - $at) / 0.2e-9)}}
}
proc comparison_table {args} {
    set times {}
    for {set i 0} {$i <= 600} {incr i} { lappend times [expr {$i * 0.05e-9}] }
    set table [dict create time $times \
        cmpclk [step_wave $times 10.2e-9 0 1.8] \
        cmpp   [step_wave $times 11.9e-9 0 1.8] \
        cmpn   [lrepeat 601 0.0] \
        topp   [lmap t $times {expr {$t < 2e-9 ? 0.51 : 0.5 + 0.01 * exp(-($t - 2e-9) / 0.5e-9)}}] \
        topn   [lrepeat 601 0.4] \
        vref   [lrepeat 601 1.1]]
    foreach {name wave} $args { dict set table $name $wave }
    return $table
}
set ::period 16.6667e-9

test comparison_known_cycle {
    set result [measure::comparison [comparison_table] 2e-9 $::period 0.9 1.8e-3]
    expr {[close_to [dict get $result cycle_ns] 10.0 0.01] && [dict get $result settle_lsb] < 0.01
          && [close_to [dict get $result vref] 1.1 1e-9]}
}
test comparison_decision_on_n_side {
    set times [dict get [comparison_table] time]
    set table [comparison_table cmpp [lrepeat 601 0.0] cmpn [step_wave $times 10.9e-9 0 1.8]]
    set result [measure::comparison $table 2e-9 $::period 0.9 1.8e-3]
    close_to [dict get $result cycle_ns] 9.0 0.01
}
test comparison_falling_output_is_no_decision {
    set times [dict get [comparison_table] time]
    set table [comparison_table cmpp [step_wave $times 11.9e-9 1.8 0]]
    set result [measure::comparison $table 2e-9 $::period 0.9 1.8e-3]
    expr {[dict get $result decision] eq "" && [dict get $result cycle_ns] > 1e90}
}
test comparison_unsettled_plate_fails {
    set times [dict get [comparison_table] time]
    set table [comparison_table topp [lmap t $times {expr {0.5 + 0.2 * exp(-$t / 3e-9)}}]]
    set result [measure::comparison $table 2e-9 $::period 0.9 1.8e-3]
    expr {[dict get $result settle_lsb] > 0.5 && [dict get $result cycle_ns] > 1e90}
}
# A plate 0.8 LSB from its settled value at the firing edge, settling with
# a time constant of 5 ns, moves only 0.26 LSB over the last 2 ns and passed
# the earlier check. Measured against the settled value, it fails.
test comparison_slow_plate_fails {
    set times [dict get [comparison_table] time]
    set error [expr {0.8 * 1.8e-3}]
    set fire 10.3e-9
    set table [comparison_table topp [lmap t $times {expr {0.5 + $error * exp(-($t - $fire) / 5e-9)}}]]
    set result [measure::comparison $table 2e-9 $::period 0.9 1.8e-3]
    expr {[close_to [dict get $result settle_lsb] 0.8 0.02] && [dict get $result cycle_ns] > 1e90}
}
test comparison_slow_plate_falling_fails {
    set times [dict get [comparison_table] time]
    set error [expr {-0.8 * 1.8e-3}]
    set fire 10.3e-9
    set table [comparison_table topn [lmap t $times {expr {0.4 + $error * exp(-($t - $fire) / 5e-9)}}]]
    set result [measure::comparison $table 2e-9 $::period 0.9 1.8e-3]
    expr {[close_to [dict get $result settle_lsb] 0.8 0.02] && [dict get $result cycle_ns] > 1e90}
}

# settling residue
# Samples 1 ns apart of 1 mV e^(-t/2ns): the tail beyond the last is
# 1 mV e^-2 e^-0.5 / (1 - e^-0.5).
test residue_known_exponential {
    set samples [lmap t {0 1 2 3 4} {expr {1e-3 * exp(-$t / 2.0)}}]
    set expected [expr {1e-3 * exp(-2.0)}]
    close_to [measure::residue $samples 1e-5] $expected 1e-9
}
test residue_falling_exponential {
    set samples [lmap t {0 1 2 3 4} {expr {0.9 - 1e-3 * exp(-$t / 2.0)}}]
    close_to [measure::residue $samples 1e-5] [expr {1e-3 * exp(-2.0)}] 1e-9
}
test residue_growing_tail_fails {
    expr {[measure::residue {0.0 0.0 1e-3 3e-3} 1e-5] > 1e90}
}
test residue_growing_ramp_fails {
    expr {[measure::residue {0.5 0.5001 0.50021} 1e-5] > 1e90}
}

# A plate ringing about 0.5 V with 0.4 mV swings: the error is bounded by
# the farthest sample from the last, the trough or the crest that came first.
test residue_ringing_is_bounded_by_its_swing {
    set one [measure::residue {0.4996 0.5004 0.4998 0.5001 0.5} 1e-5]
    set two [measure::residue {0.5004 0.4996 0.5002 0.4999 0.5} 1e-5]
    expr {[close_to $one 4e-4 1e-12] && [close_to $two 4e-4 1e-12]}
}
# A last step under the floor ends the tail: the error is the last two steps.
test residue_last_step_under_the_floor {
    close_to [measure::residue {0.5010 0.5002 0.50009 0.5 0.500005} 2e-5] 9.5e-5 1e-12
}
test residue_settled_plate {
    close_to [measure::residue {0.5 0.5 0.5000005 0.5000008} 1e-5] 8e-7 1e-12
}
test residue_garbled_input_fails {
    expect_error {measure::residue {0.5 nan 0.5} 1e-5}
}
test residue_missing_input_fails {
    expect_error {measure::residue {0.5 0.5} 1e-5}
}

test comparison_missing_clock_fails {
    expect_error {measure::comparison [comparison_table cmpclk [lrepeat 601 0.0]] 2e-9 $::period 0.9 1.8e-3}
}
test comparison_missing_wave_fails {
    set table [comparison_table]
    dict unset table topn
    expect_error {measure::comparison $table 2e-9 $::period 0.9 1.8e-3}
}

test comparison_side_and_difference {
    set result [measure::comparison [comparison_table] 2e-9 $::period 0.9 1.8e-3]
    expr {[dict get $result side] eq "p" && [close_to [dict get $result difference_lsb] [expr {0.1 / 1.8e-3}] 0.01]}
}
test comparison_side_n {
    set times [dict get [comparison_table] time]
    set table [comparison_table cmpp [lrepeat 601 0.0] cmpn [step_wave $times 10.9e-9 0 1.8]]
    expr {[dict get [measure::comparison $table 2e-9 $::period 0.9 1.8e-3] side] eq "n"}
}

# decisions against the plate difference
test against_both_signs {
    expr {[measure::against p -0.5 0.25] && [measure::against n 0.5 0.25]
          && ![measure::against p 0.5 0.25] && ![measure::against n -0.5 0.25]}
}
test against_within_margin {
    expr {![measure::against p -0.2 0.25] && ![measure::against n 0.2 0.25] && ![measure::against "" 3.0 0.25]}
}
test against_garbled_fails {
    expr {[expect_error {measure::against q 0.5 0.25}] && [expect_error {measure::against p x 0.25}]}
}
