# Crosstalk figures: the victim's first pair with the aggressor busy and
# quiet, taken three times for the three neighbours of a column of four
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ormflux::measure
namespace import ::ormflux::measure::*

if {[catch {
    set run [bench_env]
    set column v(xvictim.rst)
    set busy [reset_edges [file join [dict get $run dir] busy.dat] [dict get $run vdd] $column]
    set quiet [reset_edges [file join [dict get $run dir] quiet.dat] [dict get $run vdd] $column]
    print_figures [crosstalk_figures $busy $quiet 3]
} message]} {
    puts stderr "column_crosstalk: $message"
    exit 1
}
