* ormflux bias block start-up from zero with one output leg, diode loads as in the comparator and delay

.include $ROOT/benches/fixtures.spice

Vdd vdd 0 {vdd}
Vfix vfix 0 {vdd}

Xen en 0 ormflux_step v0=0 v1={vdd} td=1u
Xdut en pg ready vdd 0 ormflux_bias
Xleg pg icmp idly vdd 0 ormflux_bias_leg

* loads: diode-connected NMOS of the comparator and the delay
Vcmp icmp dcmp 0
XMLC dcmp dcmp 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
Vdly idly ddly 0
XMLD ddly ddly 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* READY load: NAND input of the delay block
XMRP rdyb ready vfix vfix sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMRN rdyb ready 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(vdd) v(en) v(ready) i(vdd) i(vcmp) i(vdly)
tran 2n 5u uic

* EN crosses VDD/2 halfway along its 2 ns edge; READY is taken after EN, as
* the zero start can leave it high for a moment before RTB is pulled up
let ten = 1u + 1n
let vhalf = v(vdd)[0] / 2

meas tran m_icmp avg i(vcmp) from=4.5u to=5u
meas tran m_idly avg i(vdly) from=4.5u to=5u
meas tran m_idd avg i(vdd) from=4.5u to=5u
meas tran m_ioff avg i(vdd) from=0.8u to=0.98u
meas tran m_ready when v(ready)=vhalf rise=1 td=1u

* last exit from the 1% band around the final IBIAS_CMP current
let err = abs(i(vcmp) - m_icmp) - 0.01 * abs(m_icmp)
meas tran m_settle when err=0 fall=last

if m_icmp > 0 and m_settle > ten and m_ready > ten
  let startup_us = (m_settle - ten) * 1e6
  let ready_us = (m_ready - ten) * 1e6
  let ibias_cmp_na = m_icmp * 1e9
  let ibias_dly_na = m_idly * 1e9
  let supply_ua = (-m_idd - m_icmp - m_idly) * 1e6
  let off_na = -m_ioff * 1e9
  echo "startup_us = $&startup_us"
  echo "ready_us = $&ready_us"
  echo "ibias_cmp_na = $&ibias_cmp_na"
  echo "ibias_dly_na = $&ibias_dly_na"
  echo "supply_ua = $&supply_ua"
  echo "off_na = $&off_na"
else
  echo "bias: start-up or READY not found"
end
.endc
.end
