package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ormflux::measure
namespace import ::ormflux::measure::*

proc near {expected actual {tolerance 1e-9}} {
    expr {abs($expected - $actual) <= $tolerance * max(1.0, abs($expected))}
}

# Tian's loop gain. The injections below were solved from a break whose two
# one-ports are i_A = ya v_x - ga v_y and i_B = yb v_y - gb v_x, for which the
# loop gain is -(ga + gb) / (ya + yb).
test tian-1 {one-way loop: ya 2e-6+1e-6j, yb 1e-6+3e-6j, ga -4e-4-1e-5j gives 49.6-62.8j} -body {
    lassign [tian_loop_gain {-0.99495710464 0.00230620214631} {1.875711079e-09 -1.74348882261e-08} \
                 {2478.39857323 -86.0982134621} {-0.00273669321362 -0.00734909750623}] re im
    list [near 49.6 $re 1e-8] [near -62.8 $im 1e-8]
} -result {1 1}

test tian-2 {two-way loop: gb 3e-7-2e-7j as well gives 49.596-62.728j} -body {
    lassign [tian_loop_gain {-0.995678791503 0.00282751139642} {-2.93976809479e-07 1.84192874831e-07} \
                 {2480.15430046 -87.4551553675} {-0.0020159645075 -0.0078752751527}] re im
    list [near 49.596 $re 1e-8] [near -62.728 $im 1e-8]
} -result {1 1}

test tian-3 {garbled value fails} -body {
    tian_loop_gain {-0.99 0.002} {1e-9 x} {2478 -86} {-0.0027 -0.0073}
} -returnCodes error -match glob -result {complex value '1e-9 x' is not a pair of numbers}

test tian-4 {missing imaginary part fails} -body {
    tian_loop_gain {-0.99} {1e-9 1e-8} {2478 -86} {-0.0027 -0.0073}
} -returnCodes error -match glob -result {complex value '-0.99' is not a pair*}

# Two-pole loop A / ((1 + jf/f1)(1 + jf/f2)), f1 = 1 kHz, f2 = 1 MHz, with A
# chosen so that |T| = 1 at f2: the margin is 180 - atan(1000) - 45 degrees.
proc two_pole {sign} {
    set a [expr {sqrt(2.0) * sqrt(1.0 + 1e6)}]
    set frequencies {}
    set gains {}
    for {set k 0} {$k <= 100} {incr k} {
        set f [expr {10.0 ** (3.0 + $k / 20.0)}]
        # 1 / ((1 + j x1)(1 + j x2)) = (1 - x1 x2 - j (x1 + x2)) / |.|^2
        set x1 [expr {$f / 1e3}]
        set x2 [expr {$f / 1e6}]
        set re [expr {1.0 - $x1 * $x2}]
        set im [expr {-($x1 + $x2)}]
        set size [expr {$re * $re + $im * $im}]
        lappend frequencies $f
        lappend gains [list [expr {$sign * $a * $re / $size}] [expr {$sign * $a * $im / $size}]]
    }
    list $frequencies $gains
}

test margin-1 {two-pole loop: 45.057 degrees at 1 MHz, 60.0 dB at 1 kHz} -body {
    set figures [phase_margin {*}[two_pole 1.0]]
    set expected [expr {180.0 - atan(1000.0) * 180.0 / acos(-1) - 45.0}]
    list [near $expected [dict get $figures phase_margin_deg] 1e-3] \
         [near 1.0 [dict get $figures unity_gain_mhz] 1e-3] \
         [near [expr {20.0 * log10(sqrt(1.0 + 1e6) / sqrt(1.0 + 1e-6))}] [dict get $figures low_gain_db] 1e-6]
} -result {1 1 1}

test margin-2 {positive feedback at low frequency fails} -body {
    phase_margin {*}[two_pole -1.0]
} -returnCodes error -result {loop gain at the lowest frequency is not negative feedback}

test margin-3 {a gain that never falls through 1 fails} -body {
    phase_margin {1e3 1e4 1e5} {{100 0} {50 -50} {10 -20}}
} -returnCodes error -match glob -result {loop gain does not fall through 1 below*}

test margin-4 {falling frequencies fail} -body {
    phase_margin {1e4 1e3} {{100 0} {0.5 -0.5}}
} -returnCodes error -result {frequencies are not rising}

test margin-5 {a gain below 1 at the lowest frequency fails} -body {
    phase_margin {1e3 1e4} {{0.5 0} {0.1 -0.1}}
} -returnCodes error -result {loop gain is not above 1 at the lowest frequency}

# Step ringing. A second-order step with damping 0.5 overshoots by
# exp(-pi 0.5 / sqrt(0.75)) = 16.30% and swings back by its square, 2.66%.
proc second_order {sign} {
    set zeta 0.5
    set root [expr {sqrt(1.0 - $zeta * $zeta)}]
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 0.005}]
        set y [expr {1.0 - exp(-$zeta * $t) * (cos($root * $t) + $zeta / $root * sin($root * $t))}]
        lappend times $t
        lappend values [expr {0.5 + $sign * 0.2 * $y}]
    }
    list $times $values
}

test ringing-1 {rising second-order step} -body {
    set figures [step_ringing {*}[second_order 1.0]]
    list [near 16.303 [dict get $figures peak_pct] 1e-3] [near 2.658 [dict get $figures undershoot_pct] 2e-3]
} -result {1 1}

test ringing-2 {falling second-order step gives the same figures} -body {
    set figures [step_ringing {*}[second_order -1.0]]
    list [near 16.303 [dict get $figures peak_pct] 1e-3] [near 2.658 [dict get $figures undershoot_pct] 2e-3]
} -result {1 1}

test ringing-3 {largest peak first} -body {
    set figures [step_ringing {0 1 2 3 4} {0 1.3 0.9 1.1 1.0}]
    list [near 30.0 [dict get $figures peak_pct]] [near 10.0 [dict get $figures undershoot_pct]]
} -result {1 1}

test ringing-4 {largest peak last: nothing swings back after it} -body {
    set figures [step_ringing {0 1 2 3 4} {0 1.1 0.9 1.3 1.0}]
    list [near 30.0 [dict get $figures peak_pct]] [near 0.0 [dict get $figures undershoot_pct]]
} -result {1 1}

test ringing-5 {a step of no size fails} -body {
    step_ringing {0 1 2} {0.5 0.6 0.5}
} -returnCodes error -result {the step has no size}

test ringing-6 {too few samples fail} -body {
    step_ringing {0 1} {0 1}
} -returnCodes error -result {a step response needs three or more samples}

cleanupTests
