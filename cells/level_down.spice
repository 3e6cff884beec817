* level shifter down
.subckt level_down IN OUT VDD VSS

* input inverter on VDD
* The gates take the full VOUT swing, which keeps the PMOS off while IN is high.
* 4 um PMOS against the 1.1 V threshold at ss_cold, minimum NMOS
XMP1 INB IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
XMN1 INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* output inverter on VDD
* 4 um PMOS against the 1.1 V threshold at ss_cold, 2 um NMOS, for a kit buffer input
XMP2 OUT INB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
XMN2 OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
.ends
