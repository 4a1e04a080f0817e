ormflux wake-up: EN rising at 50 nA, low range, first and fifth periods
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xpd pd 0 ormflux_photodiode iph=50n
Xen en 0 ormflux_step v1={vdd} td=0.5u
Xrange range 0 ormflux_step v0=0 v1=0
Xdut pd vref en range pulse s vdd 0 ormflux
XCpulse pulse 0 cparasitic C=10f
XCs s 0 cparasitic C=10f

* wake hold and five periods of about 3 us
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(xdut.xcore.rst)
tran 1n 20.5u 0 20n
wrdata rst.dat v(en) v(xdut.xcore.rst)
.endc
.end
