# Mismatch breakdown: keep the mismatch of one group of devices, switch off the rest
#
#   tclsh tools/mismatch_breakdown.tcl netlists FROM TO GROUP
#       copies the cell netlists of FROM into TO, adding mm_ok=0 to every kit
#       device outside GROUP
#   tclsh tools/mismatch_breakdown.tcl table OUT GROUP...
#       writes an RST table of pair_period_sigma from OUT/GROUP/spec/values.csv
#
# A group is a list of cell or cell:device-pattern entries, for example
# {ormflux_comparator:XM[RDX]*} for the regenerative stage alone.

package require Tcl 8.6

set groups {
    all         {ormflux_integrator ormflux_comparator ormflux_delay ormflux_bias ormflux_bias_leg ormflux_toggle}
    integrator  {ormflux_integrator}
    preamp      {ormflux_comparator:XMIN* ormflux_comparator:XMLA ormflux_comparator:XMLB ormflux_comparator:XMTAIL
                 ormflux_comparator:XMBIAS ormflux_comparator:XMC* ormflux_comparator:XRS*
                 ormflux_comparator:XCS* ormflux_comparator:XMSW* ormflux_comparator:XMIS*}
    second      {ormflux_comparator:XMR* ormflux_comparator:XMD* ormflux_comparator:XMX*
                 ormflux_comparator:XMLR* ormflux_comparator:XMO* ormflux_comparator:XMEN*
                 ormflux_comparator:XMPASS ormflux_comparator:XMCLAMP}
    swaps       {ormflux_comparator:XMSW* ormflux_comparator:XMIS*}
    sense       {ormflux_comparator:XRS* ormflux_comparator:XCS*}
    bias        {ormflux_bias ormflux_bias_leg}
    delay       {ormflux_delay ormflux_toggle}
}

proc kept {cell device group} {
    foreach entry $group {
        lassign [split $entry :] keepCell pattern
        if {$keepCell eq $cell && ($pattern eq "" || [string match -nocase $pattern $device])} {
            return 1
        }
    }
    return 0
}

proc write_netlists {from to group} {
    set files [glob -nocomplain -directory $from *.spice]
    if {[llength $files] == 0} {
        error "no netlists in $from"
    }
    file mkdir $to
    set switched 0
    foreach path $files {
        set cell [file rootname [file tail $path]]
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        set out {}
        foreach line $lines {
            if {[regexp -nocase {^(X\S+)\s.*\s(sg13_(lv|hv)_(n|p)mos|rhigh|rppd|rsil|cap_cmim)\s} $line -> device]
                    && ![kept $cell $device $group]} {
                append line " mm_ok=0"
                incr switched
            }
            lappend out $line
        }
        set channel [open [file join $to [file tail $path]] w]
        puts -nonewline $channel [join $out \n]
        close $channel
    }
    return $switched
}

# pair_period_sigma of one run, from signoff's values.csv
proc read_sigma {folder} {
    set path [file join $folder spec values.csv]
    if {![file readable $path]} {
        error "no values.csv in $folder"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^pair_period_sigma,"([^"]*)",([-0-9.eE+]+),} $line -> where value]} {
            return [list $where $value]
        }
    }
    error "$path has no pair_period_sigma row"
}

proc write_table {out names} {
    set rows {}
    foreach name $names {
        lassign [read_sigma [file join $out $name]] where value
        lappend rows [format "   * - %s\n     - %s\n     - %.3f" $name $where [expr {100.0 * $value}]]
    }
    puts ".. list-table::\n   :header-rows: 1\n"
    puts "   * - Mismatch kept in\n     - Run\n     - Pair period sigma (%)"
    puts [join $rows \n]
}

lassign $argv mode
switch -- $mode {
    netlists {
        lassign [lrange $argv 1 end] from to name
        if {![dict exists $groups $name]} {
            puts stderr "unknown group '$name', expected one of [dict keys $groups]"
            exit 2
        }
        set count [write_netlists $from $to [dict get $groups $name]]
        puts "$name: mismatch switched off on $count devices"
    }
    table {
        write_table [lindex $argv 1] [lrange $argv 2 end]
    }
    default {
        puts stderr "usage: mismatch_breakdown.tcl netlists FROM TO GROUP | table OUT GROUP..."
        exit 2
    }
}
