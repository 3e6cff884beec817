* active diode
.subckt active_diode AC S GN EN D0 D1 D2 D3 IB LATE Q VOUT VSS

Xcomparator AC S EN D0 D1 D2 D3 IB Q VOUT VSS comparator
Xdriver Q GN VOUT VSS driver
Xdetector Q AC S EN LATE VOUT VSS detector

* wire estimates
CQ Q VSS 20f
CLATE LATE VSS 10f
.ends
