# ==============================================================================
# model.tcl   converter model on a coherent sine and a ramp
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_runs.tcl]
source [file join $root scripts spectrum.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VREF} {
    if {![info exists env($name)]} { puts stderr "model: $name is not set"; exit 1 }
}
set dir  $env(SIGNOFF_DIR)
set vref $env(SIGNOFF_VREF)
set started [clock milliseconds]

# record
# 1967 cycles in 4096 conversions is 2.401 MHz at 5 MS/s. The count is odd,
# so every sample falls on its own phase.
set count      4096
set cycles     1967
set ramp_codes 32
set seed       1

# ==============================================================================
# Block runs
# ==============================================================================

if {[catch {
    model_runs::queue
    set results [block_runs::run]
    set parameters [model_runs::parameters $results $vref]
} message]} {
    puts stderr "model: $message"
    exit 1
}
dict for {name seconds} $block_runs::seconds {
    puts [format "block run %-18s %6.1f s" $name $seconds]
}
dict for {name value} $parameters {
    puts "model_[string tolower $name] = $value"
}
puts "sampling_thd_db = [dict get $results sampling_error thd_db]"
dict set parameters NOISE_ON 1'b1
dict set parameters SEED $seed

# ==============================================================================
# Sine
# ==============================================================================

set alpha     [expr {([dict get $parameters ALPHA_P] + [dict get $parameters ALPHA_N]) / 2.0}]
set full      [expr {$alpha * $vref}]
set amplitude [expr {pow(10, -1 / 20.0) * $full}]
if {[catch {
    set codes [model_runs::simulate $dir sine $parameters [list sine $amplitude $cycles $count]]
    set sine [spectrum::figures $codes $cycles]
    set bins [spectrum::dbfs $codes 512.0]
} message]} {
    puts stderr "model: sine record: $message"
    exit 1
}

set rate [expr {1e9 / (24 * $model_runs::half_period)}]
set channel [open [file join $dir spectrum.csv] w]
puts $channel "frequency_hz,power_dbfs"
set bin 0
foreach value $bins {
    puts $channel [format "%.1f,%.3f" [expr {$bin * $rate / $count}] $value]
    incr bin
}
close $channel

# ==============================================================================
# Ramp
# ==============================================================================
# The ramp runs 2% past each end of the full scale with about 32 conversions
# a code, noise on.

set ramp_count [expr {int(1.04 * 1024 * $ramp_codes)}]
if {[catch {
    set ramp [model_runs::simulate $dir ramp $parameters \
        [list ramp [expr {-1.02 * $full}] [expr {1.02 * $full}] $ramp_count]]
    set linearity [spectrum::linearity $ramp 0 1023]
} message]} {
    puts stderr "model: ramp: $message"
    exit 1
}

set channel [open [file join $dir linearity.csv] w]
puts $channel "code,dnl_lsb,inl_lsb"
set code [dict get $linearity first]
foreach dnl [dict get $linearity dnl] inl [dict get $linearity inl] {
    puts $channel [format "%d,%.4f,%.4f" $code $dnl $inl]
    incr code
}
close $channel

# figures
puts "model figures from block runs at this corner, noise on, seed $seed"
puts "sndr_db = [format %.2f [dict get $sine sndr_db]]"
puts "sfdr_db = [format %.2f [dict get $sine sfdr_db]]"
puts "dnl_lsb = [format %.3f [spectrum::largest [dict get $linearity dnl]]]"
puts "inl_lsb = [format %.3f [spectrum::largest [dict get $linearity inl]]]"
puts "model_seconds = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
