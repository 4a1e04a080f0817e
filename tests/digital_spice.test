package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools digital_spice.tcl]
namespace import ::ormflux::digital_spice::*

set cases [file join $root tests cases]
set library_path [file join $cases digital_cells.spice]

proc expected {name library_path} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    string map [list @LIBRARY@ $library_path] $text
}

proc convert {netlist {order {}}} {
    subcircuit [read_netlist [file join $::cases $netlist]] \
        [read_library $::library_path] $netlist $::library_path $order
}

# library
test library-1 {ports across a continuation line, devices counted} -body {
    set library [read_library $library_path]
    list [dict get $library sg13g2_nand2_1] [dict get $library sg13g2_fill_1 devices]
} -result {{ports {Y A B VDD VSS} devices 4} 0}

test library-2 {subcircuit without .ends fails} -body {
    read_library [file join $cases digital_cells_unended.spice]
} -returnCodes error -match glob -result {*sg13g2_nand2_1 has no .ends}

test library-3 {missing library fails} -body {
    read_library [file join $cases no_such_library.spice]
} -returnCodes error -match glob -result {no SPICE library at *}

# conversion
test convert-1 {known netlist, ports in a given order} -body {
    convert digital_small.v {sel a y}
} -result [expected digital_small.spice $library_path]

test convert-2 {netlist's own port order} -body {
    lindex [split [convert digital_small.v] \n] 7
} -result {.subckt small y a sel_1 sel_0 VDD VSS}

test convert-3 {assignment between two ports becomes a 0 V source} -body {
    lrange [split [convert digital_feedthrough.v] \n] end-3 end-1
} -result {{Xg1 z b VDD VSS sg13g2_inv_1} {Vassign1 y a 0} {.ends feedthrough}}

test convert-4 {port left out of the order fails} -body {
    convert digital_small.v {sel a}
} -returnCodes error -result {port y is missing from the order}

test convert-5 {cell missing from the library fails} -body {
    set library [read_library $library_path]
    dict unset library sg13g2_antennanp
    subcircuit [read_netlist [file join $cases digital_small.v]] $library \
        digital_small.v $library_path
} -returnCodes error -result {ANTENNA_1: cell sg13g2_antennanp has no subcircuit in the library}

test convert-6 {garbled netlist fails at its line} -body {
    read_netlist [file join $cases digital_garbled.v]
} -returnCodes error -match glob -result {*digital_garbled.v line 16: expected ')', found ';'}

test convert-7 {constant on a pin fails} -body {
    read_netlist [file join $cases digital_constant.v]
} -returnCodes error -match glob -result {*line 17: constant '1'b0' where a net is expected*}

test convert-8 {missing netlist fails} -body {
    read_netlist [file join $cases no_such_netlist.v]
} -returnCodes error -match glob -result {no netlist at *}

# command line
test command-1 {failure leaves no output} -setup {
    close [file tempfile output digital_out.spice]
    file delete $output
} -body {
    list [catch {exec [info nameofexecutable] [file join $root tools digital_spice.tcl] \
        [file join $cases digital_garbled.v] $library_path $output} message] \
        [file exists $output]
} -result {1 0}

cleanupTests
