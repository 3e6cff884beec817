model parameters of the comparator, driver and switch
.include ../cells/bias.spice
.include ../cells/driver.spice
.include ../cells/bridge.spice
.include ../cells/detector.spice
.include ../cells/level_down.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and bias
VSUPPLY supply 0 {vout}
RSUPPLY supply VOUT 0.1
VRAIL vdd 0 {vdd}
IBENCH vdd ibias 10u
RBENCH vdd ibias 10Meg
XBIAS ibias enable ib1 ib2 ibpg ibreg ibcl VOUT 0 bias

* enable, low for the first 50 ns of each run to reset the latch and arm flag
VENABLE enable_source 0 PWL(0 0 50n 0 52n {vout})
RENABLE enable_source enable 1k

* code bits, set for each run
VB0 bit0 0 0
VB1 bit1 0 0
VB2 bit2 0 0
VB3 bit3 0 0
RCODE0 bit0 code0 1k
RCODE1 bit1 code1 1k
RCODE2 bit2 code2 1k
RCODE3 bit3 code3 1k

* switch node, rewritten for each run
VINPUT input_source 0 PWL(0 {vout} 1u {vout})
RINPUT input_source inp 0.5

* comparator
XCOMPARATOR inp 0 enable code0 code1 code2 code3 ib1 out VOUT 0 comparator

* its loads, the driver on its own supply meter
VDRIVER VOUT driver_supply 0
XDRIVER out gate driver_supply 0 driver
XDETECTOR out inp 0 enable late VOUT 0 detector
XDOWN out out_logic vdd 0 level_down
XBUFFER out_logic 0 0 vdd vdd out_buffered sky130_fd_sc_hd__buf_2
VBRIDGE bridge_out 0 {vout}
VSWITCH2 ac2 0 {vout}
VGATE2 gate2 0 0
VSWITCH1 ac1 0 0
XBRIDGE ac1 ac2 bridge_out gate gate2 0 0 0 bridge

.csparam half = {vout / 2}
.csparam high = {vout}
.csparam gate_low = {0.1 * vout}
.csparam gate_high = {0.9 * vout}

* KLU and a tight truncation error
* With the default trtol a long step across a latch or blanking edge can land
* the latch in its other state and report a false early reset.
.option klu trtol=1 reltol=3e-4

.control
* Runs stop at the event they measure. "delete all" clears the stop and also
* the save list, so each stopped run is followed by a fresh save.
set probes = ( v(inp) v(out) v(gate) i(VDRIVER) v(xcomparator.high) )
save $probes

* static turn-off trip at every code
* Each run arms the latch with INP high, sets it with INP at -0.2 V and, once
* the blanking has run out, ramps INP up. The ramp spans the trip of a DAC
* whose LSB lies between 4 and 7.5 mV, and also the trip 8 LSB lower, so that
* a DAC with its top bit stuck on still reports every code. Below the previous
* code's trip less 30 mV the ramp runs at 1 V/us, above it at 50 mV/us, and the
* run stops once OUT has fallen.
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  let level0 = bit0 * $&high
  let level1 = bit1 * $&high
  let level2 = bit2 * $&high
  let level3 = bit3 * $&high
  alter VB0 dc = $&level0
  alter VB1 dc = $&level1
  alter VB2 dc = $&level2
  alter VB3 dc = $&level3

  let bottom = -0.03 - 0.0075 * code
  if code < 8
    let bottom = bottom - 0.06
  end
  let top = 0.035 - 0.004 * code
  let slow = bottom
  if code > 0
    let slow = previous - 0.03
  end
  if slow < bottom
    let slow = bottom
  end
  let attempt = 0
  while attempt < 2
    let slow_from = 0.802u + (slow - bottom) / 1e6
    let ramp_end = slow_from + (top - slow) / 50e3
    if slow > bottom
      alter @VINPUT[pwl] = [ 0 $&high 0.5u $&high 0.52u -0.2 0.8u -0.2 0.802u $&bottom $&slow_from $&slow $&ramp_end $&top ]
    else
      alter @VINPUT[pwl] = [ 0 $&high 0.5u $&high 0.52u -0.2 0.8u -0.2 0.802u $&bottom $&ramp_end $&top ]
    end
    stop when time > 0.8u when v(out) < $&gate_low
    tran 5n $&ramp_end 0 20n
    delete all
    save $probes
    let trip = 1
    meas tran trip find v(inp) when v(out)=$&half fall=1 from=0.8u to=$&ramp_end

    * rerun at 50 mV/us from the bottom if the trip came within 15 mV of the fast part
    if trip > slow + 0.015 | slow = bottom
      break
    end
    echo "code $&code tripped at $&trip V, too close to the slow ramp's start at $&slow V: rerunning from $&bottom V"
    let slow = bottom
    let attempt = attempt + 1
  end
  if trip < bottom | trip > top
    echo "error: the trip at code $&code is not inside its ramp"
    quit 1
  end
  let trip_mv = 1000 * trip
  echo "trip_off_mv_$&code = $&trip_mv"
  if code = 0
    set trip_zero = $&trip
  end
  let previous = trip
  let code = code + 1
end
alter VB0 dc = 0
alter VB1 dc = 0
alter VB2 dc = 0
alter VB3 dc = 0

* turn-off delay at code 0 on the switch node's 0.3 V/us slope
let trip_time = 0.802u + ($trip_zero + 0.2) / 0.3e6
set trip_time_value = $&trip_time
alter @VINPUT[pwl] = [ 0 $&high 0.5u $&high 0.52u -0.2 0.8u -0.2 0.802u -0.2 1.802u 0.1 ]
stop when time > 0.8u when v(gate) < $&gate_low
tran 0.5n 1.802u 0 1n
delete all
save $probes
let off_gate = -1
meas tran off_gate when v(gate)=$&half fall=1 from=0.8u to=1.802u
if off_gate < $trip_time_value
  echo "error: the gate did not fall after the trip on the 0.3 V/us ramp"
  quit 1
end
let delay_off = 1e9 * (off_gate - $trip_time_value)
echo "delay_off_ns = $&delay_off"

* static turn-on trip, INP falling at 100 mV/us once armed
* A DAC unit group stuck in the input branch moves this trip as well, so the
* ramp reaches 150 mV below zero.
alter @VINPUT[pwl] = [ 0 $&high 0.5u $&high 0.52u 0.05 0.6u 0.05 2.6u -0.15 ]
stop when time > 0.6u when v(out) > $&gate_high
tran 5n 2.6u 0 20n
delete all
save $probes
let trip_on = 1
meas tran trip_on find v(inp) when v(out)=$&half rise=1 from=0.6u to=2.6u
if trip_on < -0.149 | trip_on > 0.049
  echo "error: the turn-on trip is not inside its ramp from 50 mV to -150 mV"
  quit 1
end
let trip_on_mv = 1000 * trip_on
echo "trip_on_mv = $&trip_on_mv"
set trip_on_value = $&trip_on

* arm level, INP rising from its source to VOUT after the reset
alter @VINPUT[pwl] = [ 0 0 0.5u 0 4.5u $&high ]
stop when time > 0.5u when v(xcomparator.high) > $&gate_high
tran 5n 4.5u 0 20n
delete all
save $probes
let arm = -1
meas tran arm find v(inp) when v(xcomparator.high)=$&half rise=1 from=0.5u to=4.5u
if arm < 0
  echo "error: the arm flag did not rise inside the ramp"
  quit 1
end
let arm_fraction = arm / $&high
echo "arm_fraction = $&arm_fraction"

* turn-on, blanking and driver edges
* INP falls at 9 V/us to the body-diode level, as the switch node does when
* the coil current starts, then steps back above the trip before the blanking
* ends, so that the latch resets as soon as the blanking lets it.
alter @VINPUT[pwl] = [ 0 $&high 0.5u $&high 0.52u 0.2 0.6u 0.2 0.7u -0.7 0.72u -0.7 0.73u 0.3 1.8u 0.3 ]
tran 0.5n 1.8u 0 1n
let on_trip = -1
let on_out = -1
let on_gate = -1
let rise_low = -1
let rise_high = -1
let off_out = -1
let fall_high = -1
let fall_low = -1
meas tran on_trip when v(inp)=$trip_on_value fall=1 from=0.6u to=0.7u
meas tran on_out when v(out)=$&half rise=1 from=0.6u to=1.8u
meas tran on_gate when v(gate)=$&half rise=1 from=0.6u to=1.8u
meas tran rise_low when v(gate)=$&gate_low rise=1 from=0.6u to=1.8u
meas tran rise_high when v(gate)=$&gate_high rise=1 from=0.6u to=1.8u
meas tran off_out when v(out)=$&half fall=1 from=0.6u to=1.8u
meas tran fall_high when v(gate)=$&gate_high fall=1 from=0.6u to=1.8u
meas tran fall_low when v(gate)=$&gate_low fall=1 from=0.6u to=1.8u
if on_trip < 0 | on_out < 0 | on_gate < 0 | rise_low < 0 | rise_high < 0
  echo "error: the turn-on edge is missing"
  quit 1
end
if off_out < on_out | fall_high < 0 | fall_low < fall_high
  echo "error: the latch did not reset after its blanking"
  quit 1
end
let delay_on = 1e9 * (on_gate - on_trip)
let blank = 1e9 * (off_out - on_out)
let gate_rise = 1e9 * (rise_high - rise_low) / 0.8
let gate_fall = 1e9 * (fall_low - fall_high) / 0.8
echo "delay_on_ns = $&delay_on"
echo "blank_ns = $&blank"
echo "gate_rise_ns = $&gate_rise"
echo "gate_fall_ns = $&gate_fall"

* driver charge over one on-off cycle, less its idle current
meas tran driver_charge integ i(VDRIVER) from=0.6u to=1.8u
meas tran driver_idle avg i(VDRIVER) from=0.55u to=0.6u
let qgate = 1e9 * (driver_charge - driver_idle * 1.2u)
echo "qgate_nc = $&qgate"
.endc
.end
