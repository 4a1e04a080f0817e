ormflux matching: 10 nA, low range, two pairs after the wake period
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xpd pd 0 ormflux_photodiode iph=10n
Xen en 0 ormflux_step v1={vdd} td=0.2u
Xrange range 0 ormflux_step v0=0 v1=0
Xdut pd vref en range pulse s vdd 0 ormflux
XCpulse pulse 0 cparasitic C=10f
XCs s 0 cparasitic C=10f

* wake hold and five periods of about 15 us, 16.4 us at most at the slow
* corner, where the sixth falling edge of RST came at 82.7 us at the latest
* in the 90 samples of a whole CI run; 87 us leaves over a quarter of a
* period. A 200 ns largest step stopped one slow_cold sample with "timestep
* too small" on PD at 65 us; 100 ns runs it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.rst)
tran 1n 87u 0 100n
wrdata rst.dat v(xdut.xcore.rst)
.endc
.end
