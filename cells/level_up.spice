* level shifter up
.subckt level_up IN OUT VDD VOUT VSS

* input complement on VDD
* 4 um PMOS against the 1.1 V threshold at ss_cold, 2 um NMOS
XMPI INB IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
XMNI INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5

* pull-downs
* 8 um each to overpower the cross-coupled pair at VDD = 1.62 V and VOUT = 5.5 V
XMN1 SETB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=4 as=4 pd=18 ps=18
XMN2 SET INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=4 as=4 pd=18 ps=18

* cross-coupled loads
* long and narrow so that they stay weaker than the pull-downs
XMP1 SETB SET VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMP2 SET SETB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* output inverter
* restores the edge of the weak load, 2 um PMOS for the D input and its wire
XMPO OUT SETB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XMNO OUT SETB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
.ends
