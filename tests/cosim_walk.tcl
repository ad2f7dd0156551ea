# ==============================================================================
# cosim_walk.tcl   d_cosim wrapper against Icarus on the same RTL
# ==============================================================================

set root   [file normalize [file join [file dirname [info script]] ..]]
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir

set period 16
set weights {512 256 128 128 64 32 16 8 4 2 1}

# cases
set targets {}
set channel [open [file join $root tests cases cosim_walk.txt]]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lappend targets $line
}
close $channel

# decisions for a target code, greedy on the code formula
proc decisions {code weights} {
    set rest [expr {$code + 64}]
    set bits {}
    foreach weight $weights {
        if {$rest >= $weight} {
            lappend bits 1
            set rest [expr {$rest - $weight}]
        } else {
            lappend bits 0
        }
    }
    return $bits
}

# input events: time, clk rst cmpp cmpn flashh flashz flashl
# The clock rises at every multiple of the period. Reset is released half a
# period before the third rising edge, and the first conversion starts on the
# third edge after release.
set events {}
set first [expr {5 * $period}]
set conversion 0
foreach target $targets {
    set code [lindex $target 0]
    set undecided [expr {[lindex $target 1] eq "undecided"}]
    set bits [decisions $code $weights]
    set start [expr {$first + 12 * $conversion * $period}]
    set q [expr {2 * [lindex $bits 0] + [lindex $bits 1]}]
    lappend events [expr {$start + 2.5 * $period}] flash [expr {$q >= 3}] [expr {$q >= 2}] [expr {$q >= 1}]
    for {set k 1} {$k <= 9} {incr k} {
        set bit [lindex $bits [expr {$k + 1}]]
        set time [expr {$start + (2 + $k + 0.5) * $period}]
        if {$undecided && $k == 5} {
            lappend events $time cmp 0 0 0
        } else {
            lappend events $time cmp $bit [expr {!$bit}] 0
        }
    }
    incr conversion
}
set stop [expr {$first + 12 * ($conversion + 1) * $period}]
set release [expr {2.5 * $period}]

# sample times: a quarter period after each edge
# Reset falls at 1 ns, so that both simulators see its edge.
set samples {}
for {set time [expr {$period / 4.0}]} {$time < $stop} {set time [expr {$time + $period / 2.0}]} {
    lappend samples $time
}

# Icarus bench
set tb [open [file join $outdir walk_tb.sv] w]
puts $tb "`timescale 1ns/1ps"
puts $tb "module walk_tb;"
puts $tb "  reg clk = 0, rst_n = 1, cmpp = 0, cmpn = 0, fh = 0, fz = 0, fl = 0;"
puts $tb "  wire \[23:0\] controls; wire \[10:0\] code;"
puts $tb "  texsar_cosim dut(.inputs({clk, rst_n, cmpp, cmpn, fh, fz, fl}), .controls(controls), .code(code));"
puts $tb "  initial begin #$period; forever begin clk = 1; #[expr {$period / 2.0}]; clk = 0; #[expr {$period / 2.0}]; end end"
puts $tb "  initial begin #1 rst_n = 0; #[expr {$release - 1}] rst_n = 1; end"
puts $tb "  initial begin"
set now 0.0
foreach {time kind a b c} $events {
    puts $tb "    #[expr {$time - $now}] [expr {$kind eq "flash" ? "fh = $a; fz = $b; fl = $c;" : "cmpp = $a; cmpn = $b;"}]"
    set now $time
}
puts $tb "  end"
puts $tb "  initial begin"
set now 0.0
foreach time $samples {
    puts $tb "    #[expr {$time - $now}] \$display(\"%0.2f %b%b\", \$realtime, code, controls);"
    set now $time
}
puts $tb "    \$finish;"
puts $tb "  end"
puts $tb "endmodule"
close $tb

# ngspice deck
proc pwl {changes stop vdd {level 0}} {
    set points "0 [expr {$level * $vdd}]"
    foreach {time value} $changes {
        if {$value == $level} continue
        lappend points [format %.3fn $time] [expr {$level * $vdd}] \
                       [format %.3fn [expr {$time + 0.05}]] [expr {$value * $vdd}]
        set level $value
    }
    return "pwl($points)"
}
set clock {}
for {set edge $period} {$edge < $stop} {incr edge $period} {
    lappend clock $edge 1 [expr {$edge + $period / 2.0}] 0
}
set lines(flashh) {}; set lines(flashz) {}; set lines(flashl) {}; set lines(cmpp) {}; set lines(cmpn) {}
foreach {time kind a b c} $events {
    if {$kind eq "flash"} {
        lappend lines(flashh) $time $a; lappend lines(flashz) $time $b; lappend lines(flashl) $time $c
    } else {
        lappend lines(cmpp) $time $a; lappend lines(cmpn) $time $b
    }
}
set deck [open [file join $outdir walk.spice] w]
puts $deck "* co-simulation walk"
puts $deck ".param vdd=1.8"
puts $deck "vclk   s_clk    0 [pwl $clock $stop 1.8]"
puts $deck "vrst   s_rstn   0 [pwl [list 1 0 $release 1] $stop 1.8 1]"
foreach {name node} {cmpp q_cmpp cmpn q_cmpn flashh q_flashh flashz q_flashz flashl q_flashl} {
    puts $deck "v$name $node 0 [pwl $lines($name) $stop 1.8]"
}
puts $deck ".include [file join $outdir texsar_cosim.inc]"
puts $deck ".include [file join $root bench sequencer_bridges.spice]"
set outnodes {dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 s_sample s_thr s_fire s_cmpclk
    s_p256 s_p128 s_p64a s_p64b s_p32 s_p16 s_p8 s_p4 s_p2 s_p1 s_n256 s_n128 s_n64a s_n64b s_n32 s_n16 s_n8 s_n4 s_n2 s_n1}
foreach node $outnodes { puts $deck "r$node $node 0 1meg" }
puts $deck ".control"
puts $deck "set num_threads=1"
puts $deck "tran 0.1n ${stop}n"
puts $deck "linearize"
puts $deck "set wr_singlescale"
puts $deck "wrdata [file join $outdir walk.dat] [join [lmap n $outnodes {format v(%s) $n}]]"
puts $deck ".endc"
puts $deck ".end"
close $deck

# runs
file copy -force [file join $root build cosim texsar_cosim.inc] $outdir
exec iverilog -g2012 -o [file join $outdir walk.vvp] [file join $outdir walk_tb.sv] \
    [file join $root rtl texsar_cosim.v] [file join $root rtl texsar_sequencer.sv]
set icarus [exec vvp -n [file join $outdir walk.vvp]]
if {[catch {exec ngspice -b [file join $outdir walk.spice] > [file join $outdir walk.log] 2>@1} message]} {
    puts "ngspice: $message"
}
if {![file exists [file join $outdir walk.dat]]} {
    puts "cosim_walk: no ngspice output"
    exit 1
}

# traces
set reference {}
foreach line [split $icarus \n] {
    if {[regexp {^([0-9.]+) ([01xz]+)$} $line -> time bits]} { lappend reference $time $bits }
}
set rows {}
set channel [open [file join $outdir walk.dat]]
foreach line [split [read $channel] \n] {
    if {[llength $line] == [expr {[llength $outnodes] + 1}]} { lappend rows $line }
}
close $channel
proc row_at {rows time} {
    set best {}
    foreach row $rows {
        if {[lindex $row 0] * 1e9 > $time} break
        set best $row
    }
    return $best
}

# compare
set misses 0
set compared 0
set seen_high [lrepeat 35 0]
set seen_low  [lrepeat 35 0]
set codes {}
foreach {time bits} $reference {
    set row [row_at $rows $time]
    set spice ""
    foreach value [lrange $row 1 end] { append spice [expr {$value > 0.9 ? 1 : 0}] }
    incr compared
    if {$spice ne $bits} {
        incr misses
        if {$misses <= 5} { puts "cosim_walk: at $time ns Icarus $bits, d_cosim $spice" }
    }
    for {set i 0} {$i < 35} {incr i} {
        if {[string index $bits $i] eq "1"} { lset seen_high $i 1 } else { lset seen_low $i 1 }
    }
    if {[string index $bits 0] eq "1"} {
        set code [expr "0b[string range $bits 1 10]"]
        if {[lindex $codes end] ne $code || [llength $codes] == 0} { lappend codes $code }
    }
}
set expected [lmap target $targets {lindex $target 0}]
set expected [lreplace $expected end end [expr {[lindex $expected end] - 16}]]
puts "cosim_walk: $compared samples compared, $misses differ"
puts "cosim_walk: codes $codes"
set stuck [expr {35 - [tcl::mathop::+ {*}[lmap h $seen_high l $seen_low {expr {$h && $l}}]]}]
puts "cosim_walk: outputs that never toggled: $stuck"
if {$misses > 0 || $compared < 100 || $stuck > 0 || $codes ne $expected} {
    puts "cosim_walk: FAIL"
    exit 1
}
puts "cosim_walk: PASS"
