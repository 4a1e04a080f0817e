package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools datasheet_data.tcl]
namespace import ::ormflux::measure::* ::ormflux::datasheet::*

set cases [file join $root tests cases]

proc near {expected actual {tolerance 1e-9}} {
    expr {abs($expected - $actual) <= $tolerance * max(1.0, abs($expected))}
}

proc all_near {expected actual {tolerance 1e-9}} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![near $e $a $tolerance]} {
            return 0
        }
    }
    return 1
}

# corners
test corner-1 {supply of each corner} -body {
    lmap corner {typical slow_cold fast_hot} {corner_vdd $corner}
} -result {1.2 1.08 1.32}

test corner-2 {unknown corner fails} -body {
    corner_vdd slow_hot
} -returnCodes error -result {unknown corner 'slow_hot'}

test corner-3 {missing corner folder fails} -body {
    run_folder [file join $cases datasheet_linearity] slow_cold
} -returnCodes error -match glob -result {no run folder *datasheet_linearity/slow_cold}

# transfer points: pair of the second and third periods, 1 / T
test transfer-1 {frequencies of the settled pair, sorted by current} -body {
    set points [transfer_points [run_folder [file join $cases datasheet_linearity] typical] 1.2]
    list [lmap point $points {lindex $point 0}] \
        [all_near {1e5 2e5 4e5 5e5 1e6} [lmap point $points {lindex $point 1}] 1e-6]
} -result {{1e-9 2e-9 4e-9 5e-9 10e-9} 1}

test transfer-2 {a folder without five runs fails} -body {
    transfer_points $cases 1.2
} -returnCodes error -match glob -result {expected five runs in *, found 0}

# deviations from the best-fit line: y = 1.3 x - 0.5, top 5
test deviations-1 {signed, in percent of the top value} -body {
    all_near {4 -2 -8 6} [line_deviations {1 2 3 4} {1 2 3 5}]
} -result 1

test deviations-2 {largest magnitude is the nonlinearity, in either order} -body {
    set forward [line_deviations {1 2 3 4} {1 2 3 5}]
    set backward [line_deviations {4 3 2 1} {5 3 2 1}]
    list [near [nonlinearity {1 2 3 4} {1 2 3 5}] [worst_magnitude $forward]] \
        [all_near [lreverse $forward] $backward]
} -result {1 1}

test deviations-3 {points on a line are all zero} -body {
    expr {[worst_magnitude [line_deviations {1e-9 2e-9 4e-9} {1e5 2e5 4e5}]] < 1e-9}
} -result 1

# model record
test model-1 {points sorted by current} -body {
    model_points [file join $cases datasheet_model.dat]
} -result {{1e-9 6.5e3} {2e-9 1.3e4} {1e-8 6.4e4}}

test model-2 {missing record fails} -body {
    model_points [file join $cases datasheet_no_such_model.dat]
} -returnCodes error -match glob -result {no model record *datasheet_no_such_model.dat}

test model-3 {missing column fails} -body {
    model_points [file join $cases datasheet_model_no_frequency.dat]
} -returnCodes error -match glob -result {*has no column frequency_hz}

test model-4 {negative frequency fails} -body {
    model_points [file join $cases datasheet_model_negative.dat]
} -returnCodes error -match glob -result {*must be positive}

# thinning
set pulse {0 0 0 0 1 1 1 1 0 0 0}
set flat {0 0 0 0 0 0 0 0 0 0 0}
set ticks {0 1 2 3 4 5 6 7 8 9 10}

test thin-1 {a pulse keeps its corners} -body {
    thin $ticks [list $pulse] 0.1
} -result {0 3 4 7 8 10}

test thin-2 {the worst of two columns, in both orders} -body {
    list [thin $ticks [list $flat $pulse] 0.1] [thin $ticks [list $pulse $flat] 0.1]
} -result {{0 3 4 7 8 10} {0 3 4 7 8 10}}

test thin-3 {a tolerance above the pulse keeps the ends} -body {
    thin $ticks [list $pulse] 2.0
} -result {0 10}

test thin-4 {a sine stays within the tolerance with fewer samples} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend times [expr {0.05 * $i}]
        lappend values [expr {sin(0.05 * $i)}]
    }
    set kept [thin $times [list $values] 0.01]
    set worst 0.0
    foreach first [lrange $kept 0 end-1] last [lrange $kept 1 end] {
        for {set i $first} {$i <= $last} {incr i} {
            set share [expr {double($i - $first) / ($last - $first)}]
            set line [expr {[lindex $values $first] + $share * ([lindex $values $last] - [lindex $values $first])}]
            set worst [expr {max($worst, abs([lindex $values $i] - $line))}]
        }
    }
    list [expr {[llength $kept] < 100}] [expr {$worst <= 0.01}]
} -result {1 1}

test thin-5 {columns of another length fail} -body {
    thin {0 1 2} {{0 1}} 0.1
} -returnCodes error -result {a column has 2 samples, the times 3}

test thin-6 {zero tolerance fails} -body {
    thin {0 1 2} {{0 1 0}} 0
} -returnCodes error -match glob -result {tolerance must be positive*}

# wake trace: EN rises at 1 us, RST falls at 2, 5, 8, 11, 14 and 17 us
test wake-1 {times from EN rising in us, flat samples dropped} -body {
    set trace [wake_trace [file join $cases datasheet_wake.dat] 1.2 1e-3]
    set rows [dict get $trace rows]
    list [llength $rows] [all_near {-1.0 0.0 1.2} [lindex $rows 0]] \
        [all_near {18.0 1.2 0.0} [lindex $rows end]] \
        [near 1.0 [dict get $trace figures wake_us]] \
        [near 4.0 [dict get $trace figures first_period_end_us]]
} -result {26 1 1 1 1}

test wake-2 {missing EN column fails} -body {
    wake_trace [file join $cases datasheet_wake_no_en.dat] 1.2 1e-3
} -returnCodes error -match glob -result {*has no column v(en)}

test wake-3 {missing file fails} -body {
    wake_trace [file join $cases datasheet_no_such_wake.dat] 1.2 1e-3
} -returnCodes error -match glob -result {no waveform file*}

# Bode points
test bode-1 {magnitude in dB, phase unwrapped through -180} -body {
    set points [bode {{10 0} {0 -10} {-1 -1e-12} {0 1}}]
    list [all_near {20 20 0 0} [lmap point $points {lindex $point 0}] 1e-9] \
        [all_near {0 -90 -180 -270} [lmap point $points {lindex $point 1}] 1e-9]
} -result {1 1}

test bode-2 {zero gain fails} -body {
    bode {{1 0} {0 0}}
} -returnCodes error -result {a gain is zero}

test bode-3 {garbled gain fails} -body {
    bode {{1 0} {1 x}}
} -returnCodes error -match glob -result {complex value*}

# loop gain from Tian's probe: vx1 alone gives T = -vx1 / (1 + vx1)
test loop-1 {loop gain of each row} -body {
    lassign [loop_gain [file join $cases datasheet_tian.dat]] frequencies gains
    list [all_near {1e4 1e5 1e6} $frequencies] \
        [all_near {9 1 0.5} [lmap gain $gains {lindex $gain 0}] 1e-9] \
        [all_near {0 0 0} [lmap gain $gains {lindex $gain 1}] 1e-9]
} -result {1 1 1}

test loop-2 {missing column fails} -body {
    loop_gain [file join $cases datasheet_tian_no_ip2_im.dat]
} -returnCodes error -match glob -result {*has no column ip2_im}

# tables
test table-1 {header and rows read back} -body {
    set channel [file tempfile path]
    close $channel
    write_table $path {current_a frequency_hz} {{1e-9 6650.43} {5e-8 308535}}
    set table [read_table $path]
    file delete $path
    list [dict keys $table] [dict get $table frequency_hz]
} -result {{current_a frequency_hz} {6650.43 308535}}

test table-2 {a row of another width fails} -body {
    set channel [file tempfile path]
    close $channel
    catch {write_table $path {current_a frequency_hz} {{1e-9 6650.43 1}}} message
    file delete $path
    set message
} -match glob -result {*row '1e-9 6650.43 1' does not match the header*}

test table-3 {no rows fails} -body {
    write_table [file join $cases datasheet_never_written.dat] {a b} {}
} -returnCodes error -match glob -result {no rows for *}

cleanupTests
