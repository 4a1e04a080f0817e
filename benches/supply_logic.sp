ormflux logic supply current: the flowed logic on VDDL over one CLK period of a window at 2 MHz
.include $ROOT/benches/fixtures.spice
.include $ROOT/build/flow/ormflux_digital.spice
.include $ROOT/benches/logic_window.spice

* The period from just before the window's busiest rising edge, in which the
* cycle counter carries from 15 to 16 and the count from 7 to 8, so the mean
* is above that of an ordinary window cycle.
.control
set num_threads=1
let vcorner = @rcorner[resistance]
if vcorner > 1.15
  option gminsteps=0
else
  option noopiter
end
save v(vdd) v(en) v(busy) v(count3) i(vmeter)
tran 1n 0.75u 0 10n

let vlevel = v(vdd)[0]
let vhalf = vlevel / 2
let m_en = -1
let m_busy = -1
let m_count3 = -1
let m_period = -1
meas tran m_en find v(en) at=0.2u
meas tran m_busy find v(busy) at=0.2u
meas tran m_count3 when v(count3)=vhalf rise=1
meas tran m_period avg i(vmeter) from=0.245u to=0.745u
if m_en > 0.9 * vlevel and m_busy > 0.9 * vlevel and m_count3 > 0.25u and m_count3 < 0.4u and m_period > 0
  let logic_ua = m_period * 1e6
  echo "logic_ua = $&logic_ua"
else
  echo "supply_logic: the window did not run from its set state"
end
.endc
.end
