* driver
.subckt driver IN OUT VOUT VSS

* input stage
* small, about 5 fF on OUT of the comparator
XMIN1N first IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMIN1P first IN VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=1.25 as=1.25 pd=6 ps=6

* second stage, taper 4
XMIN2N second first VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMIN2P second first VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

* pre-drivers, skewed for break-before-make
* The nmos gate falls fast and rises slowly, the pmos gate rises fast and
* falls slowly, so each output device turns off before the other turns on.
XMGNN gate_n second VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=8 as=8 pd=34 ps=34
XMGNP gate_n second VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=8 as=8 pd=34 ps=34
XMGPN gate_p second VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XMGPP gate_p second VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=25 as=25 pd=104 ps=104

* output stage into the 6 pF switch gate
* 100 um nmos, 250 um pmos for about 1 ns at ss
XMOUTN OUT gate_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=50 as=50 pd=210 ps=210
XMOUTP OUT gate_p VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 nf=25 ad=125 as=125 pd=525 ps=525
.ends
