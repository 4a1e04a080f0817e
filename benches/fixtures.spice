* ormflux bench fixtures: photodiode, reference, drivers, bias source

* Photodiode: photocurrent, 0.2 pF junction, dark current 1 pA at 27 C doubling every 10 C.
* Vmeter reads the photocurrent and dark current together.
.subckt ormflux_photodiode PD VSS iph=0
Vmeter PD SOURCE 0
Iph SOURCE VSS {iph}
Bdark SOURCE VSS I=1e-12*pow(2, (temper - 27)/10)
Cj PD VSS 0.2p
.ends ormflux_photodiode

* Reference: VDD - 0.30 V from 10 kOhm with 10 pF to VSS
.subckt ormflux_vref VREF VSS gap=0.30
Vsrc src VSS {vdd - gap}
Rsrc src VREF 10k
Cref VREF VSS 10p
.ends ormflux_vref

* Digital step: v0 to v1 at td with a 2 ns edge, from 1 kOhm
.subckt ormflux_step OUT VSS v0=0 v1=1.2 td=1n tedge=2n
Vsrc src VSS pwl(0 {v0} {td} {v0} {td + tedge} {v1})
Rsrc src OUT 1k
.ends ormflux_step

* Digital pulse: v0 to v1 at td and back after width, 2 ns edges, from 1 kOhm
.subckt ormflux_pulse OUT VSS v0=0 v1=1.2 td=1n width=1u tedge=2n
Vsrc src VSS pwl(0 {v0} {td} {v0} {td + tedge} {v1} {td + tedge + width} {v1} {td + 2 * tedge + width} {v0})
Rsrc src OUT 1k
.ends ormflux_pulse

* Clock: 50% duty, 2 ns edges, from 1 kOhm
.subckt ormflux_clock OUT VSS vhigh=1.2 period=500n td=0 tedge=2n
Vsrc src VSS pulse(0 {vhigh} {td} {tedge} {tedge} {period/2 - tedge} {period})
Rsrc src OUT 1k
.ends ormflux_clock

* Clock with smooth edges: 50% duty, about 3.5 ns from 10% to 90%, from 1 kOhm.
* A tanh of a sine has no corners, so the simulator sets no breakpoint at each
* edge and long runs do not restart their time step 1000 times.
.subckt ormflux_clock_smooth OUT VSS vhigh=1.2 period=500n td=0 sharpness=0.02
Bsrc src VSS V={vhigh / 2} * (1 + tanh(sin(2 * pi * (time - {td}) / {period}) / {sharpness}))
Rsrc src OUT 1k
.ends ormflux_clock_smooth

* Bias current from VDD into a block's diode, 1 GOhm and 50 fF of source impedance
.subckt ormflux_ibias OUT VDD i=200n
Isrc VDD OUT {i}
Rsrc VDD OUT 1G
Csrc VDD OUT 50f
.ends ormflux_ibias

* Loads of the logic's clamped outputs: 5 fF and an inverter on its own
* supply each, as EN sees in the channel
.subckt ormflux_logic_load IN VDD VSS
XMP out IN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN out IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCw IN VSS cparasitic C=5f
XCout out VSS cparasitic C=2f
.ends ormflux_logic_load

.subckt ormflux_logic_loads EN RANGE COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5
+ COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE BUSY VDD VSS
Xen EN VDD VSS ormflux_logic_load
Xrange RANGE VDD VSS ormflux_logic_load
Xcount11 COUNT11 VDD VSS ormflux_logic_load
Xcount10 COUNT10 VDD VSS ormflux_logic_load
Xcount9 COUNT9 VDD VSS ormflux_logic_load
Xcount8 COUNT8 VDD VSS ormflux_logic_load
Xcount7 COUNT7 VDD VSS ormflux_logic_load
Xcount6 COUNT6 VDD VSS ormflux_logic_load
Xcount5 COUNT5 VDD VSS ormflux_logic_load
Xcount4 COUNT4 VDD VSS ormflux_logic_load
Xcount3 COUNT3 VDD VSS ormflux_logic_load
Xcount2 COUNT2 VDD VSS ormflux_logic_load
Xcount1 COUNT1 VDD VSS ormflux_logic_load
Xcount0 COUNT0 VDD VSS ormflux_logic_load
Xdone DONE VDD VSS ormflux_logic_load
Xbusy BUSY VDD VSS ormflux_logic_load
.ends ormflux_logic_loads
