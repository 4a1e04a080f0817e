ormflux logic supply switch: VDDL droop while the flowed logic runs a window at 2 MHz
.include $ROOT/benches/fixtures.spice
.include $ROOT/build/flow/ormflux_digital.spice
.include $ROOT/benches/logic_window.spice

* The droop is read from the operating point through the window's busiest
* rising edge, and the charge of that edge from the logic's supply pin, less
* its leakage.
.control
set num_threads=1
let vcorner = @rcorner[resistance]
if vcorner > 1.15
  option gminsteps=0
else
  option noopiter
end
save v(vdd) v(vddl) i(vmeter) v(en) v(busy) v(count3)
tran 1n 0.45u 0 10n

let vlevel = v(vdd)[0]
let vhalf = vlevel / 2

* the window must run from the set state: EN and busy high, and the count
* carrying from 7 to 8 at the rising edge
let m_en = -1
let m_busy = -1
let m_count3 = -1
meas tran m_en find v(en) at=0.2u
meas tran m_busy find v(busy) at=0.2u
meas tran m_count3 when v(count3)=vhalf rise=1
let running = 0
if m_en > 0.9 * vlevel and m_busy > 0.9 * vlevel and m_count3 > 0.25u and m_count3 < 0.4u
  let running = 1
end

let m_low = -1
let m_start = -1
let m_leak = -1
meas tran m_low min v(vddl) from=50n to=0.45u
meas tran m_start find v(vddl) at=0.2u
meas tran m_leak avg i(vmeter) from=50n to=0.14u

if running > 0 and m_low > 0 and m_start > 0
  * charge of the CLK edge over 190 ns from 10 ns before it
  let m_rise = -1
  meas tran m_rise integ i(vmeter) from=0.24u to=0.43u
  let droop_pct = (vlevel - m_low) / vlevel * 100
  let static_drop_pct = (vlevel - m_start) / vlevel * 100
  echo "droop_pct = $&droop_pct"
  echo "static_drop_pct = $&static_drop_pct"
  if m_rise > 0 and m_leak > 0
    let edge_charge_fc = (m_rise - m_leak * 190n) * 1e15
    echo "edge_charge_fc = $&edge_charge_fc"
  end
else
  echo "power_droop: the window did not run from its set state, or VDDL was not read"
end
.endc
.end
