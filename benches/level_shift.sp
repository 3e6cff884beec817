level shifters
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* rails
VDD VDD 0 {vdd}
VOUT VOUT 0 {vout}

* code bit from the logic through a kit buffer
VBIT BIT 0 pulse(0 {vdd} 20n 0.5n 0.5n 100n 400n)
XBUFIN BIT 0 0 VDD VDD UPIN sky130_fd_sc_hd__buf_2

* up shifter, loaded by a comparator D input and its wire
XUP UPIN UPOUT VDD VOUT 0 level_up
XDLOADP DLOAD UPOUT VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XDLOADN DLOAD UPOUT 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
* wire estimate
CWIREUP UPOUT 0 20f

* down shifter, driven like LATE by a small VOUT-level inverter and read by a kit buffer
XDRVP DOWNINB UPOUT VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XDRVN DOWNINB UPOUT 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XDRV2P DOWNIN DOWNINB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XDRV2N DOWNIN DOWNINB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* wire estimate
CWIREDOWN DOWNIN 0 10f
XDOWN DOWNIN DOWNOUT VDD 0 level_down
XBUFOUT DOWNOUT 0 0 VDD VDD LOGICIN sky130_fd_sc_hd__buf_2

.csparam vdd_level = {vdd}
.csparam vout_nominal = {vout}

.control
set noaskquit
save UPIN UPOUT DOWNIN DOWNOUT LOGICIN i(VOUT) i(VDD)
let supplies = vector(3)
let supplies[0] = vout_nominal
let supplies[1] = 2.4
let supplies[2] = 5.5
let functional = 1
let worst_up = 0
let worst_down = 0
let worst_static = 0
let up_delay_ns = 0
let down_delay_ns = 0
let up_delay_2v4_ns = 0
let down_delay_2v4_ns = 0
let k = 0
while k lt 3
  let vnow = supplies[k]
  alter VOUT dc = $&vnow
  echo "running VOUT = $&vnow V"
  tran 20p 400n
  let half_out = vnow / 2
  let half_vdd = vdd_level / 2

  * delays, both edges
  meas tran up_rise trig v(UPIN) val=$&half_vdd rise=1 targ v(UPOUT) val=$&half_out rise=1
  meas tran up_fall trig v(UPIN) val=$&half_vdd fall=1 targ v(UPOUT) val=$&half_out fall=1
  meas tran down_rise trig v(DOWNIN) val=$&half_out rise=1 targ v(DOWNOUT) val=$&half_vdd rise=1
  meas tran down_fall trig v(DOWNIN) val=$&half_out fall=1 targ v(DOWNOUT) val=$&half_vdd fall=1

  * settled levels
  meas tran up_high find v(UPOUT) at=110n
  meas tran up_low find v(UPOUT) at=390n
  meas tran logic_high find v(LOGICIN) at=110n
  meas tran logic_low find v(LOGICIN) at=390n

  * quiet supply current in both states
  meas tran iout_high avg i(VOUT) from=80n to=115n
  meas tran iout_low avg i(VOUT) from=300n to=390n
  meas tran ivdd_high avg i(VDD) from=80n to=115n
  meas tran ivdd_low avg i(VDD) from=300n to=390n

  if up_rise gt 0 and up_fall gt 0 and down_rise gt 0 and down_fall gt 0
    let up_ns = 1e9 * max(up_rise, up_fall)
    let down_ns = 1e9 * max(down_rise, down_fall)
  else
    echo "delay measure failed at VOUT = $&vnow V"
    let up_ns = 1e6
    let down_ns = 1e6
    let functional = 0
  end
  if up_high lt 0.9 * vnow or up_low gt 0.1 * vnow or logic_high lt 0.9 * vdd_level or logic_low gt 0.1 * vdd_level
    echo "wrong level at VOUT = $&vnow V"
    let functional = 0
  end
  let static_na = 1e9 * max(abs(iout_high), abs(iout_low))
  echo "VOUT = $&vnow V: up $&up_ns ns, down $&down_ns ns, static VOUT current $&static_na nA"
  if k = 0
    let up_delay_ns = up_ns
    let down_delay_ns = down_ns
  end
  if k = 1
    let up_delay_2v4_ns = up_ns
    let down_delay_2v4_ns = down_ns
  end
  let worst_up = max(worst_up, up_ns)
  let worst_down = max(worst_down, down_ns)
  let worst_static = max(worst_static, static_na)
  let k = k + 1
end

* VOUT still at 0 V while VDD is up: the logic must read low
echo "running VOUT = 0 V"
alter VOUT dc = 0
tran 20p 400n
meas tran logic_dead max v(LOGICIN) from=0 to=400n
if logic_dead gt 0.1 * vdd_level
  echo "logic reads high with VOUT at 0 V"
  let functional = 0
end

echo "up_delay_ns = $&up_delay_ns"
echo "down_delay_ns = $&down_delay_ns"
echo "up_delay_2v4_ns = $&up_delay_2v4_ns"
echo "down_delay_2v4_ns = $&down_delay_2v4_ns"
echo "up_delay_worst_ns = $&worst_up"
echo "down_delay_worst_ns = $&worst_down"
echo "static_vout_na = $&worst_static"
echo "shift_functional = $&functional"
.endc
.end
