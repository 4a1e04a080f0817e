package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools datasheet_table.tcl]
namespace import ::ormflux::datasheet_table::*

set cases [file join [file dirname [file normalize [info script]]] cases]

test spread-1 {least, typical and greatest, either order} -body {
    list [::ormflux::datasheet_table::spread {{slow_cold 0.84} {typical 0.92} {fast_hot 1.06}}] \
        [::ormflux::datasheet_table::spread {{fast_hot 1.06} {typical 0.92} {slow_cold 0.84}}]
} -result {{0.84 0.92 1.06} {0.84 0.92 1.06}}

test spread-2 {no typical corner leaves typical empty} -body {
    ::ormflux::datasheet_table::spread {{fast_hot 35.3}}
} -result {35.3 {} 35.3}

test spread-3 {no figures fail} -body {
    ::ormflux::datasheet_table::spread {}
} -returnCodes error -result {no figures}

test values-1 {quoted sample rows are read whole} -body {
    set values [::ormflux::datasheet_table::read_values [file join $cases datasheet_values.csv]]
    list [llength [dict get $values gain_low]] [lindex [dict get $values pair_period_sigma] 0 0]
} -result {2 {typical, sigma/mean of 30 samples}}

test values-2 {a garbled figure fails} -body {
    ::ormflux::datasheet_table::read_values [file join $cases datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {*row gain_low at typical is not a number: '0.9x2'}

test values-3 {a missing file fails} -body {
    ::ormflux::datasheet_table::read_values [file join $cases no_such.csv]
} -returnCodes error -match glob -result {no values file*}

test spec-rows-1 {rows of a limits file with their limits} -body {
    set rows [::ormflux::datasheet_table::spec_rows [file join [file dirname $cases] .. signoff ormflux.limits.toml]]
    set gain [lsearch -inline -index 1 $rows gain_low]
    list [dict get $gain min] [dict get $gain max]
} -result {0.8 1.2}

test label-1 {a channel figure with the comparator extracted} -body {
    list [::ormflux::datasheet_table::netlist_label schematic {ormflux_comparator}] \
        [::ormflux::datasheet_table::netlist_label schematic {ormflux_comparator ormflux_delay}] \
        [::ormflux::datasheet_table::netlist_label schematic {}]
} -result {{schematic, comparator extracted} {schematic, comparator, delay extracted} schematic}

test label-2 {other netlists are kept as signoff gives them} -body {
    list [::ormflux::datasheet_table::netlist_label configured {ormflux_comparator}] \
        [::ormflux::datasheet_table::netlist_label layout {ormflux_comparator}]
} -result {configured layout}

test main-1 {the table names the drawn cell beside a schematic figure} -body {
    set limits [file join [file dirname $cases] .. signoff ormflux.limits.toml]
    set output [exec tclsh [file join [file dirname $cases] .. tools datasheet_table.tcl] test-run ormflux_comparator \
        $limits [file join $cases datasheet_values.csv]]
    regexp -line {typical; schematic, comparator extracted$} $output
} -result 1

cleanupTests
