# Wake-up figures: from EN rising, first period against the fifth
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ormflux::measure
namespace import ::ormflux::measure::*

if {[catch {
    set run [bench_env]
    set vdd [dict get $run vdd]
    set path [file join [dict get $run dir] rst.dat]
    set table [read_table $path]
    set enable [crossings [dict get $table time] [dict get $table v(en)] [expr {$vdd / 2.0}] rise]
    if {[llength $enable] != 1} {
        error "EN must rise once, rose [llength $enable] times"
    }
    print_figures [wake_figures [lindex $enable 0] [reset_edges $path $vdd]]
} message]} {
    puts stderr "wake: $message"
    exit 1
}
