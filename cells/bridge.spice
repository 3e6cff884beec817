* bridge
.subckt bridge AC1 AC2 VOUT GN1 GN2 S1 S2 VSS

* PMOS switches, cross-coupled
* 30 instances of 254 um: 7.6 mm for Ron_p 0.7 ohm, body resistors divided by 30
XMP1 AC1_D AC2 VOUT_1 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=254 l=0.5 nf=16 m=30 ad=127 as=127 pd=540 ps=540
XMP2 AC2_D AC1 VOUT_2 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=254 l=0.5 nf=16 m=30 ad=127 as=127 pd=540 ps=540

* NMOS active diodes
* 30 instances of 117 um: 3.5 mm for Ron_n 0.5 ohm
XMN1 AC1_N GN1 S1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=117 l=0.5 nf=8 m=30 ad=59 as=59 pd=250 ps=250
XMN2 AC2_N GN2 S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=117 l=0.5 nf=8 m=30 ad=59 as=59 pd=250 ps=250

* routing, wire estimate of 50 mohm a switch
RWP1 AC1 AC1_D 0.025
RWP1O VOUT_1 VOUT 0.025
RWP2 AC2 AC2_D 0.025
RWP2O VOUT_2 VOUT 0.025
RWN1 AC1 AC1_N 0.05
RWN2 AC2 AC2_N 0.05
.ends
