# ==============================================================================
# test_spectrum.tcl   known answers for the spectrum and DNL measurements
# ==============================================================================

source [file join [file dirname [info script]] .. scripts spectrum.tcl]

proc sine_record {count cycles amplitude {offset 512.0} {quantise 1}} {
    set pi [expr {acos(-1)}]
    set record {}
    for {set i 0} {$i < $count} {incr i} {
        set value [expr {$offset + $amplitude * sin(2.0 * $pi * $cycles * $i / $count + 0.3)}]
        lappend record [expr {$quantise ? int(floor($value)) : $value}]
    }
    return $record
}

# FFT
# A cosine of amplitude 2 in bin 3 of 16 reads 2^2/2 there and nothing else.
test fft_single_bin {
    set pi [expr {acos(-1)}]
    set record [lmap i [lsearch -all [lrepeat 16 x] x] {expr {2.0 * cos(2.0 * $pi * 3 * $i / 16)}}]
    set powers [spectrum::power $record]
    set others 0.0
    foreach k {0 1 2 4 5 6 7 8} { set others [expr {$others + [lindex $powers $k]}] }
    expr {abs([lindex $powers 3] - 2.0) < 1e-9 && $others < 1e-20}
}
test fft_dc_and_nyquist {
    set powers [spectrum::power {3 1 3 1 3 1 3 1}]
    expr {abs([lindex $powers 0] - 4.0) < 1e-9 && abs([lindex $powers 4] - 1.0) < 1e-9}
}
test fft_length_not_power_of_two_fails {
    expect_error {spectrum::power {1 2 3 4 5 6}}
}
test fft_garbled_record_fails {
    expect_error {spectrum::power {1 2 x 4}}
}
test fft_empty_record_fails {
    expect_error {spectrum::power {}}
}

# SNDR of an ideal 10-bit quantised full-scale sine
# 6.02 N + 1.76 dB is 61.96 dB for N = 10.
test sndr_ideal_ten_bits {
    set result [spectrum::figures [sine_record 4096 1967 511.999] 1967]
    expr {abs([dict get $result sndr_db] - 61.96) < 0.3}
}

# a sine at -1 dBFS has 1 dB less SNDR, and twice the quantisation step 6 dB less
test sndr_follows_step {
    set fine   [dict get [spectrum::figures [sine_record 4096 1967 456.2] 1967] sndr_db]
    set coarse [dict get [spectrum::figures [lmap value [sine_record 4096 1967 228.1 256.0] {expr {2 * $value}}] 1967] sndr_db]
    expr {abs($fine - 60.96) < 0.3 && abs($fine - $coarse - 6.02) < 0.5}
}

# A third harmonic 70 dB below the fundamental, unquantised, sets both figures.
test sfdr_known_harmonic {
    set pi [expr {acos(-1)}]
    set record {}
    for {set i 0} {$i < 1024} {incr i} {
        set phase [expr {2.0 * $pi * 101 * $i / 1024}]
        lappend record [expr {sin($phase) + pow(10, -70 / 20.0) * sin(3 * $phase)}]
    }
    set result [spectrum::figures $record 101]
    expr {abs([dict get $result sfdr_db] - 70.0) < 1e-6 && abs([dict get $result sndr_db] - 70.0) < 1e-6}
}

# The largest spur wins wherever it stands, above or below the fundamental.
test sfdr_spur_either_side {
    set pi [expr {acos(-1)}]
    set low {}
    set high {}
    for {set i 0} {$i < 256} {incr i} {
        set phase [expr {2.0 * $pi * $i / 256}]
        lappend low  [expr {sin(50 * $phase) + 0.01 * sin(7 * $phase) + 0.001 * sin(90 * $phase)}]
        lappend high [expr {sin(50 * $phase) + 0.001 * sin(7 * $phase) + 0.01 * sin(90 * $phase)}]
    }
    set a [dict get [spectrum::figures $low 50] sfdr_db]
    set b [dict get [spectrum::figures $high 50] sfdr_db]
    expr {abs($a - 40.0) < 1e-6 && abs($b - 40.0) < 1e-6}
}

test figures_bin_outside_fails {
    expect_error {spectrum::figures [sine_record 64 5 100] 40}
}

# dBFS
# A full-scale sine reads 0 dBFS in its bin, and one at half amplitude -6.02.
test dbfs_full_scale {
    set full [spectrum::dbfs [sine_record 256 17 512.0 0.0 0] 512.0]
    set half [spectrum::dbfs [sine_record 256 17 256.0 0.0 0] 512.0]
    expr {abs([lindex $full 17]) < 1e-9 && abs([lindex $half 17] + 6.0206) < 1e-3 && [llength $full] == 129}
}

# DNL and INL from a histogram
# Codes 1 to 4 are inner; code 2 hit twice as often as the others reads +0.6
# against a mean of 5/4... here the counts 4 8 4 4 give a mean of 5.
test dnl_known_histogram {
    set codes [concat 0 0 [lrepeat 4 1] [lrepeat 8 2] [lrepeat 4 3] [lrepeat 4 4] 5]
    set result [spectrum::linearity $codes 0 5]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    expr {abs([lindex $dnl 0] + 0.2) < 1e-9 && abs([lindex $dnl 1] - 0.6) < 1e-9
          && abs([lindex $inl 1] - 0.4) < 1e-9 && [dict get $result first] == 1}
}

# A wide code and a missing code, in either order, give the same worst DNL.
test dnl_worst_either_order {
    set wide_first [concat 0 [lrepeat 8 1] [lrepeat 0 2] [lrepeat 4 3] [lrepeat 4 4] 5]
    set wide_last  [concat 0 [lrepeat 4 1] [lrepeat 4 2] [lrepeat 0 3] [lrepeat 8 4] 5]
    set a [spectrum::largest [dict get [spectrum::linearity $wide_first 0 5] dnl]]
    set b [spectrum::largest [dict get [spectrum::linearity $wide_last 0 5] dnl]]
    expr {abs($a - 1.0) < 1e-9 && abs($b - 1.0) < 1e-9}
}
test dnl_code_outside_fails {
    expect_error {spectrum::linearity {0 1 2 9} 0 5}
}
test dnl_garbled_code_fails {
    expect_error {spectrum::linearity {0 1 2.5 3} 0 5}
}
test dnl_empty_record_fails {
    expect_error {spectrum::linearity {} 0 5}
}
