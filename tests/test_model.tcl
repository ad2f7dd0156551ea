# ==============================================================================
# test_model.tcl   block-run parsing and the analog model in Icarus
# ==============================================================================

source [file join [file dirname [info script]] .. scripts model_runs.tcl]

# block-run output
test block_parse_figures {
    set figures [block_runs::parse "Doing analysis at TEMP = 27.0\nalpha_p = 0.86288\n  thd_db = -78.1\nalpha_p = 0.9"]
    expr {[dict get $figures alpha_p] == 0.9 && [dict get $figures thd_db] == -78.1 && [dict size $figures] == 2}
}
test block_missing_figure_fails {
    expect_error {block_runs::require flash [block_runs::parse "error_high_mv = 5.0"] {error_high_mv error_low_mv}}
}
test block_garbled_figure_fails {
    expect_error {block_runs::require noise [block_runs::parse "input_uv_rms = nan"] {input_uv_rms}}
}
test block_ngspice_error_fails {
    expect_error {block_runs::check noise "Circuit: x\nError: no such vector tint\ninput_uv_rms = 223"}
}
test block_clean_log_passes {
    expr {[catch {block_runs::check noise "Warning: redefinition of .subckt\ninput_uv_rms = 223"}] == 0}
}
test block_deck_needs_signoff {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set refused [expect_error {block_runs::deck noise noise}]
    array set ::env $saved
    set refused
}

# model with its sequencer
# Ideal parameters must give the code of the code formula, which for an input
# of x LSB off a decision level is floor(x) + 512 clipped to 0 to 1023.
set ::model_lsb [expr {0.855 * 1.1 / 512}]
set ::model_inputs {0.001 0.5 -0.5 -0.001 255.5 255.999 256.001 -255.999 -256.001 511.4 -511.6 -512.5 600 -600 127.7 -127.7 383.2 -383.2 64.3 -64.3 1.2 -1.2}

proc ideal_code {x} {
    set code [expr {int(floor($x)) + 512}]
    expr {$code < 0 ? 0 : ($code > 1023 ? 1023 : $code)}
}

test model_ideal_codes {
    set folder [file join $::scratch model]
    file mkdir $folder
    set codes [model_runs::simulate $folder ideal {} [list levels [lmap x $::model_inputs {expr {$x * $::model_lsb}}]]]
    set wrong 0
    foreach x $::model_inputs code $codes {
        if {$code != [ideal_code $x]} { incr wrong }
    }
    expr {$wrong == 0}
}

# A comparator offset of +3 LSB lowers every code by 3; of -3 LSB raises it.
test model_offset_sign {
    set folder [file join $::scratch model]
    set levels [lmap x {10.5 100.5 -200.5} {expr {$x * $::model_lsb}}]
    set offset [expr {3 * $::model_lsb}]
    set high [model_runs::simulate $folder offset_high [list OFFSET_C1 $offset OFFSET_C2 $offset OFFSET_C9 $offset] [list levels $levels]]
    set low  [model_runs::simulate $folder offset_low [list OFFSET_C1 -$offset OFFSET_C2 -$offset OFFSET_C9 -$offset] [list levels $levels]]
    expr {$high eq {519 609 308} && $low eq {525 615 314}}
}

# A flash error inside the redundancy changes no code.
test model_flash_error_corrected {
    set folder [file join $::scratch model]
    set levels [lmap x {250.5 -250.5 3.5 -3.5} {expr {$x * $::model_lsb}}]
    set error [expr {40 * $::model_lsb}]
    set codes [model_runs::simulate $folder flash [list FLASH_ERROR_HIGH -$error FLASH_ERROR_ZERO $error FLASH_ERROR_LOW $error] [list levels $levels]]
    expr {$codes eq {762 261 515 508}}
}

# A C256 of the p side 2 LSB heavy moves only the codes that switch it.
test model_weight_error {
    set folder [file join $::scratch model]
    set levels [lmap x {300.5 -300.5} {expr {$x * $::model_lsb}}]
    set codes [model_runs::simulate $folder weight [list WEIGHT_P256 258.0] [list levels $levels]]
    expr {$codes eq {810 211}}
}
