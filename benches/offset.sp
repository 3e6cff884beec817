offset DAC margin
.include ../cells/bias.spice
.include ../cells/driver.spice
.include ../cells/bridge.spice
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

* code 15 for the first ramp, code 0 once the latch has reset
VCODE code_source 0 PWL(0 {vout} 1.2u {vout} 1.202u 0)
RCODE0 code_source code0 1k
RCODE1 code_source code1 1k
RCODE2 code_source code2 1k
RCODE3 code_source code3 1k

* switch node
* Each phase arms the latch with INP high, sets it with INP at -0.2 V and
* ramps at 0.8 V/us once the blanking has run out, first at code 15 from
* -200 mV to 0 V, then at code 0 from -200 mV to 100 mV. Each trip is read
* about 15 mV up the ramp from its crossing, because of the comparator's
* delay, and a little further at code 15, so the LSB reads up to 1.3% low.
* The code-0 ramp starts about 40 LSB below zero, so that a DAC with a unit
* group stuck in the input branch still trips inside it and reports its margin.
VINPUT input_source 0 PWL(0 {vout} 0.5u {vout} 0.52u -0.2 0.75u -0.2 1u 0
+ 1.02u {vout} 1.4u {vout} 1.42u -0.2 1.65u -0.2 2.025u 0.1 2.05u 0.1)
RINPUT input_source inp 0.5

* comparator
XCOMPARATOR inp 0 enable code0 code1 code2 code3 ib1 out VOUT 0 comparator

* its loads: driver and switch, detector clock, level shifter into a kit buffer
* The detector acts only after the trip and the gate fall, so its clock pin
* stands in as the extracted clock inverter and wire, 20 fF over the full swing.
CWIRE out 0 20f
CCLOCK out 0 20f
XDRIVER out gate VOUT 0 driver
XDOWN out out_logic vdd 0 level_down
XBUFFER out_logic 0 0 vdd vdd out_buffered sky130_fd_sc_hd__buf_2
VBRIDGE bridge_out 0 {vout}
VSWITCH2 ac2 0 {vout}
VGATE2 gate2 0 0
VSWITCH1 ac1 0 0
XBRIDGE ac1 ac2 bridge_out gate gate2 0 0 0 bridge

* crossing level for the control block
.csparam half={vout/2}

* KLU and a tight truncation error
* With the default trtol a long step across a latch or blanking edge can land
* the latch in its other state and report a false early reset.
.option klu trtol=1 reltol=3e-4

.control
save v(inp) v(out) v(gate)

* mark every measure, a failed one keeps its mark
let set15 = -1
let set0 = -1
let trip15 = 1
let trip0 = 1
let veff0 = 1

* both ramps, 2 ns steps at most
tran 0.5n 2.05u 0 2n
meas tran set15 when v(out)=$&half rise=1 from=0.5u to=0.75u
meas tran set0 when v(out)=$&half rise=1 from=1.4u to=1.65u
meas tran trip15 find v(inp) when v(out)=$&half fall=1 from=0.75u to=1u
meas tran trip0 find v(inp) when v(out)=$&half fall=1 from=1.65u to=2.025u
meas tran veff0 find v(inp) when v(gate)=$&half fall=1 from=1.65u to=2.05u

* stop unless the latch set and each trip lies inside its ramp
if set15 < 0 | set0 < 0
  echo "error: the latch did not set with INP at -0.2 V"
  quit 1
end
if trip15 < -0.19 | trip15 > -0.001
  echo "error: trip15 is not inside its ramp from -200 mV to 0 V"
  quit 1
end
if trip0 < -0.19 | trip0 > 0.099
  echo "error: trip0 is not inside its ramp from -200 mV to 100 mV"
  quit 1
end
if veff0 < -0.19 | veff0 > 0.099
  echo "error: the gate did not fall inside the ramp from -200 mV to 100 mV"
  quit 1
end

let lsb = (trip0 - trip15)/15
let margin = 15 - abs(veff0)/lsb
let lsb_mv = 1000*lsb
let trip0_mv = 1000*trip0
let trip15_mv = 1000*trip15
let veff0_mv = 1000*veff0
echo margin_lsb = $&margin
echo lsb_mv = $&lsb_mv
echo trip0_mv = $&trip0_mv
echo trip15_mv = $&trip15_mv
echo veff0_mv = $&veff0_mv
.endc
.end
