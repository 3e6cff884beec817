3.3 V regulator, loop gain of the voltage loop and of the current limit

* logic rail and bias block, 10 uA into its diode
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 10Meg
VEN EN 0 0
XBIAS IBIAS EN IB1 IB2 IBPG IBREG IBCL VOUT 0 bias

* reference through its source resistance
VREFS REFS 0 1.2
RREF REFS REF 10k

* VOUT at the corner's level, PG and REGEN at VOUT
VIN VOUT 0 {vout}
XDUT VOUT VREG REF IBREG VOUT VOUT 0 regulator

* ceramic output capacitor and load
CREG VREG CESR 1u
RESR CESR 0 10m
ILOAD VREG 0 0
RLOAD VREG 0 1T

* current injection on the driver side of the block's loop probe
* The probe VLOOP lies between the gate driver and the pass gate, and carries the voltage injection.
IINJ 0 xdut.gate dc 0 ac 0

.control
set noaskquit
let k = 0
while k lt 3

  * load of each loop
  if k eq 0
    echo "running voltage loop at 0.1 mA"
    alter ILOAD dc = 0.1m
    alter RLOAD = 1T
  end
  if k eq 1
    echo "running voltage loop at 20 mA"
    alter ILOAD dc = 20m
    alter RLOAD = 1T
  end
  if k eq 2
    echo "running current-limit loop, VREG on 33 ohm"
    alter ILOAD dc = 0
    alter RLOAD = 33
  end

  * operating point, in regulation or in the limit as the loop asks
  op
  let vreg_point = v(VREG)
  if k lt 2
    if vreg_point lt 3.2 or vreg_point gt 3.4
      echo "error: VREG is $&vreg_point V, out of regulation, so this is not the voltage loop"
      quit 1
    end
  else
    if vreg_point gt 3.1
      echo "error: VREG is $&vreg_point V on 33 ohm, so the regulator is not in its current limit"
      quit 1
    end
    let iout_ma = 1000 * vreg_point / 33
    echo "in limit at $&iout_ma mA"
  end

  * voltage injection, return ratio of the voltages
  alter @v.xdut.vloop[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1 1g
  let ratio_v = -v(xdut.gate) / v(xdut.passgate)
  set voltage_plot = $curplot

  * current injection, ratio of the currents into the driver and into the pass gate
  alter @v.xdut.vloop[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1 1g
  let into_pass = -i(v.xdut.vloop)
  let ratio_i = (1 - into_pass) / into_pass

  * loop gain by Middlebrook's double injection
  let ratio_v = {$voltage_plot}.ratio_v
  let loop_gain = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  let points = length(gain_db)
  let peak_db = vecmax(gain_db)
  let end_db = gain_db[points - 1]

  * unity-gain crossing, which must exist
  if peak_db lt 0
    echo "error: the loop gain peaks at $&peak_db dB and never reaches unity, so there is no phase margin to measure"
    quit 1
  end
  if end_db gt 0
    echo "error: the loop gain is still $&end_db dB at 1 GHz, above the sweep"
    quit 1
  end
  let above = gain_db gt 0
  let steps = abs(above[1,points - 1] - above[0,points - 2])
  let crossings = mean(steps) * (points - 1)
  meas ac ugf_first when gain_db=0 fall=1
  meas ac ugf_last when gain_db=0 fall=last
  meas ac phase_first find phase_deg at=$&ugf_first
  meas ac phase_last find phase_deg at=$&ugf_last
  let margin = 180 + phase_last
  let ugf_khz = ugf_last / 1000
  if crossings gt 1
    echo "note: the loop gain crosses unity $&crossings times, the smaller margin of the first and last is taken"
    if phase_first lt phase_last
      let margin = 180 + phase_first
    end
  end

  * gain margin where the phase reaches -180 degrees
  let lowest_phase = vecmin(phase_deg)
  if lowest_phase gt -180
    let gain_margin = -end_db
    echo "note: the phase stays above -180 degrees up to 1 GHz, so the gain margin is a lower bound, taken at 1 GHz"
  else
    meas ac f_180 when phase_deg=-180 cross=1
    meas ac gain_180 find gain_db at=$&f_180
    let gain_margin = -gain_180
  end

  * loop gain for the datasheet
  set filetype = binary
  if k eq 0
    write loop_light.raw gain_db phase_deg
  end
  if k eq 1
    write loop_full.raw gain_db phase_deg
  end
  if k eq 2
    write loop_limit.raw gain_db phase_deg
  end

  echo "phase_margin_deg = $&margin"
  echo "gain_margin_db = $&gain_margin"
  echo "ugf_khz = $&ugf_khz"
  let k = k + 1
end
.endc
.end
