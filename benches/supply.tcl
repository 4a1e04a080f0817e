# Active supply current of the whole IP at 50 nA in low range: the channel's
# from benches/supply.sp and the logic's on VDDL while it counts a window at
# 2 MHz from benches/supply_logic.sp, both at the corner
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ormflux::measure
package require ormflux::model
namespace import ::ormflux::measure::*
namespace import ::ormflux::model::deck_figures ::ormflux::model::require_figures

if {[catch {
    set run [bench_env]
    cd [dict get $run dir]

    set channel [deck_figures [run_deck $root supply]]
    require_figures $channel {active_ua photodiode_na} supply
    set logic [deck_figures [run_deck $root supply_logic]]
    require_figures $logic logic_ua supply_logic

    set channelCurrent [dict get $channel active_ua]
    set logicCurrent [dict get $logic logic_ua]
    print_figures [dict create \
        channel_ua $channelCurrent \
        logic_ua $logicCurrent \
        photodiode_na [dict get $channel photodiode_na] \
        active_ua [expr {$channelCurrent + $logicCurrent}]]
} message]} {
    puts stderr "supply: $message"
    exit 1
}
