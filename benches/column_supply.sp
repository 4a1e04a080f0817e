ormflux column active supply current: four channels at 50 nA, low range, on one bias block, whole periods after wake-up
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice

* The column's analog part: its bias block with the enable OR and four legs,
* and four cores. The logics and their supply switches are in the logic deck.
Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xrange range 0 ormflux_step v0=0 v1=0
Xbias en0 en1 en2 en3 icmp0 idly0 icmp1 idly1 icmp2 idly2 icmp3 idly3 ready vdd 0 ormflux_column_bias

Xpd0 pd0 0 ormflux_photodiode iph=50n
Xen0 en0 0 ormflux_step v1={vdd} td=0.2u
Xcore0 pd0 vref en0 range icmp0 idly0 ready pulse0 s0 vdd 0 ormflux_core
XCpulse0 pulse0 0 cparasitic C=10f
XCs0 s0 0 cparasitic C=10f

Xpd1 pd1 0 ormflux_photodiode iph=50n
Xen1 en1 0 ormflux_step v1={vdd} td=0.2u
Xcore1 pd1 vref en1 range icmp1 idly1 ready pulse1 s1 vdd 0 ormflux_core
XCpulse1 pulse1 0 cparasitic C=10f
XCs1 s1 0 cparasitic C=10f

Xpd2 pd2 0 ormflux_photodiode iph=50n
Xen2 en2 0 ormflux_step v1={vdd} td=0.2u
Xcore2 pd2 vref en2 range icmp2 idly2 ready pulse2 s2 vdd 0 ormflux_core
XCpulse2 pulse2 0 cparasitic C=10f
XCs2 s2 0 cparasitic C=10f

Xpd3 pd3 0 ormflux_photodiode iph=50n
Xen3 en3 0 ormflux_step v1={vdd} td=0.2u
Xcore3 pd3 vref en3 range icmp3 idly3 ready pulse3 s3 vdd 0 ormflux_core
XCpulse3 pulse3 0 cparasitic C=10f
XCs3 s3 0 cparasitic C=10f

* one pair of channel 0 from the second falling edge of its RST, less the
* four photodiodes' own current
.control
set num_threads=1
save i(vdd) v(vdd) i(v.xpd0.vmeter) i(v.xpd1.vmeter) i(v.xpd2.vmeter) i(v.xpd3.vmeter) v(xcore0.rst)
tran 1n 11.5u 0 20n
let half = mean(v(vdd)) / 2
let m_start = -1
let m_stop = -1
meas tran m_start when v(xcore0.rst)=$&half fall=2
meas tran m_stop when v(xcore0.rst)=$&half fall=4
if m_start > 0 and m_stop > m_start
  let photocurrent = i(v.xpd0.vmeter) + i(v.xpd1.vmeter) + i(v.xpd2.vmeter) + i(v.xpd3.vmeter)
  meas tran m_supply avg i(vdd) from=$&m_start to=$&m_stop
  meas tran m_photo avg photocurrent from=$&m_start to=$&m_stop
  let active = (-m_supply - m_photo) * 1e6
  let photo = m_photo * 1e9
  echo "photodiode_na = $&photo"
  echo "active_ua = $&active"
else
  echo "column_supply: channel 0 gave too few resets"
end
.endc
.end
