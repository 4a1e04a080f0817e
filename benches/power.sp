ormflux logic supply switch: off currents with PWR low, then PWR rising onto the flowed logic
.include $ROOT/benches/fixtures.spice
.include $ROOT/build/flow/ormflux_digital.spice

* Supplies: the cell, the output loads, and a meter into the logic's supply pin
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vmeter vddl vddl_logic 0

* PWR from the host: low until 0.5 us, high to 3.5 us, then low again
Xpwr pwr 0 ormflux_clock vhigh={vdd} period=6u td=0.5u
Xpower pwr pwr_ok vddl en range count11 count10 count9 count8 count7 count6 count5 count4
+ count3 count2 count1 count0 done busy vdd 0 ormflux_power

* Host: CLK stopped low, rst_n high, no sample
Xclock clk 0 ormflux_step v0=0 v1=0
Xreset rst_n 0 ormflux_step v0={vdd} v1={vdd}
Xsample sample 0 ormflux_step v0=0 v1=0
Xrange range_select 0 ormflux_step v0=0 v1=0
Xwindow1 window1 0 ormflux_step v0=0 v1=0
Xwindow0 window0 0 ormflux_step v0=0 v1=0
Xpulse pulse 0 ormflux_step v0=0 v1=0

Xlogic clk rst_n pwr_ok sample range_select window1 window0 pulse en range
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ done busy vddl_logic 0 ormflux_digital

* Loads: each clamped output sees 5 fF and an inverter on VDD, as EN does in the channel
Xloads en range count11 count10 count9 count8 count7 count6 count5 count4 count3 count2
+ count1 count0 done busy vload 0 ormflux_logic_loads

* The off currents are read from the transient with PWR low, after the
* operating point, where VDDL sits at the balance of the header's and the
* logic's leakage. The power-up is read against the PWR edge, and the clamped
* outputs must stay low until pwr_ok rises. Trapezoidal integration is used
* because gear stops on VDDL with "timestep too small" at slow_cold as
* pwr_ok rises.
.control
set num_threads=1
option method=trap
save v(vdd) v(pwr) v(pwr_ok) v(vddl) i(vdd) i(vmeter)
+ v(en) v(range) v(count11) v(count10) v(count9) v(count8) v(count7) v(count6)
+ v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) v(done) v(busy)
tran 1n 4u 0 10n

let vhalf = v(vdd)[0] / 2
let vgood = v(vdd)[0] * 0.95

* off currents, PWR low; a failed measure keeps its old value, so each
* starts outside its range
let m_supply = 1
let m_header = -1
let m_vddl_off = -1
meas tran m_supply avg i(vdd) from=0.15u to=0.45u
meas tran m_header avg i(vmeter) from=0.15u to=0.45u
meas tran m_vddl_off avg v(vddl) from=0.15u to=0.45u

* power-up
let m_pwr = -1
let m_vddl = -1
let m_ok = -1
let m_pwr_fall = -1
let m_ok_fall = -1
meas tran m_pwr when v(pwr)=vhalf rise=1
meas tran m_vddl when v(vddl)=vgood rise=1
meas tran m_ok when v(pwr_ok)=vhalf rise=1
meas tran m_pwr_fall when v(pwr)=vhalf fall=1
meas tran m_ok_fall when v(pwr_ok)=vhalf fall=1

if m_supply < 0 and m_header > 0 and m_vddl_off >= 0 and m_pwr > 0 and m_vddl > m_pwr and m_ok > m_pwr and m_pwr_fall > m_ok and m_ok_fall > m_pwr_fall
  let vddl_settle_us = (m_vddl - m_pwr) * 1e6
  let pwr_ok_us = (m_ok - m_pwr) * 1e6
  let pwr_ok_margin_us = (m_ok - m_vddl) * 1e6
  let pwr_ok_fall_ns = (m_ok_fall - m_pwr_fall) * 1e9
  let off_na = m_header * 1e9
  let always_on_na = (-m_supply - m_header) * 1e9
  let vddl_off_mv = m_vddl_off * 1e3
  echo "vddl_settle_us = $&vddl_settle_us"
  echo "pwr_ok_us = $&pwr_ok_us"
  echo "pwr_ok_margin_us = $&pwr_ok_margin_us"
  echo "pwr_ok_fall_ns = $&pwr_ok_fall_ns"
  echo "off_na = $&off_na"
  echo "always_on_na = $&always_on_na"
  echo "vddl_off_mv = $&vddl_off_mv"

  * VDDL from pwr_ok rising until PWR falls
  let m_vddl_low = -1
  meas tran m_vddl_low min v(vddl) from=$&m_ok to=$&m_pwr_fall
  if m_vddl_low > 0
    let vddl_low_pct = m_vddl_low / v(vdd)[0] * 100
    echo "vddl_low_pct = $&vddl_low_pct"
  end

  * charge drawn from VDD to raise VDDL, PWR rising to pwr_ok
  let m_charge = 1
  meas tran m_charge integ i(vdd) from=$&m_pwr to=$&m_ok
  if m_charge < 0
    let vddl_charge_pc = -m_charge * 1e12
    echo "vddl_charge_pc = $&vddl_charge_pc"
  end

  * the largest clamped output from PWR rising until pwr_ok rises
  let clamped_max = 0
  let lines_read = 0
  foreach line en range count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done busy
    let m_line = -1
    meas tran m_line max v($line) from=0 to=$&m_ok
    if m_line > -1
      let lines_read = lines_read + 1
    end
    if m_line > clamped_max
      let clamped_max = m_line
    end
  end
  if lines_read > 15
    let clamped_max_pct = clamped_max / v(vdd)[0] * 100
    echo "clamped_max_pct = $&clamped_max_pct"
  end
else
  echo "power: an off current, or a PWR, VDDL or pwr_ok edge, was not found"
end
.endc
.end
