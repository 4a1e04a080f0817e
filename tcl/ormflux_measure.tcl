# Waveform measurements for the ormflux benches

package require Tcl 8.6
package provide ormflux::measure 1.0

namespace eval ::ormflux::measure {
    namespace export read_table crossings periods pair_means linefit \
        nonlinearity alternates split_pct worst_magnitude settled_pair \
        wake_figures mismatch_figures crosstalk_figures count_within dark_error_pct fixture_dark_current reset_edges \
        bench_env print_figures tian_loop_gain phase_margin step_ringing \
        open_load_gates read_text write_text tian_table_gains run_deck deck_text
}

# Whole text files; what names the file in the error when it is missing
proc ::ormflux::measure::read_text {path {what ""}} {
    if {![file isfile $path] || ![file readable $path]} {
        error [expr {$what eq "" ? "missing $path" : "no $what at $path"}]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::ormflux::measure::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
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

# Crosstalk: the victim's first pair after the wake hold with the aggressor
# busy against the same with it quiet, and the shift for that many
# neighbours, each taken to add the same shift
proc ::ormflux::measure::crosstalk_figures {busyEdges quietEdges neighbours} {
    if {![string is integer -strict $neighbours] || $neighbours < 1} {
        error "neighbours must be a whole number of 1 or more, not '$neighbours'"
    }
    set pairs {}
    foreach edges [list $busyEdges $quietEdges] {
        set list [periods $edges]
        if {[llength $list] < 2} {
            error "need two periods after the wake hold, have [llength $list]"
        }
        lappend pairs [lindex [pair_means [lrange $list 0 1]] 0]
    }
    lassign $pairs busy quiet
    set shift [expr {100.0 * ($busy - $quiet) / $quiet}]
    return [dict create \
        busy_pair_us [expr {1e6 * $busy}] \
        quiet_pair_us [expr {1e6 * $quiet}] \
        shift_pct $shift \
        crosstalk_pct [expr {$neighbours * abs($shift)}]]
}

# A count against its ideal, I x window / (C_int x gap): within when it lies
# no further from the ideal than one count plus SPREAD of the ideal, so a
# low count is judged by the pulse that a window may gain or lose at its
# edges
proc ::ormflux::measure::count_within {count ideal spread} {
    foreach {name value} [list count $count ideal $ideal spread $spread] {
        if {![string is double -strict $value]} {
            error "$name must be a number, not '$value'"
        }
    }
    if {$count < 0 || $ideal <= 0 || $spread < 0} {
        error "count $count, ideal $ideal and spread $spread must not be negative, and the ideal above 0"
    }
    return [expr {abs($count - $ideal) <= 1.0 + $spread * $ideal}]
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

# A bench deck of ROOT/benches for a command bench: the corner's header and
# netlist from signoff, $ROOT filled in and the named .param lines set
proc ::ormflux::measure::deck_text {root name header netlist {parameters {}}} {
    set lines [split [read_text [file join $root benches $name.sp] "bench deck"] \n]
    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    set unset [dict keys $parameters]
    foreach line [lrange $lines 1 end] {
        set line [string map [list {$ROOT} $root] $line]
        dict for {parameter value} $parameters {
            if {[regexp "^\\.param $parameter=" $line]} {
                set line ".param $parameter=$value"
                set unset [lsearch -all -inline -not -exact $unset $parameter]
            }
        }
        lappend deck $line
    }
    if {[llength $unset] > 0} {
        error "$name.sp has no .param line for [join $unset {, }]"
    }
    return [join $deck \n]
}

# Runs that deck in the current folder as NAME.sp; ngspice's output goes to
# NAME.log and is returned, and an error line or a failed run fails
proc ::ormflux::measure::run_deck {root name {parameters {}}} {
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($variable)] || ![file readable $::env($variable)]} {
            error "$variable does not name a readable file"
        }
    }
    write_text $name.sp [deck_text $root $name $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $parameters]
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1}]} {
        error "ngspice failed on [file join [pwd] $name.sp]"
    }
    set log [read_text $name.log]
    foreach line [split $log \n] {
        if {[regexp {^(Error|ERROR)[: ]|[Tt]imestep too small} $line]} {
            error "$name.sp: $line"
        }
    }
    return $log
}

# Figures as signoff reads them
proc ::ormflux::measure::print_figures {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Loop gain by Tian's method from two AC runs of a probe at a break x|y:
# a 0 V source from x to y (v(y) - v(x) = vinj) and a current source into x.
# Run 1 injects vinj = 1, run 2 injects 1 A into x; each gives v(x) and the
# probe's current (from y through the source to x), as complex {re im} pairs.
# With N = vx1 + ip2 + 2 (ip2 vx1 - ip1 vx2), the loop gain is T = -N / (1 + N),
# positive at low frequency for negative feedback; 1 + T vanishes at the
# closed loop's poles, loading on both sides of the break included.
proc ::ormflux::measure::tian_loop_gain {vx1 ip1 vx2 ip2} {
    foreach value [list $vx1 $ip1 $vx2 $ip2] {
        if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]]
                || ![string is double -strict [lindex $value 1]]} {
            error "complex value '$value' is not a pair of numbers"
        }
    }
    lassign $vx1 a b
    lassign $ip1 c d
    lassign $vx2 e f
    lassign $ip2 g h
    # cross = ip2 vx1 - ip1 vx2
    set crossRe [expr {($g * $a - $h * $b) - ($c * $e - $d * $f)}]
    set crossIm [expr {($g * $b + $h * $a) - ($c * $f + $d * $e)}]
    set nRe [expr {$a + $g + 2.0 * $crossRe}]
    set nIm [expr {$b + $h + 2.0 * $crossIm}]
    # T = -N / (1 + N)
    set dRe [expr {1.0 + $nRe}]
    set dIm $nIm
    set size [expr {$dRe * $dRe + $dIm * $dIm}]
    if {$size == 0.0} {
        error "loop gain is infinite: 1 + N is zero"
    }
    return [list [expr {-($nRe * $dRe + $nIm * $dIm) / $size}] \
        [expr {-($nIm * $dRe - $nRe * $dIm) / $size}]]
}

# Frequencies and loop gains of a table of Tian's two AC runs, as the cmfb
# bench writes it (columns f, vx1, ip1, vx2 and ip2, each _re and _im)
proc ::ormflux::measure::tian_table_gains {path} {
    set table [read_table $path]
    foreach column {f vx1_re vx1_im ip1_re ip1_im vx2_re vx2_im ip2_re ip2_im} {
        if {![dict exists $table $column]} {
            error "$path has no column $column"
        }
    }
    set gains [lmap a [dict get $table vx1_re] b [dict get $table vx1_im] \
                    c [dict get $table ip1_re] d [dict get $table ip1_im] \
                    e [dict get $table vx2_re] f [dict get $table vx2_im] \
                    g [dict get $table ip2_re] h [dict get $table ip2_im] {
        tian_loop_gain [list $a $b] [list $c $d] [list $e $f] [list $g $h]
    }]
    return [list [dict get $table f] $gains]
}

# Phase margin of a loop gain given at rising frequencies as {re im} pairs.
# The phase is unwrapped from the lowest frequency, where the gain is reported
# (low_gain_db) and must be above 1 with a phase within 90 degrees of 0. The
# margin is 180 degrees less the phase lag where the magnitude first falls
# through 1, log-interpolated between the two samples around it.
proc ::ormflux::measure::phase_margin {frequencies gains} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $gains]} {
        error "phase margin needs two or more frequencies with a gain each"
    }
    set previousFrequency ""
    set magnitudes {}
    set phases {}
    set phase 0.0
    foreach frequency $frequencies gain $gains {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "frequency '$frequency' is not a positive number"
        }
        if {$previousFrequency ne "" && $frequency <= $previousFrequency} {
            error "frequencies are not rising"
        }
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            error "loop gain is zero at $frequency Hz"
        }
        set raw [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previousFrequency eq ""} {
            set phase $raw
        } else {
            set step [expr {$raw - fmod($phase, 360.0)}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set phase [expr {$phase + $step}]
        }
        lappend magnitudes $magnitude
        lappend phases $phase
        set previousFrequency $frequency
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "loop gain is not above 1 at the lowest frequency"
    }
    if {abs([lindex $phases 0]) > 90.0} {
        error "loop gain at the lowest frequency is not negative feedback"
    }
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        set upper [lindex $magnitudes $i]
        if {$upper <= 1.0} {
            set lower [lindex $magnitudes [expr {$i - 1}]]
            set share [expr {log($lower) / (log($lower) - log($upper))}]
            set f0 [lindex $frequencies [expr {$i - 1}]]
            set f1 [lindex $frequencies $i]
            set p0 [lindex $phases [expr {$i - 1}]]
            set p1 [lindex $phases $i]
            return [dict create \
                phase_margin_deg [expr {180.0 + $p0 + $share * ($p1 - $p0)}] \
                unity_gain_mhz [expr {1e-6 * $f0 * ($f1 / $f0) ** $share}] \
                low_gain_db [expr {20.0 * log10([lindex $magnitudes 0])}]]
        }
    }
    error "loop gain does not fall through 1 below [lindex $frequencies end] Hz"
}

# Ringing of a step response that starts at the first sample: the peak's
# excursion beyond the final value and the deepest swing back past it after the
# peak, both over the step's size (final less first), in percent. The final
# value is the last sample.
proc ::ormflux::measure::step_ringing {times values} {
    if {[llength $times] < 3 || [llength $times] != [llength $values]} {
        error "a step response needs three or more samples"
    }
    set first [lindex $values 0]
    set final [lindex $values end]
    set size [expr {$final - $first}]
    if {$size == 0.0} {
        error "the step has no size"
    }
    set sign [expr {$size > 0 ? 1.0 : -1.0}]
    set peak 0.0
    set peakIndex 0
    set index 0
    foreach value $values {
        set beyond [expr {$sign * ($value - $final)}]
        if {$beyond > $peak} {
            set peak $beyond
            set peakIndex $index
        }
        incr index
    }
    set back 0.0
    foreach value [lrange $values $peakIndex end] {
        set under [expr {$sign * ($final - $value)}]
        if {$under > $back} {
            set back $under
        }
    }
    return [dict create \
        peak_pct [expr {100.0 * $peak / abs($size)}] \
        undershoot_pct [expr {100.0 * $back / abs($size)}]]
}

# Copy of the comparator's subcircuit with the gates of its PMOS loads moved to
# a new first port, CMFB_G, to break the common-mode loop for a probe. The loads
# are found by their terminals, so an extracted netlist's renumbered devices and
# finger pieces move too. Returns the renamed subcircuit alone.
proc ::ormflux::measure::open_load_gates {text {cell ormflux_comparator}} {
    set lines [split $text \n]

    # statements, joined over continuation lines, as tokens {line start end}
    set statements {}
    set current {}
    set index 0
    foreach line $lines {
        if {[regexp {^\s*(\*|$)} $line]} {
            incr index
            continue
        }
        set offset 0
        if {[regexp -indices {^\s*\+} $line plus]} {
            if {$current eq ""} {
                error "line [expr {$index + 1}] continues nothing"
            }
            set offset [expr {[lindex $plus 1] + 1}]
        } elseif {$current ne ""} {
            lappend statements $current
            set current {}
        }
        foreach span [regexp -all -inline -indices -start $offset {\S+} $line] {
            lappend current [list $index {*}$span]
        }
        incr index
    }
    if {$current ne ""} {
        lappend statements $current
    }

    # the subcircuit's statements, outside any nested definition
    set first ""
    set last ""
    set body {}
    set depth 0
    foreach statement $statements {
        set words [lmap token $statement {
            lassign $token line start end
            string tolower [string range [lindex $lines $line] $start $end]
        }]
        set keyword [lindex $words 0]
        if {$depth == 0} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
                if {$first ne ""} {
                    error "subcircuit $cell is defined twice"
                }
                set first $statement
                set ports [lrange $words 2 end]
                set depth 1
            }
            continue
        }
        if {$keyword eq ".subckt"} {
            incr depth
        } elseif {$keyword eq ".ends"} {
            incr depth -1
            if {$depth == 0} {
                set last $statement
                continue
            }
        }
        if {$depth == 1} {
            lappend body [list $statement $words]
        }
    }
    if {$first eq ""} {
        error "no subcircuit $cell in the netlist"
    }
    if {$last eq ""} {
        error "subcircuit $cell has no .ends"
    }

    if {"cmfb_g" in $ports} {
        error "subcircuit $cell already has a port CMFB_G"
    }

    # loads: drain PA or PB, gate CMFB, source and bulk VDD. Drain and source
    # are taken in either order because extraction cannot tell them apart.
    set gates [dict create pa {} pb {}]
    foreach item $body {
        lassign $item statement words
        if {"cmfb_g" in $words} {
            error "subcircuit $cell already has a net CMFB_G"
        }
        if {![regexp {^[xm]} [lindex $words 0]]} {
            continue
        }
        set model [expr {[llength $words] - 1}]
        for {set i 1} {$i < [llength $words]} {incr i} {
            set word [lindex $words $i]
            if {[string first = $word] == 0} {
                set model [expr {$i - 2}]
                break
            } elseif {[string first = $word] > 0} {
                set model [expr {$i - 1}]
                break
            }
        }
        if {$model != 5 || [lindex $words 5] ne "sg13_lv_pmos"} {
            continue
        }
        lassign [lrange $words 1 4] drain gate source bulk
        if {$gate ne "cmfb" || $bulk ne "vdd"} {
            continue
        }
        foreach side {pa pb} {
            if {[lsort [list $drain $source]] eq [list $side vdd]} {
                dict lappend gates $side [lindex $statement 2]
            }
        }
    }
    foreach side {pa pb} {
        if {[dict get $gates $side] eq ""} {
            error "no load on [string toupper $side] in $cell: no sg13_lv_pmos with drain [string toupper $side], gate CMFB, source and bulk VDD"
        }
    }

    # edits, applied from the end of each line
    set edits [dict create]
    foreach token [concat {*}[dict values $gates]] {
        dict lappend edits [lindex $token 0] [list {*}[lrange $token 1 2] CMFB_G]
    }
    lassign [lindex $first 1] line start end
    set name [string range [lindex $lines $line] $start $end]
    dict lappend edits $line [list $start $end "${name}_cmcut CMFB_G"]
    if {[llength $last] > 1} {
        lassign [lindex $last 1] line start end
        if {[string equal -nocase [string range [lindex $lines $line] $start $end] $cell]} {
            dict lappend edits $line [list $start $end ${name}_cmcut]
        }
    }
    dict for {line changes} $edits {
        set edited [lindex $lines $line]
        foreach change [lsort -integer -decreasing -index 0 $changes] {
            lassign $change start end replacement
            set edited [string replace $edited $start $end $replacement]
        }
        lset lines $line $edited
    }

    set top [lindex $first 0 0]
    set bottom [lindex $last end 0]
    return [join [lrange $lines $top $bottom] \n]\n
}
