# ==============================================================================
# flow_reports.tcl   counts and figures from the flow's reports
# ==============================================================================

namespace eval flow_reports {}

proc flow_reports::read_text {path} {
    if {![file isfile $path]} { error "no report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# KLayout report database
# An empty database still carries its root element, so a cut-off file fails
# instead of reading as clean.
proc flow_reports::drc_items {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>} $text]} {
        error "not a complete KLayout report database"
    }
    return [regexp -all {<item>} $text]
}

# one integer metric of the flow's JSON logs
proc flow_reports::metric {text name} {
    if {![regexp "\"$name\"\\s*:\\s*(-?\\d+)\\s*\[,\}\]" $text -> value]} {
        error "no integer metric $name"
    }
    return $value
}

# figures printed by the timing session, one "texsar NAME VALUE" a line
# OpenSTA gives an unconstrained slack as 1e30, which fails here.
proc flow_reports::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^texsar (\w+) (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || abs($value) >= 1e6} {
                error "figure $name is not a finite number: $value"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "no figure $name in the timing output" }
    }
    return $found
}
