ormflux model: the channel at the model's parameter points and at its check points
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice
.param iph=2n range_level=0

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xpd pd 0 ormflux_photodiode iph={iph}
Xen en 0 ormflux_step v1={vdd} td=0.2u
Xrange range 0 ormflux_step v0={range_level * vdd} v1={range_level * vdd}
Xdut pd vref en range pulse s vdd 0 ormflux
XCpulse pulse 0 cparasitic C=10f
XCs s 0 cparasitic C=10f

* Runs 0 to 4 give the model its parameters (1.5, 20 and 250 nA in low
* range, 150 nA and 1 uA in high range), runs 5 to 7 are the checks (2 and
* 50 nA low, 500 nA high). A parameter run stops after the wake period and
* the next, a check after two more, since each reset costs more than a ramp.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(vref) v(en) v(xdut.xcore.out) v(xdut.xcore.rst) v(s) i(v.xpd.vmeter) i(vdd)
compose currents values 1.5e-9 20e-9 250e-9 150e-9 1e-6 2e-9 50e-9 500e-9
compose levels values 0 0 0 1 1 0 0 1
compose capacitances values 0.5e-12 0.5e-12 0.5e-12 4e-12 4e-12 0.5e-12 0.5e-12 4e-12
compose periods values 2 2 2 2 2 3 3 3
foreach index 0 1 2 3 4 5 6 7
  let current = currents[$index]
  let level = levels[$index]
  alterparam iph = $&current
  alterparam range_level = $&level
  reset
  let period = capacitances[$index] * 0.30 / current + 100e-9
  let tstop = 1.5e-6 + periods[$index] * 1.13 * period
  let tmax = min(period / 200, 250e-9)
  tran 1n $&tstop 0 $&tmax
  wrdata channel_{$index}.dat v(pd) v(vref) v(en) v(xdut.xcore.out) v(xdut.xcore.rst) v(s) i(v.xpd.vmeter) i(vdd)
  destroy all
end
.endc
.end
