# Parameters of the real-number model from block runs, and its comparison
# with the transistors

package require Tcl 8.6
package require ormflux::measure 1.0
package provide ormflux::model 1.0

namespace eval ::ormflux::model {
    namespace export deck_figures require_figures channel_figures fixed_time_fit \
        comparator_offset ramp_average pair_frequency error_pct \
        parameter_names write_parameters read_parameters sample_energy
    namespace import ::ormflux::measure::*
}

# Figures that a deck echoes as "name = value"
proc ::ormflux::model::deck_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc ::ormflux::model::require_figures {figures names where} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$where printed no $name"
        }
    }
}

# One channel run: columns time, v(pd), v(vref), v(en), OUT, RST and S of
# the core, the photodiode current and the supply's. Period k starts where RST
# falls for the k-th time (0 after the wake hold), trips where PD crosses
# VREF, and OUT rises after it. Periods first and first + 1 are read, one at
# each state of S. Times in s, capacitance in F, slope in V/s, currents in A.
proc ::ormflux::model::channel_figures {table vdd first} {
    set columns {out v(xdut.xcore.out) rst v(xdut.xcore.rst) s v(s)
        meter i(v.xpd.vmeter) supply i(vdd)}
    foreach column [list time v(pd) v(vref) v(en) {*}[dict values $columns]] {
        if {![dict exists $table $column]} {
            error "channel table has no column $column"
        }
    }
    dict for {name column} $columns {
        set $name [dict get $table $column]
    }
    set times [dict get $table time]
    set pd [dict get $table v(pd)]
    set margin [lmap p $pd r [dict get $table v(vref)] {expr {$p - $r}}]
    set half [expr {$vdd / 2.0}]

    set enable [lindex [crossings $times [dict get $table v(en)] $half rise] 0]
    set releases [crossings $times $rst $half fall]
    set trips [crossings $times $margin 0.0 fall]
    set outs [crossings $times $out $half rise]
    set raises [crossings $times $rst $half rise]
    if {$enable eq "" || [llength $releases] < $first + 3} {
        error "channel: EN or RST edges missing"
    }

    # each period's edges, each the first after the one before
    set figures [dict create wake [expr {[lindex $releases 0] - $enable}]]
    set delays [dict create]
    foreach k [list $first [expr {$first + 1}]] {
        set start [lindex $releases $k]
        set end [lindex $releases $k+1]
        set trip [first_after $trips $start]
        set rise [first_after $outs $trip]
        if {$trip eq "" || $rise eq "" || $rise >= $end} {
            error "channel: period $k has no trip or comparator edge before RST"
        }
        set state [expr {[value_at $times $s $trip] > $half ? 1 : 0}]
        if {[dict exists $delays $state]} {
            error "channel: S did not toggle between periods $first and [expr {$first + 1}]"
        }
        dict set delays $state [expr {$rise - $trip}]
        lappend ramps [expr {$trip - $start}]
        lappend resets [expr {$end - $rise}]
        set raised [first_after $raises $rise]
        if {$raised eq "" || $raised >= $end} {
            error "channel: RST did not rise after the comparator edge of period $k"
        }
        lappend widths [expr {$end - $raised}]
        if {$k == $first} {
            set upper [first_after [crossings $times $pd [expr {$vdd - 0.05}] fall] $start]
            set lower [first_after [crossings $times $pd [expr {$vdd - 0.25}] fall] $start]
            if {$upper eq "" || $lower eq "" || $lower >= $trip} {
                error "channel: no slope between VDD - 0.05 V and VDD - 0.25 V"
            }
        }
    }
    set from [lindex $releases $first]
    set to [lindex $releases $first+2]
    set current [window_mean $times $meter $upper $lower]
    dict set figures current $current
    dict set figures capacitance [expr {$current * ($lower - $upper) / 0.20}]
    dict set figures slope [expr {0.20 / ($lower - $upper)}]
    dict set figures delay_s0 [dict get $delays 0]
    dict set figures delay_s1 [dict get $delays 1]
    dict set figures comparator_delay [ramp_average [dict values $delays]]
    dict set figures ramp_time [ramp_average $ramps]
    dict set figures reset_time [ramp_average $resets]
    dict set figures reset_width [ramp_average $widths]

    # supply over both periods, less the photocurrent
    dict set figures supply [expr {-[window_mean $times $supply $from $to]
        - [window_mean $times $meter $from $to]}]
    return $figures
}

# A sampled signal's value at a time, linearly interpolated
proc ::ormflux::model::value_at {times values time} {
    set previousTime {}
    foreach t $times v $values {
        if {$t >= $time} {
            if {$previousTime eq "" || $t == $previousTime} {
                return $v
            }
            return [expr {$previousValue + ($v - $previousValue) * ($time - $previousTime) / ($t - $previousTime)}]
        }
        set previousTime $t
        set previousValue $v
    }
    error "time $time is past the end of the table"
}

proc ::ormflux::model::first_after {times after} {
    foreach time $times {
        if {$time > $after} {
            return $time
        }
    }
    return ""
}

# Mean of a sampled signal between two times, by the trapezoid rule
proc ::ormflux::model::window_mean {times values from to} {
    set area 0.0
    set previousTime {}
    foreach time $times value $values {
        if {$previousTime ne "" && $time > $from && $previousTime < $to} {
            set start [expr {max($previousTime, $from)}]
            set end [expr {min($time, $to)}]
            set slope [expr {($value - $previousValue) / ($time - $previousTime)}]
            set first [expr {$previousValue + $slope * ($start - $previousTime)}]
            set last [expr {$previousValue + $slope * ($end - $previousTime)}]
            set area [expr {$area + ($first + $last) / 2.0 * ($end - $start)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return [expr {$area / ($to - $from)}]
}

# Start level and fixed time of a range from two ramps after a reset of the
# channel's width: time = C (gap + v_start) / I + t_lag at currents I1, I2
proc ::ormflux::model::fixed_time_fit {current1 time1 current2 time2 capacitance gap} {
    foreach value [list $current1 $current2 $capacitance] {
        if {![string is double -strict $value] || $value <= 0} {
            error "currents and capacitance must be positive numbers"
        }
    }
    if {abs($current1 - $current2) < 1e-3 * max($current1, $current2)} {
        error "the two currents must differ"
    }
    set charge [expr {($time1 - $time2) / (1.0 / $current1 - 1.0 / $current2)}]
    return [dict create \
        v_start [expr {$charge / $capacitance - $gap}] \
        t_lag [expr {$time1 - $charge / $current1}]]
}

# Offset as the model takes it: positive when S = 1 trips later, so the gap
# is v_gap + v_os with S = 1 and v_gap - v_os with S = 0
proc ::ormflux::model::comparator_offset {slope delay0 delay1} {
    if {$slope <= 0} {
        error "slope must be positive"
    }
    return [expr {$slope * ($delay1 - $delay0) / 2.0}]
}

proc ::ormflux::model::ramp_average {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Pair-averaged frequency from RST's falling edges, as every bench takes it
proc ::ormflux::model::pair_frequency {edges} {
    return [expr {1.0 / [settled_pair $edges]}]
}

# Largest frequency error of the model against the transistors, in percent
proc ::ormflux::model::error_pct {model transistors} {
    if {[llength $model] != [llength $transistors] || [llength $model] == 0} {
        error "model and transistor lists differ in length or are empty"
    }
    set worst 0.0
    foreach m $model t $transistors {
        if {![string is double -strict $m] || ![string is double -strict $t] || $t <= 0} {
            error "frequencies must be numbers, the transistors' positive"
        }
        set worst [expr {max($worst, abs(double($m) - $t) / $t * 100.0)}]
    }
    return $worst
}

# Parameter file of rtl/ormflux_model.sv
proc ::ormflux::model::parameter_names {} {
    return {vdd v_gap v_os c_int_low c_int_high v_start_low v_start_high
        t_lag_low t_lag_high i_leak_low i_leak_high slope_1 slope_2 slope_3
        t_comp_1 t_comp_2 t_comp_3 t_rst t_wake i_active i_sleep}
}

proc ::ormflux::model::write_parameters {path parameters header} {
    set lines [lmap line [split $header \n] {string cat "# " $line}]
    foreach name [parameter_names] {
        if {![dict exists $parameters $name]} {
            error "no parameter $name"
        }
        lappend lines [format "%s %.6e" $name [dict get $parameters $name]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::ormflux::model::read_parameters {path} {
    set text [read_text $path "parameter file"]
    set parameters [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path line $number: not a name and a number"
        }
        dict set parameters {*}$line
    }
    foreach name [parameter_names] {
        if {![dict exists $parameters $name]} {
            error "$path: no $name"
        }
    }
    return $parameters
}

# Energy of one duty-cycled sample at a sample rate (J). The channel draws
# its active current while EN is high for onTime. The logic's supply is on
# for powerTime, which holds onTime, and draws the logic's current and, once,
# the charge that raises VDDL. The whole IP draws its sleep current for the
# rest of the sample period.
proc ::ormflux::model::sample_energy {vdd active logic sleep charge onTime powerTime rate} {
    foreach value [list $vdd $active $logic $sleep $charge $onTime $powerTime $rate] {
        if {![string is double -strict $value] || $value < 0} {
            error "supply, currents, charge, times and rate must be non-negative numbers"
        }
    }
    if {$powerTime < $onTime} {
        error "the logic's supply must be on for the whole sample"
    }
    if {$rate <= 0 || $powerTime * $rate > 1.0} {
        error "a sample of $powerTime s does not fit a period of 1 / $rate s"
    }
    return [expr {$vdd * ($active * $onTime + $logic * $powerTime + $charge
        + $sleep * (1.0 / $rate - $powerTime))}]
}
