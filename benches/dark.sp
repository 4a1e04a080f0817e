ormflux low light: 200 pA and 10 nA, low range
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice
.param iph=10n

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xpd pd 0 ormflux_photodiode iph={iph}
Xen en 0 ormflux_step v1={vdd} td=0.2u
Xrange range 0 ormflux_step v0=0 v1=0
Xdut pd vref en range pulse s vdd 0 ormflux
XCpulse pulse 0 cparasitic C=10f
XCs s 0 cparasitic C=10f

* wake hold, the wake period and one pair; the dark current is added by the fixture
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.rst)
foreach current 10e-9 200e-12
  alterparam iph = $current
  reset
  let period = 0.5e-12 * 0.30 / $current + 100e-9
  let tstop = 2.5e-6 + 3.6 * period
  let tmax = min(period / 300, 250e-9)
  tran 1n $&tstop 0 $&tmax
  wrdata rst_{$current}.dat v(xdut.xcore.rst)
  destroy all
end
.endc
.end
