* ormflux channel: core (one per channel) and top with its own bias

* Core: integrator, comparator, delay and toggle; the bias comes from outside
.subckt ormflux_core PD VREF EN RANGE IBIAS_CMP IBIAS_DLY READY PULSE S VDD VSS
Xintegrator PD VREF RST RST_B RANGE VDD VSS ormflux_integrator
Xcomparator PD VREF S S_B IBIAS_CMP EN OUT VDD VSS ormflux_comparator
Xdelay OUT EN READY IBIAS_DLY RST RST_B PULSE VDD VSS ormflux_delay
Xtoggle RST EN S S_B VDD VSS ormflux_toggle

* wiring between the blocks
XCWpd PD VSS cparasitic C=10f
XCWout OUT VSS cparasitic C=3f
XCWrst RST VSS cparasitic C=5f
XCWrstb RST_B VSS cparasitic C=5f
XCWs S VSS cparasitic C=8f
XCWsb S_B VSS cparasitic C=8f
.ends ormflux_core

* Top: one channel with its bias block
.subckt ormflux PD VREF EN RANGE PULSE S VDD VSS
Xbias EN IBIAS_CMP IBIAS_DLY READY VDD VSS ormflux_bias
Xcore PD VREF EN RANGE IBIAS_CMP IBIAS_DLY READY PULSE S VDD VSS ormflux_core

XCWcmp IBIAS_CMP VSS cparasitic C=5f
XCWdly IBIAS_DLY VSS cparasitic C=5f
XCWready READY VSS cparasitic C=3f
.ends ormflux
