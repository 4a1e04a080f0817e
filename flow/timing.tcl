# Final routed design at one corner: only that corner's Liberty is loaded

foreach name {TIMING_RESULTS TIMING_LIBERTY TIMING_SDC TIMING_PREFIX} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set results $::env(TIMING_RESULTS)
set prefix $::env(TIMING_PREFIX)

# Design, derate and parasitics
read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef
report_parasitic_annotation -report_unannotated > ${prefix}_annotation.rpt

# An unclocked register or an unconstrained endpoint would drop out of the
# slack, so the session stops on either.
set checks_clean [check_setup -verbose]
check_setup -verbose > ${prefix}_check_setup.rpt
if {!$checks_clean} {
    error "check_setup found problems, see ${prefix}_check_setup.rpt"
}

# Worst path of every group
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > ${prefix}_setup.rpt
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > ${prefix}_hold.rpt

# Cells, fill and taps aside
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![regexp {^(CORE_SPACER|CORE_WELLTAP|ENDCAP)} [[$instance getMaster] getType]]} {
        incr cells
    }
}

# Antenna rules on the final wiring
set antenna_nets [check_antennas -report_file ${prefix}_antennas.rpt]

# Figures
set figures [open ${prefix}_figures.txt w]
puts $figures "cells = $cells"
puts $figures "flops = [llength [all_registers -edge_triggered]]"
puts $figures "antenna_nets = $antenna_nets"
close $figures
