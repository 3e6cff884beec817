* reverse-current detector
.subckt detector CLK INP INN EN LATE VOUT VSS

* enable complement
* minimum size, logic only
XMPE ENB EN VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMNE ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2

* clock input
* minimum size, so that it hardly loads the comparator output
* To sample later, insert inverter pairs between CLKB and the tail gate.
XMPD1 CLKB CLK VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMND1 CLKB CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2

* tail gate, low while CLK is low and EN is high
* 2 um to switch the tail and the release stage within 0.3 ns
XMPD2 TAILG CLKB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XMPD3 TAILG EN VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XMND2 TAILG CLKB NAND VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XMND3 NAND EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5

* integrator release, two stages after the tail gate
* The tail must charge TAIL before DA and DB can integrate, and that sets most of the sample delay.
* 2 um output for the reset switches and the latch clock
XMPD4 RELEASE TAILG VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMND4 RELEASE TAILG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
XMPD5 RST RELEASE VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XMND5 RST RELEASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* integrator tail
* 6 um by 1 um gives about 400 uA at VOUT = 4.25 V, the input pair then in moderate inversion
XMT TAILS TAILG VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 nf=1 ad=3 as=3 pd=13 ps=13
* opens once the latch has decided, so that DA and DB stop short of VOUT
* twice the tail width, so it adds little drop
XMTD TAIL DECIDED TAILS VOUT sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=6 as=6 pd=26 ps=26

* input pair, integrating into DA and DB from VSS once RST falls
* 300 um2 each for 1 mV of offset sigma, separate instances
XMIP DA INP TAIL VOUT sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=15 ad=150 as=150 pd=615 ps=615
XMIN DB INN TAIL VOUT sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=15 ad=150 as=150 pd=615 ps=615
* minimum reset switches, which kick DA and DB least as they open
XMRDA DA RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMRDB DB RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* latch clock
* 2 um for four precharge gates
XMPC EVAL RST VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XMNC EVAL RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* latch inputs, off until DA and DB pass the NMOS threshold
* 16 um2 each, their offset divided by the integrator gain of about 10
XMXA XA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=2 ad=8 as=8 pd=34 ps=34
XMXB XB DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=2 ad=8 as=8 pd=34 ps=34

* regenerative pair
* 4 um2 each, behind the integrator gain and the latch inputs
XMLA OA OB XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=2 as=2 pd=10 ps=10
XMLB OB OA XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=2 as=2 pd=10 ps=10
XMPA OA OB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=2 as=2 pd=10 ps=10
XMPB OB OA VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=2 as=2 pd=10 ps=10

* precharge while EVAL is low
* minimum size. XA and XB settle a threshold below OA and OB through the latch pair, so they need no switch of their own.
XMQA OA EVAL VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMQB OB EVAL VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* decision flag, high once OA or OB has fallen
* minimum size, equal loads on OA and OB
XMPF1 DECIDED OA VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMPF2 DECIDED OB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMNF1 DECIDED OA NF1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMNF2 NF1 OB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* latch output buffers
* minimum size and equal, so that OA and OB carry the same load in every state of the hold latch
XMPSA SA OA VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMNSA SA OA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
XMPSB SB OB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMNSB SB OB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2

* hold latch, set by SB, cleared by SA or ENB
* NOR gates, 2 um PMOS for the stacks
XMPH1 HP1 SA VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XMPH2 HP2 ENB HP1 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XMPH3 HOLD HOLDB HP2 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XMNH1 HOLD SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
XMNH2 HOLD ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
XMNH3 HOLD HOLDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
XMPH4 HP4 SB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XMPH5 HOLDB HOLD HP4 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XMNH4 HOLDB SB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
XMNH5 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2

* output inverter
* 2 um PMOS for the down shifter and its wire
XMPO LATE HOLDB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XMNO LATE HOLDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
.ends
