control quiescent current from VOUT
.include ../cells/active_diode.spice
.include ../cells/control.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* VOUT at the open-circuit peak, ramped so that every latch starts reset
VOUTS VOUTS 0 PWL(0 0 5u {vpeak})
ROUT VOUTS VOUT 0.1

* switch nodes at their sources, then high from 80 us
VSW SW 0 PWL(0 0 80u 0 81u {vpeak})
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

* codes 15, 0 from 45 us, 15 again from 75 us, through kit buffers
VCODE CODE 0 PWL(0 {vdd} 45u {vdd} 45.1u 0 75u 0 75.1u {vdd})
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
save i(VOUTS) v(PG) v(GN1) v(GN2)
tran 10n 115u 0 20n

* average each state after it settles
meas tran low15 avg i(VOUTS) from=25u to=45u
meas tran low0 avg i(VOUTS) from=55u to=75u
meas tran high15 avg i(VOUTS) from=95u to=115u
meas tran pgmin min v(PG) from=20u to=115u
meas tran gatemax max v(GN1) from=20u to=80u
meas tran gate2max max v(GN2) from=20u to=80u

* fail unless enabled and idle
if pgmin < 2.5
  echo "error: power-good low while measuring"
  quit 1
end
if gatemax > 1 | gate2max > 1
  echo "error: a switch turned on while measuring"
  quit 1
end

let iq_low = -low15 * 1e6
let iq_code0 = -low0 * 1e6
let iq_high = -high15 * 1e6
let iq = iq_low
if iq_high > iq_low
  let iq = iq_high
end
echo "iq_ua = $&iq"
echo "iq_low_ua = $&iq_low"
echo "iq_code0_ua = $&iq_code0"
echo "iq_high_ua = $&iq_high"
.endc
.end
