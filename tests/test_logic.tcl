# ==============================================================================
# test_logic.tcl   known answers for the logic bench
# ==============================================================================

proc run_logic {rtl} {
    set code [catch {exec tclsh [file join $::root bench logic.tcl] $rtl 2>@1} output]
    if {![regexp {reset_unknowns = (\d+)} $output -> count]} { set count "" }
    if {![regexp {failures = (\d+)} $output -> failures]} { set failures "" }
    return [list $code $count $failures]
}

proc rtl_copy {name} {
    set folder [file join $::scratch logic_$name]
    file delete -force $folder
    file mkdir $folder
    foreach file {texsar_cosim.v texsar_sequencer.sv texsar_analog_model.sv} {
        file copy [file join $::root rtl $file] $folder
    }
    return $folder
}

test reset_clean_rtl {
    lassign [run_logic [file join $::root rtl]] code count
    expr {$code == 0 && $count eq "0"}
}

# thr left out of reset stays unknown until its first clocked update
test reset_counts_unreset_flop {
    set folder [rtl_copy unreset]
    set path [file join $folder texsar_sequencer.sv]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set changed [string map {"if (!rst_n)       thr <= 1'b0;\n        else if (running)" "if (running)"} $text]
    if {$changed eq $text} { error "the thr reset line was not found" }
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    lassign [run_logic $folder] code count
    expr {$code == 0 && $count ne "" && $count > 0}
}

test reset_missing_rtl_fails {
    set folder [rtl_copy missing]
    file delete [file join $folder texsar_sequencer.sv]
    lassign [run_logic $folder] code count
    expr {$code != 0 && $count eq ""}
}

proc edit_copy {name file from to} {
    set folder [rtl_copy $name]
    set path [file join $folder $file]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} { error "'$from' was not found in $file" }
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $folder
}

test model_bench_clean_rtl {
    lassign [run_logic [file join $::root rtl]] code count failures
    expr {$code == 0 && $failures eq "0"}
}

# an undecided comparator taken as 1
test model_bench_counts_undecided_as_one {
    set folder [edit_copy undecided texsar_sequencer.sv "assign decision = cmp_p & ~cmp_n;" "assign decision = ~cmp_n;"]
    lassign [run_logic $folder] code count failures
    expr {$code == 0 && $failures ne "" && $failures > 0}
}

# comparator clock one half cycle late, on the rising edge
test model_bench_counts_late_strobe {
    set folder [edit_copy late_strobe texsar_sequencer.sv "if (active && cycle >= 4'd3) cmp_fall <= ~cmp_fall;" "if (active && cycle >= 4'd4) cmp_fall <= ~cmp_fall;"]
    lassign [run_logic $folder] code count failures
    expr {$code == 0 && $failures ne "" && $failures > 0}
}

# C32 given the weight of C16 in the code
test model_bench_counts_wrong_weight {
    set folder [edit_copy weight texsar_sequencer.sv "12'd32  * ctlp\[4\]" "12'd16  * ctlp\[4\]"]
    lassign [run_logic $folder] code count failures
    expr {$code == 0 && $failures ne "" && $failures > 0}
}

test model_bench_missing_model_fails {
    set folder [rtl_copy no_model]
    file delete [file join $folder texsar_analog_model.sv]
    lassign [run_logic $folder] code count failures
    expr {$code != 0 && $failures eq ""}
}
