# ==============================================================================
# spectrum.tcl   coherent spectrum, SNDR, SFDR and code-histogram DNL
# ==============================================================================

namespace eval spectrum {}

# record check
proc spectrum::numbers {record what} {
    if {[llength $record] == 0} { error "$what is empty" }
    foreach value $record {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$what holds '$value'"
        }
    }
}

# radix-2 FFT of a real record, as lists of real and imaginary parts
proc spectrum::fft {record} {
    numbers $record "record"
    set count [llength $record]
    set bits 0
    while {(1 << $bits) < $count} { incr bits }
    if {(1 << $bits) != $count || $count < 4} { error "record length $count is not a power of 2" }

    # bit-reversed order
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set j 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$i & (1 << $b)} { set j [expr {$j | (1 << ($bits - 1 - $b))}] }
        }
        lset re $j [expr {double([lindex $record $i])}]
    }

    # butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set ar [lindex $re $start]
                set ai [lindex $im $start]
                set br [lindex $re $other]
                set bi [lindex $im $other]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset re $start [expr {$ar + $tr}]
                lset im $start [expr {$ai + $ti}]
                lset re $other [expr {$ar - $tr}]
                lset im $other [expr {$ai - $ti}]
            }
        }
    }
    return [list $re $im]
}

# one-sided power of each bin from DC to Nyquist, in squared record units
# A sine of amplitude A in a bin reads A^2/2.
proc spectrum::power {record} {
    lassign [fft $record] re im
    set count [llength $record]
    set half [expr {$count / 2}]
    set powers {}
    for {set k 0} {$k <= $half} {incr k} {
        set magnitude [expr {([lindex $re $k] ** 2 + [lindex $im $k] ** 2) / double($count) ** 2}]
        lappend powers [expr {($k == 0 || $k == $half) ? $magnitude : 2.0 * $magnitude}]
    }
    return $powers
}

# SNDR and SFDR of a coherent, windowless record with the sine in one bin
# DC is left out. Everything else that is not the fundamental is noise and
# distortion, and the largest such bin sets the SFDR.
proc spectrum::figures {record cycles} {
    set powers [power $record]
    set half [expr {[llength $powers] - 1}]
    if {$cycles < 1 || $cycles >= $half} { error "fundamental bin $cycles lies outside 1 to [expr {$half - 1}]" }
    set signal [lindex $powers $cycles]
    if {$signal <= 0} { error "no signal in bin $cycles" }
    set rest 0.0
    set spur 0.0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $cycles} continue
        set value [lindex $powers $k]
        set rest [expr {$rest + $value}]
        if {$value > $spur} { set spur $value }
    }
    set floor 1e-30
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / max($rest, $floor))}] \
        sfdr_db [expr {10.0 * log10($signal / max($spur, $floor))}] \
        signal  $signal]
}

# bins in dB against a full-scale sine of the given amplitude
proc spectrum::dbfs {record amplitude} {
    set full [expr {$amplitude * $amplitude / 2.0}]
    lmap value [power $record] {expr {10.0 * log10(max($value, 1e-30) / $full)}}
}

# DNL and INL from a ramp's code histogram
# The end codes collect the overrange and are left out. Every code between
# them is expected equally often.
proc spectrum::linearity {codes lowest highest} {
    numbers $codes "code record"
    if {$highest - $lowest < 3} { error "code range $lowest to $highest is too short" }
    set counts [lrepeat [expr {$highest + 1}] 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < $lowest || $code > $highest} {
            error "code '$code' lies outside $lowest to $highest"
        }
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    set inner [lrange $counts [expr {$lowest + 1}] [expr {$highest - 1}]]
    set total 0
    foreach count $inner { incr total $count }
    if {$total == 0} { error "no code between $lowest and $highest" }
    set mean [expr {double($total) / [llength $inner]}]
    set dnl {}
    set inl {}
    set sum 0.0
    foreach count $inner {
        set value [expr {$count / $mean - 1.0}]
        set sum [expr {$sum + $value}]
        lappend dnl $value
        lappend inl $sum
    }
    return [dict create first [expr {$lowest + 1}] dnl $dnl inl $inl]
}

# largest magnitude of a list
proc spectrum::largest {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > $worst} { set worst [expr {abs($value)}] }
    }
    return $worst
}
