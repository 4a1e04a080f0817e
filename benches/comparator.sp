ormflux comparator: output swing, trip-point headroom and delay for both swap states

.include $ROOT/benches/fixtures.spice

Vdd VDD 0 {vdd}
Vdd0 VDD0 0 {vdd}
Vdd1 VDD1 0 {vdd}
Xref VREF 0 ormflux_vref
* EN is high from the operating point on. With EN low, the powered-down
* comparator's tails, loads and CMFB nodes are held by leakage alone (under
* 1 pS at slow_cold), and ngspice's operating point falls back to a transient.
Xen EN 0 ormflux_step v0={vdd} v1={vdd} td=10n
Xrst RST_B 0 ormflux_step v0=0 v1={vdd} td=50n
Xlow SLOW 0 ormflux_step v0=0 v1=0 td=1n
Xhigh SHIGH 0 ormflux_step v0={vdd} v1={vdd} td=1n

* S = 0
Xib0 IB0 VDD ormflux_ibias i=200n
Xpd0 VIN0 0 ormflux_photodiode iph=50n
XC0 VIN0 0 cap_cmim w=11.5u l=11.5u m=1
XR0 VIN0 RST_B VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
Xdut0 VIN0 VREF SLOW SHIGH IB0 EN OUT0 VDD0 0 ormflux_comparator
XLP0 LATCH0 OUT0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLN0 LATCH0 OUT0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* S = 1
Xib1 IB1 VDD ormflux_ibias i=200n
Xpd1 VIN1 0 ormflux_photodiode iph=50n
XC1 VIN1 0 cap_cmim w=11.5u l=11.5u m=1
XR1 VIN1 RST_B VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
Xdut1 VIN1 VREF SHIGH SLOW IB1 EN OUT1 VDD1 0 ormflux_comparator
XLP1 LATCH1 OUT1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLN1 LATCH1 OUT1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(VDD) v(VREF) v(VIN0) v(VIN1) v(OUT0) v(OUT1) i(Vdd0) i(Vdd1)
save v(xdut0.pa) v(xdut0.pb) v(xdut0.tail) v(xdut1.pa) v(xdut1.pb) v(xdut1.tail)
tran 0.5n 3.8u 0 2n

let supply = v(VDD)[0]
let half = supply/2
let t_low = 2.0u
let t_high = 3.75u

* S = 0
let m_cross = -1
let m_trip = -1
* a failed measure leaves -1; OUT at VSS can read a few nV below 0
let m_low = -1
let m_high = -1
let m_vds = -1
let m_idd = 1
let vgap = v(VIN0) - v(VREF)
let vds = min(v(xdut0.pa), v(xdut0.pb)) - v(xdut0.tail)
meas tran m_cross when vgap=0 fall=1
* the trip is searched after 1 us, once the reset has been released
meas tran m_trip when v(OUT0)=$&half rise=1 td=1u
meas tran m_low find v(OUT0) at=$&t_low
meas tran m_high find v(OUT0) at=$&t_high
meas tran m_idd avg i(Vdd0) from=1.5u to=2.5u
if m_cross > 0
  meas tran m_vds find vds at=$&m_cross
end
if m_low > -0.5
  let pct = 100*abs(m_low)/supply
  echo "out_low_pct = $&pct"
end
if m_high > -0.5
  let pct = 100*m_high/supply
  echo "out_high_pct = $&pct"
end
if m_cross > 0 & m_trip > m_cross - 20n
  let delay = 1e9*(m_trip - m_cross)
  echo "t_comp_ns = $&delay"
end
if m_vds > 0
  let vds_mv = 1000*m_vds
  echo "pair_vds_mv = $&vds_mv"
end
if m_idd < 0
  let idd_ua = -1e6*m_idd
  echo "supply_ua = $&idd_ua"
end

* S = 1
let m_cross = -1
let m_trip = -1
let m_low = -1
let m_high = -1
let m_vds = -1
let m_idd = 1
let vgap = v(VIN1) - v(VREF)
let vds = min(v(xdut1.pa), v(xdut1.pb)) - v(xdut1.tail)
meas tran m_cross when vgap=0 fall=1
meas tran m_trip when v(OUT1)=$&half rise=1 td=1u
meas tran m_low find v(OUT1) at=$&t_low
meas tran m_high find v(OUT1) at=$&t_high
meas tran m_idd avg i(Vdd1) from=1.5u to=2.5u
if m_cross > 0
  meas tran m_vds find vds at=$&m_cross
end
if m_low > -0.5
  let pct = 100*abs(m_low)/supply
  echo "out_low_pct = $&pct"
end
if m_high > -0.5
  let pct = 100*m_high/supply
  echo "out_high_pct = $&pct"
end
if m_cross > 0 & m_trip > m_cross - 20n
  let delay = 1e9*(m_trip - m_cross)
  echo "t_comp_ns = $&delay"
end
if m_vds > 0
  let vds_mv = 1000*m_vds
  echo "pair_vds_mv = $&vds_mv"
end
if m_idd < 0
  let idd_ua = -1e6*m_idd
  echo "supply_ua = $&idd_ua"
end
.endc

.end
