reverse-current detector

* rails, the detector on its own for its current
VOUT VOUT 0 {vout}
VOUTD VOUTD 0 {vout}
VREAD VREAD 0 {vdd}

* latch output Q through a copy of the comparator output buffer
VQS QS 0 pwl(0 0 40n 0 40.3n {vout} 280n {vout} 280.3n 0 1000n 0 1000.3n {vout})
XQP CLK QS VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=2.5 as=2.5 pd=11 ps=11
XQN CLK QS 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
* wire estimate
CCLK CLK 0 20f
XQREAD CLK QL VREAD 0 level_down

* driver into the side 1 switch gate, switch on, other side off
XDRV CLK GN VOUT 0 driver
* wire estimate
CGN GN 0 0.3p
XBRIDGE AC1 AC2 VOUT GN 0 S1 S2 0 bridge
VAC1 AC1 0 0
VS1 S1 0 0
VS2 S2 0 0
VAC2 AC2 0 {vout}

* enable after the latch has been cleared
VEN ENS 0 pwl(0 0 10n 0 11n {vout})
REN ENS EN 2k

* switch node: input step, bisection input and disturbance in series
* the disturbance starts after 80 ns, past the end of the short runs
VDIFF INPS INPD 0
VSTEP INPD INPE pulse(0 0 40n 100p 100p 1u 2u)
VDIST INPE 0 pwl(0 0 80n 0 85n -0.8 150n -0.8 160n {vout+0.7} 250n {vout+0.7} 260n -0.8 320n -0.8 330n -6m)
RINP INPS INP 10
* Kelvin source line
RINN INN 0 10

* detector, read by a down shifter and its wire
XDUT CLK INP INN EN LATE VOUTD 0 detector
* wire estimate
CLATE LATE 0 10f
XREAD LATE LATEL VREAD 0 level_down

.csparam vout_level = {vout}

.control
set noaskquit
save CLK GN LATE i(VOUTD)
let half = vout_level / 2
let decided = 0
let offset_mv = 0
let chain_delay_ns = 0
let driver_delay_ns = 0
let late_delay_ns = 0
let polarity_ok = 1
let sequence_ok = 0
let enable_ok = 0
let idle_na = 0
let clock_edge = 0
let k = 0
let n = 0
let vin = 0
let low = 0
let high = 0
let mid = 0
let expected = 0
let trip = 0
let steps = vector(4)
let steps[0] = -3m
let steps[1] = -1m
let steps[2] = 1m
let steps[3] = 3m
let step_late = vector(4)

* fixed steps, each stopped before the disturbance
echo "fixed steps"
while k lt 4
  let vin = steps[k]
  alter VDIFF dc = $&vin
  tran 20p 70n
  meas tran late_end find v(LATE) at=69n
  let decided = late_end gt half
  let step_late[k] = decided
  echo "step $&vin V: LATE = $&decided"
  if k eq 3
    meas tran clock_fall when v(CLK)=$&half fall=1
    meas tran gate_fall when v(GN)=1 fall=1
    meas tran late_rise when v(LATE)=$&half rise=1
    let clock_edge = clock_fall
    let driver_delay_ns = 1e9 * (gate_fall - clock_fall)
    let late_delay_ns = 1e9 * (late_rise - clock_fall)
  end
  let k = k + 1
end

* trip point by bisection
echo "offset bisection"
let low = -10m
let high = 10m
while n lt 9
  let mid = (low + high) / 2
  alter VDIFF dc = $&mid
  tran 50p 70n
  meas tran late_end find v(LATE) at=69n
  if late_end gt half
    let high = mid
  else
    let low = mid
  end
  let n = n + 1
end
let trip = (low + high) / 2
let offset_mv = 1e3 * trip
echo "trip between $&low and $&high V"

* steps must agree with the trip point, except a step inside the final bracket
let k = 0
while k lt 4
  let vin = steps[k]
  let expected = vin gt trip
  let decided = step_late[k]
  if decided ne expected and abs(vin - trip) gt (high - low)
    let polarity_ok = 0
  end
  let k = k + 1
end

* sampling instant, from a 4 mV step across the trip point at a varying time
echo "sampling instant bisection"
let vin = trip - 2m
alter VDIFF dc = $&vin
let low = clock_edge - 1n
let high = clock_edge + 7n
let n = 0
while n lt 9
  let mid = (low + high) / 2
  alter @VSTEP[pulse] = [ 0 4m $&mid 100p 100p 1u 2u ]
  tran 20p 70n
  meas tran late_end find v(LATE) at=69n
  if late_end gt half
    let low = mid
  else
    let high = mid
  end
  let n = n + 1
end
let chain_delay_ns = 1e9 * ((low + high) / 2 + 50p - clock_edge)
alter @VSTEP[pulse] = [ 0 0 40n 100p 100p 1u 2u ]

* EN low clears LATE
echo "enable check"
let vin = trip + 3m
alter VDIFF dc = $&vin
alter @VEN[pwl] = [ 0 0 10n 0 11n $&vout_level 55n $&vout_level 56n 0 ]
tran 50p 70n
meas tran late_set find v(LATE) at=54n
meas tran late_clear find v(LATE) at=69n
if late_set gt half and late_clear lt half
  let enable_ok = 1
end
alter @VEN[pwl] = [ 0 0 10n 0 11n $&vout_level ]

* hold through the disturbance, then clear at the next sample
echo "hold and clear sequence"
let vin = trip + 3m
alter VDIFF dc = $&vin
tran 50p 1100n 0 0.5n
meas tran held_min min v(LATE) from=60n to=1000n
meas tran cleared find v(LATE) at=1099n
meas tran idle_eval avg i(VOUTD) from=200n to=250n
meas tran idle_reset avg i(VOUTD) from=900n to=990n
if held_min gt half and cleared lt half
  let sequence_ok = 1
end
let idle_na = 1e9 * max(abs(idle_eval), abs(idle_reset))

echo "offset_mv = $&offset_mv"
echo "chain_delay_ns = $&chain_delay_ns"
echo "driver_delay_ns = $&driver_delay_ns"
let sample_error_ns = chain_delay_ns - driver_delay_ns
echo "sample_error_ns = $&sample_error_ns"
echo "late_delay_ns = $&late_delay_ns"
echo "polarity_ok = $&polarity_ok"
echo "sequence_ok = $&sequence_ok"
echo "enable_ok = $&enable_ok"
echo "idle_current_na = $&idle_na"
.endc
.end
