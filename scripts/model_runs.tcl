# ==============================================================================
# model_runs.tcl   model parameters from block runs, and Icarus runs
# ==============================================================================

source [file join [file dirname [info script]] block_runs.tcl]

namespace eval model_runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable half_period 8.333
    variable groups {256 128 64a 64b 32 16 8 4 2 1}
}

# ==============================================================================
# Block runs
# ==============================================================================

proc model_runs::queue {} {
    variable groups
    set weights {alpha_p alpha_n}
    foreach side {p n} {
        foreach group $groups { lappend weights weight_$side$group }
    }
    # Four bisection steps place each flash threshold to 4 mV, which is ample
    # inside the redundancy's 117 mV, and take about half the run time. The
    # model takes no slave timing, so the slave opening is not measured: a
    # sampler whose gate never clears the top plate by 0.9 V would void the
    # run for a figure the model does not use.
    set slave_timing {meas tran master_open when master_drive=0.9 fall=1 td=20n
meas tran slave_open  when slave_drive=0.9 fall=1 td=20n
let value = (slave_open - master_open) * 1e9
set slave_delay = "$&value"}
    set flash_edits [list "repeat 7" "repeat 4" $slave_timing "" \
        {echo "slave_delay_ns = $slave_delay"} ""]
    block_runs::add flash          [block_runs::deck flash flash $flash_edits] \
        {error_high_mv error_zero_mv error_low_mv dac_step_v}
    block_runs::add sampling_error [block_runs::deck sampling_error sampling_error] \
        {sample_offset_mv sample_gain_error sample_c2_per_v sample_c3_per_v2 sample_delay_ps
         sample_delay_v_ps sample_delay_v2_ps thd_db}
    block_runs::add cdac_weights   [block_runs::deck cdac_weights cdac_weights] $weights
    block_runs::add noise          [block_runs::deck noise noise] {input_uv_rms}
    block_runs::add comparator_offset [block_runs::deck comparator_offset comparator_offset] \
        {offset_c1_mv offset_c2_mv offset_c9_mv}
}

# model parameters, in volts, seconds and LSB of weight
proc model_runs::parameters {results vref} {
    variable groups
    set cdac   [dict get $results cdac_weights]
    set sample [dict get $results sampling_error]
    set flash  [dict get $results flash]
    set offset [dict get $results comparator_offset]
    # The weight bench holds the array alone, so its attenuation misses the
    # sampler, slave, comparator and wiring loads of the top plates (about
    # 0.6%, 3 LSB at the ends of the full scale). The flash run steps C256
    # with every load in place, and its step sets the attenuation of both
    # sides in the ratio of the weight bench.
    set alpha_p [expr {abs([dict get $flash dac_step_v]) * 512.0 / ($vref * [dict get $cdac weight_p256])}]
    set alpha_n [expr {$alpha_p * [dict get $cdac alpha_n] / [dict get $cdac alpha_p]}]
    set values [dict create VREF $vref ALPHA_P $alpha_p ALPHA_N $alpha_n]
    foreach side {p n} {
        foreach group $groups {
            dict set values WEIGHT_[string toupper $side$group] [dict get $cdac weight_$side$group]
        }
    }
    dict set values SAMPLE_OFFSET [expr {1e-3 * [dict get $sample sample_offset_mv]}]
    dict set values SAMPLE_GAIN   [dict get $sample sample_gain_error]
    dict set values SAMPLE_C2     [dict get $sample sample_c2_per_v]
    dict set values SAMPLE_C3     [dict get $sample sample_c3_per_v2]
    dict set values SAMPLE_T0     [expr {1e-12 * [dict get $sample sample_delay_ps]}]
    dict set values SAMPLE_T1     [expr {1e-12 * [dict get $sample sample_delay_v_ps]}]
    dict set values SAMPLE_T2     [expr {1e-12 * [dict get $sample sample_delay_v2_ps]}]
    dict set values FLASH_ERROR_HIGH [expr {1e-3 * [dict get $flash error_high_mv]}]
    dict set values FLASH_ERROR_ZERO [expr {1e-3 * [dict get $flash error_zero_mv]}]
    dict set values FLASH_ERROR_LOW  [expr {1e-3 * [dict get $flash error_low_mv]}]
    dict set values OFFSET_C1 [expr {1e-3 * [dict get $offset offset_c1_mv]}]
    dict set values OFFSET_C2 [expr {1e-3 * [dict get $offset offset_c2_mv]}]
    dict set values OFFSET_C9 [expr {1e-3 * [dict get $offset offset_c9_mv]}]
    dict set values NOISE_RMS [expr {1e-6 * [dict get $results noise input_uv_rms]}]
    return $values
}

# ==============================================================================
# Icarus
# ==============================================================================

# Runs the sequencer and the model on one stimulus and returns the codes of
# the conversions in order. The stimulus is one of
#   sine AMPLITUDE CYCLES COUNT   coherent sine over COUNT conversions
#   levels {V1 V2 ...}            one differential level a conversion
#   ramp FROM TO COUNT            a level a conversion, evenly from FROM to TO
# The level of a conversion is applied 10 ns into the hold of the one before.
proc model_runs::simulate {dir name parameters stimulus} {
    variable root
    variable half_period
    set overrides [join [lmap {key value} $parameters {format "    .%s(%s)" $key $value}] ",\n"]

    set kind [lindex $stimulus 0]
    switch -- $kind {
        sine {
            lassign $stimulus kind amplitude cycles count
            set drive "
  // coherent sine on a 1 ns grid, half a step off the clock edges
  real frequency;
  initial begin
    frequency = $cycles / ($count * 24.0 * $half_period);
    #0.5;
    forever begin
      vinp = 0.9 + 0.5 * $amplitude * \$sin(2.0 * 3.14159265358979 * frequency * \$realtime);
      vinn = 0.9 - 0.5 * $amplitude * \$sin(2.0 * 3.14159265358979 * frequency * \$realtime);
      #1.0;
    end
  end"
        }
        levels - ramp {
            if {$kind eq "levels"} {
                set levels [lindex $stimulus 1]
                set count [llength $levels]
                set table [join [lmap level $levels {format %.9g $level}] ", "]
                set declaration "real levels \[0:[expr {$count - 1}]\] = '{$table};"
            } else {
                lassign $stimulus kind from to count
                set declaration "real levels \[0:[expr {$count - 1}]\];
  integer index;
  initial for (index = 0; index < $count; index = index + 1)
    levels\[index\] = $from + ($to - ($from)) * index / [expr {$count - 1}].0;"
            }
            set drive "
  $declaration
  integer next = 1;
  logic tracked = 0;
  initial begin
    #1.0;
    vinp = 0.9 + 0.5 * levels\[0\];
    vinn = 0.9 - 0.5 * levels\[0\];
  end
  // The first clock edges in reset take sample from unknown to low, which
  // is no sampling instant.
  always @(posedge sample) tracked = 1;
  always @(negedge sample) if (tracked) begin
    tracked = 0;
    #10.0;
    if (next < $count) begin
      vinp = 0.9 + 0.5 * levels\[next\];
      vinn = 0.9 - 0.5 * levels\[next\];
    end
    next = next + 1;
  end"
        }
        default { error "unknown stimulus $kind" }
    }

    set tb [file join $dir $name.sv]
    set codes_path [file join $dir $name.codes]
    set channel [open $tb w]
    puts $channel "`timescale 1ns/1ps
module ${name}_tb;
  reg clk = 0, rst_n = 0;
  real vinp = 0.9, vinn = 0.9;
  wire cmp_p, cmp_n, sample, thr, fire, cmp_clk, dvalid;
  wire \[2:0\] flash;
  wire \[9:0\] ctlp, ctln, dout;
  integer written = 0, file;

  texsar_sequencer sequencer (.clk(clk), .rst_n(rst_n), .cmp_p(cmp_p), .cmp_n(cmp_n), .flash(flash),
    .ctlp(ctlp), .ctln(ctln), .sample(sample), .thr(thr), .fire(fire), .cmp_clk(cmp_clk),
    .dout(dout), .dvalid(dvalid));
  texsar_analog_model #(
$overrides
  ) analog (.vinp(vinp), .vinn(vinn), .sample(sample), .thr(thr), .fire(fire), .cmp_clk(cmp_clk),
    .ctlp(ctlp), .ctln(ctln), .cmp_p(cmp_p), .cmp_n(cmp_n), .flash(flash));

  always #$half_period clk = ~clk;
  initial #40 rst_n = 1;
$drive

  initial file = \$fopen(\"$codes_path\", \"w\");
  always @(posedge clk) if (dvalid) begin
    if (^dout === 1'bx) \$display(\"unknown code\");
    \$fwrite(file, \"%0d\\n\", dout);
    written = written + 1;
    if (written == $count) begin \$fclose(file); \$finish; end
  end
endmodule"
    close $channel

    set vvp [file join $dir $name.vvp]
    exec iverilog -g2012 -o $vvp $tb [file join $root rtl texsar_sequencer.sv] [file join $root rtl texsar_analog_model.sv] 2>@1
    set output [exec vvp -n $vvp 2>@1]
    if {[string match *unknown* $output]} { error "model run $name gave an unknown code" }

    set channel [open $codes_path]
    set codes [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $codes] != $count} { error "model run $name wrote [llength $codes] codes, not $count" }
    return $codes
}
