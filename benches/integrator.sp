ormflux integrator: total capacitance on PD in each range, comparator as load
.include $ROOT/benches/fixtures.spice

Vdd vdd 0 {vdd}
Xen en 0 ormflux_step v0={vdd} v1={vdd}
Xslow slow 0 ormflux_step v0=0 v1=0
Xshigh shigh 0 ormflux_step v0={vdd} v1={vdd}

* RST released at 0.5 us
Xrst rst 0 ormflux_step v0={vdd} v1=0 td=0.5u
Xrstb rstb 0 ormflux_step v0=0 v1={vdd} td=0.5u

* low range, 50 nA
Xref0 vref0 0 ormflux_vref
Xpd0 pd0 0 ormflux_photodiode iph=50n
Xrange0 range0 0 ormflux_step v0=0 v1=0
Xint0 pd0 vref0 rst rstb range0 vdd 0 ormflux_integrator
Xib0 ib0 vdd ormflux_ibias i=200n
Xcmp0 pd0 vref0 slow shigh ib0 en out0 vdd 0 ormflux_comparator
XCWpd0 pd0 0 cparasitic C=10f

* high range, 100 nA, so the lag across the range switch stays nearly constant over the ramp
Xref1 vref1 0 ormflux_vref
Xpd1 pd1 0 ormflux_photodiode iph=100n
Xrange1 range1 0 ormflux_step v0={vdd} v1={vdd}
Xint1 pd1 vref1 rst rstb range1 vdd 0 ormflux_integrator
Xib1 ib1 vdd ormflux_ibias i=200n
Xcmp1 pd1 vref1 slow shigh ib1 en out1 vdd 0 ormflux_comparator
XCWpd1 pd1 0 cparasitic C=10f

* The slope is taken from VDD - 0.05 V to VDD - 0.25 V, after the bank has
* caught up with PD across the range switch and before the comparator trips.
.control
set num_threads=1
save v(vdd) v(pd0) v(pd1) i(v.xpd0.vmeter) i(v.xpd1.vmeter)
tran 1n 11.5u 0 10n

let supply = v(vdd)[0]
let upper = supply - 0.05
let lower = supply - 0.25
meas tran t0_upper when v(pd0)=$&upper fall=1
meas tran t0_lower when v(pd0)=$&lower fall=1
meas tran t1_upper when v(pd1)=$&upper fall=1
meas tran t1_lower when v(pd1)=$&lower fall=1
meas tran i0 avg i(v.xpd0.vmeter) from=$&t0_upper to=$&t0_lower
meas tran i1 avg i(v.xpd1.vmeter) from=$&t1_upper to=$&t1_lower

let c_low_pf = i0 * (t0_lower - t0_upper) / 0.20 * 1e12
let c_high_pf = i1 * (t1_lower - t1_upper) / 0.20 * 1e12
echo "c_low_pf = $&c_low_pf"
echo "c_high_pf = $&c_high_pf"
.endc
.end
