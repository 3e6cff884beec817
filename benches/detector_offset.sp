detector offset and sample instant
.include ../cells/detector.spice
.include ../cells/driver.spice
.include ../cells/bridge.spice
.include ../cells/level_down.spice

* rails
VOUT VOUT 0 {vout}
VREAD VREAD 0 {vdd}

* latch output Q through a copy of the comparator output buffer
VQS QS 0 pwl(0 0 4n 0 4.3n {vout})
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
VEN ENS 0 pwl(0 0 1n 0 1.5n {vout})
REN ENS EN 2k

* switch node: bisection input and sample step in series
VDIFF INPS INPD 0
VSTEP INPD 0 pulse(0 0 4n 100p 100p 1u 2u)
RINP INPS INP 10
* Kelvin source line
RINN INN 0 10

* detector, read by a down shifter and its wire
XDUT CLK INP INN EN LATE VOUT 0 detector
* wire estimate
CLATE LATE 0 10f
XREAD LATE LATEL VREAD 0 level_down

.csparam vout_level = {vout}

* At a 100 ps step the default truncation error tolerance put the sample
* instant 50 ps late at ss_cold and ss_hot, and trtol=2 once stopped with
* too small a step as the gate fell; trtol=1 agrees with 20 ps steps.
.options trtol=1

.control
set noaskquit
save CLK GN LATE
let half = vout_level / 2
let measured = 1
let n = 0
let low = 0
let high = 0
let mid = 0
let late_end = 0
let count = 0
let clock_edge = 0
let gate_edge = 0
let driver_delay_ns = 0
let trip = 0
let vin = 0
let offset_mv = 0
let chain_delay_ns = 0
let sample_error_ns = 0

* trip point by bisection
* Seven steps over 12.8 mV leave a 0.1 mV bracket. A trip outside the
* range ends the search at its edge, which is past the limit too.
echo "offset bisection"
let low = -6.4m
let high = 6.4m
while n lt 7
  let mid = (low + high) / 2
  alter VDIFF dc = $&mid
  tran 100p 13n

  * check that the run ended and LATE settled
  let late_end = v(LATE)[length(time) - 1]
  if time[length(time) - 1] lt 12.9n or abs(late_end - half) lt 0.4 * vout_level
    let measured = 0
  end

  * clock fall at half VOUT, gate fall at 1 V
  * These are taken from the saved points rather than with meas, which
  * would print its results as figures.
  if n eq 0
    let count = nint(mean(v(CLK) gt half) * length(time))
    if count lt 1 or count gt length(time) - 1
      let measured = 0
    else
      let clock_edge = time[count - 1] + (half - v(CLK)[count - 1]) * (time[count] - time[count - 1]) / (v(CLK)[count] - v(CLK)[count - 1])
      if v(CLK)[count - 1] le half or v(CLK)[count] gt half
        let measured = 0
      end
    end
    let count = nint(mean(v(GN) gt 1) * length(time))
    if count lt 1 or count gt length(time) - 1
      let measured = 0
    else
      let gate_edge = time[count - 1] + (1 - v(GN)[count - 1]) * (time[count] - time[count - 1]) / (v(GN)[count] - v(GN)[count - 1])
      if v(GN)[count - 1] le 1 or v(GN)[count] gt 1
        let measured = 0
      end
    end
    let driver_delay_ns = 1e9 * (gate_edge - clock_edge)
  end

  if late_end gt half
    let high = mid
  else
    let low = mid
  end
  echo "step $&n at $&mid V: LATE $&late_end V"
  let n = n + 1
end
let trip = (low + high) / 2
let offset_mv = 1e3 * trip
echo "trip between $&low and $&high V"

* sample instant by bisection
* A 4 mV step across the trip point, moved in time, flips the decision
* at the instant the detector samples.
echo "sample instant bisection"
let vin = trip - 2m
alter VDIFF dc = $&vin
let low = clock_edge
let high = clock_edge + 6.4n
let n = 0
while n lt 7
  let mid = (low + high) / 2
  alter @VSTEP[pulse] = [ 0 4m $&mid 100p 100p 1u 2u ]
  tran 100p 13n
  let late_end = v(LATE)[length(time) - 1]
  if time[length(time) - 1] lt 12.9n or abs(late_end - half) lt 0.4 * vout_level
    let measured = 0
  end
  if late_end gt half
    let low = mid
  else
    let high = mid
  end
  echo "step $&n at $&mid s: LATE $&late_end V"
  let n = n + 1
end
let chain_delay_ns = 1e9 * ((low + high) / 2 + 50p - clock_edge)
let sample_error_ns = chain_delay_ns - driver_delay_ns
echo "chain delay $&chain_delay_ns ns, driver delay $&driver_delay_ns ns"

* report only measured figures
if measured eq 0
  echo "a measure failed"
  quit 1
end
echo "offset_mv = $&offset_mv"
echo "sample_error_ns = $&sample_error_ns"
.endc
.end
