package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ormflux::measure
namespace import ::ormflux::measure::*

proc case {name} {
    set channel [open [file join [file dirname [file normalize [info script]]] cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Drops exactly one line that starts with prefix
proc without {text prefix} {
    set kept [lsearch -all -inline -not [split $text \n] "$prefix *"]
    if {[llength $kept] != [llength [split $text \n]] - 1} {
        error "no single line $prefix in the case"
    }
    join $kept \n
}

set loads [case comparator_loads.spice]

test netlist-1 {loads found by terminals, in any case, split and swapped pieces included} -body {
    open_load_gates $loads
} -result [case comparator_loads_open.spice]

test netlist-2 {one of two PB pieces left: it alone moves} -body {
    set text [open_load_gates [without $loads X14]]
    list [regexp -all -nocase {cmfb_g} $text] [regexp {x12 vdd CMFB_G pb} $text]
} -result {3 1}

test netlist-3 {no load on PA fails} -body {
    open_load_gates [without $loads X7]
} -returnCodes error -match glob -result {no load on PA in ormflux_comparator: *}

test netlist-4 {no load on PB fails, with a look-alike on a tail source left in} -body {
    open_load_gates [without [without $loads x12] X14]
} -returnCodes error -match glob -result {no load on PB in ormflux_comparator: *}

test netlist-5 {no comparator subcircuit fails, even with loads in another cell} -body {
    open_load_gates [regsub {\.SUBCKT ormflux_comparator.*} $loads {}]
} -returnCodes error -result {no subcircuit ormflux_comparator in the netlist}

test netlist-6 {subcircuit without .ends fails} -body {
    open_load_gates [without $loads .ends]
} -returnCodes error -result {subcircuit ormflux_comparator has no .ends}

test netlist-7 {continuation lines, with a comment between them} -body {
    open_load_gates [case comparator_continued.spice]
} -result [case comparator_continued_open.spice]

test netlist-8 {a netlist that already has CMFB_G fails} -body {
    open_load_gates [string map {{C1 PA PB} {C1 PA CMFB_G}} $loads]
} -returnCodes error -result {subcircuit ormflux_comparator already has a net CMFB_G}

cleanupTests
