# Linearity figures: pair-averaged frequency at five currents, line fit
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ormflux::measure
namespace import ::ormflux::measure::*

set capacitance [dict get {low 0.5e-12 high 4e-12} [lindex $argv 0]]
set gap 0.30

if {[catch {
    set run [bench_env]
    set files [lsort [glob -nocomplain -directory [dict get $run dir] rst_*.dat]]
    if {[llength $files] != 5} {
        error "expected five runs, found [llength $files]"
    }
    set points {}
    foreach path $files {
        regexp {rst_(.*)\.dat$} [file tail $path] -> current
        set pair [settled_pair [reset_edges $path [dict get $run vdd]]]
        lappend points [list $current [expr {1.0 / $pair}]]
    }
    set points [lsort -real -index 0 $points]
    set currents [lmap point $points {lindex $point 0}]
    set frequencies [lmap point $points {lindex $point 1}]
    lassign [linefit $currents $frequencies] slope intercept
    foreach current $currents frequency $frequencies {
        puts [format "point: %.4g A %.6g Hz" $current $frequency]
    }
    print_figures [dict create \
        nonlinearity_pct [nonlinearity $currents $frequencies] \
        gain_ratio [expr {$slope * $capacitance * $gap}] \
        intercept_khz [expr {$intercept / 1e3}]]
} message]} {
    puts stderr "linearity: $message"
    exit 1
}
