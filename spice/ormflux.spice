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

* Top: one channel with its bias block and one output leg
.subckt ormflux PD VREF EN RANGE PULSE S VDD VSS
Xbias EN PG READY VDD VSS ormflux_bias
Xleg PG IBIAS_CMP IBIAS_DLY VDD VSS ormflux_bias_leg
Xcore PD VREF EN RANGE IBIAS_CMP IBIAS_DLY READY PULSE S VDD VSS ormflux_core

XCWcmp IBIAS_CMP VSS cparasitic C=5f
XCWdly IBIAS_DLY VSS cparasitic C=5f
XCWready READY VSS cparasitic C=3f
.ends ormflux

* Column: four cores on one bias block. The bias block's EN is the OR of the
* four clamped en lines, and its legs sit beside it, so each channel's bias
* currents travel the column's length. Wire loads take about 0.1 fF/um of
* Metal2 and a channel pitch of 150 um (the supply switch's decoupling alone
* is 210 x 70 um), with channel k at k + 1 pitches from the bias.
.subckt ormflux_column_bias EN0 EN1 EN2 EN3 IBIAS_CMP0 IBIAS_DLY0 IBIAS_CMP1 IBIAS_DLY1
+ IBIAS_CMP2 IBIAS_DLY2 IBIAS_CMP3 IBIAS_DLY3 READY VDD VSS
Xenable EN0 EN1 EN2 EN3 EN VDD VSS ormflux_en_or
Xbias EN PG READY VDD VSS ormflux_bias
Xleg0 PG IBIAS_CMP0 IBIAS_DLY0 VDD VSS ormflux_bias_leg
Xleg1 PG IBIAS_CMP1 IBIAS_DLY1 VDD VSS ormflux_bias_leg
Xleg2 PG IBIAS_CMP2 IBIAS_DLY2 VDD VSS ormflux_bias_leg
Xleg3 PG IBIAS_CMP3 IBIAS_DLY3 VDD VSS ormflux_bias_leg

XCWpg PG VSS cparasitic C=5f
XCWcmp0 IBIAS_CMP0 VSS cparasitic C=15f
XCWdly0 IBIAS_DLY0 VSS cparasitic C=15f
XCWen0 EN0 VSS cparasitic C=15f
XCWcmp1 IBIAS_CMP1 VSS cparasitic C=30f
XCWdly1 IBIAS_DLY1 VSS cparasitic C=30f
XCWen1 EN1 VSS cparasitic C=30f
XCWcmp2 IBIAS_CMP2 VSS cparasitic C=45f
XCWdly2 IBIAS_DLY2 VSS cparasitic C=45f
XCWen2 EN2 VSS cparasitic C=45f
XCWcmp3 IBIAS_CMP3 VSS cparasitic C=60f
XCWdly3 IBIAS_DLY3 VSS cparasitic C=60f
XCWen3 EN3 VSS cparasitic C=60f
XCWready READY VSS cparasitic C=60f
.ends ormflux_column_bias

* Column of four channels, each with its own supply switch; the logic of
* each channel sits on its VDDL and drives its clamped outputs
.subckt ormflux_column PD0 PD1 PD2 PD3 VREF PWR EN0 RANGE0 PULSE0 S0 VDDL0 PWR_OK0
+ COUNT0_11 COUNT0_10 COUNT0_9 COUNT0_8 COUNT0_7 COUNT0_6 COUNT0_5 COUNT0_4 COUNT0_3
+ COUNT0_2 COUNT0_1 COUNT0_0 DONE0 BUSY0 EN1 RANGE1 PULSE1 S1 VDDL1 PWR_OK1
+ COUNT1_11 COUNT1_10 COUNT1_9 COUNT1_8 COUNT1_7 COUNT1_6 COUNT1_5 COUNT1_4 COUNT1_3
+ COUNT1_2 COUNT1_1 COUNT1_0 DONE1 BUSY1 EN2 RANGE2 PULSE2 S2 VDDL2 PWR_OK2
+ COUNT2_11 COUNT2_10 COUNT2_9 COUNT2_8 COUNT2_7 COUNT2_6 COUNT2_5 COUNT2_4 COUNT2_3
+ COUNT2_2 COUNT2_1 COUNT2_0 DONE2 BUSY2 EN3 RANGE3 PULSE3 S3 VDDL3 PWR_OK3
+ COUNT3_11 COUNT3_10 COUNT3_9 COUNT3_8 COUNT3_7 COUNT3_6 COUNT3_5 COUNT3_4 COUNT3_3
+ COUNT3_2 COUNT3_1 COUNT3_0 DONE3 BUSY3 VDD VSS
Xbias EN0 EN1 EN2 EN3 IBIAS_CMP0 IBIAS_DLY0 IBIAS_CMP1 IBIAS_DLY1 IBIAS_CMP2
+ IBIAS_DLY2 IBIAS_CMP3 IBIAS_DLY3 READY VDD VSS ormflux_column_bias

Xcore0 PD0 VREF EN0 RANGE0 IBIAS_CMP0 IBIAS_DLY0 READY PULSE0 S0 VDD VSS ormflux_core
Xpower0 PWR PWR_OK0 VDDL0 EN0 RANGE0 COUNT0_11 COUNT0_10 COUNT0_9 COUNT0_8 COUNT0_7
+ COUNT0_6 COUNT0_5 COUNT0_4 COUNT0_3 COUNT0_2 COUNT0_1 COUNT0_0 DONE0 BUSY0 VDD VSS
+ ormflux_power

Xcore1 PD1 VREF EN1 RANGE1 IBIAS_CMP1 IBIAS_DLY1 READY PULSE1 S1 VDD VSS ormflux_core
Xpower1 PWR PWR_OK1 VDDL1 EN1 RANGE1 COUNT1_11 COUNT1_10 COUNT1_9 COUNT1_8 COUNT1_7
+ COUNT1_6 COUNT1_5 COUNT1_4 COUNT1_3 COUNT1_2 COUNT1_1 COUNT1_0 DONE1 BUSY1 VDD VSS
+ ormflux_power

Xcore2 PD2 VREF EN2 RANGE2 IBIAS_CMP2 IBIAS_DLY2 READY PULSE2 S2 VDD VSS ormflux_core
Xpower2 PWR PWR_OK2 VDDL2 EN2 RANGE2 COUNT2_11 COUNT2_10 COUNT2_9 COUNT2_8 COUNT2_7
+ COUNT2_6 COUNT2_5 COUNT2_4 COUNT2_3 COUNT2_2 COUNT2_1 COUNT2_0 DONE2 BUSY2 VDD VSS
+ ormflux_power

Xcore3 PD3 VREF EN3 RANGE3 IBIAS_CMP3 IBIAS_DLY3 READY PULSE3 S3 VDD VSS ormflux_core
Xpower3 PWR PWR_OK3 VDDL3 EN3 RANGE3 COUNT3_11 COUNT3_10 COUNT3_9 COUNT3_8 COUNT3_7
+ COUNT3_6 COUNT3_5 COUNT3_4 COUNT3_3 COUNT3_2 COUNT3_1 COUNT3_0 DONE3 BUSY3 VDD VSS
+ ormflux_power

XCWvref VREF VSS cparasitic C=60f
XCWpwr PWR VSS cparasitic C=60f
.ends ormflux_column
