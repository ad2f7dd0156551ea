# ==============================================================================
# datasheet_plots.tcl   datasheet plots from one sign-off run
# ==============================================================================

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss_cold ff_hot}
    variable colours {tt "#1f5fa8" ss_cold "#c0392b" ff_hot "#2e8b57"}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

source [file join $datasheet::root scripts measure.tcl]

# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

# one line of comma-separated text, with double-quoted fields
proc datasheet::split_csv {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} { error "unterminated quote" }
    lappend fields $field
    return $fields
}

# lines of a file after its header, which must match exactly
proc datasheet::read_lines {path header} {
    if {![file isfile $path]} { error "missing file $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string map {"\r" ""} [string trimright $text]] \n]
    set found [string trim [lindex $lines 0]]
    if {$found ne [join $header ,]} {
        error "$path begins with '$found', not '[join $header ,]'"
    }
    return [lrange $lines 1 end]
}

# numeric table as a dict of columns; every field must be a plain decimal
# number, or empty in an optional column
proc datasheet::read_numbers {path header minimum {optional {}}} {
    variable number
    set table [dict create]
    foreach name $header { dict set table $name {} }
    set row 1
    foreach line [read_lines $path $header] {
        incr row
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "line $row of $path has [llength $fields] fields, not [llength $header]"
        }
        foreach name $header field $fields {
            set field [string trim $field]
            if {$field eq "" && $name in $optional} {
                dict lappend table $name $field
                continue
            }
            if {![regexp $number $field]} { error "line $row of $path holds '$field' under $name" }
            dict lappend table $name $field
        }
    }
    set rows [expr {$row - 1}]
    if {$rows < $minimum} { error "$path holds $rows rows, fewer than $minimum" }
    return $table
}

# values.csv of the run, as a list of row, where, value, unit and netlist
proc datasheet::read_values {path} {
    variable number
    set header {row where value unit netlist}
    set values {}
    set row 1
    foreach line [read_lines $path $header] {
        incr row
        if {[catch {split_csv $line} fields]} { error "line $row of $path: $fields" }
        if {[llength $fields] != 5} { error "line $row of $path has [llength $fields] fields, not 5" }
        if {![regexp $number [lindex $fields 2]]} { error "line $row of $path holds '[lindex $fields 2]' as its value" }
        lappend values $fields
    }
    if {$row == 1} { error "$path holds no figure" }
    return $values
}

# figure of a row at a corner, or an empty string
proc datasheet::figure {values row corner} {
    foreach entry $values {
        lassign $entry name where value
        if {$name eq $row && $where eq $corner} { return $value }
    }
    return ""
}

# corner with the worst figure of a row; sense is min when low is bad
proc datasheet::worst_corner {values row sense corners} {
    set worst ""
    foreach corner $corners {
        set value [figure $values $row $corner]
        if {$value eq ""} { error "values.csv has no $row figure at $corner, so the worst corner is not known" }
        if {$worst eq "" || ($sense eq "min" && $value < $worst_value) || ($sense eq "max" && $value > $worst_value)} {
            set worst $corner
            set worst_value $value
        }
    }
    return $worst
}

# simulated netlist of a bench run, from the cell list that signoff writes
proc datasheet::netlist_source {folder} {
    set path [file join $folder cells.spice]
    if {![file isfile $path]} { error "missing file $path, so the netlist is not known" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set extracted {}
    set schematic {}
    foreach line [split $text \n] {
        if {[regexp {^\* (texsar_\w+)(, extracted)?} $line -> cell layout]} {
            if {$layout ne ""} { lappend extracted $cell } else { lappend schematic $cell }
        }
    }
    if {$extracted eq "" && $schematic eq ""} { error "$path names no texsar cell" }
    if {$extracted eq ""} { return "transistors, schematic" }
    if {$schematic eq ""} { return "transistors, extracted layout" }
    return "transistors, schematic with extracted [join $extracted {, }]"
}

# ------------------------------------------------------------------------------
# Plot data
# ------------------------------------------------------------------------------

# staircase codes, fit line and distance from it at one corner
# The staircase leaves every model code empty when its model run fails, and
# the transistor codes still stand, so those levels are drawn without one.
proc datasheet::staircase {folder} {
    set path [file join $folder staircase_codes.csv]
    set table [read_numbers $path {level_lsb input_v code model_code} 3 model_code]
    foreach name {code model_code} {
        foreach value [dict get $table $name] {
            if {$value eq "" && $name eq "model_code"} continue
            if {![string is integer -strict $value] || $value < 0 || $value > 1023} {
                error "$path holds $name $value, which is no 10-bit code"
            }
        }
    }
    set inputs [dict get $table input_v]
    set codes  [dict get $table code]
    lassign [measure::best_fit $inputs $codes] slope offset
    set rows {}
    set models 0
    foreach input $inputs code $codes model [dict get $table model_code] {
        set line [expr {$slope * $input + $offset}]
        if {$model eq ""} {
            lappend rows [format "%.6g %d NaN %.4f NaN" $input $code [expr {$code - $line}]]
        } else {
            lappend rows [format "%.6g %d %d %.4f %.4f" $input $code $model [expr {$code - $line}] [expr {$model - $line}]]
            incr models
        }
    }
    return [dict create slope $slope offset $offset rows $rows models $models]
}

proc datasheet::spectrum {folder} {
    set path [file join $folder spectrum.csv]
    set table [read_numbers $path {frequency_hz power_dbfs} 8]
    set previous -1.0
    foreach frequency [dict get $table frequency_hz] {
        if {$frequency <= $previous} { error "$path has frequency $frequency after $previous" }
        set previous $frequency
    }

    # The DC bin holds the mid-scale code, so it is left out.
    set rows {}
    foreach frequency [dict get $table frequency_hz] power [dict get $table power_dbfs] {
        if {$frequency > 0} { lappend rows [format "%.6g %.3f" [expr {$frequency / 1e6}] $power] }
    }
    return $rows
}

proc datasheet::linearity {folder} {
    set path [file join $folder linearity.csv]
    set table [read_numbers $path {code dnl_lsb inl_lsb} 8]
    set previous -1
    foreach code [dict get $table code] {
        if {![string is integer -strict $code] || $code <= $previous || $code > 1023} {
            error "$path has code $code after $previous"
        }
        set previous $code
    }
    return [lmap code [dict get $table code] dnl [dict get $table dnl_lsb] inl [dict get $table inl_lsb] {
        list $code $dnl $inl
    }]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc datasheet::datablock {name rows} {
    return "\$$name << EOD\n[join $rows \n]\nEOD\n"
}

proc datasheet::preamble {png} {
    return "set terminal pngcairo noenhanced size 640,400 font \"Sans,9\"
set output \"$png\"
set grid lc rgb \"#d0d0d0\"
set border lc rgb \"#404040\"
"
}

# Every message on stderr fails the plot, so a gnuplot warning about a column
# or a range is not passed over.
proc datasheet::draw {script png} {
    file delete -force $png
    if {[catch {exec gnuplot << $script} message]} { error "gnuplot failed on [file tail $png]: $message" }
    if {![file isfile $png] || [file size $png] == 0} { error "gnuplot wrote no [file tail $png]" }
}

proc datasheet::draw_staircase {png data source label} {
    variable corners
    variable colours
    set script [preamble $png]
    foreach corner $corners {
        append script [datablock $corner [dict get $data $corner rows]]
        append script [format "line_%s(x) = %.9g * x + %.9g\n" $corner [dict get $data $corner slope] [dict get $data $corner offset]]
    }
    append script "set multiplot
set lmargin 10
set rmargin 3
set origin 0, 0.38
set size 1, 0.62
set bmargin 0.5
set title \"Staircase transfer at tt, ss_cold and ff_hot\\n$source\\n$label\"
set ylabel \"code\"
set yrange \[-30:1053\]
set ytics 256
set format x \"\"
set key bottom right
"
    set plots {}
    foreach corner $corners {
        set colour [dict get $colours $corner]
        lappend plots "\$$corner using 1:2 with points pt 7 ps 0.8 lc rgb \"$colour\" title \"$corner\""
        lappend plots "line_$corner\(x) with lines lw 1 lc rgb \"$colour\" notitle"
    }
    lappend plots "keyentry with points pt 7 lc rgb \"#404040\" title \"transistors\""
    lappend plots "keyentry with points pt 6 lc rgb \"#404040\" title \"model\""
    append script "plot [join $plots {, }]\n"
    append script "set origin 0, 0
set size 1, 0.38
set tmargin 0.5
set bmargin 3
unset title
set format x \"%g\"
set xlabel \"differential input (V)\"
set ylabel \"from best-fit line (LSB)\"
set yrange \[*:*\]
set ytics autofreq
"
    set plots {}
    set missing {}
    foreach corner $corners {
        set colour [dict get $colours $corner]
        lappend plots "\$$corner using 1:4 with points pt 7 ps 0.8 lc rgb \"$colour\" notitle"
        if {[dict get $data $corner models] > 0} {
            lappend plots "\$$corner using 1:5 with points pt 6 ps 1.2 lc rgb \"$colour\" notitle"
        } else {
            lappend missing $corner
        }
    }
    if {$missing ne ""} {
        append script "set label \"no model codes at [join $missing {, }]\" at graph 0.02, 0.88 left\n"
    }
    append script "plot [join $plots {, }]\nunset multiplot\n"
    draw $script $png
}

proc datasheet::draw_spectrum {png rows corner note label} {
    set script [preamble $png]
    append script [datablock spectrum $rows]
    append script "set title \"Output spectrum at $corner, 2.4 MHz at -1 dBFS, model\\n$label\"
set xlabel \"frequency (MHz)\"
set ylabel \"power (dBFS)\"
set xrange \[0:[lindex $rows end 0]\]
set yrange \[-160<*:10\]
"
    if {$note ne ""} { append script "set label \"$note\" at graph 0.03, 0.93 left\n" }
    append script "plot \$spectrum using 1:2 with lines lw 1 lc rgb \"#1f5fa8\" notitle\n"
    draw $script $png
}

proc datasheet::draw_linearity {png rows column name corner label} {
    set script [preamble $png]
    append script [datablock linearity [lmap row $rows {join $row}]]
    set style [expr {$name eq "DNL" ? "impulses" : "lines"}]
    append script "set title \"$name at $corner, model\\n$label\"
set xlabel \"code\"
set ylabel \"$name (LSB)\"
set xrange \[0:1024\]
set xtics 128
set offsets 0, 0, graph 0.05, graph 0.05
plot \$linearity using 1:$column with $style lw 1 lc rgb \"#1f5fa8\" notitle
"
    draw $script $png
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# name of the run for the plot titles, with no path of the machine
proc datasheet::run_label {run} {
    variable root
    set run [file normalize $run]
    if {[string first "$root/" $run] == 0} {
        set name [string range $run [expr {[string length $root] + 1}] end]
    } else {
        set name [file tail $run]
    }
    if {[catch {exec git -C $run rev-parse --short HEAD} commit]} {
        return "generated from sign-off run $name"
    }
    set changes [exec git -C $run status --porcelain --untracked-files=no]
    set changed [lsearch -all -inline -not -regexp [split $changes \n] {doc/[^/]+\.png$}]
    set suffix [expr {$changed eq "" ? "" : " with local changes"}]
    return "generated from sign-off run $name of commit $commit$suffix"
}

proc datasheet::main {arguments} {
    variable corners
    variable root

    set usage "usage: tclsh scripts/datasheet_plots.tcl RUN_FOLDER ?--out FOLDER? ?--label TEXT?"
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} { error $usage }
    set run [lindex $arguments 0]
    set out [file join $root doc]
    set label ""
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            --out   { set out $value }
            --label { set label $value }
            default { error $usage }
        }
    }
    if {![file isdirectory $run]} { error "no run folder $run" }
    if {![file isdirectory $out]} { error "no output folder $out" }
    if {$label eq ""} { set label [run_label $run] }
    set label [string map {\" '} $label]

    # every input is read before anything is drawn
    set spec [file join $run spec]
    set values [read_values [file join $spec values.csv]]

    set staircase [dict create]
    foreach corner $corners {
        dict set staircase $corner [staircase [file join $spec staircase $corner]]
    }
    set source [netlist_source [file join $spec staircase tt]]

    set spectrum_corner [worst_corner $values sndr min $corners]
    set spectrum [spectrum [file join $spec model $spectrum_corner]]
    set note {}
    foreach {row name} {sndr SNDR sfdr SFDR} {
        set value [figure $values $row $spectrum_corner]
        if {$value ne ""} { lappend note [format "%s %.1f dB" $name $value] }
    }

    set linearity_corner [worst_corner $values dnl max $corners]
    set linearity [linearity [file join $spec model $linearity_corner]]

    # plots
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed" }
    draw_staircase [file join $out staircase_transfer.png] $staircase $source $label
    draw_spectrum  [file join $out spectrum.png] $spectrum $spectrum_corner [join $note {, }] $label
    draw_linearity [file join $out dnl.png] $linearity 2 DNL $linearity_corner $label
    draw_linearity [file join $out inl.png] $linearity 3 INL $linearity_corner $label

    puts "staircase_transfer.png: $source"
    puts "spectrum.png: model at $spectrum_corner"
    puts "dnl.png, inl.png: model at $linearity_corner"
    puts "written to $out, $label"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet_plots: $message"
        exit 1
    }
}
