# Flowed gate-level netlist as a SPICE subcircuit of the kit's cells

package require Tcl 8.6
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ormflux::measure

namespace eval ::ormflux::digital_spice {
    namespace import ::ormflux::measure::read_text
    namespace export read_library read_netlist subcircuit node_name
}

# Ports and device count of every subcircuit in a SPICE library
proc ::ormflux::digital_spice::read_library {path} {
    set cells [dict create]
    set cell ""
    set number 0
    set lines {}
    foreach line [split [read_text $path "SPICE library"] \n] {
        incr number
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {[*$]*} $first]} {
            continue
        }
        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                error "$path line $number: .subckt inside $cell"
            }
            set cell [lindex $words 1]
            if {$cell eq ""} {
                error "$path line $number: .subckt without a name"
            }
            set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
            dict set cells $cell [dict create ports $ports devices 0]
        } elseif {$first eq ".ends"} {
            if {$cell eq ""} {
                error "$path line $number: .ends outside a subcircuit"
            }
            set cell ""
        } elseif {$cell ne "" && [regexp {^[a-z]} $first]} {
            dict set cells $cell devices [expr {[dict get $cells $cell devices] + 1}]
        }
    }
    if {$cell ne ""} {
        error "$path: $cell has no .ends"
    }
    if {[dict size $cells] == 0} {
        error "$path: no subcircuits"
    }
    return $cells
}

# Tokens of structural Verilog, each with its line number
proc ::ormflux::digital_spice::tokens {path} {
    set text [read_text $path "netlist"]

    # Block comments go, their line breaks stay
    while {[regexp -indices {/\*.*?\*/} $text range]} {
        set comment [string range $text {*}$range]
        set text [string replace $text {*}$range [regsub -all {[^\n]} $comment {}]]
    }

    set tokens {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {//.*} $line {} line
        set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]*'[bBdDhHoO][0-9a-fA-FxXzZ_]+|[0-9]+|[()\[\]{},;.:=]|\S}
        foreach token [regexp -all -inline $pattern $line] {
            if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]*'\S+|[0-9]+|[()\[\]{},;.:=])$} $token]} {
                error "$path line $number: unexpected '$token'"
            }
            lappend tokens [list $token $number]
        }
    }
    return $tokens
}

# Module, ports, instances and assignments of a flat gate-level netlist
proc ::ormflux::digital_spice::read_netlist {path} {
    variable stream [tokens $path]
    variable position 0
    variable source $path

    expect module
    set module [identifier]
    set header {}
    expect (
    if {[peek] ne ")"} {
        lappend header [identifier]
        while {[peek] eq ","} {
            expect ,
            lappend header [identifier]
        }
    }
    expect )
    expect {;}

    set ports [dict create]
    set instances {}
    set assigns {}
    while {[set keyword [peek]] ne "endmodule"} {
        switch -- $keyword {
            input - output - inout - wire {
                next_token
                set range [optional_range]
                set names [list [identifier]]
                while {[peek] eq ","} {
                    expect ,
                    lappend names [identifier]
                }
                expect {;}
                if {$keyword ne "wire"} {
                    foreach name $names {
                        dict set ports $name [dict create direction $keyword range $range]
                    }
                }
            }
            assign {
                next_token
                set target [net]
                expect =
                set value [net]
                expect {;}
                lappend assigns [list $target $value]
            }
            default {
                set cell [identifier]
                set instance [identifier]
                set pins [dict create]
                expect (
                if {[peek] ne ")"} {
                    while 1 {
                        expect .
                        set pin [identifier]
                        expect (
                        set connection [expr {[peek] eq ")" ? "" : [net]}]
                        expect )
                        if {[dict exists $pins $pin]} {
                            fail "pin $pin of $instance connected twice"
                        }
                        dict set pins $pin $connection
                        if {[peek] ne ","} {
                            break
                        }
                        expect ,
                    }
                }
                expect )
                expect {;}
                lappend instances [list $cell $instance $pins]
            }
        }
    }
    expect endmodule
    if {$position < [llength $stream]} {
        fail "more than one module"
    }

    foreach name $header {
        if {![dict exists $ports $name]} {
            fail "port $name has no direction"
        }
    }
    if {[dict size $ports] != [llength $header]} {
        fail "ports declared apart from the module's header"
    }
    set ordered [dict create]
    foreach name $header {
        dict set ordered $name [dict get $ports $name]
    }
    return [dict create module $module ports $ordered instances $instances assigns $assigns]
}

proc ::ormflux::digital_spice::peek {} {
    variable stream
    variable position
    variable source
    if {$position >= [llength $stream]} {
        error "$source: ends too soon"
    }
    lindex $stream $position 0
}

proc ::ormflux::digital_spice::next_token {} {
    variable position
    set token [peek]
    incr position
    return $token
}

proc ::ormflux::digital_spice::fail {message} {
    variable stream
    variable position
    variable source
    set line [lindex $stream [expr {min($position, [llength $stream] - 1)}] 1]
    error "$source line $line: $message"
}

proc ::ormflux::digital_spice::expect {wanted} {
    set token [peek]
    if {$token ne $wanted} {
        fail "expected '$wanted', found '$token'"
    }
    next_token
}

proc ::ormflux::digital_spice::identifier {} {
    set token [peek]
    if {[string match {\\*} $token]} {
        next_token
        return [string range $token 1 end]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]
            || $token in {module endmodule input output inout wire assign}} {
        fail "expected a name, found '$token'"
    }
    next_token
}

proc ::ormflux::digital_spice::index {} {
    set token [next_token]
    if {![string is digit -strict $token]} {
        fail "expected an index, found '$token'"
    }
    scan $token %d
}

proc ::ormflux::digital_spice::optional_range {} {
    if {[peek] ne "\["} {
        return {}
    }
    expect \[
    set most [index]
    expect :
    set least [index]
    expect \]
    list $most $least
}

# A net or one bit of a bus; constants and concatenations are refused
proc ::ormflux::digital_spice::net {} {
    set token [peek]
    if {[regexp {^[0-9]*'} $token] || [string is digit -strict $token]} {
        fail "constant '$token' where a net is expected, a tie cell is needed"
    }
    if {$token eq "\{"} {
        fail "concatenation where a net is expected"
    }
    set name [identifier]
    if {[peek] eq "\["} {
        expect \[
        set bit [index]
        expect \]
        append name "\[$bit\]"
    }
    return $name
}

# SPICE node for a Verilog name: a bus bit NAME[I] becomes NAME_I, and
# every character that SPICE could take apart becomes an underscore
proc ::ormflux::digital_spice::node_name {name} {
    regsub -all {\[([0-9]+)\]} $name {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# Bits of a port, most significant first as declared
proc ::ormflux::digital_spice::port_bits {name range} {
    if {$range eq ""} {
        return [list $name]
    }
    lassign $range first last
    set step [expr {$first >= $last ? -1 : 1}]
    set bits {}
    for {set bit $first} {$bit != $last + $step} {incr bit $step} {
        lappend bits "$name\[$bit\]"
    }
    return $bits
}

proc ::ormflux::digital_spice::subcircuit {netlist library source_name library_path {order {}}} {
    set module [dict get $netlist module]
    set ports [dict get $netlist ports]
    if {$order eq ""} {
        set order [dict keys $ports]
    }
    foreach name $order {
        if {![dict exists $ports $name]} {
            error "$module has no port $name"
        }
    }
    if {[llength [lsort -unique $order]] != [llength $order]} {
        error "a port is named twice in the order"
    }
    foreach name [dict keys $ports] {
        if {$name ni $order} {
            error "port $name is missing from the order"
        }
    }

    # Node names, unique without regard to case as SPICE reads them
    set taken [dict create vdd VDD vss VSS 0 0]
    set nodes [dict create]
    set port_nodes {}
    foreach name $order {
        foreach bit [port_bits $name [dict get $ports $name range]] {
            set node [node_name $bit]
            if {[dict exists $taken [string tolower $node]]} {
                error "port $bit and another both become node $node"
            }
            dict set taken [string tolower $node] $bit
            dict set nodes $bit $node
            lappend port_nodes $node
        }
    }

    # assign joins two nets into one node, a port's where there is one
    set alias [dict create]
    set shorts {}
    foreach pair [dict get $netlist assigns] {
        lassign $pair target value
        set target [find_alias $alias $target]
        set value [find_alias $alias $value]
        if {$target eq $value} {
            continue
        }
        if {[dict exists $nodes $value] && [dict exists $nodes $target]} {
            lappend shorts [list [dict get $nodes $target] [dict get $nodes $value]]
        } elseif {[dict exists $nodes $value]} {
            dict set alias $target $value
        } else {
            dict set alias $value $target
        }
    }

    set lines {}
    set left_out [dict create]
    set open 0
    set instance_names [dict create]
    foreach entry [dict get $netlist instances] {
        lassign $entry cell instance pins
        if {![dict exists $library $cell]} {
            error "$instance: cell $cell has no subcircuit in the library"
        }
        if {[dict get $library $cell devices] == 0} {
            dict incr left_out $cell
            continue
        }
        set cell_ports [dict get $library $cell ports]
        dict for {pin connection} $pins {
            if {$pin ni $cell_ports} {
                error "$instance: cell $cell has no pin $pin"
            }
        }
        set connected {}
        foreach pin $cell_ports {
            if {$pin in {VDD VSS}} {
                if {[dict exists $pins $pin] && [dict get $pins $pin] ni [list "" $pin]} {
                    error "$instance: $pin is tied to [dict get $pins $pin]"
                }
                lappend connected $pin
                continue
            }
            set net [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : ""}]
            if {$net eq ""} {
                incr open
                set net "open $instance $pin"
            }
            set net [find_alias $alias $net]
            if {![dict exists $nodes $net]} {
                set node [unique_name taken [node_name $net]]
                dict set nodes $net $node
            }
            lappend connected [dict get $nodes $net]
        }
        set name [unique_name instance_names X[node_name $instance]]
        lappend lines "$name [join $connected] $cell"
    }
    if {[llength $lines] == 0} {
        error "$module has no cell with devices"
    }
    set number 0
    foreach short $shorts {
        lappend lines "Vassign[incr number] $short 0"
    }

    # Header, ports and cells
    set text {}
    lappend text "* Generated by tools/digital_spice.tcl from $source_name: $module as the kit's cells"
    lappend text "* Bus bits NAME\[I\] are nodes NAME_I (count\[11\] is count_11), and other"
    lappend text "* characters that SPICE can't take in a node or instance name are underscores."
    set dropped [lmap {cell count} $left_out {string cat "$count $cell"}]
    if {[llength $dropped] > 0} {
        lappend text "* Left out for having no devices: [join $dropped {, }]."
    }
    if {$open > 0} {
        lappend text "* Cell pins without a net, each left on a node of its own: $open."
    }
    lappend text ".include $library_path" ""
    set header ".subckt $module"
    foreach node [concat $port_nodes VDD VSS] {
        if {[string length "$header $node"] > 78} {
            lappend text $header
            set header "+"
        }
        append header " $node"
    }
    lappend text $header {*}$lines ".ends $module"
    return "[join $text \n]\n"
}

proc ::ormflux::digital_spice::find_alias {alias net} {
    while {[dict exists $alias $net]} {
        set net [dict get $alias $net]
    }
    return $net
}

proc ::ormflux::digital_spice::unique_name {variable name} {
    upvar 1 $variable taken
    set candidate $name
    set suffix 0
    while {[dict exists $taken [string tolower $candidate]]} {
        set candidate ${name}_[incr suffix]
    }
    dict set taken [string tolower $candidate] $name
    return $candidate
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] < 3} {
            error "usage: tclsh tools/digital_spice.tcl NETLIST LIBRARY OUTPUT ?PORT ...?\nPORTs set the port order, each bus most significant bit first, and VDD VSS\nclose it. Without them the netlist's own order is kept."
        }
        lassign $argv netlist_path library_path output
        set library_path [file normalize $library_path]
        set text [::ormflux::digital_spice::subcircuit \
            [::ormflux::digital_spice::read_netlist $netlist_path] \
            [::ormflux::digital_spice::read_library $library_path] \
            [file tail $netlist_path] $library_path [lrange $argv 3 end]]
        file mkdir [file dirname $output]
        set channel [open $output.part w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $output.part $output
    } message]} {
        puts stderr "digital_spice: $message"
        exit 1
    }
}
