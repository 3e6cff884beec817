gate stress under a coil surge to 6.2 V with the clamp
.include ../cells/active_diode.spice
.include ../cells/control.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* run length
* One cycle at the corner's peak, 10 cycles of surge and one cycle after it.
* VOUT starts at 0.92 of the peak, near its active level.
.param cycles_before = 1
.param cycles_surge = 10
.param cycles_after = 1
.param vstart = {0.92 * vpeak}
.param tsurge = {cycles_before / fin}
.param tback = {(cycles_before + cycles_surge) / fin}
.csparam tstop = {(cycles_before + cycles_surge + cycles_after) / fin}
.csparam t_surge = {cycles_before / fin}
.csparam t_back = {(cycles_before + cycles_surge) / fin}

* coil, parallel tank with wL = 40 ohm and Q = 20
.param twopi = 6.283185307179586
.param lcoil = {40 / (twopi * fin)}
.param ccoil = {1 / (twopi * fin * 40)}
.param emf = {vpeak * 802 / 800}
.param emf_step = {(6.2 - vpeak) * 802 / 800}

* EMF, stepped at zero crossings
* The surge sources start at phase zero on whole cycles, so the sum is one sine
* whose amplitude steps from the corner's peak to 6.2 V and back.
VEMF EMF EMF2 SIN(0 {emf} {fin})
VSURGE EMF2 EMF3 SIN(0 {emf_step} {fin} {tsurge})
VBACK EMF3 T2 SIN(0 {-emf_step} {fin} {tback})
RSERIES EMF T1 2
LTANK T1 T2 {lcoil}
CTANK T1 T2 {ccoil}
RTANK T1 T2 800
RFLOAT T2 0 1G
VM1 T1 AC1 0
VM2 T2 AC2 0

* tank at its steady state
* ITANK drives the inductor's zero-crossing current for the operating point and
* is released within 1 ns, as in the turn-off deck.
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
* Power-good rises on the step to 1.2 V, so the comparators start through their
* own hold. The clamp's trip lies above 10 V until then.
VREFS REFS 0 PWL(0 2.4 1u 2.4 1.02u 1.2)
RREF REFS REF 10k

* bridge, control and clamp as in the rectifier, without the regulator
* The regulator's bias output is returned to the logic rail. VCLAMP reads the
* clamp's current.
Xbridge AC1 AC2 VOUT GN1 GN2 S1 S2 0 bridge
Xcontrol AC1 AC2 GN1 GN2 S1 S2 VOUT 0 IBIAS REF VDD
+ C1B0 C1B1 C1B2 C1B3 C2B0 C2B1 C2B2 C2B3 LATE1_L LATE2_L Q1_L PG_L PG VDD IBCL control
VCLAMP VOUT VCL 0
Xclamp VCL REF IBCL 0 clamp
CGN1 GN1 0 0.3p
CGN2 GN2 0 0.3p

* codes held at 1 through kit buffers
VCODE CODE 0 0
XB13 CODE 0 0 VDD VDD C1B3 sky130_fd_sc_hd__buf_2
XB12 CODE 0 0 VDD VDD C1B2 sky130_fd_sc_hd__buf_2
XB11 CODE 0 0 VDD VDD C1B1 sky130_fd_sc_hd__buf_2
XB10 VDD 0 0 VDD VDD C1B0 sky130_fd_sc_hd__buf_2
XB23 CODE 0 0 VDD VDD C2B3 sky130_fd_sc_hd__buf_2
XB22 CODE 0 0 VDD VDD C2B2 sky130_fd_sc_hd__buf_2
XB21 CODE 0 0 VDD VDD C2B1 sky130_fd_sc_hd__buf_2
XB20 VDD 0 0 VDD VDD C2B0 sky130_fd_sc_hd__buf_2

* status outputs into kit buffers
XRQ Q1_L 0 0 VDD VDD Q1_B sky130_fd_sc_hd__buf_2
XRPG PG_L 0 0 VDD VDD PG_B sky130_fd_sc_hd__buf_2
XRL1 LATE1_L 0 0 VDD VDD LATE1_B sky130_fd_sc_hd__buf_2
XRL2 LATE2_L 0 0 VDD VDD LATE2_B sky130_fd_sc_hd__buf_2

* KLU, gear integration and a tight truncation error for the latches
.options klu method=gear trtol=1

.control
set noaskquit
save v(VOUT) v(AC1) v(AC2) i(VCLAMP)
echo "running the surge"
tran 5n $&tstop 0 10n
set filetype = binary
write surge.raw v(VOUT) v(AC1) v(AC2) i(VCLAMP)

* gate stress, the larger of VOUT and VOUT less the lower switch node
* The first cycle is measured apart. Until the comparators start, 1.4 us in,
* one side conducts through its body diode with VOUT precharged, which no surge
* causes, and at ff_cold that alone gives about 5.49 V.
let ac_low = (v(AC1) + v(AC2) - abs(v(AC1) - v(AC2))) / 2
let span = v(VOUT) - ac_low
let stress = (v(VOUT) + span + abs(v(VOUT) - span)) / 2
meas tran start_stress max stress from=0 to=$&t_surge
meas tran surge_stress max stress from=$&t_surge to=$&tstop
let start_stress_v = start_stress
let stress_v = surge_stress
let vout_max_v = vecmax(v(VOUT))

* clamp current, peak over the run and average over the surge
let clamp_peak_ma = 1000 * vecmax(i(VCLAMP))
meas tran i_surge avg i(VCLAMP) from=$&t_surge to=$&t_back
let clamp_avg_ma = 1000 * i_surge

echo "stress_v = $&stress_v"
echo "start_stress_v = $&start_stress_v"
echo "vout_max_v = $&vout_max_v"
echo "clamp_peak_ma = $&clamp_peak_ma"
echo "clamp_avg_ma = $&clamp_avg_ma"
.endc
.end
