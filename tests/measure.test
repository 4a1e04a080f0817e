package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ormflux::measure
namespace import ::ormflux::measure::*

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {expected actual {tolerance 1e-9}} {
    expr {abs($expected - $actual) <= $tolerance * max(1.0, abs($expected))}
}

# table reading
test read-table-1 {columns by name} -body {
    set table [read_table [file join $cases wave_triangle.dat]]
    list [dict keys $table] [dict get $table v(rst)]
} -result {{time v(rst)} {0.000000e+00 1.000000e+00 0.000000e+00 1.000000e+00}}

test read-table-2 {missing file fails} -body {
    read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {no waveform file*}

test read-table-3 {garbled number fails} -body {
    read_table [file join $cases wave_garbled.dat]
} -returnCodes error -match glob -result {*line 3: '1.0O0000e+00' is not a number}

test read-table-4 {short row fails} -body {
    read_table [file join $cases wave_short_row.dat]
} -returnCodes error -match glob -result {*line 3: 1 fields, expected 2}

# crossings
test crossings-1 {rising edges of a triangle} -body {
    crossings {0 1 2 3} {0 1 0 1} 0.25 rise
} -result {0.25 2.25}

test crossings-2 {falling edge is not a rising one} -body {
    crossings {0 1 2 3} {0 1 0 1} 0.25 fall
} -result {1.75}

test crossings-3 {unknown edge fails} -body {
    crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {edge must be rise or fall*}

# periods and pairs
test periods-1 {successive differences} -body {
    periods {1.0 3.0 6.0}
} -result {2.0 3.0}

test periods-2 {one edge fails} -body {
    periods {1.0}
} -returnCodes error -match glob -result {need two edges*}

test periods-3 {edges out of order fail} -body {
    periods {3.0 1.0}
} -returnCodes error -result {edge times are not increasing}

test pairs-1 {pair means, last odd period dropped} -body {
    pair_means {2.0 4.0 6.0 8.0 100.0}
} -result {3.0 7.0}

test pairs-2 {one period fails} -body {
    pair_means {2.0}
} -returnCodes error -match glob -result {need two periods*}

# line fit and nonlinearity
test linefit-1 {rising line} -body {
    lassign [linefit {1 2 3 4} {3 5 7 9}] slope intercept
    list [near 2.0 $slope] [near 1.0 $intercept]
} -result {1 1}

test linefit-2 {falling line keeps its sign} -body {
    lassign [linefit {0 1 2} {5 2 -1}] slope intercept
    list [near -3.0 $slope] [near 5.0 $intercept]
} -result {1 1}

test linefit-3 {one x value fails} -body {
    linefit {2 2 2} {1 2 3}
} -returnCodes error -match glob -result {*two different x values}

test linefit-4 {one point fails} -body {
    linefit {1} {1}
} -returnCodes error -match glob -result {line fit needs*}

test nonlinearity-1 {one bent point} -body {
    near 8.0 [nonlinearity {1 2 3 4 5} {1 2 3.5 4 5}]
} -result 1

test nonlinearity-2 {same points in reverse order} -body {
    near 8.0 [nonlinearity {5 4 3 2 1} {5 4 3.5 2 1}]
} -result 1

test nonlinearity-3 {worst point at either end} -body {
    set low [nonlinearity {1 2 3 4 5} {1.5 2 3 4 5}]
    set high [nonlinearity {5 4 3 2 1} {5 4 3 2 1.5}]
    list [near $low $high] [expr {$low > 4.0}]
} -result {1 1}

# alternation
test alternates-1 {steady alternation} -body {
    alternates {10 9 10 9}
} -result 1

test alternates-2 {sign change} -body {
    alternates {10 9 9 10}
} -result 0

test alternates-3 {differences 1.0 and 0.5 disagree} -body {
    list [alternates {10 9 10 9.5}] [alternates {10 9.5 10 9}]
} -result {0 0}

test alternates-4 {differences 1.0 and 0.8 agree, in both orders} -body {
    list [alternates {10 9 10 9.2}] [alternates {10 9.2 10 9}]
} -result {1 1}

test alternates-5 {no split at all} -body {
    alternates {10 10 10 10}
} -result 0

test alternates-6 {one pair fails} -body {
    alternates {10 9}
} -returnCodes error -match glob -result {need two pairs*}

test split-1 {signed split} -body {
    list [near 2.0 [split_pct 10.1 9.9]] [near -2.0 [split_pct 9.9 10.1]]
} -result {1 1}

test worst-1 {largest magnitude in any order} -body {
    list [worst_magnitude {1 -3 2}] [worst_magnitude {2 1 -3}] [worst_magnitude {-3 2 1}]
} -result {3 3 3}

test worst-2 {empty list fails} -body {
    worst_magnitude {}
} -returnCodes error -result {no values}

# whole text files
test text-1 {written and read back whole} -setup {
    set path [file join [temporaryDirectory] text_test.txt]
} -body {
    write_text $path "line one\nline two"
    read_text $path
} -cleanup {
    file delete $path
} -result "line one\nline two"

test text-2 {a missing file fails} -body {
    read_text [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {missing *no_such_file.txt}

# bench decks for command benches
test deck-1 {header and netlist follow the title, ROOT and a parameter are set} -setup {
    set root [makeDirectory deckroot]
    file mkdir [file join $root benches]
    write_text [file join $root benches small.sp] "small deck\n.include \$ROOT/benches/fixtures.spice\n.param level=0\nV1 a 0 {level}\n.end"
} -body {
    split [deck_text $root small /h/header.spice /n/cells.spice {level 1.2}] \n
} -cleanup {
    removeDirectory deckroot
} -result [list {small deck} {.include /h/header.spice} {.include /n/cells.spice} ".include [file join [temporaryDirectory] deckroot]/benches/fixtures.spice" {.param level=1.2} {V1 a 0 {level}} .end]

test deck-2 {a parameter that the deck does not have fails} -setup {
    set root [makeDirectory deckroot]
    file mkdir [file join $root benches]
    write_text [file join $root benches small.sp] "small deck\n.param level=0\n.end"
} -body {
    deck_text $root small h n {levels 1}
} -cleanup {
    removeDirectory deckroot
} -returnCodes error -result {small.sp has no .param line for levels}

test deck-3 {a missing deck fails} -body {
    deck_text [temporaryDirectory] no_such_deck h n
} -returnCodes error -match glob -result {no bench deck at *no_such_deck.sp}

test deck-4 {a run without the corner's header fails} -setup {
    set saved [array get ::env SIGNOFF_HEADER]
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    run_deck [temporaryDirectory] small
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_HEADER does not name a readable file}

cleanupTests
