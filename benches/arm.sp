comparator arm threshold on a slow switch-node ramp
.include ../cells/bias.spice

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

* switch node from 0 V to above VOUT in 20 us, code 0
VCODE code 0 0
VINPUT input_source 0 PWL(0 0 1u 0 21u {vout + 0.5})
RINPUT input_source inp 0.5
XCOMPARATOR inp 0 enable code code code code ib1 out VOUT 0 comparator
CLOAD out 0 100f

.csparam supply_now={vout}
.option trtol=1 reltol=3e-4

.control
save v(inp) v(xcomparator.high)
let arm = -1

* at the corner's VOUT, then at the 2.4 V power-good fall
foreach level $&supply_now 2.4
  alter VSUPPLY dc = $level
  alter @VENABLE[pwl] = [ 0 0 50n 0 52n $level ]
  alter @VINPUT[pwl] = [ 0 0 1u 0 21u $level ]
  tran 10n 21u 0 20n
  let half = $level / 2
  meas tran arm find v(inp) when v(xcomparator.high)=half rise=1
  if arm < 0 | arm > $level
    echo "error: the Schmitt output did not rise inside the ramp at VOUT = $level"
    quit 1
  end
  let fraction = arm / $level
  echo arm_v = $&arm
  echo arm_fraction = $&fraction
  let arm = -1
end
.endc
.end
