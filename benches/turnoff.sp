turn-off delay at code zero
.include ../cells/active_diode.spice
.include ../cells/control.spice
.include ../cells/rectifier.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* run length
* VOUT starts at 0.91 of the peak, near its level at the slow corners, and
* the tank at its steady state, so that the last three turn-offs of each side
* of the 5 cycles are close to settled.
.param cycles = 5
.param vstart = {0.91 * vpeak}
.csparam tstop = {cycles / fin}

* coil, parallel tank with wL = 40 ohm and Q = 20
.param twopi = 6.283185307179586
.param lcoil = {40 / (twopi * fin)}
.param ccoil = {1 / (twopi * fin * 40)}
.param emf = {vpeak * 802 / 800}
VEMF EMF T2 SIN(0 {emf} {fin})
RSERIES EMF T1 2
LTANK T1 T2 {lcoil}
CTANK T1 T2 {ccoil}
RTANK T1 T2 800
RFLOAT T2 0 1G
VM1 T1 AC1 0
VM2 T2 AC2 0

* tank at its steady state
* At the EMF's zero crossing CTANK is at 0 V and LTANK carries its negative
* peak, the tank amplitude over wL. The amplitude is the peak less the drop in
* RSERIES of the bridge current's fundamental, twice the load current.
* An operating point cannot hold an inductor current and uic would raise
* power-good at once, so ITANK drives that current through LTANK for the
* operating point and is released within 1 ns.
.param itank = {-(vpeak - 4 * vstart / 225) / 40}
ITANK T2 T1 PWL(0 {itank} 1n 0)

* off-chip load, precharged
CLOAD VOUT 0 1u
RLOAD VOUT 0 225
.ic v(VOUT) = {vstart}

* source returns
VS1 S1 0 0
VS2 S2 0 0

* logic rail and bias current
VDDS VDDS 0 {vdd}
RDD VDDS VDD 1
CDD VDD 0 100n
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 10Meg

* reference, high for the first microsecond
* At 2.4 V the power-good rise point lies above the precharged VOUT, so
* power-good rises on the step to 1.2 V and the comparators start through
* their own hold, as after a body-diode start-up.
VREFS REFS 0 PWL(0 2.4 1u 2.4 1.02u 1.2)
RREF REFS REF 10k

XDUT AC1 AC2 VOUT S1 S2 0 IBIAS REF VDD
+ C1B0 C1B1 C1B2 C1B3 C2B0 C2B1 C2B2 C2B3 LATE1_L LATE2_L Q1_L PG_L 0 VREG rectifier

* raw-output mode, regulator off
CVREG VREG 0 1u

* codes held at zero through kit buffers
VCODE CODE 0 0
XB13 CODE 0 0 VDD VDD C1B3 sky130_fd_sc_hd__buf_2
XB12 CODE 0 0 VDD VDD C1B2 sky130_fd_sc_hd__buf_2
XB11 CODE 0 0 VDD VDD C1B1 sky130_fd_sc_hd__buf_2
XB10 CODE 0 0 VDD VDD C1B0 sky130_fd_sc_hd__buf_2
XB23 CODE 0 0 VDD VDD C2B3 sky130_fd_sc_hd__buf_2
XB22 CODE 0 0 VDD VDD C2B2 sky130_fd_sc_hd__buf_2
XB21 CODE 0 0 VDD VDD C2B1 sky130_fd_sc_hd__buf_2
XB20 CODE 0 0 VDD VDD C2B0 sky130_fd_sc_hd__buf_2

* status outputs into kit buffers
XRQ Q1_L 0 0 VDD VDD Q1_B sky130_fd_sc_hd__buf_2
XRPG PG_L 0 0 VDD VDD PG_B sky130_fd_sc_hd__buf_2
XRL1 LATE1_L 0 0 VDD VDD LATE1_B sky130_fd_sc_hd__buf_2
XRL2 LATE2_L 0 0 VDD VDD LATE2_B sky130_fd_sc_hd__buf_2

* KLU, gear integration and a tight truncation error for the latches
* KLU factors this many devices faster than the sparse solver. Trapezoidal
* integration at the 10 ns step cap mis-solved the comparator latch into lone
* 4 ns gate pulses, and gear integration with the default trtol still left
* 2 to 7 ns pulses at ff_cold and ss_cold.
.options klu method=gear trtol=1

.control
save v(AC1) v(AC2) v(VOUT) v(XDUT.GN1) v(XDUT.GN2)
tran 5n $&tstop 0 10n
set filetype = binary
write turnoff.raw v(AC1) v(AC2) v(VOUT) v(XDUT.GN1) v(XDUT.GN2)
.endc
.end
