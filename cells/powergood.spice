* power-good comparator
.subckt powergood VOUT REF IB PG VSS

* divider of VOUT, 20 equal units of res_high_po
* 100 squares a unit, 658 kohm in all and 7.6 uA at 5 V. Units of one size keep the tap ratios exact at every corner.
XR1 VOUT T1 VSS sky130_fd_pr__res_high_po w=1 l=100
XR2 T1 T2 VSS sky130_fd_pr__res_high_po w=1 l=100
XR3 T2 T3 VSS sky130_fd_pr__res_high_po w=1 l=100
XR4 T3 T4 VSS sky130_fd_pr__res_high_po w=1 l=100
XR5 T4 T5 VSS sky130_fd_pr__res_high_po w=1 l=100
XR6 T5 T6 VSS sky130_fd_pr__res_high_po w=1 l=100
XR7 T6 T7 VSS sky130_fd_pr__res_high_po w=1 l=100
XR8 T7 T8 VSS sky130_fd_pr__res_high_po w=1 l=100
XR9 T8 T9 VSS sky130_fd_pr__res_high_po w=1 l=100
XR10 T9 TAP VSS sky130_fd_pr__res_high_po w=1 l=100
XR11 TAP B1 VSS sky130_fd_pr__res_high_po w=1 l=100
XR12 B1 B2 VSS sky130_fd_pr__res_high_po w=1 l=100
XR13 B2 B3 VSS sky130_fd_pr__res_high_po w=1 l=100
XR14 B3 B4 VSS sky130_fd_pr__res_high_po w=1 l=100
XR15 B4 B5 VSS sky130_fd_pr__res_high_po w=1 l=100
XR16 B5 B6 VSS sky130_fd_pr__res_high_po w=1 l=100
XR17 B6 B7 VSS sky130_fd_pr__res_high_po w=1 l=100
XR18 B7 LOW VSS sky130_fd_pr__res_high_po w=1 l=100
XR19 LOW B9 VSS sky130_fd_pr__res_high_po w=1 l=100
XR20 B9 VSS VSS sky130_fd_pr__res_high_po w=1 l=100

* hysteresis switch
* shorts the bottom two units while PG is low, so the tap is 8/18 of VOUT (rise at 2.7 V) and 10/20 once PG is high (fall at 2.4 V)
* 4 um, under 1 kohm against the 66 kohm it shorts
XMS LOW PGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9

* bias input, 10 uA sunk from IB
* ten fingers of the 1 uA unit. The unit is 4 um by 4 um because the kit's 2 um by 2 um PMOS draws several times its channel current with 4 V across it.
XMPB IB IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=10 ad=20 as=20 pd=100 ps=100

* tail feed, one unit, 1 uA
XMPF NBIAS IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2 as=2 pd=9 ps=9
* 2 um by 2 um NMOS mirror, 1 uA tail
XMNF NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=1 as=1 pd=5 ps=5
XMNT SOURCE NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=1 as=1 pd=5 ps=5

* input pair
* NMOS, so that it works with its gates at 1.2 V from VOUT = 2 V up
* 8 um2 each for 4 mV of offset sigma, 10 mV at VOUT
XMN1 MIRROR TAP SOURCE VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2 as=2 pd=9 ps=9
XMN2 Y REF SOURCE VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2 as=2 pd=9 ps=9
* load mirror, the 4 um by 4 um unit
XMP1 MIRROR MIRROR VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2 as=2 pd=9 ps=9
XMP2 Y MIRROR VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2 as=2 pd=9 ps=9

* gain stage
* Y sits near VSS whenever VOUT is too low for the comparator, so this inverter holds X at VOUT and PG low from 0 V up.
* The long NMOS leaks little against the PMOS at 125 C and still sinks tens of uA once Y is high.
XMPX X Y VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMNX X Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* output inverters
* PG stage skewed low, so that PG stays low while X is undecided
* 4 um NMOS against 2 um PMOS, enough for the enable lines
XMPG PG X VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.6 nf=1 ad=1 as=1 pd=5 ps=5
XMNG PG X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
* minimum size, drives the hysteresis switch only
XMPH PGB PG VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMNH PGB PG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
.ends
