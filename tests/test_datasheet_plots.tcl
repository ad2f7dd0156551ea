# ==============================================================================
# test_datasheet_plots.tcl   input checks of the datasheet plots
# ==============================================================================

source [file join [file dirname [info script]] .. scripts datasheet_plots.tcl]

set datasheet_cases [file join $scratch datasheet]
file delete -force $datasheet_cases
file mkdir $datasheet_cases

proc write_case {name text} {
    set path [file join $::datasheet_cases $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# worst corner
# Each pick is made with the worst value first and last.
set sndr_low_first  {{sndr ss_cold 55.1 dB schematic} {sndr tt 57.3 dB schematic} {sndr ff_hot 56.0 dB schematic}}
set sndr_low_last   {{sndr tt 57.3 dB schematic} {sndr ss_cold 56.0 dB schematic} {sndr ff_hot 55.1 dB schematic}}
test datasheet_worst_sndr_first {
    expr {[datasheet::worst_corner $::sndr_low_first sndr min {tt ss_cold ff_hot}] eq "ss_cold"}
}
test datasheet_worst_sndr_last {
    expr {[datasheet::worst_corner $::sndr_low_last sndr min {tt ss_cold ff_hot}] eq "ff_hot"}
}
set dnl_high_first {{dnl tt 0.41 LSB schematic} {dnl ss_cold 0.12 LSB schematic} {dnl ff_hot 0.20 LSB schematic}}
set dnl_high_last  {{dnl tt 0.12 LSB schematic} {dnl ss_cold 0.20 LSB schematic} {dnl ff_hot 0.41 LSB schematic}}
test datasheet_worst_dnl_first {
    expr {[datasheet::worst_corner $::dnl_high_first dnl max {tt ss_cold ff_hot}] eq "tt"}
}
test datasheet_worst_dnl_last {
    expr {[datasheet::worst_corner $::dnl_high_last dnl max {tt ss_cold ff_hot}] eq "ff_hot"}
}
test datasheet_worst_needs_every_corner {
    expect_error {datasheet::worst_corner [lrange $::sndr_low_last 0 1] sndr min {tt ss_cold ff_hot}}
}
test datasheet_figure_ignores_other_conditions {
    set values {{noise {tt temp=105} 223.7 {uV rms} schematic}}
    expr {[datasheet::figure $values noise tt] eq ""}
}

# values.csv
test datasheet_values_quoted_field {
    set path [write_case values/quoted.csv "row,where,value,unit,netlist\nsndr,\"tt, at 1.8 V\",57.5,dB,schematic\n"]
    expr {[datasheet::figure [datasheet::read_values $path] sndr "tt, at 1.8 V"] == 57.5}
}
test datasheet_values_missing {
    expect_error {datasheet::read_values [file join $::datasheet_cases values absent.csv]}
}
test datasheet_values_empty {
    set path [write_case values/empty.csv "row,where,value,unit,netlist\n"]
    expect_error [list datasheet::read_values $path]
}
test datasheet_values_text_value {
    set path [write_case values/text.csv "row,where,value,unit,netlist\nsndr,tt,high,dB,schematic\n"]
    expect_error [list datasheet::read_values $path]
}

# numeric tables
test datasheet_numbers_read {
    set path [write_case numbers/good.csv "code,dnl_lsb,inl_lsb\n1,0.25,-0.5\n2,-1e-2,0.75\n"]
    set table [datasheet::read_numbers $path {code dnl_lsb inl_lsb} 2]
    expr {[dict get $table dnl_lsb] eq {0.25 -1e-2} && [lindex [dict get $table inl_lsb] 1] == 0.75}
}
test datasheet_numbers_wrong_header {
    set path [write_case numbers/header.csv "code,dnl,inl\n1,0.25,-0.5\n2,0.1,0.75\n"]
    expect_error [list datasheet::read_numbers $path {code dnl_lsb inl_lsb} 2]
}
test datasheet_numbers_nan {
    set path [write_case numbers/nan.csv "frequency_hz,power_dbfs\n0,-120\n1000,nan\n"]
    expect_error [list datasheet::read_numbers $path {frequency_hz power_dbfs} 2]
}
test datasheet_numbers_short_row {
    set path [write_case numbers/short.csv "frequency_hz,power_dbfs\n0,-120\n1000\n"]
    expect_error [list datasheet::read_numbers $path {frequency_hz power_dbfs} 2]
}
test datasheet_numbers_too_few {
    set path [write_case numbers/few.csv "frequency_hz,power_dbfs\n0,-120\n"]
    expect_error [list datasheet::read_numbers $path {frequency_hz power_dbfs} 2]
}

# staircase
# Codes on an exact line of 500 codes a volt through 512 leave no distance;
# a model code 2 high sits 2 LSB off it.
test datasheet_staircase_line {
    write_case staircase/line/staircase_codes.csv \
        "level_lsb,input_v,code,model_code\n-200,-0.4,312,312\n0,0,512,514\n200,0.4,712,712\n"
    set data [datasheet::staircase [file join $::datasheet_cases staircase line]]
    lassign [lindex [dict get $data rows] 1] input code model distance model_distance
    expr {[near [dict get $data slope] 500.0 1e-9] && [near [dict get $data offset] 512.0 1e-9]
          && [near $distance 0.0 1e-3] && [near $model_distance 2.0 1e-3]}
}
test datasheet_staircase_without_model {
    write_case staircase/nomodel/staircase_codes.csv \
        "level_lsb,input_v,code,model_code\n-200,-0.4,312,\n0,0,512,\n200,0.4,712,\n"
    set data [datasheet::staircase [file join $::datasheet_cases staircase nomodel]]
    expr {[dict get $data models] == 0 && [lindex [dict get $data rows] 0 2] eq "NaN"}
}
test datasheet_staircase_empty_code {
    write_case staircase/nocode/staircase_codes.csv \
        "level_lsb,input_v,code,model_code\n-200,-0.4,312,312\n0,0,,512\n200,0.4,712,712\n"
    expect_error {datasheet::staircase [file join $::datasheet_cases staircase nocode]}
}
test datasheet_staircase_code_range {
    write_case staircase/range/staircase_codes.csv \
        "level_lsb,input_v,code,model_code\n-200,-0.4,312,312\n0,0,512,512\n600,1.2,1112,1112\n"
    expect_error {datasheet::staircase [file join $::datasheet_cases staircase range]}
}
test datasheet_staircase_fraction {
    write_case staircase/fraction/staircase_codes.csv \
        "level_lsb,input_v,code,model_code\n-200,-0.4,312,312\n0,0,512.5,512\n200,0.4,712,712\n"
    expect_error {datasheet::staircase [file join $::datasheet_cases staircase fraction]}
}

# spectrum and linearity
test datasheet_spectrum_order {
    set rows "frequency_hz,power_dbfs\n"
    foreach frequency {0 1 2 3 5 4 6 7} { append rows "$frequency,-100\n" }
    write_case spectrum/order/spectrum.csv $rows
    expect_error {datasheet::spectrum [file join $::datasheet_cases spectrum order]}
}
test datasheet_spectrum_megahertz {
    set rows "frequency_hz,power_dbfs\n"
    foreach frequency {0 1e5 2e5 3e5 4e5 5e5 6e5 2.4e6} { append rows "$frequency,-100\n" }
    write_case spectrum/good/spectrum.csv $rows
    expr {[lindex [datasheet::spectrum [file join $::datasheet_cases spectrum good]] end] eq "2.4 -100.000"}
}
test datasheet_linearity_repeated_code {
    set rows "code,dnl_lsb,inl_lsb\n"
    foreach code {1 2 3 4 4 5 6 7} { append rows "$code,0.1,0.2\n" }
    write_case linearity/repeated/linearity.csv $rows
    expect_error {datasheet::linearity [file join $::datasheet_cases linearity repeated]}
}

# netlist of a bench run
test datasheet_source_extracted_array {
    write_case source/mixed/cells.spice "* The cells of bench staircase\n* texsar_cdac, extracted by Magic\n* texsar_sampler\n"
    expr {[datasheet::netlist_source [file join $::datasheet_cases source mixed]] eq "transistors, schematic with extracted texsar_cdac"}
}
test datasheet_source_schematic {
    write_case source/schematic/cells.spice "* The cells of bench staircase\n* texsar_cdac\n* texsar_sampler\n"
    expr {[datasheet::netlist_source [file join $::datasheet_cases source schematic]] eq "transistors, schematic"}
}
test datasheet_source_missing {
    expect_error {datasheet::netlist_source [file join $::datasheet_cases source absent]}
}

# whole script on a run folder with no files
test datasheet_empty_run_fails {
    file mkdir [file join $::datasheet_cases empty_run spec]
    set script [file join $::root scripts datasheet_plots.tcl]
    set code [catch {exec tclsh $script [file join $::datasheet_cases empty_run] --out $::datasheet_cases 2>@1} output]
    expr {$code == 1 && [string match "*values.csv*" $output]}
}
