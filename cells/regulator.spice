* 3.3 V regulator
.subckt regulator VOUT VREG REF IB PG REGEN VSS

* enable, PG and REGEN
XMNA1 ENB PG NAND VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMNA2 NAND REGEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMPA1 ENB PG VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMPA2 ENB REGEN VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMNE EN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMPE EN ENB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* bias input, 10 uA sunk from IB
* ten fingers of the 1 uA unit, as in the power-good block
* The switch closes the diode and carries no current, so it costs no headroom. IB stays above 1 V at VOUT = 2.4 V.
XMPB IB PBIAS VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=10 ad=20 as=20 pd=100 ps=100
XMSW PBIAS ENB IB VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMPBOFF PBIAS EN VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* divider of VREG, 11 equal units of res_high_po, tap 4 from the bottom
* 300 squares a unit, 1.08 Mohm in all and 3 uA at 3.3 V. Units of one size keep 4/11 exact at every corner.
XR1 VREG D1 VSS sky130_fd_pr__res_high_po w=1 l=300
XR2 D1 D2 VSS sky130_fd_pr__res_high_po w=1 l=300
XR3 D2 D3 VSS sky130_fd_pr__res_high_po w=1 l=300
XR4 D3 D4 VSS sky130_fd_pr__res_high_po w=1 l=300
XR5 D4 D5 VSS sky130_fd_pr__res_high_po w=1 l=300
XR6 D5 D6 VSS sky130_fd_pr__res_high_po w=1 l=300
XR7 D6 FB VSS sky130_fd_pr__res_high_po w=1 l=300
XR8 FB D8 VSS sky130_fd_pr__res_high_po w=1 l=300
XR9 D8 D9 VSS sky130_fd_pr__res_high_po w=1 l=300
XR10 D9 D10 VSS sky130_fd_pr__res_high_po w=1 l=300
XR11 D10 VSS VSS sky130_fd_pr__res_high_po w=1 l=300

* error amplifier, 6 uA tail
* PMOS pair, so that its NMOS load sits at the gate driver's own gate voltage
* 40 um2 a pair device and 16 um2 a load device, so that mismatch moves VREG by about 15 mV sigma
XMPT TAIL PBIAS VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 nf=6 ad=12 as=12 pd=60 ps=60
XMP1 DIODE REF TAIL VOUT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=10 as=10 pd=44 ps=44
XMP2 AMP FB TAIL VOUT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=10 as=10 pd=44 ps=44
XMN1 DIODE DIODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2 as=2 pd=9 ps=9
XMN2 AMP DIODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2 as=2 pd=9 ps=9
* gain of about 15, set by 740 kohm across the load
* More gain moves the unity-gain frequency at 20 mA towards the gate pole and loses phase margin.
XRO AMP DIODE VSS sky130_fd_pr__res_high_po w=0.5 l=1100
XMAOFF AMP ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* gate driver
* W/L eight times the load device's, so that both sit at one gate voltage near 24 uA
XMCS GATE AMP BOUNDDRAIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=4 ad=4 as=4 pd=24 ps=24
* 59 kohm from VOUT, so that the gate pole lies above 4 MHz, well above the 20 mA unity-gain frequency
XRG VOUT GATE VSS sky130_fd_pr__res_high_po w=1 l=180
XMGOFF GATE EN VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* driver bound, 25 times the feed, 100 uA
* Enough to take the gate within 0.3 V of VSS in dropout at 20 mA. The current limit lowers it.
XMBOUND BOUNDDRAIN BOUND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=25 ad=12.5 as=12.5 pd=75 ps=75
XMPF BOUND PBIAS VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=4 ad=8 as=8 pd=40 ps=40
XMNB BOUND BOUND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMNBOFF BOUND ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* loop probe, 0 V
* The loop bench injects here. Both loops of the block, the voltage loop and the current limit, pass through the pass gate.
VLOOP PASSGATE GATE 0

* pass device, 600 um
XMPASS VREG PASSGATE VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=60 ad=300 as=300 pd=1320 ps=1320

* current sense, one tenth of a pass finger
* The cascode holds the sense drain near VREG, so the sense ratio holds in dropout too, where the pass device is in triode.
XMSENSE SENSEDRAIN PASSGATE VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMCAS SENSE CASCODE SENSEDRAIN VOUT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=10 as=10 pd=44 ps=44
XMREP CASCODE CASCODE VREG VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMREPB CASCODE REFBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=2 as=2 pd=12 ps=12

* current limit, 80 uA of sense against the bias
* Sense current above the reference flows in XMNX, and a fifth of it is taken from the bound's feed.
XMPR REFBIAS PBIAS VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=4 as=4 pd=20 ps=20
XMNRD REFBIAS REFBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=1 as=1 pd=5 ps=5
XMNR SENSE REFBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=40 ad=40 as=40 pd=240 ps=240
XMNROFF REFBIAS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMNX SENSE SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=5 ad=5 as=5 pd=30 ps=30
XMNXM BOUND SENSEFILTER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1 as=1 pd=5 ps=5

* current-limit compensation, 1 Mohm and 3.2 pF
* A 50 kHz pole well below the gate pole. Without it the limit loop crosses unity above 10 MHz with less than 35 degrees of phase margin.
XRF SENSE SENSEFILTER VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCF SENSEFILTER VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends
