# Active supply current at 50 nA a channel in low range, summed from short
# decks at the corner: the channel's own deck (benches/supply.sp), the
# column's analog part (benches/column_supply.sp), and the flowed logic on
# its VDDL (benches/supply_logic.sp), which is run once and counted once for
# the channel and four times for the column. The column's logics are copies
# of one netlist in lockstep, and the logic deck takes the window's busiest
# CLK period, so each logic is counted at that figure.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ormflux::measure
package require ormflux::model
namespace import ::ormflux::measure::*
namespace import ::ormflux::model::deck_figures ::ormflux::model::require_figures

set logics 4

if {[catch {
    set run [bench_env]
    cd [dict get $run dir]

    set channel [deck_figures [run_deck $root supply]]
    require_figures $channel {active_ua photodiode_na} supply
    set column [deck_figures [run_deck $root column_supply]]
    require_figures $column {active_ua photodiode_na} column_supply
    set logic [deck_figures [run_deck $root supply_logic]]
    require_figures $logic logic_ua supply_logic

    set logicCurrent [dict get $logic logic_ua]
    set channelCurrent [dict get $channel active_ua]
    set columnAnalog [dict get $column active_ua]
    set columnLogic [expr {$logics * $logicCurrent}]
    set columnCurrent [expr {$columnAnalog + $columnLogic}]
    print_figures [dict create \
        channel_ua $channelCurrent \
        logic_ua $logicCurrent \
        photodiode_na [dict get $channel photodiode_na] \
        active_ua [expr {$channelCurrent + $logicCurrent}] \
        column_analog_ua $columnAnalog \
        column_logic_ua $columnLogic \
        column_photodiode_na [dict get $column photodiode_na] \
        column_active_ua $columnCurrent \
        column_per_channel_ua [expr {$columnCurrent / double($logics)}]]
} message]} {
    puts stderr "supply: $message"
    exit 1
}
