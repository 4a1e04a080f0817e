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

cleanupTests
