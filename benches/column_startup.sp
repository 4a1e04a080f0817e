* ormflux column bias start-up from zero: four legs with their channels' diode loads and READY inputs

.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice

Vdd vdd 0 {vdd}
Vfix vfix 0 {vdd}

* the four clamped en lines rise together, as the lockstep logics drive them
Xen0 en0 0 ormflux_step v0=0 v1={vdd} td=1u
Xen1 en1 0 ormflux_step v0=0 v1={vdd} td=1u
Xen2 en2 0 ormflux_step v0=0 v1={vdd} td=1u
Xen3 en3 0 ormflux_step v0=0 v1={vdd} td=1u
Xdut en0 en1 en2 en3 icmp0 idly0 icmp1 idly1 icmp2 idly2 icmp3 idly3 ready vdd 0 ormflux_column_bias

* loads: diode-connected NMOS of each channel's comparator and delay
Vcmp0 icmp0 dcmp0 0
XMLC0 dcmp0 dcmp0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
Vdly0 idly0 ddly0 0
XMLD0 ddly0 ddly0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
Vcmp1 icmp1 dcmp1 0
XMLC1 dcmp1 dcmp1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
Vdly1 idly1 ddly1 0
XMLD1 ddly1 ddly1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
Vcmp2 icmp2 dcmp2 0
XMLC2 dcmp2 dcmp2 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
Vdly2 idly2 ddly2 0
XMLD2 ddly2 ddly2 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
Vcmp3 icmp3 dcmp3 0
XMLC3 dcmp3 dcmp3 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
Vdly3 idly3 ddly3 0
XMLD3 ddly3 ddly3 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* READY loads: NAND inputs of the four delay blocks
XMRP0 rdyb0 ready vfix vfix sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMRN0 rdyb0 ready 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMRP1 rdyb1 ready vfix vfix sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMRN1 rdyb1 ready 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMRP2 rdyb2 ready vfix vfix sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMRN2 rdyb2 ready 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMRP3 rdyb3 ready vfix vfix sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMRN3 rdyb3 ready 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(vdd) v(ready) i(vdd) i(vcmp0) i(vcmp1) i(vcmp2) i(vcmp3) i(vdly0) i(vdly1) i(vdly2) i(vdly3)
tran 2n 5u uic

* EN crosses VDD/2 halfway along its 2 ns edge; READY is taken after EN, as
* the zero start can leave it high for a moment
let ten = 1u + 1n
let vhalf = v(vdd)[0] / 2
let found = 1

let m_ready = -1
meas tran m_ready when v(ready)=vhalf rise=1 td=1u
if m_ready < ten
  let found = 0
end

* each leg: final currents, and the last exit of IBIAS_CMP from its 1% band
let settle = 0
let cmp_low = 1
let cmp_high = 0
let cmp_sum = 0
let dly_low = 1
let dly_high = 0
let dly_sum = 0
foreach leg 0 1 2 3
  let m_icmp = -1
  let m_idly = -1
  let m_settle = -1
  meas tran m_icmp avg i(vcmp$leg) from=4.5u to=5u
  meas tran m_idly avg i(vdly$leg) from=4.5u to=5u
  let err = abs(i(vcmp$leg) - m_icmp) - 0.01 * abs(m_icmp)
  meas tran m_settle when err=0 fall=last
  if m_icmp <= 1e-9 or m_idly <= 1e-9 or m_settle < ten
    echo "column_startup: leg $leg has no current or never settles"
    let found = 0
  end
  if m_settle > settle
    let settle = m_settle
  end
  if m_icmp < cmp_low
    let cmp_low = m_icmp
  end
  if m_icmp > cmp_high
    let cmp_high = m_icmp
  end
  if m_idly < dly_low
    let dly_low = m_idly
  end
  if m_idly > dly_high
    let dly_high = m_idly
  end
  let cmp_sum = cmp_sum + m_icmp
  let dly_sum = dly_sum + m_idly
  let icmp_na = m_icmp * 1e9
  echo "ibias_cmp_na_$leg = $&icmp_na"
end

* the spread is printed even where a leg is dead, so a wiring slip moves it
meas tran m_idd avg i(vdd) from=4.5u to=5u
if cmp_sum > 0 and dly_sum > 0
  let cmp_spread = 100 * (cmp_high - cmp_low) / (cmp_sum / 4)
  let dly_spread = 100 * (dly_high - dly_low) / (dly_sum / 4)
  let leg_spread_pct = cmp_spread
  if dly_spread > cmp_spread
    let leg_spread_pct = dly_spread
  end
  echo "leg_spread_pct = $&leg_spread_pct"
end
if found > 0.5
  let startup_us = (settle - ten) * 1e6
  let ready_us = (m_ready - ten) * 1e6
  let supply_ua = (-m_idd - cmp_sum - dly_sum) * 1e6
  echo "startup_us = $&startup_us"
  echo "ready_us = $&ready_us"
  echo "supply_ua = $&supply_ua"
else
  echo "column_startup: start-up or READY not found"
end
.endc
.end
