# ==============================================================================
# logic.tcl   sequencer reset test and model bench in Icarus
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set dir  [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
set rtl  [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $root rtl]}]
file mkdir $dir

# reset test
# Power comes up with reset asserted and every flop unknown. Reset is
# released 0.1 ns after a rising edge in one run and 0.1 ns before one in the
# other. Every output bit is sampled twice a cycle from one period after power
# up, and each unknown bit counts.
set period 16.667
set unknowns 0
# Rising edges fall at odd multiples of half a period.
foreach {name release} [list after [expr {3.5 * $period + 0.1}] before [expr {3.5 * $period - 0.1}]] {
    set tb [file join $dir reset_$name.sv]
    set channel [open $tb w]
    puts $channel "`timescale 1ns/1ps
module reset_tb;
  reg clk = 0, rst_n = 0;
  reg cmp_p = 0, cmp_n = 0;
  reg \[2:0\] flash = 3'b000;
  wire \[23:0\] controls;
  wire \[10:0\] code;
  integer unknown = 0, t;
  real sample_edge = -1;
  texsar_cosim dut(.inputs({clk, rst_n, cmp_p, cmp_n, flash}), .controls(controls), .code(code));
  always #[expr {$period / 2}] clk = ~clk;
  initial #[expr {$release}] rst_n = 1;
  always @(negedge clk) begin cmp_p <= \$random; cmp_n <= 0; flash <= \$random; end
  always @(posedge controls\[23\]) if (sample_edge < 0) sample_edge = \$realtime;
  initial begin
    #[expr {$period}];
    for (t = 0; t < 60; t = t + 1) begin
      #[expr {$period / 2}];
      if (^{controls, code} === 1'bx) unknown = unknown + \$countbits({controls, code}, 1'bx, 1'bz);
      if (rst_n == 0 && (controls !== 24'd0 || code !== 11'd0)) unknown = unknown + 1000;
    end
    \$display(\"unknown %0d first_sample %0.2f\", unknown, sample_edge);
    \$finish;
  end
endmodule"
    close $channel
    set vvp [file join $dir reset_$name.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp $tb [file join $rtl texsar_cosim.v] [file join $rtl texsar_sequencer.sv]} message]} {
        puts stderr "logic: iverilog failed: $message"
        exit 1
    }
    set output [exec vvp -n $vvp]
    if {![regexp {unknown (\d+) first_sample ([-0-9.]+)} $output -> count first]} {
        puts stderr "logic: no result from the reset test: $output"
        exit 1
    }
    # The first conversion starts on the third rising edge after release.
    set expected [expr {(ceil($release / $period - 0.5) + 0.5 + 2) * $period}]
    if {abs($first - $expected) > 0.01} {
        puts stderr "logic: first sample at $first ns, expected $expected ns"
        incr count
    }
    puts "reset release $name the edge: $count unknown or wrong output bits, first sample at $first ns"
    incr unknowns $count
}
puts "reset_unknowns = $unknowns"

# self-checking bench around the model
# The model runs with its ideal defaults, so every code without a forced
# undecided comparison must lie within 1 LSB of the ideal transfer.
set vvp [file join $dir logic_tb.vvp]
set sources [list [file join $root bench logic_tb.sv] [file join $rtl texsar_sequencer.sv] [file join $rtl texsar_analog_model.sv]]
if {[catch {exec iverilog -g2012 -s logic_tb -o $vvp {*}$sources} message]} {
    puts stderr "logic: iverilog failed on the model bench: $message"
    exit 1
}
if {[catch {exec vvp -n $vvp} output]} {
    puts stderr "logic: the model bench did not finish: $output"
    exit 1
}
puts [join [lrange [split [string trim $output] \n] 0 end-1] \n]
if {![regexp {conversions (\d+) failures (\d+)} $output -> conversions failures]} {
    puts stderr "logic: no result from the model bench"
    exit 1
}
if {$conversions == 0} {
    puts stderr "logic: the model bench converted nothing"
    exit 1
}
puts "conversions = $conversions"
puts "failures = $failures"

