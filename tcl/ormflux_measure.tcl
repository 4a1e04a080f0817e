# Waveform measurements for the ormflux benches

package require Tcl 8.6
package provide ormflux::measure 1.0

namespace eval ::ormflux::measure {
    namespace export read_table crossings periods pair_means linefit \
        nonlinearity alternates split_pct worst_magnitude settled_pair \
        wake_figures mismatch_figures dark_error_pct fixture_dark_current reset_edges \
        bench_env print_figures
}

# Table written by ngspice wrdata with wr_singlescale and wr_vecnames
proc ::ormflux::measure::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform file $path has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $number: [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

# Times where the signal crosses level, linearly interpolated; edge is rise or fall
proc ::ormflux::measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not '$edge'"
    }
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set result {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$edge eq "rise"} {
            set crossed [expr {$previousValue < $level && $value >= $level}]
        } else {
            set crossed [expr {$previousValue > $level && $value <= $level}]
        }
        if {$crossed} {
            set share [expr {($level - $previousValue) / ($value - $previousValue)}]
            lappend result [expr {$previousTime + $share * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $result
}

# Successive differences of edge times
proc ::ormflux::measure::periods {edges} {
    if {[llength $edges] < 2} {
        error "need two edges for a period, have [llength $edges]"
    }
    set result {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        if {$later <= $earlier} {
            error "edge times are not increasing"
        }
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

# Mean of each pair of successive periods, pairs taken from the first period given
proc ::ormflux::measure::pair_means {periods} {
    if {[llength $periods] < 2} {
        error "need two periods for a pair, have [llength $periods]"
    }
    set result {}
    foreach {first second} $periods {
        if {$second eq ""} {
            break
        }
        lappend result [expr {($first + $second) / 2.0}]
    }
    return $result
}

# Least-squares line y = slope * x + intercept
proc ::ormflux::measure::linefit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "line fit needs two or more x, y pairs"
    }
    set sumX 0.0
    set sumY 0.0
    foreach x $xs y $ys {
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
    }
    set meanX [expr {$sumX / $count}]
    set meanY [expr {$sumY / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx == 0.0} {
        error "line fit needs two different x values"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$meanY - $slope * $meanX}]]
}

# Largest distance from the best-fit line, in percent of the largest y
proc ::ormflux::measure::nonlinearity {xs ys} {
    lassign [linefit $xs $ys] slope intercept
    set top [tcl::mathfunc::max {*}$ys]
    if {$top <= 0} {
        error "top value must be positive"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set distance [expr {abs($y - ($slope * $x + $intercept))}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return [expr {100.0 * $worst / $top}]
}

# 1 when the pair differences T(2k-1) - T(2k) keep one sign and agree within the tolerance
proc ::ormflux::measure::alternates {periods {tolerance 0.30}} {
    if {[llength $periods] < 4} {
        error "need two pairs of periods, have [llength $periods]"
    }
    set differences {}
    foreach {first second} $periods {
        if {$second ne ""} {
            lappend differences [expr {$first - $second}]
        }
    }
    set largest [tcl::mathfunc::max {*}[lmap d $differences {expr {abs($d)}}]]
    if {$largest == 0.0} {
        return 0
    }
    set reference [lindex $differences 0]
    foreach difference $differences {
        if {$difference * $reference <= 0.0} {
            return 0
        }
        if {abs($difference - $reference) > $tolerance * $largest} {
            return 0
        }
    }
    return 1
}

# Difference of two successive periods over their mean, in percent
proc ::ormflux::measure::split_pct {first second} {
    set mean [expr {($first + $second) / 2.0}]
    if {$mean <= 0} {
        error "periods must be positive"
    }
    return [expr {100.0 * ($first - $second) / $mean}]
}

# Largest magnitude of a list
proc ::ormflux::measure::worst_magnitude {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

# Channel figures from the falling edges of RST. The first edge ends the wake
# hold, so periods(0) is the first integration after wake-up.

# Mean of the first pair after the wake-up period
proc ::ormflux::measure::settled_pair {edges} {
    set list [periods $edges]
    if {[llength $list] < 3} {
        error "need three periods after the wake hold, have [llength $list]"
    }
    return [expr {([lindex $list 1] + [lindex $list 2]) / 2.0}]
}

# Wake-up: times from EN rising, and the first period against the fifth
proc ::ormflux::measure::wake_figures {enableTime edges} {
    set list [periods $edges]
    if {[llength $list] < 5} {
        error "need five periods after the wake hold, have [llength $list]"
    }
    if {[lindex $edges 0] <= $enableTime} {
        error "the wake hold ends before EN rises"
    }
    set first [lindex $list 0]
    set fifth [lindex $list 4]
    return [dict create \
        wake_us [expr {1e6 * ([lindex $edges 0] - $enableTime)}] \
        first_period_end_us [expr {1e6 * ([lindex $edges 1] - $enableTime)}] \
        first_period_error_pct [expr {100.0 * abs($first - $fifth) / $fifth}] \
        first_period_us [expr {1e6 * $first}] \
        fifth_period_us [expr {1e6 * $fifth}]]
}

# Matching: two pairs after the wake-up period
proc ::ormflux::measure::mismatch_figures {edges} {
    set list [periods $edges]
    if {[llength $list] < 5} {
        error "need five periods after the wake hold, have [llength $list]"
    }
    lassign [lrange $list 1 4] first second third fourth
    return [dict create \
        period1_us [expr {1e6 * $first}] \
        period2_us [expr {1e6 * $second}] \
        pair_period_us [expr {1e6 * ($first + $second) / 2.0}] \
        alternates [alternates [list $first $second $third $fourth]] \
        split_pct [split_pct $first $second]]
}

# Dark figure: the 200 pA point against the ideal scaled from the bright point,
# counting the photodiode's dark current in both
proc ::ormflux::measure::dark_error_pct {brightFrequency darkFrequency brightCurrent darkCurrent leakage} {
    if {$brightFrequency <= 0 || $brightCurrent + $leakage <= 0} {
        error "bright point must be positive"
    }
    set ideal [expr {$brightFrequency * ($darkCurrent + $leakage) / ($brightCurrent + $leakage)}]
    return [expr {100.0 * abs($darkFrequency - $ideal) / $ideal}]
}

# Photodiode fixture's dark current: 1 pA at 27 C, doubling every 10 C
proc ::ormflux::measure::fixture_dark_current {temperature} {
    return [expr {1e-12 * 2.0 ** (($temperature - 27.0) / 10.0)}]
}

# Falling RST edges from a bench's waveform file
proc ::ormflux::measure::reset_edges {path vdd {column v(xdut.xcore.rst)}} {
    set table [read_table $path]
    if {![dict exists $table $column]} {
        error "$path has no column $column"
    }
    return [crossings [dict get $table time] [dict get $table $column] [expr {$vdd / 2.0}] fall]
}

# Run folder, supply and temperature of a signoff run
proc ::ormflux::measure::bench_env {} {
    foreach name {SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || ![string is double -strict $::env($name)]} {
            error "$name is not set to a number"
        }
    }
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
    return [dict create dir $folder vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP)]
}

# Figures as signoff reads them
proc ::ormflux::measure::print_figures {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
