# Model bench: the model's parameters from the blocks at the corner, the model
# in Icarus, and the transistor channel at 2 and 50 nA (low) and 500 nA (high)
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ormflux::measure
package require ormflux::model
namespace import ::ormflux::measure::*
namespace import ::ormflux::model::*

# Model in Icarus at one photocurrent, with the transistor run's times
proc run_model {parameterFile current range stop edgesFile} {
    set command [list vvp -n model.vvp +model_parameters=$parameterFile \
        +photocurrent=$current +range=$range +enable_ns=201 \
        +stop_ns=[expr {$stop * 1e9}] +edges=$edgesFile]
    if {[catch {exec {*}$command > model.log 2>@1}] || ![file readable $edgesFile]} {
        error "the model failed: [read_text model.log]"
    }
    set edges [lmap line [split [string trim [read_text $edgesFile]] \n] {string trim $line}]
    return [pair_frequency $edges]
}

if {[catch {
    set run [bench_env]
    set vdd [dict get $run vdd]
    cd [dict get $run dir]
    set gap 0.30

    # The channel: parameters at the blocks' ports in runs 0 to 4, checks in 5 to 7
    run_deck $root model_channel
    set runs [dict create]
    foreach index {0 1 2 3 4} {
        dict set runs $index [channel_figures [read_table channel_$index.dat] $vdd 0]
    }
    proc run {name args} {
        return [ramp_average [lmap index $args {dict get $::runs $index $name}]]
    }

    # Leakage into PD over the ramp, both states of S, with the fixture's dark current
    set leakage [deck_figures [run_deck $root model_leakage]]
    set dark [fixture_dark_current [dict get $run temp]]
    foreach range {l h} {
        set values {}
        foreach select {0 1} {
            foreach step {1 2 3 4 5} {
                set name leak_${range}s${select}_${step}_pa
                require_figures $leakage [list $name] model_leakage
                lappend values [expr {[dict get $leakage $name] * 1e-12}]
            }
        }
        dict set leak $range [expr {[ramp_average $values] + $dark}]
    }

    # Sleep current of the whole IP: the analog blocks settled in a
    # transient, the supply switch with the off logic behind it at its
    # operating point. The active current is the channel's at 20 nA less
    # the photocurrent.
    set sleep [deck_figures [run_deck $root model_sleep]]
    require_figures $sleep analog_na model_sleep
    set logicSleep [deck_figures [run_deck $root model_logic_sleep]]
    require_figures $logicSleep logic_na model_logic_sleep

    # Parameters
    set offset [comparator_offset [run slope 1] [run delay_s0 1] [run delay_s1 1]]
    set lowStart [fixed_time_fit [run current 1] [run ramp_time 1] \
        [run current 2] [run ramp_time 2] [run capacitance 1] $gap]
    set highStart [fixed_time_fit [run current 3] [run ramp_time 3] \
        [run current 4] [run ramp_time 4] [run capacitance 3] $gap]

    # One reset time serves both ranges. Where a range's reset runs longer
    # (OUT falls later once the bank is recharged), its lag takes the rest.
    set reset [run reset_time 1]
    set parameters [dict create \
        vdd $vdd \
        v_gap $gap \
        v_os $offset \
        c_int_low [run capacitance 1] \
        c_int_high [run capacitance 3] \
        v_start_low [dict get $lowStart v_start] \
        v_start_high [dict get $highStart v_start] \
        t_lag_low [expr {[dict get $lowStart t_lag] + [run reset_time 1 2] - $reset}] \
        t_lag_high [expr {[dict get $highStart t_lag] + [run reset_time 3 4] - $reset}] \
        i_leak_low [dict get $leak l] \
        i_leak_high [dict get $leak h] \
        t_rst $reset \
        t_wake [run wake 1] \
        i_active [run supply 1] \
        i_sleep [expr {([dict get $sleep analog_na] + [dict get $logicSleep logic_na]) * 1e-9}]]
    foreach index {1 2 3} point {0 1 2} {
        dict set parameters slope_$index [run slope $point]
        dict set parameters t_comp_$index [run comparator_delay $point]
    }
    write_parameters model.par $parameters \
        "written by benches/model.tcl from the block runs at $::env(SIGNOFF_CORNER)\n(vdd $vdd V, [dict get $run temp] C)"

    # Model against the transistors
    if {[catch {exec iverilog -g2012 -o model.vvp [file join $root benches model_tb.sv] \
            [file join $root rtl ormflux_model.sv] 2>@1} message]} {
        error "iverilog: $message"
    }
    set model {}
    set transistors {}
    foreach index {5 6 7} current {2e-9 50e-9 500e-9} range {0 0 1} capacitance {0.5e-12 0.5e-12 4e-12} name {low_2na low_50na high_500na} {
        set stop [expr {1.5e-6 + 3 * 1.13 * ($capacitance * 0.30 / $current + 100e-9)}]
        set frequency [run_model model.par $current $range $stop model_$index.edges]
        set measured [pair_frequency [reset_edges channel_$index.dat $vdd]]
        lappend model $frequency
        lappend transistors $measured
        dict set figures model_${name}_khz [expr {$frequency / 1e3}]
        dict set figures transistors_${name}_khz [expr {$measured / 1e3}]
        dict set figures error_${name}_pct [expr {($frequency - $measured) / $measured * 100.0}]
    }
    dict set figures error_pct [error_pct $model $transistors]

    # parameters as figures
    dict set figures c_int_low_pf [expr {[dict get $parameters c_int_low] * 1e12}]
    dict set figures c_int_high_pf [expr {[dict get $parameters c_int_high] * 1e12}]
    dict set figures v_os_mv [expr {$offset * 1e3}]
    dict set figures v_start_low_mv [expr {[dict get $parameters v_start_low] * 1e3}]
    dict set figures v_start_high_mv [expr {[dict get $parameters v_start_high] * 1e3}]
    dict set figures t_lag_low_ns [expr {[dict get $parameters t_lag_low] * 1e9}]
    dict set figures t_lag_high_ns [expr {[dict get $parameters t_lag_high] * 1e9}]
    foreach index {1 2 3} {
        dict set figures slope_${index}_v_per_us [expr {[dict get $parameters slope_$index] * 1e-6}]
        dict set figures t_comp_${index}_ns [expr {[dict get $parameters t_comp_$index] * 1e9}]
    }
    dict set figures t_rst_ns [expr {[dict get $parameters t_rst] * 1e9}]
    dict set figures reset_width_ns [expr {[run reset_width 1] * 1e9}]
    dict set figures t_wake_us [expr {[dict get $parameters t_wake] * 1e6}]
    dict set figures i_leak_low_pa [expr {[dict get $parameters i_leak_low] * 1e12}]
    dict set figures i_leak_high_pa [expr {[dict get $parameters i_leak_high] * 1e12}]
    dict set figures i_active_ua [expr {[dict get $parameters i_active] * 1e6}]
    dict set figures i_sleep_na [expr {[dict get $parameters i_sleep] * 1e9}]
    print_figures $figures
} message]} {
    puts stderr "model: $message"
    exit 1
}
