# ==============================================================================
# test_logic.tcl   known answers for the reset test
# ==============================================================================

proc run_logic {rtl} {
    set code [catch {exec tclsh [file join $::root bench logic.tcl] $rtl 2>@1} output]
    if {![regexp {reset_unknowns = (\d+)} $output -> count]} { set count "" }
    return [list $code $count]
}

proc rtl_copy {name} {
    set folder [file join $::scratch logic_$name]
    file delete -force $folder
    file mkdir $folder
    foreach file {texsar_cosim.v texsar_sequencer.sv} {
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
