* ormflux delay block: reset width, set delay and wake hold, fed by the bias block and loaded by the integrator

.include $ROOT/benches/fixtures.spice

Vdd vdd 0 {vdd}
Vfix vfix 0 {vdd}

* bias block as in the channel, on its own supply so that i(vdd) is the delay block's
Xen en 0 ormflux_step v0=0 v1={vdd} td=100n
Xbias en pg ready vfix 0 ormflux_bias
Xleg pg icmp idly vfix 0 ormflux_bias_leg
XCWcmp icmp 0 cparasitic C=5f
XCWdly idly 0 cparasitic C=5f
XCWready ready 0 cparasitic C=3f

* IBIAS_CMP into the comparator's bias input: diode, pass switch, tail gates and foot switch
XMCB icmp icmp cfoot 0 sg13_lv_nmos w=1.2u l=2u ng=1 m=1
XMCP icmp en nbias 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMCT cfoot nbias cfoot 0 sg13_lv_nmos w=16u l=2u ng=16 m=1
XMCF cfoot en 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=1

* OUT as the comparator gives it, after READY: a short pulse at 2 us, then one held past the delay at 3 us
Vout outsrc 0 pwl(0 0 2u 0 2.002u {vdd} 2.02u {vdd} 2.022u 0 3u 0 3.002u {vdd} 3.1u {vdd} 3.102u 0)
Rout outsrc out 1k

Xdut out en ready idly rst rstb pulse vdd 0 ormflux_delay

* loads: the integrator, a toggle clock input on RST and a counter input on PULSE
Xpd pd 0 ormflux_photodiode iph=50n
Xvref vref 0 ormflux_vref
Xrange range 0 ormflux_step v0=0 v1=0 td=1n
Xint pd vref rst rstb range vfix 0 ormflux_integrator
XMTP tclk rst vfix vfix sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMTN tclk rst 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCKP pclk pulse vfix vfix sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMCKN pclk pulse 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(vdd) v(en) v(ready) v(out) v(rst) v(rstb) v(pulse) v(pd) i(vdd)
tran 2n 3.5u

let vhalf = v(vdd)[0] / 2
let vlow = v(vdd)[0] * 0.1
let vhigh = v(vdd)[0] * 0.9

* short pulse
meas tran m_out1 when v(out)=vhalf rise=1 td=1.9u
meas tran m_rise1 when v(rst)=vhalf rise=1 td=1.9u
meas tran m_fall1 when v(rst)=vhalf fall=1 td=1.9u

* OUT held past the delay: RST must stay high until OUT falls
meas tran m_outf2 when v(out)=vhalf fall=1 td=2.9u
meas tran m_fall2 when v(rst)=vhalf fall=1 td=2.9u

* wake hold: RST high from EN low until READY, PULSE low throughout
meas tran m_ready when v(ready)=vhalf rise=1
let t_ready = m_ready
let t_released = m_ready + 100n
meas tran m_hold_min min v(rst) from=10n to=$&t_ready
meas tran m_pulse_max max v(pulse) from=10n to=1.9u
meas tran m_released max v(rst) from=$&t_released to=1.9u

* supply: charge of one reset event and power-down current
meas tran m_charge integ i(vdd) from=1.95u to=2.45u
meas tran m_idle avg i(vdd) from=1.8u to=1.95u
meas tran m_off avg i(vdd) from=20n to=90n

if m_ready < 1.8u and m_rise1 > m_out1 and m_fall1 > m_rise1 and m_fall2 > m_outf2
  let reset_width_ns = (m_fall1 - m_rise1) * 1e9
  let set_delay_ns = (m_rise1 - m_out1) * 1e9
  let hold_ok = 0
  if m_hold_min > vhigh and m_pulse_max < vlow and m_released < vlow
    let hold_ok = 1
  end
  let set_wins_ns = (m_fall2 - m_outf2) * 1e9
  let pulse_charge_fc = -(m_charge - m_idle * 0.5u) * 1e15
  let dynamic_ua = pulse_charge_fc * 1e-15 * 333e3 * 1e6
  let off_na = -m_off * 1e9
  echo "reset_width_ns = $&reset_width_ns"
  echo "set_delay_ns = $&set_delay_ns"
  echo "hold_ok = $&hold_ok"
  echo "set_wins_ns = $&set_wins_ns"
  echo "pulse_charge_fc = $&pulse_charge_fc"
  echo "dynamic_ua = $&dynamic_ua"
  echo "off_na = $&off_na"
else
  echo "delay: READY or the reset edges not found"
end
.endc
.end
