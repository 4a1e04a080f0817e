# Readers for the flow's reports and the timing sessions' figures

package require Tcl 8.6
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ormflux::measure

namespace eval ::ormflux::flow {
    namespace import ::ormflux::measure::read_text
    namespace export drc_report_count route_log_violations \
        worst_slack read_figures
}

# Detailed router's DRC report: a "violation type:" line and its indented
# details for each violation. The router leaves the file empty when it is
# clean, so an empty file counts 0.
proc ::ormflux::flow::drc_report_count {path} {
    set count 0
    set number 0
    foreach line [split [read_text $path "DRC report"] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count > 0 && [regexp {^\s+(\w[\w ]*:|bbox = )} $line]} {
            continue
        } else {
            error "$path line $number: unparsed line '$line'"
        }
    }
    return $count
}

# Last "Number of violations" that the detailed router printed
proc ::ormflux::flow::route_log_violations {path} {
    set found [regexp -all -inline -line \
        {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} \
        [read_text $path "route log"]]
    if {$found eq ""} {
        error "$path: no count of violations from the detailed router"
    }
    set count [lindex $found end]
    if {![string is digit -strict $count]} {
        error "$path: '$count' is not a count of violations"
    }
    return $count
}

# Worst slack among the paths of a report_checks report
proc ::ormflux::flow::worst_slack {path} {
    set worst {}
    set number 0
    foreach line [split [read_text $path "timing report"] \n] {
        incr number
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]} {
            continue
        }
        if {![string is double -strict $slack] || [string match -nocase *n* $slack]} {
            error "$path line $number: '$slack' is not a slack"
        }
        if {($verdict eq "MET" && $slack < 0) || ($verdict eq "VIOLATED" && $slack > 0)} {
            error "$path line $number: slack $slack marked $verdict"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "$path: no path with a slack"
    }
    return $worst
}

# Lines "name = number", as the timing sessions write them
proc ::ormflux::flow::read_figures {path} {
    set figures [dict create]
    set number 0
    foreach line [split [read_text $path "figures"] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "$path line $number: unparsed line '$line'"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "$path: no figures"
    }
    return $figures
}
