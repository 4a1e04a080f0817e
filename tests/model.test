package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ormflux::model
namespace import ::ormflux::model::*
namespace import ::ormflux::measure::read_table

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {expected actual {tolerance 1e-6}} {
    expr {abs($expected - $actual) <= $tolerance * max(1e-30, abs($expected))}
}

# deck figures
test deck-figures-1 {echoed figures, other lines ignored} -body {
    deck_figures "Circuit: model\nwake_ns = 1105.5\nm_start = 2e-06 at= 3\n  width_ns = 39.25\n"
} -result {wake_ns 1105.5 width_ns 39.25}

test deck-figures-2 {a figure that is not a number fails} -body {
    deck_figures "wake_ns = 1.1.5\n"
} -returnCodes error -result {figure wake_ns is not a number: '1.1.5'}

test deck-figures-3 {a missing figure fails} -body {
    require_figures [dict create wake_ns 1] {wake_ns width_ns} model_delay
} -returnCodes error -result {model_delay printed no width_ns}

# the channel: EN at 0.101 us, RST released at 2.001 us, then every 0.6 us;
# PD ramps at 1 V/us and trips 0.3 us after each release. OUT follows the
# trip by 101 ns (S = 0), 50 ns (S = 1) and 30 ns (S = 0); RST falls 250 and
# 270 ns after the last two, 240 and 260 ns after RST rose. The supply draws 1.5 uA with 0.5 uA of photocurrent.
test channel-figures-1 {known channel, periods 1 and 2} -body {
    set figures [channel_figures [read_table [file join $cases channel_known.dat]] 1.2 1]
    list [near 1.9e-6 [dict get $figures wake]] \
        [near 5e-7 [dict get $figures current]] \
        [near 0.5e-12 [dict get $figures capacitance]] \
        [near 1e6 [dict get $figures slope]] \
        [near 30e-9 [dict get $figures delay_s0]] \
        [near 50e-9 [dict get $figures delay_s1]] \
        [near 40e-9 [dict get $figures comparator_delay]] \
        [near 300e-9 [dict get $figures ramp_time]] \
        [near 260e-9 [dict get $figures reset_time]] \
        [near 250e-9 [dict get $figures reset_width]] \
        [near 1e-6 [dict get $figures supply]]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test channel-figures-2 {known channel, periods 0 and 1} -body {
    set figures [channel_figures [read_table [file join $cases channel_known.dat]] 1.2 0]
    list [near 101e-9 [dict get $figures delay_s0]] [near 50e-9 [dict get $figures delay_s1]]
} -result {1 1}

test channel-figures-3 {missing column fails} -body {
    set table [read_table [file join $cases channel_known.dat]]
    channel_figures [dict remove $table v(s)] 1.2 1
} -returnCodes error -result {channel table has no column v(s)}

test channel-figures-4 {no comparator edge fails} -body {
    set table [read_table [file join $cases channel_known.dat]]
    dict set table v(xdut.xcore.out) [lrepeat [llength [dict get $table time]] 0.0]
    channel_figures $table 1.2 1
} -returnCodes error -match glob -result {channel: period 1 has no trip or comparator edge*}

test channel-figures-5 {S held fails} -body {
    set table [read_table [file join $cases channel_known.dat]]
    dict set table v(s) [lrepeat [llength [dict get $table time]] 0.0]
    channel_figures $table 1.2 1
} -returnCodes error -result {channel: S did not toggle between periods 1 and 2}

test channel-figures-6 {too few resets fail} -body {
    channel_figures [read_table [file join $cases channel_known.dat]] 1.2 2
} -returnCodes error -result {channel: EN or RST edges missing}

# start level and fixed time: C = 0.5 pF, gap 0.3 V, v_start 6 mV, t_lag 20 ns
test fixed-time-1 {known start level and lag, either order} -body {
    set time1 [expr {0.5e-12 * 0.306 / 50e-9 + 20e-9}]
    set time2 [expr {0.5e-12 * 0.306 / 500e-9 + 20e-9}]
    set forward [fixed_time_fit 50e-9 $time1 500e-9 $time2 0.5e-12 0.30]
    set backward [fixed_time_fit 500e-9 $time2 50e-9 $time1 0.5e-12 0.30]
    list [near 6e-3 [dict get $forward v_start]] [near 20e-9 [dict get $forward t_lag]] \
        [near 6e-3 [dict get $backward v_start]] [near 20e-9 [dict get $backward t_lag]]
} -result {1 1 1 1}

test fixed-time-2 {a lag that shortens the period keeps its sign} -body {
    set time1 [expr {4e-12 * 0.30 / 100e-9 - 15e-9}]
    set time2 [expr {4e-12 * 0.30 / 1e-6 - 15e-9}]
    set fit [fixed_time_fit 100e-9 $time1 1e-6 $time2 4e-12 0.30]
    list [near -15e-9 [dict get $fit t_lag]] [expr {abs([dict get $fit v_start]) < 1e-9}]
} -result {1 1}

test fixed-time-3 {equal currents fail} -body {
    fixed_time_fit 50e-9 3e-6 50e-9 3e-6 0.5e-12 0.30
} -returnCodes error -result {the two currents must differ}

test fixed-time-4 {a garbled current fails} -body {
    fixed_time_fit 50n 3e-6 500e-9 3e-7 0.5e-12 0.30
} -returnCodes error -result {currents and capacitance must be positive numbers}

# offset: S = 1 trips 50 ns later at 4 mV/us, so v_os = +0.1 mV
test offset-1 {sign follows S} -body {
    list [near 1e-4 [comparator_offset 4e3 400e-9 450e-9]] \
        [near -1e-4 [comparator_offset 4e3 450e-9 400e-9]]
} -result {1 1}

test offset-2 {a non-positive slope fails} -body {
    comparator_offset 0 400e-9 450e-9
} -returnCodes error -result {slope must be positive}

test average-1 {mean of the ramp's points} -body {
    near 3e-12 [ramp_average {1e-12 2e-12 6e-12}]
} -result 1

test average-2 {no points fails} -body {
    ramp_average {}
} -returnCodes error -result {no values to average}

# pair frequency: wake period, then 2 us and 4 us, so 1 / 3 us
test pair-frequency-1 {pair after the wake period} -body {
    near 333333.333 [pair_frequency {1e-6 6e-6 8e-6 12e-6}]
} -result 1

test pair-frequency-2 {too few edges fail} -body {
    pair_frequency {1e-6 6e-6 8e-6}
} -returnCodes error -match glob -result {need three periods*}

# model error: the worst point, whichever order
test error-1 {worst of three, in percent} -body {
    list [near 3.0 [error_pct {101 97 100} {100 100 100}]] \
        [near 3.0 [error_pct {97 101 100} {100 100 100}]]
} -result {1 1}

test error-2 {lists of different length fail} -body {
    error_pct {1 2} {1 2 3}
} -returnCodes error -result {model and transistor lists differ in length or are empty}

test error-3 {a zero transistor frequency fails} -body {
    error_pct {1} {0}
} -returnCodes error -result {frequencies must be numbers, the transistors' positive}

# parameter file
test parameters-1 {written and read back} -setup {
    set path [makeFile {} model_test.par]
} -body {
    set parameters [dict create]
    set index 0
    foreach name [parameter_names] {
        dict set parameters $name [expr {1.5e-9 * [incr index]}]
    }
    write_parameters $path $parameters "test"
    set back [read_parameters $path]
    list [dict size $back] [near 3e-9 [dict get $back v_gap]] [near 31.5e-9 [dict get $back i_sleep]]
} -cleanup {
    removeFile model_test.par
} -result {21 1 1}

test parameters-2 {a missing parameter is not written} -body {
    write_parameters [file join [temporaryDirectory] none.par] [dict create vdd 1.2] ""
} -returnCodes error -result {no parameter v_gap}

test parameters-3 {a garbled line fails} -setup {
    set path [makeFile "vdd 1.2\nv_gap 0,30\n" garbled.par]
} -body {
    read_parameters $path
} -cleanup {
    removeFile garbled.par
} -returnCodes error -match glob -result {*line 2: not a name and a number}

test parameters-4 {a missing file fails} -body {
    read_parameters [file join $cases no_such.par]
} -returnCodes error -match glob -result {no parameter file*}

# energy per sample: 1.2 V, 5 uA for 0.25 ms, the logic at 2 uA for
# 0.26 ms with 12 pC to raise its supply, 40 nA for the rest of 0.1 s
test energy-1 {active, logic, charge and sleep shares} -body {
    list [near [expr {1.2 * (5e-6 * 0.25e-3 + 2e-6 * 0.26e-3 + 12e-12 + 40e-9 * (0.1 - 0.26e-3))}] \
            [sample_energy 1.2 5e-6 2e-6 40e-9 12e-12 0.25e-3 0.26e-3 10]] \
        [near [expr {1.2 * 5e-6 * 0.25e-3}] [sample_energy 1.2 5e-6 0 0 0 0.25e-3 0.25e-3 10]] \
        [near [expr {1.2 * 2e-6 * 0.26e-3}] [sample_energy 1.2 0 2e-6 0 0 0.25e-3 0.26e-3 10]] \
        [near [expr {1.2 * 40e-9 * (0.01 - 0.26e-3)}] [sample_energy 1.2 0 0 40e-9 0 0.25e-3 0.26e-3 100]]
} -result {1 1 1 1}

test energy-2 {a sample longer than its period fails} -body {
    sample_energy 1.2 5e-6 2e-6 40e-9 12e-12 0.02 0.02 100
} -returnCodes error -result {a sample of 0.02 s does not fit a period of 1 / 100 s}

test energy-3 {a garbled current fails} -body {
    sample_energy 1.2 5u 2e-6 40e-9 12e-12 0.25e-3 0.26e-3 10
} -returnCodes error -result {supply, currents, charge, times and rate must be non-negative numbers}

test energy-4 {the logic's supply off before EN falls fails} -body {
    sample_energy 1.2 5e-6 2e-6 40e-9 12e-12 0.26e-3 0.25e-3 10
} -returnCodes error -result {the logic's supply must be on for the whole sample}

cleanupTests
