* rectifier control
.subckt control AC1 AC2 GN1 GN2 S1 S2 VOUT VSS IBIAS REF VDD
+ C1B0 C1B1 C1B2 C1B3 C2B0 C2B1 C2B2 C2B3 LATE1_L LATE2_L Q1_L PG_L PG IBREG IBCL

Xbias IBIAS PG IB1 IB2 IBPG IBREG IBCL VOUT VSS bias
Xpowergood VOUT REF IBPG PG VSS powergood

* side 1 and side 2
Xside1 AC1 S1 GN1 PG D1B0 D1B1 D1B2 D1B3 IB1 LATE1 Q1 VOUT VSS active_diode
Xside2 AC2 S2 GN2 PG D2B0 D2B1 D2B2 D2B3 IB2 LATE2 Q2 VOUT VSS active_diode

* codes up to VOUT
Xup10 C1B0 D1B0 VDD VOUT VSS level_up
Xup11 C1B1 D1B1 VDD VOUT VSS level_up
Xup12 C1B2 D1B2 VDD VOUT VSS level_up
Xup13 C1B3 D1B3 VDD VOUT VSS level_up
Xup20 C2B0 D2B0 VDD VOUT VSS level_up
Xup21 C2B1 D2B1 VDD VOUT VSS level_up
Xup22 C2B2 D2B2 VDD VOUT VSS level_up
Xup23 C2B3 D2B3 VDD VOUT VSS level_up

* status down to the logic rail
Xdown1 LATE1 LATE1_L VDD VSS level_down
Xdown2 LATE2 LATE2_L VDD VSS level_down
Xdownq Q1 Q1_L VDD VSS level_down
Xdownpg PG PG_L VDD VSS level_down

* wire estimates
CPG PG VSS 50f
CIB1 IB1 VSS 30f
CIB2 IB2 VSS 30f
CIBPG IBPG VSS 30f
CD10 D1B0 VSS 20f
CD11 D1B1 VSS 20f
CD12 D1B2 VSS 20f
CD13 D1B3 VSS 20f
CD20 D2B0 VSS 20f
CD21 D2B1 VSS 20f
CD22 D2B2 VSS 20f
CD23 D2B3 VSS 20f
.ends
