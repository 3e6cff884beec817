model parameters of the bridge
.include ../cells/bridge.spice

* bridge with every switch held off
Xdut AC1 AC2 VOUT GN1 GN2 S1 S2 0 bridge
VG1 GN1 0 0
VG2 GN2 0 0
VS1 S1 0 0
VS2 S2 0 0
VOUT VOUT 0 {vout}
VAC2 AC2 0 {vout}
IAC1 AC1 0 0

.csparam full = {vout}
.csparam middle = {0.8 * vout}
.csparam low = {0.6 * vout}
.csparam reduced = {0.4 * vout}
.csparam slight = {0.2 * vout}
.csparam above = {vout + 1.2}

.control

* NMOS channel at three gate levels, 100 mA into AC1
alter VAC2 dc = $&above
alter IAC1 dc = -0.1
alter VG1 dc = $&full
op
let rn_full = v(AC1) / 0.1
echo "rn_full_ohm = $&rn_full"
alter VG1 dc = $&middle
op
let rn_mid = v(AC1) / 0.1
echo "rn_mid_ohm = $&rn_mid"
alter VG1 dc = $&low
op
let rn_low = v(AC1) / 0.1
echo "rn_low_ohm = $&rn_low"

* NMOS body diode, 1, 10 and 100 mA out of AC1
alter VG1 dc = 0
alter IAC1 dc = 1m
op
let vdn_1ma = -v(AC1)
echo "vdn_1ma_v = $&vdn_1ma"
alter IAC1 dc = 10m
op
let vdn_10ma = -v(AC1)
echo "vdn_10ma_v = $&vdn_10ma"
alter IAC1 dc = 100m
op
let vdn_100ma = -v(AC1)
echo "vdn_100ma_v = $&vdn_100ma"

* PMOS channel, gate AC2 below AC1 by 1, 0.8 and 0.6 VOUT, 100 mA into VOUT
alter IAC1 dc = -0.1
alter VAC2 dc = 0
op
let rp_full = (v(AC1) - v(VOUT)) / 0.1
echo "rp_full_ohm = $&rp_full"
alter VAC2 dc = $&slight
op
let rp_mid = (v(AC1) - v(VOUT)) / 0.1
echo "rp_mid_ohm = $&rp_mid"
alter VAC2 dc = $&reduced
op
let rp_low = (v(AC1) - v(VOUT)) / 0.1
echo "rp_low_ohm = $&rp_low"

* PMOS body diode, its gate AC2 held above AC1
alter VAC2 dc = $&above
alter IAC1 dc = -1m
op
let vdp_1ma = v(AC1) - v(VOUT)
echo "vdp_1ma_v = $&vdp_1ma"
alter IAC1 dc = -10m
op
let vdp_10ma = v(AC1) - v(VOUT)
echo "vdp_10ma_v = $&vdp_10ma"
alter IAC1 dc = -100m
op
let vdp_100ma = v(AC1) - v(VOUT)
echo "vdp_100ma_v = $&vdp_100ma"
.endc
.end
