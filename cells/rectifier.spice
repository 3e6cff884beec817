* rectifier
.subckt rectifier AC1 AC2 VOUT S1 S2 VSS IBIAS REF VDD
+ C1B0 C1B1 C1B2 C1B3 C2B0 C2B1 C2B2 C2B3 LATE1_L LATE2_L Q1_L PG_L REGEN VREG

Xbridge AC1 AC2 VOUT GN1 GN2 S1 S2 VSS bridge
Xcontrol AC1 AC2 GN1 GN2 S1 S2 VOUT VSS IBIAS REF VDD
+ C1B0 C1B1 C1B2 C1B3 C2B0 C2B1 C2B2 C2B3 LATE1_L LATE2_L Q1_L PG_L PG IBREG IBCL control

* supply blocks on VOUT
Xclamp VOUT REF IBCL VSS clamp
Xupregen REGEN REGEN_H VDD VOUT VSS level_up
Xregulator VOUT VREG REF IBREG PG REGEN_H VSS regulator

* gate wire estimates
CGN1 GN1 VSS 0.3p
CGN2 GN2 VSS 0.3p
.ends
