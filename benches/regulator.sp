3.3 V regulator, regulation, dropout, current limit and quiescent current

* logic rail and bias block, 10 uA into its diode
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 10Meg
VEN EN 0 0
XBIAS IBIAS EN IB1 IB2 IBPG IBREG IBCL VOUT 0 bias

* reference through its source resistance
VREFS REFS 0 1.2
RREF REFS REF 10k

* VOUT through 1 ohm, with 50 mV peak to peak of 400 kHz ripple
VIN VS RIPPLE 4.5
VRIPPLE RIPPLE 0 dc 0 sin(0 25m 400k)
RIN VS VOUT 1

* PG and REGEN at VOUT
* PG follows VOUT through a unity-gain source, whose gain is set to 0 for the off current.
EPG PG 0 VOUT 0 1
XDUT VOUT VREG REF IBREG PG VOUT 0 regulator

* ceramic output capacitor
CREG VREG CESR 1u
RESR CESR 0 10m

* loads through an ammeter
VAM VREG LOAD 0
ILOAD LOAD 0 0
RLOAD LOAD 0 1T

* load step from 0.1 to 20 mA and back, from 40 us
* Every other transient ends at 25 us, before the step begins.
ISTEP LOAD 0 PWL(0 0 40u 0 41u 19.9m 140u 19.9m 141u 0)

.csparam vout_corner = {vout}

.control
set noaskquit
save VOUT VREG i(VIN) i(VAM)

* VREG at 3 supplies and 3 loads, lowest and highest over 8 ripple periods
let supplies = vector(3)
let supplies[0] = 3.8
let supplies[1] = 4.5
let supplies[2] = 5.25
let loads = vector(3)
let loads[0] = 0.1m
let loads[1] = 5m
let loads[2] = 20m
let k = 0
while k lt 3
  let supply = supplies[k]
  alter VIN dc = $&supply
  let m = 0
  while m lt 3
    let load = loads[m]
    alter ILOAD dc = $&load
    echo "running source $&supply V, load $&load A"
    tran 50n 25u
    meas tran vreg_low min v(VREG) from=5u to=25u
    meas tran vreg_high max v(VREG) from=5u to=25u
    echo "vreg_v = $&vreg_low"
    echo "vreg_v = $&vreg_high"
    let m = m + 1
  end
  let k = k + 1
end

* load step at the corner's VOUT
echo "running load step 0.1 to 20 mA and back"
alter VIN dc = $&vout_corner
alter ILOAD dc = 0.1m
tran 20n 320u
meas tran step_before avg v(VREG) from=30u to=40u
meas tran step_low min v(VREG) from=40u to=140u
meas tran step_high max v(VREG) from=140u to=320u
let step_drop_mv = 1000 * (step_before - step_low)
let step_rise_mv = 1000 * (step_high - step_before)
echo "step_drop_mv = $&step_drop_mv"
echo "step_rise_mv = $&step_rise_mv"
set filetype = binary
write regulator_step.raw v(VREG) v(VOUT) i(VAM)

* dropout at 20 mA
* Dropout is VOUT less VREG at the point where VREG has fallen 100 mV below its value with the source at 3.8 V.
echo "running dropout sweep at 20 mA"
alter ILOAD dc = 20m
dc VIN 2.8 3.85 5m
meas dc vreg_start find v(VREG) at=3.8
let vreg_dropped = vreg_start - 0.1
meas dc vout_dropped find v(VOUT) when v(VREG)=$&vreg_dropped rise=1
let dropout_v = vout_dropped - vreg_dropped
echo "dropout_v = $&dropout_v"

* current limit at the corner's VOUT, VREG on 33 ohm
echo "running current limit on 33 ohm"
alter ILOAD dc = 0
alter VIN dc = $&vout_corner
alter RLOAD = 33
op
let ilimit_ma = 1000 * i(VAM)
let vreg_limited = v(VREG)
if vreg_limited gt 3.1
  echo "error: VREG is $&vreg_limited V on 33 ohm, so the regulator is not in its current limit"
  quit 1
end
echo "ilimit_ma = $&ilimit_ma"

* current limit with VREG shorted
echo "running current limit into a short"
alter RLOAD = 10m
op
let ishort_ma = 1000 * i(VAM)
echo "ilimit_short_ma = $&ishort_ma"

* quiescent current at 5.25 V with no load, over 8 ripple periods
echo "running quiescent current, enabled"
alter RLOAD = 1T
alter VIN dc = 5.25
tran 50n 25u
meas tran supply_on avg i(VIN) from=5u to=25u
meas tran vreg_idle min v(VREG) from=5u to=25u
if vreg_idle lt 3.2
  echo "error: VREG is $&vreg_idle V with no load, out of regulation while measuring"
  quit 1
end
let iq_on_ua = -1e6 * supply_on
echo "iq_on_ua = $&iq_on_ua"

* quiescent current with PG low
echo "running quiescent current, PG low"
alter @epg[gain] = 0
tran 50n 25u
meas tran supply_off avg i(VIN) from=5u to=25u
meas tran vreg_off max v(VREG) from=5u to=25u
if vreg_off gt 0.1
  echo "error: VREG is $&vreg_off V with PG low, so the regulator did not turn off"
  quit 1
end
let iq_off_ua = -1e6 * supply_off
echo "iq_off_ua = $&iq_off_ua"
.endc
.end
