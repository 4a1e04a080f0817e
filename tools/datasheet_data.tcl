# Datasheet tables from the recorded signoff runs and the model's record
#
#   tclsh tools/datasheet_data.tcl ?RUNS? ?COMPARATOR_RUNS? ?MODEL_RECORD? ?OUT?

package require Tcl 8.6
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ormflux::measure

namespace eval ::ormflux::datasheet {
    namespace import ::ormflux::measure::*
    namespace export corner_vdd run_folder transfer_points line_deviations \
        model_points wake_trace thin bode loop_gain write_table
    variable supplies {typical 1.2 slow_cold 1.08 fast_hot 1.32}
}

proc ::ormflux::datasheet::corner_vdd {corner} {
    variable supplies
    if {![dict exists $supplies $corner]} {
        error "unknown corner '$corner'"
    }
    return [dict get $supplies $corner]
}

proc ::ormflux::datasheet::run_folder {bench corner} {
    set folder [file join $bench $corner]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    return $folder
}

# Pair-averaged frequency at each photocurrent of a linearity run, by current
proc ::ormflux::datasheet::transfer_points {folder vdd} {
    set files [glob -nocomplain -directory $folder rst_*.dat]
    if {[llength $files] != 5} {
        error "expected five runs in $folder, found [llength $files]"
    }
    set points {}
    foreach path $files {
        if {![regexp {^rst_(.+)\.dat$} [file tail $path] -> current]
                || ![string is double -strict $current] || $current <= 0} {
            error "no photocurrent in the name of $path"
        }
        set pair [settled_pair [reset_edges $path $vdd]]
        lappend points [list $current [expr {1.0 / $pair}]]
    }
    return [lsort -real -index 0 $points]
}

# Signed distance of each point from the best-fit line, in percent of the
# largest y (the points' nonlinearity is the largest magnitude)
proc ::ormflux::datasheet::line_deviations {xs ys} {
    lassign [linefit $xs $ys] slope intercept
    set top [tcl::mathfunc::max {*}$ys]
    if {$top <= 0} {
        error "top value must be positive"
    }
    return [lmap x $xs y $ys {expr {100.0 * ($y - ($slope * $x + $intercept)) / $top}}]
}

# Model record: current and frequency, both positive, by current
proc ::ormflux::datasheet::model_points {path} {
    if {![file isfile $path]} {
        error "no model record $path"
    }
    set table [read_table $path]
    foreach column {current_a frequency_hz} {
        if {![dict exists $table $column]} {
            error "$path has no column $column"
        }
    }
    set points [lmap current [dict get $table current_a] frequency [dict get $table frequency_hz] {
        if {$current <= 0 || $frequency <= 0} {
            error "$path: current $current A and frequency $frequency Hz must be positive"
        }
        list $current $frequency
    }]
    return [lsort -real -index 0 $points]
}

# Indices of the samples to keep so that straight lines between them stay
# within tolerance of every column (Ramer-Douglas-Peucker on the values)
proc ::ormflux::datasheet::thin {times columns tolerance} {
    set count [llength $times]
    if {$count < 2} {
        error "need two samples to thin, have $count"
    }
    foreach column $columns {
        if {[llength $column] != $count} {
            error "a column has [llength $column] samples, the times $count"
        }
    }
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        error "tolerance must be positive, not '$tolerance'"
    }
    set keep [lrepeat $count 0]
    lset keep 0 1
    lset keep end 1
    set spans [list [list 0 [expr {$count - 1}]]]
    while {[llength $spans] > 0} {
        set spans [lassign $spans span]
        lassign $span first last
        set startTime [lindex $times $first]
        set length [expr {double([lindex $times $last] - $startTime)}]
        set worst 0.0
        set worstIndex -1
        for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
            set share [expr {$length > 0 ? ([lindex $times $i] - $startTime) / $length : 0.0}]
            foreach column $columns {
                set from [lindex $column $first]
                set distance [expr {abs([lindex $column $i] - $from - $share * ([lindex $column $last] - $from))}]
                if {$distance > $worst} {
                    set worst $distance
                    set worstIndex $i
                }
            }
        }
        if {$worst > $tolerance} {
            lset keep $worstIndex 1
            lappend spans [list $first $worstIndex] [list $worstIndex $last]
        }
    }
    set result {}
    set index 0
    foreach flag $keep {
        if {$flag} {
            lappend result $index
        }
        incr index
    }
    return $result
}

# Wake run: EN and RST against the time from EN rising in us, thinned to
# within tolerance volts, and the bench's wake figures
proc ::ormflux::datasheet::wake_trace {path vdd tolerance} {
    set table [read_table $path]
    foreach column {time v(en) v(xdut.xcore.rst)} {
        if {![dict exists $table $column]} {
            error "$path has no column $column"
        }
    }
    set times [dict get $table time]
    set enable [dict get $table v(en)]
    set reset [dict get $table v(xdut.xcore.rst)]
    set rising [crossings $times $enable [expr {$vdd / 2.0}] rise]
    if {[llength $rising] != 1} {
        error "EN must rise once in $path, rose [llength $rising] times"
    }
    set start [lindex $rising 0]
    set rows [lmap index [thin $times [list $enable $reset] $tolerance] {
        list [expr {1e6 * ([lindex $times $index] - $start)}] [lindex $enable $index] [lindex $reset $index]
    }]
    return [dict create rows $rows \
        figures [wake_figures $start [crossings $times $reset [expr {$vdd / 2.0}] fall]]]
}

# Magnitude in dB and phase in degrees of complex gains {re im} at rising
# frequencies, the phase unwrapped from the first
proc ::ormflux::datasheet::bode {gains} {
    set result {}
    set phase ""
    foreach gain $gains {
        lassign $gain re im
        if {[llength $gain] != 2 || ![string is double -strict $re] || ![string is double -strict $im]} {
            error "complex value '$gain' is not a pair of numbers"
        }
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            error "a gain is zero"
        }
        set raw [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$phase eq ""} {
            set phase $raw
        } else {
            set step [expr {$raw - $phase}]
            set phase [expr {$phase + $step - 360.0 * round($step / 360.0)}]
        }
        lappend result [list [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $result
}

# Frequencies and loop gains of a cmfb run's table of Tian's probe
proc ::ormflux::datasheet::loop_gain {path} {
    return [tian_table_gains $path]
}

proc ::ormflux::datasheet::write_table {path header rows} {
    if {[llength $rows] == 0} {
        error "no rows for $path"
    }
    set channel [open $path w]
    puts $channel [join $header " "]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            close $channel
            error "$path: row '$row' does not match the header '$header'"
        }
        puts $channel [join [lmap value $row {format %.7g $value}] " "]
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    namespace import ::ormflux::measure::* ::ormflux::datasheet::*
    if {[catch {
        if {[llength $argv] > 4} {
            error "usage: tclsh tools/datasheet_data.tcl ?RUNS? ?COMPARATOR_RUNS? ?MODEL_RECORD? ?OUT?"
        }
        lassign $argv runs comparatorRuns record out
        foreach name {runs comparatorRuns record out} default {
            build/signoff/ormflux build/signoff/ormflux_comparator build/model-record build/datasheet
        } {
            if {[set $name] eq ""} {
                set $name $default
            }
        }
        set spec [file join $runs spec]
        set comparatorSpec [file join $comparatorRuns spec]
        set corners {typical slow_cold fast_hot}
        file mkdir $out
        set figures [dict create]

        # transfer and nonlinearity
        foreach range {low high} {
            foreach corner $corners {
                set folder [run_folder [file join $spec linearity_$range] $corner]
                set points [transfer_points $folder [corner_vdd $corner]]
                write_table [file join $out transfer_${range}_$corner.dat] {current_a frequency_hz} $points
                set currents [lmap point $points {lindex $point 0}]
                set frequencies [lmap point $points {lindex $point 1}]
                write_table [file join $out nonlinearity_${range}_$corner.dat] {current_a deviation_pct} \
                    [lmap current $currents deviation [line_deviations $currents $frequencies] {
                        list $current $deviation
                    }]
                dict set figures nonlinearity_${range}_$corner [nonlinearity $currents $frequencies]
                write_table [file join $out model_${range}_$corner.dat] {current_a frequency_hz} \
                    [model_points [file join $record transfer_${corner}_$range.dat]]
            }
        }

        # one mismatch sample
        set folder [run_folder [file join $spec mismatch] typical_sample_1]
        set edges [reset_edges [file join $folder rst.dat] [corner_vdd typical]]
        set index 0
        write_table [file join $out mismatch_typical_sample_1.dat] {period_index period_us} \
            [lmap period [periods $edges] {list [incr index] [expr {1e6 * $period}]}]
        set sample [mismatch_figures $edges]
        dict set figures mismatch_pair_us [dict get $sample pair_period_us]
        dict set figures mismatch_split_pct [dict get $sample split_pct]

        # wake-up. A tolerance of 2 mV is well below a pixel of the plot.
        foreach corner {typical slow_cold} {
            set folder [run_folder [file join $spec wake] $corner]
            set trace [wake_trace [file join $folder rst.dat] [corner_vdd $corner] 2e-3]
            if {[llength [dict get $trace rows]] > 500} {
                error "wake at $corner keeps [llength [dict get $trace rows]] points after thinning, more than 500"
            }
            write_table [file join $out wake_$corner.dat] {time_us en_v rst_v} [dict get $trace rows]
            dict set figures wake_period_end_us_$corner [dict get $trace figures first_period_end_us]
        }

        # common-mode loop of the extracted comparator
        foreach corner $corners {
            set folder [run_folder [file join $comparatorSpec cmfb] $corner]
            lassign [loop_gain [file join $folder tian.dat]] frequencies gains
            set margin [phase_margin $frequencies $gains]
            write_table [file join $out cmfb_$corner.dat] {frequency_hz magnitude_db phase_deg} \
                [lmap frequency $frequencies point [bode $gains] {list $frequency {*}$point}]
            dict set figures phase_margin_deg_$corner [dict get $margin phase_margin_deg]
            dict set figures unity_gain_mhz_$corner [dict get $margin unity_gain_mhz]
        }

        # figures for the plots' legends and labels
        set channel [open [file join $out figures.gp] w]
        puts $channel "# Generated by tools/datasheet_data.tcl from $runs, $comparatorRuns and $record"
        dict for {name value} $figures {
            puts $channel [format "%s = %.6g" $name $value]
        }
        close $channel

        # sources of each plot
        set channelKind "blocks as schematics, comparator extracted from its layout"
        set each "{typical,slow_cold,fast_hot}"
        set channel [open [file join $out captions.txt] w]
        puts $channel "# Generated by tools/datasheet_data.tcl (make datasheet): the source of each plot in doc/"
        foreach range {low high} {
            puts $channel "transfer_$range.png: lines from the real-number model's record\
                [file join $record transfer_${each}_$range.dat] (model), points from\
                [file join $spec linearity_$range $each] ($channelKind)"
        }
        puts $channel "nonlinearity.png: [file join $spec linearity_low $each] and\
            [file join $spec linearity_high $each] ($channelKind)"
        puts $channel "mismatch_sample.png: [file join $spec mismatch typical_sample_1] ($channelKind, with mismatch)"
        puts $channel "wake.png: [file join $spec wake {{typical,slow_cold}}] ($channelKind)"
        puts $channel "cmfb_loop.png: [file join $comparatorSpec cmfb $each] (the comparator alone, extracted from its layout)"
        close $channel
    } message]} {
        puts stderr "datasheet_data: $message"
        exit 1
    }
}
