package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ormflux::measure
namespace import ::ormflux::measure::*

proc near {expected actual {tolerance 1e-6}} {
    expr {abs($expected - $actual) <= $tolerance * max(1.0, abs($expected))}
}

# RST waveform whose falling edges are at the given times
proc write_reset_wave {path edges vdd} {
    set channel [open $path w]
    puts $channel " time v(en) v(xdut.xcore.rst)"
    puts $channel [format " %.9e %g %g" 0.0 0.0 $vdd]
    puts $channel [format " %.9e %g %g" 0.1e-6 0.0 $vdd]
    puts $channel [format " %.9e %g %g" 0.102e-6 $vdd $vdd]
    foreach edge $edges {
        puts $channel [format " %.9e %g %g" [expr {$edge - 1e-9}] $vdd $vdd]
        puts $channel [format " %.9e %g %g" [expr {$edge + 1e-9}] $vdd 0.0]
        puts $channel [format " %.9e %g %g" [expr {$edge + 100e-9}] $vdd 0.0]
        puts $channel [format " %.9e %g %g" [expr {$edge + 101e-9}] $vdd $vdd]
    }
    close $channel
}

proc run_post {script folder args} {
    set command [list tclsh [file join $::root benches $script] {*}$args]
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 SIGNOFF_TEMP=70 {*}$command 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    regexp -line "^$name = (\\S+)$" $output -> value
    return $value
}

# edges 1 us after EN at 0.101 us, then steady periods
proc steady_edges {period count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {1.101e-6 + $index * $period}]
    }
    return $edges
}

test settled-1 {first pair after the wake period} -body {
    settled_pair {0 1 3 4.5}
} -result 1.75

test settled-2 {too few periods fail} -body {
    settled_pair {0 1 3}
} -returnCodes error -match glob -result {need three periods*}

test wake-1 {wake figures} -body {
    set figures [wake_figures 1e-6 {2e-6 5e-6 8e-6 11e-6 14e-6 17.03e-6}]
    list [near 1.0 [dict get $figures wake_us]] \
        [near 4.0 [dict get $figures first_period_end_us]] \
        [near 0.990099 [dict get $figures first_period_error_pct]]
} -result {1 1 1}

test wake-2 {a longer first period gives the same magnitude} -body {
    set figures [wake_figures 1e-6 {2e-6 5.03e-6 8.03e-6 11.03e-6 14.03e-6 17.03e-6}]
    near 1.0 [dict get $figures first_period_error_pct]
} -result 1

test wake-3 {hold ending before EN fails} -body {
    wake_figures 3e-6 {2e-6 5e-6 8e-6 11e-6 14e-6 17e-6}
} -returnCodes error -result {the wake hold ends before EN rises}

test mismatch-1 {alternating pairs} -body {
    set figures [mismatch_figures {0 5e-6 15.1e-6 25e-6 35.1e-6 45e-6}]
    list [near 10.0 [dict get $figures pair_period_us]] [dict get $figures alternates] \
        [near 2.0 [dict get $figures split_pct] 1e-6]
} -result {1 1 1}

test mismatch-2 {opposite split} -body {
    set figures [mismatch_figures {0 5e-6 14.9e-6 25e-6 34.9e-6 45e-6}]
    list [dict get $figures alternates] [near -2.0 [dict get $figures split_pct] 1e-6]
} -result {1 1}

test mismatch-3 {four periods fail} -body {
    mismatch_figures {0 1 2 3 4}
} -returnCodes error -match glob -result {need five periods*}

# Victim's first pair 30 us busy, 30.03 us quiet: shift -0.1%, times three
test count-within-1 {a count one pulse and 15% from the ideal is within} -body {
    list [count_within 20 17.07 0.15] [count_within 14 17.07 0.15] [count_within 4 3.413 0.15]
} -result {1 1 1}

test count-within-2 {a count past the band on either side, or doubled, is not} -body {
    list [count_within 21 17.07 0.15] [count_within 13 17.07 0.15] [count_within 34 17.07 0.15] \
        [count_within 17 34.14 0.15]
} -result {0 0 0 0}

test count-within-3 {a count that was not read fails} -body {
    count_within -1 17.07 0.15
} -returnCodes error -match glob -result {*must not be negative*}

test count-within-4 {a garbled count fails} -body {
    count_within 1x7 17.07 0.15
} -returnCodes error -result {count must be a number, not '1x7'}

test crosstalk-1 {shift of the first pair, times three} -body {
    set figures [crosstalk_figures {1e-6 16e-6 31e-6 46e-6} {1e-6 16.01e-6 31.03e-6 99e-6} 3]
    list [near 15.0 [dict get $figures busy_pair_us]] [near 15.015 [dict get $figures quiet_pair_us]] \
        [near -0.0999001 [dict get $figures shift_pct]] [near 0.2997003 [dict get $figures crosstalk_pct]]
} -result {1 1 1 1}

test crosstalk-2 {busy and quiet swapped give the same magnitude} -body {
    set figures [crosstalk_figures {1e-6 16.01e-6 31.03e-6} {1e-6 16e-6 31e-6} 3]
    list [near 0.1 [dict get $figures shift_pct]] [near 0.3 [dict get $figures crosstalk_pct]]
} -result {1 1}

test crosstalk-3 {one neighbour is one shift} -body {
    set figures [crosstalk_figures {1e-6 16e-6 31e-6} {1e-6 16.01e-6 31.03e-6} 1]
    near 0.0999001 [dict get $figures crosstalk_pct]
} -result 1

test crosstalk-4 {a victim with one period fails} -body {
    crosstalk_figures {1e-6 16e-6} {1e-6 16e-6 31e-6} 3
} -returnCodes error -match glob -result {need two periods*}

test crosstalk-5 {a neighbour count that is no whole number fails} -body {
    crosstalk_figures {1e-6 16e-6 31e-6} {1e-6 16e-6 31e-6} three
} -returnCodes error -match glob -result {neighbours must be*}

test dark-1 {5% high and 5% low} -body {
    list [near 5.0 [dark_error_pct 1e5 2100 10e-9 200e-12 0]] \
        [near 5.0 [dark_error_pct 1e5 1900 10e-9 200e-12 0]]
} -result {1 1}

test dark-2 {dark current counted in both points} -body {
    set ideal [expr {1e5 * 220e-12 / 10.02e-9}]
    near 0.0 [dark_error_pct 1e5 $ideal 10e-9 200e-12 20e-12]
} -result 1

test dark-3 {fixture dark current doubles every 10 C} -body {
    list [near 1e-12 [fixture_dark_current 27]] [near 2e-12 [fixture_dark_current 37]] \
        [near 19.70e-12 [fixture_dark_current 70] 1e-3]
} -result {1 1 1}

test edges-1 {falling edges of a written wave} -setup {
    set folder [makeDirectory edges]
} -body {
    write_reset_wave [file join $folder rst.dat] {2e-6 5e-6} 1.2
    set edges [reset_edges [file join $folder rst.dat] 1.2]
    list [llength $edges] [near 2e-6 [lindex $edges 0] 1e-3] [near 5e-6 [lindex $edges 1] 1e-3]
} -cleanup {
    removeDirectory edges
} -result {2 1 1}

test edges-2 {missing column fails} -setup {
    set folder [makeDirectory edges]
} -body {
    write_reset_wave [file join $folder rst.dat] {2e-6} 1.2
    reset_edges [file join $folder rst.dat] 1.2 v(nothing)
} -cleanup {
    removeDirectory edges
} -returnCodes error -match glob -result {*has no column v(nothing)}

# post scripts on written waveforms
test linearity-post-1 {ideal line gives unit gain} -setup {
    set folder [makeDirectory linearity]
} -body {
    foreach current {1e-9 2.66e-9 7.07e-9 18.8e-9 50e-9} {
        set period [expr {0.5e-12 * 0.30 / $current}]
        write_reset_wave [file join $folder rst_$current.dat] [steady_edges $period 4] 1.2
    }
    lassign [run_post linearity.tcl $folder low] code output
    list $code [near 1.0 [figure $output gain_ratio] 1e-4] [expr {[figure $output nonlinearity_pct] < 0.01}]
} -cleanup {
    removeDirectory linearity
} -result {0 1 1}

test linearity-post-2 {twice the slope in high range} -setup {
    set folder [makeDirectory linearity]
} -body {
    foreach current {20e-9 53.2e-9 141e-9 376e-9 1e-6} {
        set period [expr {4e-12 * 0.30 / $current / 2.0}]
        write_reset_wave [file join $folder rst_$current.dat] [steady_edges $period 4] 1.2
    }
    lassign [run_post linearity.tcl $folder high] code output
    list $code [near 2.0 [figure $output gain_ratio] 1e-4]
} -cleanup {
    removeDirectory linearity
} -result {0 1}

test linearity-post-3 {four runs fail} -setup {
    set folder [makeDirectory linearity]
} -body {
    foreach current {1e-9 2.66e-9 7.07e-9 18.8e-9} {
        write_reset_wave [file join $folder rst_$current.dat] [steady_edges 1e-6 4] 1.2
    }
    lassign [run_post linearity.tcl $folder low] code output
    list $code $output
} -cleanup {
    removeDirectory linearity
} -result {1 {linearity: expected five runs, found 4
child process exited abnormally}}

test wake-post-1 {wake figures from a written wave} -setup {
    set folder [makeDirectory wake]
} -body {
    write_reset_wave [file join $folder rst.dat] {1.101e-6 4.131e-6 7.131e-6 10.131e-6 13.131e-6 16.131e-6} 1.2
    lassign [run_post wake.tcl $folder] code output
    list $code [near 1.0 [figure $output wake_us] 1e-3] [near 1.0 [figure $output first_period_error_pct] 1e-3]
} -cleanup {
    removeDirectory wake
} -result {0 1 1}

test dark-post-1 {dim point 5% fast at 70 C} -setup {
    set folder [makeDirectory dark]
} -body {
    set leakage [fixture_dark_current 70]
    set bright [expr {0.5e-12 * 0.30 / (10e-9 + $leakage)}]
    set dim [expr {0.5e-12 * 0.30 / (200e-12 + $leakage) / 1.05}]
    write_reset_wave [file join $folder rst_1e-08.dat] [steady_edges $bright 4] 1.2
    write_reset_wave [file join $folder rst_2e-10.dat] [steady_edges $dim 4] 1.2
    lassign [run_post dark.tcl $folder] code output
    list $code [near 5.0 [figure $output error_pct] 1e-3]
} -cleanup {
    removeDirectory dark
} -result {0 1}

test mismatch-post-1 {missing waveform fails} -setup {
    set folder [makeDirectory mismatch]
} -body {
    lassign [run_post mismatch.tcl $folder] code output
    list $code [string match "mismatch: no waveform file*" $output]
} -cleanup {
    removeDirectory mismatch
} -result {1 1}

cleanupTests
