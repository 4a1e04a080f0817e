# Active supply current of the column at 50 nA a channel in low range: the
# column's analog part from benches/column_supply.sp, and four times one
# logic on its VDDL from benches/supply_logic.sp. The four logics are copies
# of one netlist in lockstep, and the logic deck takes the window's busiest
# CLK period, so each logic is counted at that figure.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ormflux::measure
package require ormflux::model
namespace import ::ormflux::measure::*
namespace import ::ormflux::model::deck_figures ::ormflux::model::require_figures

if {[catch {
    set run [bench_env]
    cd [dict get $run dir]

    set column [deck_figures [run_deck $root column_supply]]
    require_figures $column {active_ua photodiode_na} column_supply
    set logic [deck_figures [run_deck $root supply_logic]]
    require_figures $logic logic_ua supply_logic

    set analogCurrent [dict get $column active_ua]
    set logicCurrent [expr {4 * [dict get $logic logic_ua]}]
    print_figures [dict create \
        analog_ua $analogCurrent \
        logic_ua $logicCurrent \
        photodiode_na [dict get $column photodiode_na] \
        active_ua [expr {$analogCurrent + $logicCurrent}] \
        per_channel_ua [expr {($analogCurrent + $logicCurrent) / 4.0}]]
} message]} {
    puts stderr "column_active: $message"
    exit 1
}
