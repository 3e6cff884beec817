clamp leakage at 5.1 V, trip and release

* logic rail
VDD VDD 0 {vdd}

* reference through its source resistance
VREF REFS 0 1.2
RREF REFS REF 10k

* leakage, VOUT at 5.1 V through 1 ohm
* VOUT rises from 0 V in 20 us, so the comparator starts from its off state as
* after a start-up, and every node has settled long before the window.
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 10meg
XBIAS IBIAS 0 IB1 IB2 IBPG IBREG IBCL VOUT 0 bias
VSUPPLY SUPPLY 0 PWL(0 0 20u 5.1)
RSUPPLY SUPPLY VOUTS 1
VSENSE VOUTS VOUT 0
XDUT VOUT REF IBCL 0 clamp
CIBCL IBCL 0 30f

* trip and release, VOUT from an ideal source
* 1 mV/us from 4.9 V to 5.4 V and back, with its own bias block. Through 1 ohm
* the conducting shunt would drag VOUT below the release and relax.
IBIASR VDD IBIASR 10u
RBIASR VDD IBIASR 10meg
XBIASR IBIASR 0 IR1 IR2 IRPG IRREG IRCL VRAMP 0 bias
VRAMP VRAMP 0 PWL(0 0 20u 4.9 520u 5.4 1020u 4.9)
XRAMP VRAMP REF IRCL 0 clamp
CIRCL IRCL 0 30f

* unused bias outputs held in saturation
VHOLD HOLD 0 1.8
RH1 HOLD IB1 1k
RH2 HOLD IB2 1k
RH3 HOLD IBPG 1k
RH4 HOLD IBREG 1k
RH5 HOLD IR1 1k
RH6 HOLD IR2 1k
RH7 HOLD IRPG 1k
RH8 HOLD IRREG 1k

.control
set noaskquit
save i(VSENSE) v(VRAMP) v(XRAMP.GATE)
echo "ramping VOUT"
tran 0.1u 1020u 0 1u

* leakage over the last 300 us of the hold
meas tran i_leak avg i(VSENSE) from=700u to=1000u
let leak_ua = 1e6 * i_leak

* largest current as VOUT rises from 0 V, mA if the shunt turned on
meas tran i_start max i(VSENSE) from=0 to=40u
let startup_peak_ua = 1e6 * i_start

* shunt gate through mid-rail, first rise and last fall
meas tran t_trip when v(XRAMP.GATE)=2.5 rise=1
meas tran t_release when v(XRAMP.GATE)=2.5 fall=last
meas tran trip_vout find v(VRAMP) at=$&t_trip
meas tran release_vout find v(VRAMP) at=$&t_release
let trip_v = trip_vout
let release_v = release_vout
let hysteresis_mv = 1000 * (trip_vout - release_vout)

echo "leak_ua = $&leak_ua"
echo "startup_peak_ua = $&startup_peak_ua"
echo "trip_v = $&trip_v"
echo "release_v = $&release_v"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
