passive bridge reference
* The bridge alone, with both NMOS gates tied low: the body diodes and the
* cross-coupled PMOS carry all of the current, and there is no control.

* run length
* VOUT starts near the passive level so that the last ten of the 40 cycles
* are close to settled.
.param cycles = 40
.param vstart = {0.78 * vpeak}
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

* gates held low through the bench
VGATE GATE 0 0
RGN1 GATE GN1 1k
RGN2 GATE GN2 1k

XBRIDGE AC1 AC2 VOUT GN1 GN2 S1 S2 0 bridge

* gate wire estimates, as in the rectifier
CGN1 GN1 0 0.3p
CGN2 GN2 0 0.3p

.options klu method=gear

.control
save v(AC1) v(AC2) i(VM1) i(VM2) v(VOUT) i(VS1) i(VS2) v(GN1) v(GN2)
tran 5n $&tstop 0 10n
set filetype = binary
write passive.raw v(AC1) v(AC2) i(VM1) i(VM2) v(VOUT) i(VS1) i(VS2) v(GN1) v(GN2)
.endc
.end
