ormflux cmfb: preamplifier common-mode loop gain by Tian's method, and a CM step
* The loop is opened at the load gates in a Makefile copy of the comparator, so
* the probe sits between the CMFB output and the gates and both keep their load.

.include $ROOT/benches/fixtures.spice
.include $ROOT/build/bench/ormflux_comparator_cmcut.spice

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xen en 0 ormflux_step v0={vdd} v1={vdd}
Xslo slo 0 ormflux_step v0=0 v1=0
Xshi shi 0 ormflux_step v0={vdd} v1={vdd}

* opened loop, with its own bias block and the delay block as its load
Xbias en icmp idly ready vdd 0 ormflux_bias
Xcut cmfbg vref vref slo shi icmp en out vdd 0 ormflux_comparator_cmcut
Xdly out en ready idly rst rstb pulse vdd 0 ormflux_delay
XCrst rst 0 cparasitic C=20f
XCrstb rstb 0 cparasitic C=20f
XCpulse pulse 0 cparasitic C=10f
* Tian's probe: v(cmfbg) - v(xcut.cmfb) = vinj; current injected into xcut.cmfb
Vinj cmfbg xcut.cmfb dc 0 ac 1
Iinj 0 xcut.cmfb dc 0 ac 0

* closed loop for the step, with its own bias block and load
Xbias2 en icmp2 idly2 ready2 vdd 0 ormflux_bias
Xstep vref vref slo shi icmp2 en out2 vdd 0 ormflux_comparator
Xdly2 out2 en ready2 idly2 rst2 rstb2 pulse2 vdd 0 ormflux_delay
XCrst2 rst2 0 cparasitic C=20f
XCrstb2 rstb2 0 cparasitic C=20f
XCpulse2 pulse2 0 cparasitic C=10f
* 20 nA into each side (2% of a side's current) from 0.15 us, 1 ns edge
Ista 0 xstep.pa dc 0 pwl(0 0 0.15u 0 0.151u 20n)
Istb 0 xstep.pb dc 0 pwl(0 0 0.15u 0 0.151u 20n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let m_cmfb_op = v(xcut.cmfb)
let m_pa_op = v(xcut.pa)
echo "cmfb_node_v = $&m_cmfb_op"
echo "pa_op_v = $&m_pa_op"

* run 1: voltage injection
ac dec 20 10k 3g
let vx1 = v(xcut.cmfb)
let ip1 = i(vinj)
* run 2: current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10k 3g
let vx2 = v(xcut.cmfb)
let ip2 = i(vinj)
let f = real(frequency)
let vx1_re = real(ac1.vx1)
let vx1_im = imag(ac1.vx1)
let ip1_re = real(ac1.ip1)
let ip1_im = imag(ac1.ip1)
let vx2_re = real(vx2)
let vx2_im = imag(vx2)
let ip2_re = real(ip2)
let ip2_im = imag(ip2)
wrdata tian.dat f vx1_re vx1_im ip1_re ip1_im vx2_re vx2_im ip2_re ip2_im

* common-mode step on the closed loop, saved from the start of the step
tran 1n 0.65u 0.15u
let cm = (v(xstep.pa) + v(xstep.pb)) / 2
wrdata cmstep.dat cm
.endc

.end
