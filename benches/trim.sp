offset trim search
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

* code bits, 15 for the first ramp and 0 once the latch has reset
* Each bit has its own source so that the search can set any code.
VCODE0 code0_source 0 PWL(0 {vout} 2.9u {vout} 2.902u 0)
VCODE1 code1_source 0 PWL(0 {vout} 2.9u {vout} 2.902u 0)
VCODE2 code2_source 0 PWL(0 {vout} 2.9u {vout} 2.902u 0)
VCODE3 code3_source 0 PWL(0 {vout} 2.9u {vout} 2.902u 0)
RCODE0 code0_source code0 1k
RCODE1 code1_source code1 1k
RCODE2 code2_source code2 1k
RCODE3 code3_source code3 1k

* switch node, the offset bench's slow ramps
VINPUT input_source 0 PWL(0 {vout} 0.5u {vout} 0.52u -0.2 0.8u -0.2 0.802u -0.14 2.802u -0.04
+ 2.822u {vout} 3.2u {vout} 3.22u -0.2 3.5u -0.2 3.502u -0.12 6.502u 0.03)
RINPUT input_source inp 0.5

* comparator
XCOMPARATOR inp 0 enable code0 code1 code2 code3 ib1 out VOUT 0 comparator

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

* crossing level and code level
.csparam half={vout/2}
.csparam high={vout}

* KLU and a tight truncation error, as in the offset bench
.option klu trtol=1 reltol=3e-4

.control
save v(inp) v(out) v(gate)

* mark every measure, a failed one keeps its mark
let set15 = -1
let set0 = -1
let trip15 = 1
let trip0 = 1

* find the LSB from the slow ramps at codes 15 and 0
tran 5n 6.502u 0 20n
meas tran set15 when v(out)=$&half rise=1 from=0.5u to=0.8u
meas tran set0 when v(out)=$&half rise=1 from=3.2u to=3.5u
meas tran trip15 find v(inp) when v(out)=$&half fall=1 from=0.8u to=2.802u
meas tran trip0 find v(inp) when v(out)=$&half fall=1 from=3.5u to=6.502u
if set15 < 0 | set0 < 0
  echo "error: the latch did not set with INP at -0.2 V"
  quit 1
end
if trip15 < -0.137 | trip15 > -0.041
  echo "error: trip15 is not inside its ramp from -140 mV to -40 mV"
  quit 1
end
if trip0 < -0.117 | trip0 > 0.029
  echo "error: trip0 is not inside its ramp from -120 mV to 30 mV"
  quit 1
end
let lsb_mv = 1000 * (trip0 - trip15) / 15
set lsb_value = $&lsb_mv

* step the code from 0 on the fast ramp, 0.8 V/us, 2 ns steps at most
* The search stops at the first code whose gate falls while INP is still
* below 0 V, the code at which the detector would first see no reverse
* current. The run keeps its mismatch draw across the alters.
alter @VINPUT[pwl] = [ 0 $&high 0.5u $&high 0.52u -0.2 0.75u -0.2 1.125u 0.1 1.15u 0.1 ]
set code = 0
set trim_code = -1
while $code < 16
  let level0 = high * ($code - 2 * floor($code / 2))
  let level1 = high * (floor($code / 2) - 2 * floor($code / 4))
  let level2 = high * (floor($code / 4) - 2 * floor($code / 8))
  let level3 = high * floor($code / 8)
  alter @VCODE0[pwl] = [ 0 $&level0 2u $&level0 ]
  alter @VCODE1[pwl] = [ 0 $&level1 2u $&level1 ]
  alter @VCODE2[pwl] = [ 0 $&level2 2u $&level2 ]
  alter @VCODE3[pwl] = [ 0 $&level3 2u $&level3 ]
  tran 0.5n 1.15u 0 2n
  let setfast = -1
  let veff = 1
  meas tran setfast when v(out)=$&half rise=1 from=0.5u to=0.75u
  meas tran veff find v(inp) when v(gate)=$&half fall=1 from=0.75u to=1.15u
  if setfast < 0
    echo "error: the latch did not set before the fast ramp at code $code"
    quit 1
  end
  if veff < -0.19 | veff > 0.099
    echo "error: the gate did not fall inside the fast ramp at code $code"
    quit 1
  end
  let veff_mv = 1000 * veff
  echo "code $code: gate falls with INP at $&veff_mv mV"
  if $code = 0
    set untrimmed = $&veff_mv
  end
  set residual = $&veff_mv
  if veff < 0
    set trim_code = $code
    break
  end
  let next = $code + 1
  set code = $&next
end

* report the code found, or code 15 still late
set late = 0
if $trim_code < 0
  set trim_code = 15
  set late = 1
end
let residual_lsb = $residual / $lsb_value
echo untrimmed_mv = $untrimmed
echo trim_code = $trim_code
echo residual_mv = $residual
echo residual_lsb = $&residual_lsb
echo lsb_mv = $lsb_value
echo late_at_15 = $late
.endc
.end
