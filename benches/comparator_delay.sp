comparator turn-on, turn-off and blanking delays
.include ../cells/bias.spice
.include ../cells/comparator.spice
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

* enable, low for the first 50 ns to reset the latch and arm flag
VENABLE enable_source 0 PWL(0 0 50n 0 52n {vout})
RENABLE enable_source enable 1k

* code 0, code 15 for the supply current
VCODE code_source 0 PWL(0 0 4u 0)
RCODE0 code_source code0 1k
RCODE1 code_source code1 1k
RCODE2 code_source code2 1k
RCODE3 code_source code3 1k

* switch node
* Armed high, INP falls through zero at 0.3 V/us for the turn-on, rises
* through zero at 0.3 V/us after the blanking for the turn-off, then is
* armed again and pulsed below zero for 30 ns to time the blanking.
VINPUT input_source 0 PWL(0 {vout} 1u {vout} 1.02u 0.05 1.853u -0.2 2.1u -0.2 3.1u 0.1
+ 3.12u {vout} 3.6u {vout} 3.62u -0.2 3.65u -0.2 3.66u 0.3 4u 0.3)
RINPUT input_source inp 0.5

* comparator on its own supply meter
VMETER VOUT comparator_supply 0
XCOMPARATOR inp 0 enable code0 code1 code2 code3 ib1 out comparator_supply 0 comparator

* its loads: driver and switch, detector clock, level shifter into a kit buffer
CWIRE out 0 20f
XDRIVER out gate VOUT 0 driver
XDETECTOR out inp 0 enable late VOUT 0 detector
XDOWN out out_logic vdd 0 level_down
XBUFFER out_logic 0 0 vdd vdd out_buffered sky130_fd_sc_hd__buf_2
VBRIDGE bridge_out 0 {vout}
VSWITCH2 ac2 0 {vout}
VGATE2 gate2 0 0
VSWITCH1 ac1 0 0
XBRIDGE ac1 ac2 bridge_out gate gate2 0 0 0 bridge

* crossing level and arm level for the control block
.csparam half={vout/2}
.csparam high={vout}

* tight truncation error
* With the default trtol a 1 ns step across the latch edges can land the
* latch in a wrong state.
.option trtol=1 reltol=3e-4

.control
save v(inp) v(out) v(gate) i(VMETER)

* mark every measure, a failed one keeps its mark
let on_zero = -1
let on_out = -1
let on_gate = -1
let off_zero = -1
let off_out = -1
let off_gate = -1
let blank_set = -1
let blank_reset = -1
let trip0 = 1
let idle_current = -1
let idle_out = 99

tran 0.5n 4u 0 1n

* turn-on, INP falling through zero
meas tran on_zero when v(inp)=0 fall=1 from=1u to=2u
meas tran on_out when v(out)=$&half rise=1 from=1u to=2u
meas tran on_gate when v(gate)=$&half rise=1 from=1u to=2u

* turn-off, INP rising through zero
meas tran off_zero when v(inp)=0 rise=1 from=2.1u to=3.1u
meas tran off_out when v(out)=$&half fall=1 from=2.1u to=3.1u
meas tran off_gate when v(gate)=$&half fall=1 from=2.1u to=3.1u

* blanking, set to reset with INP back above the trip
meas tran blank_set when v(out)=$&half rise=1 from=3.6u to=4u
meas tran blank_reset when v(out)=$&half fall=1 from=3.6u to=4u

* stop unless every edge was found
if on_zero < 0 | on_out < 0 | on_gate < 0 | off_zero < 0 | off_out < 0 | off_gate < 0
  echo "error: a turn-on or turn-off edge is missing"
  quit 1
end
if blank_set < 0 | blank_reset < 0
  echo "error: the blanking pulse did not set and reset the latch"
  quit 1
end

let delay_ns = 1e9*(off_gate - off_zero)
let comparator_delay_ns = 1e9*(off_out - off_zero)
let driver_fall_ns = 1e9*(off_gate - off_out)
let turnon_delay_ns = 1e9*(on_gate - on_zero)
let driver_rise_ns = 1e9*(on_gate - on_out)
let blank_ns = 1e9*(blank_reset - blank_set)
echo delay_ns = $&delay_ns
echo comparator_delay_ns = $&comparator_delay_ns
echo driver_fall_ns = $&driver_fall_ns
echo turnon_delay_ns = $&turnon_delay_ns
echo driver_rise_ns = $&driver_rise_ns
echo blank_ns = $&blank_ns
set off_out_time = $&off_out

* static turn-off trip at code 0, a 20 mV/us ramp after a set
* The ramp starts at -60 mV, so that a DAC unit group stuck in the input
* branch, which moves the trip to about -45 mV, still trips inside it.
alter @VINPUT[pwl] = [ 0 $&high 0.5u $&high 0.52u -0.2 0.8u -0.2 0.802u -0.06 5.302u 0.03 ]
tran 5n 5.302u 0 20n
meas tran trip0 find v(inp) when v(out)=$&half fall=1 from=0.8u to=5.302u
if trip0 < -0.059 | trip0 > 0.029
  echo "error: trip0 is not inside its ramp from -60 mV to 30 mV"
  quit 1
end

* delay from the trip, on the 0.3 V/us ramp that starts at -0.2 V at 2.1 us
let trip_time = 2.1e-6 + (trip0 + 0.2)/0.3e6
let trip_delay_ns = 1e9*($off_out_time - trip_time)
let trip0_mv = 1000*trip0

echo trip_delay_ns = $&trip_delay_ns
echo trip0_mv = $&trip0_mv

* supply current, INP held at its source with code 15
* Every input branch and the DAC conduct and the latch stays reset, because
* INP never rises to arm it.
alter @VCODE[pwl] = [ 0 $&high 3u $&high ]
alter @VINPUT[pwl] = [ 0 0 3u 0 ]
tran 5n 3u 0 20n
meas tran idle_current avg i(VMETER) from=2u to=3u
meas tran idle_out max v(out) from=1u to=3u
if idle_current < 0 | idle_out > $&half
  echo "error: the comparator was not idle while its current was measured"
  quit 1
end
let comparator_iq_ua = 1e6*idle_current
echo comparator_iq_ua = $&comparator_iq_ua
.endc
.end
