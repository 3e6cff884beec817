model parameters of the control supply currents
.include ../cells/active_diode.spice
.include ../cells/control.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* VOUT at the open-circuit peak, ramped so that every latch starts reset
VOUTS VOUTS 0 PWL(0 0 5u {vpeak})
ROUT VOUTS VOUT 0.1

* switch nodes held at their sources
VSW SW 0 0
RAC1 SW AC1 0.5
RAC2 SW AC2 0.5
VS1 S1 0 0
VS2 S2 0 0

* bridge as the gate load, its VOUT pin on the switch nodes so that no switch conducts
Xbridge AC1 AC2 SW GN1 GN2 S1 S2 0 bridge

* logic rail, bias current and reference
VDDS VDDS 0 {vdd}
RDD VDDS VDD 1
CDD VDD 0 100n
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 10Meg
VREFS REFS 0 1.2
RREF REFS REF 10k

XCONTROL AC1 AC2 GN1 GN2 S1 S2 VOUT 0 IBIAS REF VDD
+ C1B0 C1B1 C1B2 C1B3 C2B0 C2B1 C2B2 C2B3 LATE1_L LATE2_L Q1_L PG_L PG IBREG IBCL control

* code 0 through kit buffers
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

.control
save i(VOUTS) i(VDDS) i(VREFS) v(VDDS) v(REFS) v(PG) v(GN1) v(GN2)
tran 10n 20u 0 20n

* average once settled
meas tran supply avg i(VOUTS) from=15u to=20u
meas tran rail avg i(VDDS) from=15u to=20u
meas tran reference avg i(VREFS) from=15u to=20u
meas tran pgmin min v(PG) from=12u to=20u
meas tran gatemax max v(GN1) from=12u to=20u
meas tran gate2max max v(GN2) from=12u to=20u

* fail unless enabled and idle
if pgmin < 2.5
  echo "error: power-good low while measuring"
  quit 1
end
if gatemax > 1 | gate2max > 1
  echo "error: a switch turned on while measuring"
  quit 1
end
let iq = -supply * 1e6
let prail = -(rail * v(VDDS)[0] + reference * v(REFS)[0]) * 1e6
echo "iq_ua = $&iq"
echo "prail_uw = $&prail"
.endc
.end
