regulated output, whole circuit from coil on
.include ../cells/active_diode.spice
.include ../cells/control.spice
.include ../cells/rectifier.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* run length
* VREG charges at the current limit from power-good on and enters its band
* in about cycle 15, and both sides freeze by about cycle 14, so the last five
* of 28 cycles follow both with margin. A run in which VREG enters its band
* later fails.
.param cycles = 28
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

* off-chip capacitors, VOUT unloaded
CLOAD VOUT 0 1u

* sensor node on VREG, 20 mA at 3.3 V
CVREG VREG VESR 1u
RESR VESR 0 10m
RVREG VREG 0 165

* source returns
VS1 S1 0 0
VS2 S2 0 0

* logic rail, bias current and reference
VDDS VDDS 0 {vdd}
RDD VDDS VDD 1
CDD VDD 0 100n
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 10Meg
VREFS REFS 0 1.2
RREF REFS REF 10k

XDUT AC1 AC2 VOUT S1 S2 0 IBIAS REF VDD
+ C1B0 C1B1 C1B2 C1B3 C2B0 C2B1 C2B2 C2B3 LATE1_L LATE2_L Q1_L PG_L VDD VREG rectifier

* logic input pins
* Each input drives one cell of the routed logic, so it is loaded by that
* cell's typical Liberty pin capacitance: clk a clkbuf_8, the others a
* clkdlybuf4s15_1.
CQ1 Q1_L 0 3.917f
CPG PG_L 0 2.199f
CL1 LATE1_L 0 2.199f
CL2 LATE2_L 0 2.199f
ASAMPLE [Q1_L PG_L LATE1_L LATE2_L] [CLK RSTN L1 L2] tologic
.model tologic adc_bridge in_low = {vdd / 2} in_high = {vdd / 2}

* calibration logic
ACAL [CLK RSTN L1 L2] [K13 K12 K11 K10 K23 K22 K21 K20 K1F K2F] cal
.model cal d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cal_ctrl_cosim.vvp"]
ADRIVE [K13 K12 K11 K10 K23 K22 K21 K20 K1F K2F] [L13 L12 L11 L10 L23 L22 L21 L20 F1 F2] fromlogic
.model fromlogic dac_bridge out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n

* logic output impedance
RL13 L13 A13 200
RL12 L12 A12 200
RL11 L11 A11 200
RL10 L10 A10 200
RL23 L23 A23 200
RL22 L22 A22 200
RL21 L21 A21 200
RL20 L20 A20 200

* code outputs through kit buffers
XB13 A13 0 0 VDD VDD C1B3 sky130_fd_sc_hd__buf_2
XB12 A12 0 0 VDD VDD C1B2 sky130_fd_sc_hd__buf_2
XB11 A11 0 0 VDD VDD C1B1 sky130_fd_sc_hd__buf_2
XB10 A10 0 0 VDD VDD C1B0 sky130_fd_sc_hd__buf_2
XB23 A23 0 0 VDD VDD C2B3 sky130_fd_sc_hd__buf_2
XB22 A22 0 0 VDD VDD C2B2 sky130_fd_sc_hd__buf_2
XB21 A21 0 0 VDD VDD C2B1 sky130_fd_sc_hd__buf_2
XB20 A20 0 0 VDD VDD C2B0 sky130_fd_sc_hd__buf_2

* KLU and gear integration
* KLU factors this many devices faster than the sparse solver. Trapezoidal
* integration at the 10 ns step cap mis-solved the comparator latch into lone
* 4 ns gate pulses and skipped cycles, gear integration does not. ngspice holds
* trtol at 1 in a deck with XSPICE devices, so it is stated here as run.
.options klu method=gear trtol=1

.control
save v(AC1) v(AC2) i(VM1) i(VM2) v(VOUT) v(VREG) v(VDDS) i(VDDS) v(REFS) i(VREFS) i(VS1) i(VS2)
+ v(XDUT.GN1) v(XDUT.GN2) v(XDUT.PG) v(F1) v(F2)
+ v(XDUT.XCONTROL.XSIDE1.XDETECTOR.RST) v(XDUT.XCONTROL.XSIDE2.XDETECTOR.RST)
+ v(C1B0) v(C1B1) v(C1B2) v(C1B3) v(C2B0) v(C2B1) v(C2B2) v(C2B3)
tran 5n $&tstop 0 10n
set filetype = binary
write regulated.raw v(AC1) v(AC2) i(VM1) i(VM2) v(VOUT) v(VREG) v(VDDS) i(VDDS) v(REFS) i(VREFS) i(VS1) i(VS2)
+ v(XDUT.GN1) v(XDUT.GN2) v(XDUT.PG) v(F1) v(F2)
+ v(XDUT.XCONTROL.XSIDE1.XDETECTOR.RST) v(XDUT.XCONTROL.XSIDE2.XDETECTOR.RST)
+ v(C1B0) v(C1B1) v(C1B2) v(C1B3) v(C2B0) v(C2B1) v(C2B2) v(C2B3)
.endc
.end
