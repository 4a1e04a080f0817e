# Low-light figure: the dim point against the ideal scaled from the bright one
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ormflux::measure
namespace import ::ormflux::measure::*

if {[catch {
    set run [bench_env]
    set files [glob -nocomplain -directory [dict get $run dir] rst_*.dat]
    if {[llength $files] != 2} {
        error "expected two runs, found [llength $files]"
    }
    set points {}
    foreach path $files {
        regexp {rst_(.*)\.dat$} [file tail $path] -> current
        set pair [settled_pair [reset_edges $path [dict get $run vdd]]]
        lappend points [list $current [expr {1.0 / $pair}]]
    }
    lassign [lsort -real -index 0 $points] dim bright
    set leakage [fixture_dark_current [dict get $run temp]]
    print_figures [dict create \
        signal_pa [expr {[lindex $dim 0] * 1e12}] \
        fixture_dark_pa [expr {$leakage * 1e12}] \
        bright_khz [expr {[lindex $bright 1] / 1e3}] \
        dim_hz [lindex $dim 1] \
        error_pct [dark_error_pct [lindex $bright 1] [lindex $dim 1] \
            [lindex $bright 0] [lindex $dim 0] $leakage]]
} message]} {
    puts stderr "dark: $message"
    exit 1
}
