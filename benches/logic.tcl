# Logic bench: ormflux_digital around the channel's model in Icarus, alone
# and as a column of four, with the failed checks of both as its figure
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ormflux::measure
namespace import ::ormflux::measure::read_text ::ormflux::measure::write_text

# Model parameters at typical, or the file given as the argument
set parameters [file join $root tests cases model_typical.par]

# Testbenches, each the module of its own file in benches/
set testbenches {logic_tb column_tb}

# Passed and failed counts from the testbench's log, and its FAIL lines,
# which must number as many as the summary says
proc logic_summary {text} {
    set summaries [regexp -all -inline -line {^(\d+) passed, (\d+) failed$} $text]
    if {[llength $summaries] == 0} {
        error "the testbench printed no summary line"
    }
    if {[llength $summaries] > 3} {
        error "the testbench printed more than one summary line"
    }
    lassign $summaries -> passed failed
    set failures [regexp -all -inline -line {^FAIL .*$} $text]
    if {[llength $failures] != $failed} {
        error "the summary gives $failed failed checks, the log [llength $failures]"
    }
    return [dict create passed $passed failed $failed failures $failures]
}

# Failed checks of every testbench from a dict of testbench and log file,
# each FAIL line led by its testbench. A missing or unreadable log fails.
proc logic_failures {logs} {
    if {[dict size $logs] == 0} {
        error "no testbench logs"
    }
    set failed 0
    set failures {}
    dict for {testbench log} $logs {
        if {![file readable $log]} {
            error "$testbench left no log at $log"
        }
        if {[catch {logic_summary [read_text $log]} summary]} {
            error "$testbench: $summary"
        }
        incr failed [dict get $summary failed]
        foreach line [dict get $summary failures] {
            lappend failures "$testbench: $line"
        }
    }
    return [dict create failed $failed failures $failures]
}

# One cell's model from the kit's Verilog. Icarus warns about the
# edge-sensitive ifnone paths of many other cells in that file.
proc cell_model {text cell} {
    if {![regexp "(?w)^module $cell \\(.*?^endmodule" $text model]} {
        error "no module $cell in the kit's cell models"
    }
    return "$model\n"
}

proc run_logic {parameters} {
    global root testbenches
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    if {![file readable $parameters]} {
        error "no readable model parameters at $parameters"
    }

    # Sources
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set cells [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set gate [file join $folder sg13g2_lgcp_1.v]
    write_text $gate [cell_model [read_text [file join $cells sg13g2_stdcell.v]] sg13g2_lgcp_1]
    set sources {}
    foreach name {ormflux_digital ormflux_control ormflux_counter ormflux_model} {
        lappend sources [file join $root rtl $name.sv]
    }
    lappend sources $gate [file join $cells sg13g2_udp.v]

    # Compile and run each. A testbench ends itself on a time-out, and vvp
    # then exits non-zero.
    set logs [dict create]
    foreach testbench $testbenches {
        set program [file join $folder $testbench.vvp]
        set log [file join $folder $testbench.log]
        file delete $program $log
        set top [file join $root benches $testbench.sv]
        if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -I [file join $root benches] \
                        -s $testbench -o $program \
                        $top {*}$sources 2>@1} output]} {
            error "iverilog failed on $testbench:\n$output"
        }
        if {[catch {exec vvp -n $program +model_parameters=[file normalize $parameters] >& $log}]} {
            error "vvp failed on $testbench, see $log"
        }
        dict set logs $testbench $log
    }

    set summary [logic_failures $logs]
    foreach line [dict get $summary failures] {
        puts stderr $line
    }
    puts "failures = [dict get $summary failed]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set parameters [lindex $argv 0]
    }
    if {[catch {run_logic $parameters} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
