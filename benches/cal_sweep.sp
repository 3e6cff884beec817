rectifier at a held offset code
.include ../cells/active_diode.spice
.include ../cells/control.spice
.include ../cells/rectifier.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* run length
* VOUT starts at 0.92 of the peak, the calibrated level at tt, so that the
* last ten of the 16 cycles are close to settled. The figures still take the
* load capacitor's energy change over the window into account.
.param code = 0
.param cycles = 16
.param vstart = {0.92 * vpeak}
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

* status outputs into kit buffers
XRQ Q1_L 0 0 VDD VDD Q1_B sky130_fd_sc_hd__buf_2
XRPG PG_L 0 0 VDD VDD PG_B sky130_fd_sc_hd__buf_2
XRL1 LATE1_L 0 0 VDD VDD LATE1_B sky130_fd_sc_hd__buf_2
XRL2 LATE2_L 0 0 VDD VDD LATE2_B sky130_fd_sc_hd__buf_2

* held code, both sides
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
VB0 L0 0 {bit0 * vdd}
VB1 L1 0 {bit1 * vdd}
VB2 L2 0 {bit2 * vdd}
VB3 L3 0 {bit3 * vdd}

* logic output impedance
RL13 L3 A13 200
RL12 L2 A12 200
RL11 L1 A11 200
RL10 L0 A10 200
RL23 L3 A23 200
RL22 L2 A22 200
RL21 L1 A21 200
RL20 L0 A20 200

* code outputs through kit buffers
XB13 A13 0 0 VDD VDD C1B3 sky130_fd_sc_hd__buf_2
XB12 A12 0 0 VDD VDD C1B2 sky130_fd_sc_hd__buf_2
XB11 A11 0 0 VDD VDD C1B1 sky130_fd_sc_hd__buf_2
XB10 A10 0 0 VDD VDD C1B0 sky130_fd_sc_hd__buf_2
XB23 A23 0 0 VDD VDD C2B3 sky130_fd_sc_hd__buf_2
XB22 A22 0 0 VDD VDD C2B2 sky130_fd_sc_hd__buf_2
XB21 A21 0 0 VDD VDD C2B1 sky130_fd_sc_hd__buf_2
XB20 A20 0 0 VDD VDD C2B0 sky130_fd_sc_hd__buf_2

* KLU and gear integration, as in the whole-circuit deck
.options klu method=gear trtol=1

.control
save v(AC1) v(AC2) i(VM1) i(VM2) v(VOUT) v(VDDS) i(VDDS) v(REFS) i(VREFS) i(VS1) i(VS2)
+ v(XDUT.GN1) v(XDUT.GN2) v(XDUT.PG)
+ v(XDUT.XCONTROL.D1B0) v(XDUT.XCONTROL.D1B1) v(XDUT.XCONTROL.D1B2) v(XDUT.XCONTROL.D1B3)
+ v(XDUT.XCONTROL.D2B0) v(XDUT.XCONTROL.D2B1) v(XDUT.XCONTROL.D2B2) v(XDUT.XCONTROL.D2B3)
tran 5n $&tstop 0 10n
set filetype = binary
write cal_sweep.raw v(AC1) v(AC2) i(VM1) i(VM2) v(VOUT) v(VDDS) i(VDDS) v(REFS) i(VREFS) i(VS1) i(VS2)
+ v(XDUT.GN1) v(XDUT.GN2) v(XDUT.PG)
+ v(XDUT.XCONTROL.D1B0) v(XDUT.XCONTROL.D1B1) v(XDUT.XCONTROL.D1B2) v(XDUT.XCONTROL.D1B3)
+ v(XDUT.XCONTROL.D2B0) v(XDUT.XCONTROL.D2B1) v(XDUT.XCONTROL.D2B2) v(XDUT.XCONTROL.D2B3)
.endc
.end
