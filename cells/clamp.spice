* over-voltage clamp
.subckt clamp VOUT REF IB VSS

* divider of VOUT, 13 equal units of res_high_po
* 1.2 V x 13/3 = 5.2 V with the tap 3 units from the bottom, exact at every corner.
* 390 kohm a unit, 1 uA at 5.1 V. 140 um2 a unit for 0.15% of ratio sigma, 8 mV at VOUT.
XR1 VOUT T1 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR2 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR3 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR4 T3 T4 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR5 T4 T5 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR6 T5 T6 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR7 T6 T7 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR8 T7 T8 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR9 T8 T9 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR10 T9 TAP VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR11 TAP B1 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR12 B1 B2 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR13 B2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=400

* capacitive divider beside it
* The chain has about 0.7 pF of its own to the substrate and would hold the tap
* back for microseconds. Three 0.2 pF MIM squares above the tap and nine below
* give it 3/13 of a VOUT step at once, because the input pair's gate adds the
* tenth square below.
XCT VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=3
XCB TAP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=9

* bias input, 2.5 uA sunk from IB
* the 4 um by 4 um PMOS unit, as in power-good
XMPB IB IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2 as=2 pd=9 ps=9

* tail, two units, 5 uA
* as much as the 10 uA leakage limit leaves, because the delay falls with it
XMPT SOURCE IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=4 as=4 pd=18 ps=18

* input pair
* PMOS, so that the tail comes from the bias unit, wells on their sources
* 128 um2 each. With the divider's mismatch the trip's sigma is then 10 mV at VOUT.
* W/L 32, near weak inversion for the most gm from the tail current
XMP1 DRAIN1 TAP SOURCE SOURCE sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 nf=8 ad=18 as=18 pd=75 ps=75
XMP2 DRAIN2 REF SOURCE SOURCE sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 nf=8 ad=18 as=18 pd=75 ps=75

* cascodes, gates on VSS
* They keep the pair's drain capacitance off Y. Wells on their sources, so that
* the body effect does not take the pair's headroom.
XMC1 MIRROR VSS DRAIN1 DRAIN1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
XMC2 Y VSS DRAIN2 DRAIN2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9

* load mirror
* long and narrow, so that its gm and its offset count little against the pair
XMN1 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1 as=1 pd=5 ps=5
XMN2 Y MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1 as=1 pd=5 ps=5

* hysteresis
* While the clamp is on, a quarter-size diode beside XMN1 lowers the mirror's
* gain to 4/5, so VOUT must fall 40 to 65 mV below the trip before the shunt
* lets go. It acts on the mirror, not the divider, because the capacitive
* divider would hold back a step of the divider ratio for microseconds.
XMNH MIRROR MIRROR HYST VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 nf=1 ad=0.25 as=0.25 pd=2 ps=2
XMSH HYST ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5

* gain stage
* small, so that Y carries little capacitance and follows the pair within tens of ns
* Y sits near VSS whenever the tap is below REF, VOUT low included, so X stays at VOUT.
XMNX X Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XMPX X IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2 as=2 pd=9 ps=9

* shunt driver, tapered by about 6
* ON is high while the clamp conducts, OFF is its inverse
XMP3 ON X VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMN3 ON X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMP4 OFF ON VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=3 as=3 pd=13 ps=13
XMN4 OFF ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.5 as=1.5 pd=7 ps=7
XMP5 GATE OFF VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=20 as=20 pd=50 ps=50
XMN5 GATE OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=10 as=10 pd=26 ps=26

* shunt, 1 mm in 10 instances
* 0.54 A at ss_hot and 0.74 A at ff_cold near 5.2 V, against 0.3 to 0.5 A of
* peak input in a surge, so that VOUT falls back within about 250 ns
XMSHUNT VOUT GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 m=10 ad=50 as=50 pd=220 ps=220
.ends
