ormflux cmfb: preamplifier common-mode loop gain by Tian's method, and a CM step
* benches/cmfb.tcl fills in the paths below and runs this deck. The loop is
* opened at the load gates in a copy of the comparator under test, so the probe
* sits between the CMFB output and the gates and both keep their load.

.include $SIGNOFF_HEADER
.include $ROOT/benches/fixtures.spice
.include $SIGNOFF_NETLIST
.include $CMCUT

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xen en 0 ormflux_step v0={vdd} v1={vdd}
Xslo slo 0 ormflux_step v0=0 v1=0
Xshi shi 0 ormflux_step v0={vdd} v1={vdd}

* opened loop, loaded by an inverter like the delay block's input
Xib icmp vdd ormflux_ibias i=200n
Xcut cmfbg vref vref slo shi icmp en out vdd 0 ormflux_comparator_cmcut
XLP next out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLN next out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* Tian's probe: v(cmfbg) - v(xcut.cmfb) = vinj; current injected into xcut.cmfb
Vinj cmfbg xcut.cmfb dc 0 ac 1
Iinj 0 xcut.cmfb dc 0 ac 0

* closed loop for the step, with its own bias and load
Xib2 icmp2 vdd ormflux_ibias i=200n
Xstep vref vref slo shi icmp2 en out2 vdd 0 ormflux_comparator
XLP2 next2 out2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLN2 next2 out2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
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

* Each table is written only when its analysis reached its stop, so that an
* aborted run leaves benches/cmfb.tcl nothing to read and the bench fails.
set fstop = 3g
set tstop = 0.65u

* run 1: voltage injection
ac dec 20 10k $fstop
let vx1 = v(xcut.cmfb)
let ip1 = i(vinj)
* run 2: current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10k $fstop
let vx2 = v(xcut.cmfb)
let ip2 = i(vinj)
if real(frequency[length(frequency) - 1]) > $fstop * 0.999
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
end

* common-mode step on the closed loop, saved from the start of the step
tran 1n $tstop 0.15u
if time[length(time) - 1] > $tstop * 0.999
  let cm = (v(xstep.pa) + v(xstep.pb)) / 2
  wrdata cmstep.dat cm
end
.endc

.end
