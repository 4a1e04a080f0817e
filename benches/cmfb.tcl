# CMFB figures: loop gain by Tian's method, its phase margin, and the ringing
# of the closed loop's common-mode step as a cross-check
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ormflux::measure
namespace import ::ormflux::measure::*

if {[catch {
    set run [bench_env]
    set tian [read_table [file join [dict get $run dir] tian.dat]]
    foreach column {f vx1_re vx1_im ip1_re ip1_im vx2_re vx2_im ip2_re ip2_im} {
        if {![dict exists $tian $column]} {
            error "tian.dat has no column $column"
        }
    }
    set gains [lmap a [dict get $tian vx1_re] b [dict get $tian vx1_im] \
                    c [dict get $tian ip1_re] d [dict get $tian ip1_im] \
                    e [dict get $tian vx2_re] f [dict get $tian vx2_im] \
                    g [dict get $tian ip2_re] h [dict get $tian ip2_im] {
        tian_loop_gain [list $a $b] [list $c $d] [list $e $f] [list $g $h]
    }]
    set figures [phase_margin [dict get $tian f] $gains]

    set step [read_table [file join [dict get $run dir] cmstep.dat]]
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
