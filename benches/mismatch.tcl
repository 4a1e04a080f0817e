# Matching figures: two pairs after the wake-up period, one sample
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ormflux::measure
namespace import ::ormflux::measure::*

if {[catch {
    set run [bench_env]
    set edges [reset_edges [file join [dict get $run dir] rst.dat] [dict get $run vdd]]
    print_figures [mismatch_figures $edges]
} message]} {
    puts stderr "mismatch: $message"
    exit 1
}
