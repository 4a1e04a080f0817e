# CMFB bench: opens the loop in the comparator under test, runs the deck, and
# prints the loop's phase margin and the ringing of a closed-loop CM step
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ormflux::measure
namespace import ::ormflux::measure::*

if {[catch {
    set run [bench_env]
    set folder [dict get $run dir]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "$name does not name a readable file"
        }
    }

    # opened copy and deck
    set netlist $::env(SIGNOFF_NETLIST)
    set cmcut [file join $folder ormflux_comparator_cmcut.spice]
    write_text $cmcut "* $netlist with the loop opened at the load gates\n[open_load_gates [read_text $netlist]]"
    write_text [file join $folder cmfb.sp] [string map [list \
        {$SIGNOFF_HEADER} $::env(SIGNOFF_HEADER) {$SIGNOFF_NETLIST} $netlist \
        {$ROOT} $root {$CMCUT} $cmcut] [read_text [file join $root benches cmfb.sp]]]

    # ngspice's own output goes to the log, where its errors void the run
    file delete [file join $folder tian.dat] [file join $folder cmstep.dat]
    cd $folder
    if {[catch {exec ngspice -b cmfb.sp >@ stdout 2>@ stderr}]} {
        error "ngspice failed on [file join $folder cmfb.sp]"
    }

    lassign [tian_table_gains tian.dat] frequencies gains
    set figures [phase_margin $frequencies $gains]

    set step [read_table cmstep.dat]
    if {![dict exists $step cm]} {
        error "cmstep.dat has no column cm"
    }
    dict for {name value} [step_ringing [dict get $step time] [dict get $step cm]] {
        dict set figures cm_step_$name $value
    }
    print_figures $figures
} message]} {
    puts stderr "cmfb: $message"
    exit 1
}
