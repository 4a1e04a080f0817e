# Stock flow on ormflux_digital, then its routed design at the slow and fast corners

set root [pwd]
source [file join $root flow reports.tcl]
namespace import ::ormflux::flow::*

set design ormflux_digital
set verilog_files [lmap name {ormflux_counter ormflux_control ormflux_digital} {
    file join $root rtl $name.sv
}]
set constraints [file join $root flow constraint.sdc]
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# CPU of the children waited for so far (cutime and cstime of /proc/self/stat)
proc children_cpu_seconds {} {
    set channel [open /proc/self/stat r]
    set stat [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $stat [string last ) $stat]+1 end]]
    expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}
}

proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        error "[file tail [lindex $args 0]] failed, see $log"
    }
}

if {[catch {
    if {$argc == 1} {
        set work [file normalize [lindex $argv 0]]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set work [file join $env(SIGNOFF_DIR) flow]
    } else {
        error "usage: tclsh benches/flow.tcl ?WORK_DIR?, from the project's root; without WORK_DIR the flow runs in \$SIGNOFF_DIR/flow"
    }
    if {![info exists env(FLOW_HOME)]} {
        set env(FLOW_HOME) /opt/orfs/flow
    }
    set flow_home $env(FLOW_HOME)
    foreach path [list $flow_home/Makefile {*}$verilog_files $constraints] {
        if {![file readable $path]} {
            error "missing $path"
        }
    }

    # Yosys's abc hangs with a long TMPDIR and a dumb terminal
    set env(TMPDIR) /tmp
    set env(TERM) xterm

    # Under make -j the parent's job server reaches the stock flow, whose
    # steps then race for files that are not written yet, so it runs alone.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain env($name)
    }

    set results $work/results/ihp-sg13g2/$design/base
    set reports $work/reports/ihp-sg13g2/$design/base
    set logs $work/logs/ihp-sg13g2/$design/base

    # Flow on one core. finish leaves out the CDL netlist of the kit's
    # cells, which its own rule then writes from the final design.
    file delete -force $work
    file mkdir $work
    set cpu_start [children_cpu_seconds]
    run_logged $work/flow.log make -C $work -f $flow_home/Makefile \
        DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
        DESIGN_NAME=$design VERILOG_FILES=$verilog_files SDC_FILE=$constraints \
        NUM_CORES=1 finish $results/6_final.cdl
    set cpu [expr {[children_cpu_seconds] - $cpu_start}]
    if {![file readable $results/6_final.cdl]} {
        error "the flow wrote no $results/6_final.cdl"
    }

    # The router's report and its last log line must agree
    set drc [drc_report_count $reports/5_route_drc.rpt]
    set logged [route_log_violations $logs/5_2_route.log]
    if {$drc != $logged} {
        error "detailed router: $drc violations in its report, $logged in its log"
    }

    # One openroad session for each corner
    set figures [dict create]
    foreach {corner library} $libraries {
        set prefix $work/timing_$corner
        set env(TIMING_RESULTS) $results
        set env(TIMING_LIBERTY) $flow_home/platforms/ihp-sg13g2/lib/$library
        set env(TIMING_SDC) $constraints
        set env(TIMING_PREFIX) $prefix
        run_logged $prefix.log openroad -no_init -threads 1 -exit $root/flow/timing.tcl
        dict set figures $corner [read_figures ${prefix}_figures.txt]
        dict set slack setup_$corner [worst_slack ${prefix}_setup.rpt]
        dict set slack hold_$corner [worst_slack ${prefix}_hold.rpt]
    }
    set antenna_nets [dict get $figures slow antenna_nets]

    # violations: DRC violations left by the detailed router and nets that
    # still break the antenna rules in the final design
    set lines [list "violations = [expr {$drc + $antenna_nets}]"]
    foreach corner {slow fast} {
        lappend lines "setup_slack_${corner}_ns = [dict get $slack setup_$corner]"
        lappend lines "hold_slack_${corner}_ns = [dict get $slack hold_$corner]"
    }
    lappend lines "cells = [dict get $figures slow cells]"
    lappend lines "flops = [dict get $figures slow flops]"
    lappend lines "cpu_s = [format %.1f $cpu]"
    puts [join $lines \n]

    # A record of a finished run, which make takes as the flow's target
    set channel [open $work/figures.txt w]
    puts $channel [join $lines \n]
    close $channel
} message]} {
    puts stderr "flow: $message"
    exit 1
}
