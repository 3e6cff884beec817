power-good rise and fall

* VOUT ramp at 1 V/ms, up to 5.5 V and back
VRAMP RAMP 0 pwl(0 0 5.5m 5.5 11m 0)
VSENSE RAMP VOUT 0
VSENSEB RAMP VOUTB 0
VDD VDD 0 {vdd}

* bias block from the logic rail
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 10meg
XBIAS IBIAS PG IB1 IB2 IBPG IBREG IBCL VOUTB 0 bias
* comparator bias inputs
XIB1 IB1 IB1 VOUTB VOUTB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=5 ad=5 as=5 pd=30 ps=30
XIB2 IB2 IB2 VOUTB VOUTB sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=5 ad=5 as=5 pd=30 ps=30

* reference through its source resistance
VREF REFS 0 1.2
RREF REFS REF 10k

XDUT VOUT REF IBPG PG 0 powergood
* wire estimate
CIBPG IBPG 0 30f

* enable inputs of both comparators and detectors
XENP1 EN1 PG VOUTB VOUTB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
XENN1 EN1 PG 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
XENP2 EN2 PG VOUTB VOUTB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
XENN2 EN2 PG 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
* wire estimate
CPG PG 0 50f
XREAD PG PGL VDD 0 level_down

* probe, PG less half of VOUT
EPGM PGM 0 PG HALF 1
EHALF HALF 0 VOUT 0 0.5

.csparam vdd_level = {vdd}

.control
set noaskquit
save VOUT PG PGL PGM i(VSENSE)
echo "ramping VOUT"
tran 1u 11m 0 1u

* crossings, the last of each so that an early glitch cannot pass as the rise
meas tran t_alive when v(VOUT)=0.1 rise=1
meas tran t_dead when v(VOUT)=0.1 fall=1
meas tran t_rise when v(PGM)=0 rise=last
meas tran t_fall when v(PGM)=0 fall=last
let rise_v = 0
let fall_v = 0
let pg_low_below_rise = 0
let pg_low_after_fall = 0
let pg_high_between = 0
let iq_ua = 0
meas tran rise_vout find v(VOUT) at=$&t_rise
meas tran fall_vout find v(VOUT) at=$&t_fall
let rise_v = rise_vout
let fall_v = fall_vout

* PG low below the rise point, from 0 V up
* Below 0.1 V half of VOUT is too small to compare against, so PG must stay under 50 mV there.
let check_end = t_rise - 20u
meas tran pg_start max v(PG) from=0 to=$&t_alive
meas tran margin_up max v(PGM) from=$&t_alive to=$&check_end
meas tran logic_up max v(PGL) from=0 to=$&check_end
if pg_start lt 0.05 and margin_up lt 0 and logic_up lt 0.1 * vdd_level
  let pg_low_below_rise = 1
end

* PG high from the rise to the fall
let high_start = t_rise + 20u
let high_end = t_fall - 20u
meas tran margin_high min v(PGM) from=$&high_start to=$&high_end
if t_fall gt t_rise and margin_high gt 0
  let pg_high_between = 1
end

* PG low again after the fall, down to 0 V
let check_start = t_fall + 20u
meas tran margin_down max v(PGM) from=$&check_start to=$&t_dead
meas tran pg_end max v(PG) from=$&t_dead to=11m
meas tran logic_down max v(PGL) from=$&check_start to=11m
if pg_end lt 0.05 and margin_down lt 0 and logic_down lt 0.1 * vdd_level
  let pg_low_after_fall = 1
end

* supply current at 5 V, PG high
meas tran i_five avg i(VSENSE) from=4.95m to=5.05m
let iq_ua = 1e6 * i_five

echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "pg_low_below_rise = $&pg_low_below_rise"
echo "pg_high_between = $&pg_high_between"
echo "pg_low_after_fall = $&pg_low_after_fall"
echo "supply_ua = $&iq_ua"
.endc
.end
