bridge body diode and on-resistance
.include ../cells/bridge.spice

* bridge with its active switches held off
Xdut AC1 AC2 VOUT GN1 GN2 S1 S2 0 bridge
VG1 GN1 0 0
VG2 GN2 0 0
VS1 S1 0 0
VS2 S2 0 0
VOUT VOUT 0 {vout}
VAC2 AC2 0 {vout}
IAC1 AC1 0 0

* one instance of the bridge NMOS at a thirtieth of the current
XMU AC_UNIT 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=117 l=0.5 nf=8 ad=59 as=59 pd=250 ps=250
IUNIT AC_UNIT 0 0

.control
* NMOS body diode at 100 mA out of AC1
alter IAC1 dc = 0.1
alter IUNIT dc = 3.3333m
op
let body = -v(AC1) * 1000
let unit = -v(AC_UNIT) * 1000
echo "body_drop_mv = $&body"
echo "body_drop_unit_mv = $&unit"

* NMOS on at 4.5 V gate, 100 mA into AC1
alter VG1 dc = 4.5
alter IAC1 dc = -0.1
op
let ron_n = v(AC1) / 0.1 * 1000
echo "ron_n_mohm = $&ron_n"

* PMOS on with its gate AC2 at 0 V, 100 mA into VOUT
alter VG1 dc = 0
alter VAC2 dc = 0
op
let ron_p = (v(AC1) - v(VOUT)) / 0.1 * 1000
echo "ron_p_mohm = $&ron_p"
.endc
.end
