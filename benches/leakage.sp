ormflux leakage into PD: PD at VDD - 0.15 V, low range, EN high, dark
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Vforce force 0 {vdd - 0.15}
Rforce force fm 1Meg
Vmeas fm pd 0
Xen en 0 ormflux_step v1={vdd} td=0.2u
Xrange range 0 ormflux_step v0=0 v1=0
Xdut pd vref en range pulse s vdd 0 ormflux
XCpulse pulse 0 cparasitic C=10f
XCs s 0 cparasitic C=10f

* the 1 MOhm source moves PD by 0.25 mV at the budget; Vmeas reads the current
* into PD, averaged well after READY
.control
set num_threads=1
save v(pd) i(vmeas)
tran 10n 10u 0 50n
meas tran m_into avg i(vmeas) from=6u to=10u
let current = abs(m_into) * 1e9
echo "pd_current_na = $&current"
.endc
.end
