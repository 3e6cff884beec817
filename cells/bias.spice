* bias
.subckt bias IBIAS EN IB1 IB2 IBPG IBREG IBCL VOUT VSS

* input diode
* L = 4 um so the outputs, at about VOUT - 1.5 V, stay within a few percent
XMDIODE IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9

* comparator outputs, off while EN is low
* mirrors matched to the diode, minimum-length series switches
XMOUT1 drain1 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMEN1 IB1 EN drain1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMOUT2 drain2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMEN2 IB2 EN drain2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* power-good output, always on
* matched to the diode
XMOUTPG IBPG IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9

* regulator output, always on
* matched to the diode, the regulator switches it off itself
XMOUTREG IBREG IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9

* clamp output, always on, a quarter
* four diode units in series, so that the ratio holds without a narrow device
XMOUTCL1 IBCL IBIAS stack1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMOUTCL2 stack1 IBIAS stack2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMOUTCL3 stack2 IBIAS stack3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMOUTCL4 stack3 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
.ends
