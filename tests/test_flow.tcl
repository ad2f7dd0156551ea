# ==============================================================================
# test_flow.tcl   known answers for the flow report readers
# ==============================================================================

source [file join [file dirname [info script]] .. scripts flow_reports.tcl]

# KLayout DRC database
set drc_clean {<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <items>
 </items>
</report-database>
}
set drc_two {<report-database>
 <items>
  <item><category>'m1.2'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
  <item><category>'li.3'</category><values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>
 </items>
</report-database>
}
test drc_clean_is_zero {
    expr {[flow_reports::drc_items $::drc_clean] == 0}
}
test drc_counts_items {
    expr {[flow_reports::drc_items $::drc_two] == 2}
}
test drc_cut_off_fails {
    expect_error {flow_reports::drc_items [string range $::drc_two 0 120]}
}
test drc_empty_fails {
    expect_error {flow_reports::drc_items ""}
}
test drc_missing_file_fails {
    expect_error {flow_reports::read_text [file join $::scratch nokit 6_drc.lyrdb]}
}

# metrics
set metrics "{\n  \"detailedroute__route__wirelength\": 4211,\n  \"detailedroute__route__drc_errors\": 3,\n  \"detailedroute__antenna__violating__nets\": 0\n}"
test metric_known_value {
    expr {[flow_reports::metric $::metrics detailedroute__route__drc_errors] == 3}
}
test metric_is_not_a_neighbour {
    expr {[flow_reports::metric $::metrics detailedroute__antenna__violating__nets] == 0}
}
test metric_missing_fails {
    expect_error {flow_reports::metric $::metrics globalroute__antenna__violating__nets}
}
test metric_garbled_fails {
    expect_error {flow_reports::metric {"detailedroute__route__drc_errors": N/A} detailedroute__route__drc_errors}
}

# timing figures
set timing "OpenROAD 26Q2\ntexsar setup_slack -0.125\ntexsar hold_slack 0.25\n\[INFO ANT-0002\] Found 0 net violations.\ntexsar antenna_nets 0\n"
test figures_keep_sign {
    set found [flow_reports::figures $::timing {setup_slack hold_slack antenna_nets}]
    expr {[dict get $found setup_slack] == -0.125 && [dict get $found hold_slack] == 0.25}
}
test figures_swapped_sign {
    set found [flow_reports::figures [string map {-0.125 0.125 0.25 -0.25} $::timing] {setup_slack hold_slack}]
    expr {[dict get $found setup_slack] == 0.125 && [dict get $found hold_slack] == -0.25}
}
test figures_missing_fails {
    expect_error {flow_reports::figures $::timing {setup_slack strobes_max}}
}
test figures_garbled_fails {
    expect_error {flow_reports::figures "texsar setup_slack nan-ish\n" {setup_slack}}
}
test figures_unconstrained_fails {
    expect_error {flow_reports::figures "texsar setup_slack 1e+30\n" {setup_slack}}
}
test figures_nan_fails {
    expect_error {flow_reports::figures "texsar hold_slack NaN\n" {hold_slack}}
}
