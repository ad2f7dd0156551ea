# ==============================================================================
# staircase.tcl   whole-converter staircase on transistors from reset
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model_runs.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VREF} {
    if {![info exists env($name)]} { puts stderr "staircase: $name is not set"; exit 1 }
}
set dir   $env(SIGNOFF_DIR)
set vdd   $env(SIGNOFF_VDD)
set vref  $env(SIGNOFF_VREF)
set cosim [file join $root build cosim texsar_cosim.inc]
if {![file exists $cosim]} { puts stderr "staircase: no $cosim, run make cosim first"; exit 1 }

# timing
set period     [expr {1e3 / 60.0}]
set first_edge 10.0
set release    50.0
set start      [expr {$first_edge + 5 * $period}]
set conversion [expr {12 * $period}]

# levels
# Differential levels in LSB of the nominal attenuation 0.855. The reset phase
# holds the far end of the full scale, and the first level is repeated last.
set lsb_nominal [expr {0.855 * $vref / 512.0}]
set reset_level 480
set levels {-470 -266 -246 -14 11 130 246 266 470 -470}
set common 0.9
set stop [expr {$start + [llength $levels] * $conversion + $period}]

proc input_pwl {levels reset_level sign} {
    upvar common common lsb_nominal lsb release release start start conversion conversion
    set value [expr {$common + $sign * 0.5 * $reset_level * $lsb}]
    set points [list 0 $value]
    set previous $value
    set index 0
    foreach level $levels {
        # step during the hold after the previous sampling instant
        set time [expr {$index == 0 ? $release : $start + ($index - 1) * $conversion + 40.0}]
        set value [expr {$common + $sign * 0.5 * $level * $lsb}]
        lappend points [format %.4fn $time] $previous [format %.4fn [expr {$time + 1.0}]] $value
        set previous $value
        incr index
    }
    return "pwl([join $points])"
}

# deck
set deck [file join $dir staircase.spice]
set channel [open $deck w]
puts $channel "* staircase of the whole converter
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root circuits texsar_core.spice]
.include $cosim
.include [file join $root bench sequencer_bridges.spice]

* The main comparator's preamplifier hands the latch only a few millivolts at
* ff_hot, which the default relative tolerance of 1e-3 does not resolve, so
* some last decisions took the wrong sign. The tolerance is tightened.
.options reltol=1e-4

* supplies, ramped from 0 V so that the bootstrap capacitors start empty
vdda   vdda   0 pwl(0 0 5n {vdd})
vddd   vddd   0 pwl(0 0 5n {vdd})
vssa   vssa   0 0
vssd   vssd   0 0
vrefs  vref_src 0 pwl(0 0 5n {vref})
rref   vref_src vref_wire 1
lref   vref_wire vref 1n

* clock and reset
vclks  clk_src 0 pulse(0 {vdd} [format %.4fn [expr {$first_edge - 0.1}]] 0.2n 0.2n [format %.4fn [expr {$period / 2 - 0.2}]] [format %.4fn $period])
rclk   clk_src clk 50
vrsts  rst_src 0 pwl(0 0 [format %.4fn $release] 0 [format %.4fn [expr {$release + 0.2}]] {vdd})
rrst   rst_src rst_n 50

* inputs through the source impedance
vinps  vinp_src 0 [input_pwl $levels $reset_level 1]
rinp   vinp_src vinp 50
cinp   vinp 0 2p
vinns  vinn_src 0 [input_pwl $levels $reset_level -1]
rinn   vinn_src vinn 50
cinn   vinn 0 2p

xcore vinp vinn vref clk rst_n vdda vssa vddd vssd s_clk s_rstn
+ s_sample s_thr s_fire s_cmpclk
+ s_p256 s_p128 s_p64a s_p64b s_p32 s_p16 s_p8 s_p4 s_p2 s_p1
+ s_n256 s_n128 s_n64a s_n64b s_n32 s_n16 s_n8 s_n4 s_n2 s_n1
+ q_cmpp q_cmpn q_flashh q_flashz q_flashl texsar_core

.control
set num_threads=1
save v(clk) v(xcore.cmpclk) v(xcore.cmpp) v(xcore.cmpn) v(xcore.topp) v(xcore.topn) v(vref)
+ v(xcore.sample) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ i(vdda) i(vrefs)
tran 0.1n [format %.4fn $stop]
set wr_singlescale
set wr_vecnames=0
wrdata [file join $dir staircase.dat] v(clk) v(xcore.cmpclk) v(xcore.cmpp) v(xcore.cmpn) v(xcore.topp) v(xcore.topn) v(vref) v(xcore.sample) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vdda) i(vrefs)
.endc
.end"
close $channel

# transistor run, with the model's block runs beside it
# The block runs take two processes, so that with the transistor run the
# staircase holds three.
set log [file join $dir staircase.log]
set transistors [open "|ngspice -b [list $deck] 2>@1" r]
fconfigure $transistors -blocking 0
set transistor_text ""
proc transistor_output {} {
    global transistors transistor_text transistor_done
    append transistor_text [read $transistors]
    if {![eof $transistors]} return
    fconfigure $transistors -blocking 1
    if {[catch {close $transistors} message]} {
        puts stderr "staircase: ngspice failed: $message"
    }
    set transistor_done 1
}
fileevent $transistors readable transistor_output

set block_runs::limit 2
if {[catch {
    model_runs::queue
    set parameters [model_runs::parameters [block_runs::run] $vref]
    dict set parameters NOISE_ON 1'b0
    set model_codes [model_runs::simulate $dir staircase_model $parameters \
        [list levels [lmap level $levels {expr {$level * $lsb_nominal}}]]]
} message]} {
    puts stderr "staircase: model: $message"
    set model_codes {}
}

if {![info exists transistor_done]} { vwait transistor_done }
set channel [open $log w]
puts -nonewline $channel $transistor_text
close $channel
set names {clk cmpclk cmpp cmpn topp topn vref sample dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ivdda ivref}
if {[catch {set table [measure::read_table [file join $dir staircase.dat] $names]} message]} {
    puts stderr "staircase: $message"
    exit 1
}
set time [dict get $table time]
proc wave {name} { upvar table table; return [dict get $table $name] }
set half [expr {$vdd / 2.0}]

# codes
# A code stands on dout while dvalid is high, in cycle 0 of the next conversion.
set codes {}
for {set m 0} {$m < [llength $levels]} {incr m} {
    set when [expr {($start + ($m + 1) * $conversion + 0.5 * $period) * 1e-9}]
    if {[measure::value_at $time [wave dvalid] $when] < $half} {
        puts stderr "staircase: no dvalid for conversion $m"
        exit 1
    }
    set bits [lmap bit {dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0} {measure::value_at $time [wave $bit] $when}]
    lappend codes [measure::code $bits $half]
}
set volts [lmap level $levels {expr {$level * $lsb_nominal}}]
set inl [measure::inl $volts $codes]
lassign [measure::best_fit $volts $codes] slope offset
set lsb [expr {1.0 / $slope}]

# comparison cycles
set cycles {}
set settles {}
set vrefs {}
set conversions {}
set undecided 0
set wrong 0
for {set m 0} {$m < [llength $levels]} {incr m} {
    set begin [expr {$start + $m * $conversion}]
    for {set k 1} {$k <= 9} {incr k} {
        set update [expr {($begin + (2 + $k) * $period) * 1e-9}]
        if {[catch {measure::comparison $table $update [expr {$period * 1e-9}] $half $lsb} result]} {
            puts stderr "staircase: conversion $m, comparison $k: $result"
            exit 1
        }
        if {[dict get $result decision] eq ""} { incr undecided }
        incr wrong [measure::against [dict get $result side] [dict get $result difference_lsb] 0.25]
        set cycle [dict get $result cycle_ns]
        lappend cycles $cycle
        lappend settles [dict get $result settle_lsb]
        lappend vrefs [expr {-[dict get $result vref]}]
        set cycle_text [expr {$cycle > 1e90 ? "failed" : [format "%.3f ns" $cycle]}]
        puts [format "conversion %d comparison %d: vref %.4f V, plates %+.3f LSB, decision %s, plate error %.3f LSB, cycle %s" \
            $m $k [dict get $result vref] [dict get $result difference_lsb] [dict get $result side] \
            [dict get $result settle_lsb] $cycle_text]
    }

    # The conversion ends with the ninth decision, timed from cycle 0.
    set last [dict get $result decision]
    lappend conversions [expr {$last eq "" ? 1e99 : ($last - $begin * 1e-9) * 1e9}]
}
set cycle_worst      [lindex [measure::worst $cycles] 0]
set settle_worst     [lindex [measure::worst $settles] 0]
set vref_lowest      [expr {-[lindex [measure::worst $vrefs] 0]}]
set conversion_worst [lindex [measure::worst $conversions] 0]

# power over whole conversions
set from [expr {$start * 1e-9}]
set to   [expr {($start + [llength $levels] * $conversion) * 1e-9}]
set power [expr {-($vdd * [measure::average $time [wave ivdda] $from $to] + $vref * [measure::average $time [wave ivref] $from $to]) * 1e6}]

# model agreement
# The model runs the same levels with this corner's block runs and its noise
# off, because transistors are silent in transient.
set model_error {}
set channel [open [file join $dir staircase_codes.csv] w]
puts $channel "level_lsb,input_v,code,model_code"
foreach level $levels code $codes model_code $model_codes {
    puts $channel [format "%d,%.6f,%d,%s" $level [expr {$level * $lsb_nominal}] $code $model_code]
    if {$model_code ne ""} { lappend model_error [expr {abs($model_code - $code)}] }
}
close $channel

# figures
puts "staircase codes: [join $codes]"
puts "model codes: [join $model_codes]"
puts "inl_lsb = [format %.3f $inl]"
puts "lsb_mv = [format %.4f [expr {$lsb * 1e3}]]"
puts "cycle_ns = [format %.3f $cycle_worst]"
puts "conversion_ns = [format %.3f $conversion_worst]"
puts "undecided = $undecided"
puts "wrong_decisions = $wrong"
puts "settle_error_lsb = [format %.3f $settle_worst]"
puts "vref_lowest_v = [format %.4f $vref_lowest]"
puts "power_uw = [format %.2f $power]"
if {[llength $model_error] == [llength $codes]} {
    puts "model_error_lsb = [lindex [measure::worst $model_error] 0]"
} else {
    puts stderr "staircase: the model gave no codes, so no model_error_lsb"
    exit 1
}
