package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] flow reports.tcl]
namespace import ::ormflux::flow::*

set cases [file join [file dirname [file normalize [info script]]] cases]

# detailed router's DRC report
test drc-report-1 {one count for each violation} -body {
    drc_report_count [file join $cases flow_drc.rpt]
} -result 3

test drc-report-2 {empty report of a clean route} -body {
    drc_report_count [file join $cases flow_drc_clean.rpt]
} -result 0

test drc-report-3 {missing report fails} -body {
    drc_report_count [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {no DRC report at *}

test drc-report-4 {garbled line fails} -body {
    drc_report_count [file join $cases flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*line 7: unparsed line 'Metal Spacing at*}

# router's log
test route-log-1 {last iteration's count} -body {
    route_log_violations [file join $cases flow_route.log]
} -result 22

test route-log-2 {unfinished route fails} -body {
    route_log_violations [file join $cases flow_route_unfinished.log]
} -returnCodes error -match glob -result {*no count of violations*}

# slack
test slack-1 {worst path last} -body {
    worst_slack [file join $cases flow_setup.rpt]
} -result 48.7335

test slack-2 {worst path first} -body {
    worst_slack [file join $cases flow_hold.rpt]
} -result 0.1382

test slack-3 {violated path} -body {
    worst_slack [file join $cases flow_hold_violated.rpt]
} -result -0.0420

test slack-4 {report without paths fails} -body {
    worst_slack [file join $cases flow_no_paths.rpt]
} -returnCodes error -match glob -result {*no path with a slack}

test slack-5 {garbled slack fails} -body {
    worst_slack [file join $cases flow_slack_garbled.rpt]
} -returnCodes error -match glob -result {*'0.13B2' is not a slack}

test slack-6 {missing report fails} -body {
    worst_slack [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {no timing report at *}

# figures of a timing session
test figures-1 {names and numbers} -body {
    read_figures [file join $cases flow_figures.txt]
} -result {cells 271 flops 44 antenna_nets 0}

test figures-2 {garbled figure fails} -body {
    read_figures [file join $cases flow_figures_garbled.txt]
} -returnCodes error -match glob -result {*line 2: unparsed line 'flops = forty-four'}

test figures-3 {empty file fails} -body {
    read_figures [file join $cases flow_drc_clean.rpt]
} -returnCodes error -match glob -result {*no figures}

# the flow's CDL as the benches' subcircuit (make digital-spice)
set root [file dirname [file dirname [file normalize [info script]]]]

proc digital_spice {cdl} {
    set work [makeDirectory digital_spice]
    set output [file join $work ormflux_digital.spice]
    set code [catch {exec make -s -C $::root -o $work/figures.txt $output \
                         FLOW_WORK=$work FLOW_CDL=[file join $::cases $cdl] 2>@1} message]
    set text [expr {[file exists $output] ? [::tcltest::viewFile $output] : ""}]
    removeDirectory digital_spice
    list $code $message $text
}

test digital-spice-1 {wrapper in the benches' order around the renamed CDL} -body {
    lassign [digital_spice flow_final.cdl] code message text
    list $code [lrange [split $text \n] end-9 end]
} -result [list 0 [list \
    {* Ports in the order of DIGITAL_PORTS} \
    {.subckt ormflux_digital clk rst_n pwr_ok sample range_select } \
    {+ window_select_1 window_select_0 pulse en range count_11 count_10 count_9 } \
    {+ count_8 count_7 count_6 count_5 count_4 count_3 count_2 count_1 count_0 } \
    {+ done busy VDD VSS} \
    {Xflowed busy clk count_0 count_10 count_11 count_1 count_2 count_3 count_4 } \
    {+ count_5 count_6 count_7 count_8 count_9 done en pulse pwr_ok range } \
    {+ range_select rst_n sample window_select_0 window_select_1 VDD VSS } \
    {+ ormflux_digital_flowed} {.ends ormflux_digital}]]

test digital-spice-2 {the CDL's cells kept as they are} -body {
    lassign [digital_spice flow_final.cdl] code message text
    regexp -all -line -inline {^(?:\.[A-Z]+ \S+|X.*$|\+ net.*$)} $text
} -result [list {.SUBCKT ormflux_digital_flowed} \
    {X_223_ reset_in_n rst_n pwr_ok VDD VSS sg13g2_and2_1} \
    {Xreset_sync\[0\]$_DFF_PN0_ reset_sync\[0\] clk} \
    {+ net reset_in_n VDD VSS sg13g2_dfrbpq_1} \
    {.ENDS ormflux_digital_flowed} \
    {Xflowed busy clk count_0 count_10 count_11 count_1 count_2 count_3 count_4 }]

test digital-spice-3 {a port missing from the CDL fails with no output} -body {
    lassign [digital_spice flow_final_no_pwr_ok.cdl] code message text
    list $code [regexp {are not DIGITAL_PORTS VDD VSS} $message] $text
} -result {1 1 {}}

test digital-spice-4 {a CDL whose subcircuit can't be renamed fails with no output} -body {
    lassign [digital_spice flow_final_unnamed_ends.cdl] code message text
    list $code [regexp {no single subcircuit ormflux_digital} $message] $text
} -result {1 1 {}}

test digital-spice-5 {a missing CDL fails with no output} -body {
    lassign [digital_spice no_such_final.cdl] code message text
    list $code $text
} -result {1 {}}

cleanupTests
