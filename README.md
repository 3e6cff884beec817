# enwind-rectifier

enwind-rectifier is a self-calibrating active full-wave rectifier IP in SKY130 for the inductive power receiver of a battery-free sensor node. It takes a 5 V peak, 200 kHz coil voltage and delivers 20 mA of DC into an off-chip 225 ohm load on 1 uF. A linear regulator can take that output down to 3.3 V for the sensor node, and a clamp keeps the bridge within its gate rating when the coil's coupling rises. Every device is a 5 V g5v0d10v5 transistor, a kit poly resistor or a kit MIM capacitor.

Two cross-coupled PMOS switches and two NMOS active diodes form the bridge. Each NMOS is switched by its own common-gate comparator, whose turn-off trip a 4-bit switched-current DAC moves ahead of the zero crossing, through a NOR latch and a tapered driver. A reverse-current detector samples the switch node as the switch turns off, and the calibration logic raises each code while its detector sees reverse current. The codes are found again at every start-up, so the turn-off delay is cancelled at whatever corner the part is in.

## Block diagram

```
  coil (bench)                    bridge                         off-chip
  E, 2 ohm, tank --- AC1 ---+--[MP1]--+---------- VOUT ---+-- 1 uF -- 225 ohm
                            +--[MN1]--+ S1                 |
                            |    ^GN1                      +--> control supply
                   AC2 -----+--[MP2]-- VOUT
                            +--[MN2]-- S2
                                 ^GN2

  each side n (VOUT domain)
    ACn, Sn --> comparator (common gate, 4-bit DAC, NOR latch) --Qn--> driver --> GNn
    ACn, Sn, Qn --> detector (delay chain, latched comparator) --> LATEn

  shared (VOUT domain)   bias <-- IBIAS        powergood <-- VOUT divider, REF

  supply (VOUT domain)
    VOUT --> clamp (VOUT divider vs REF, hysteretic comparator, NMOS shunt to VSS), always on
    VOUT --> regulator (PMOS pass, error amplifier on a VREG divider vs REF, current limit) --> VREG -- 1 uF -- sensor node
             enabled by PG and REGEN

  logic rail VDD (1.8 V)
    Q1, PG, LATE1, LATE2 --level_down--> cal_ctrl --CODE1, CODE2--level_up--> comparators
    REGEN --level_up--> regulator
```

| Block | File | Function | View simulated |
|---|---|---|---|
| bridge | cells/bridge.spice | MP1, MP2, MN1, MN2, each 30 parallel instances | schematic |
| comparator | cells/comparator.spice, layout/comparator.py | common-gate comparator, switched-current DAC, NOR latch with blanking and re-arm | extracted layout |
| driver | cells/driver.spice, layout/driver.py | tapered inverters into the 6 pF switch gate | extracted layout |
| detector | cells/detector.spice, layout/detector.py | delay chain matched to the driver, latched comparator, LATE latch | extracted layout |
| powergood | cells/powergood.spice | res_high_po divider and hysteretic comparator, 2.7 V rise, 2.4 V fall | schematic |
| bias | cells/bias.spice | mirrors of the bench's 10 uA | schematic |
| clamp | cells/clamp.spice | res_high_po divider of VOUT with a capacitive divider beside it, hysteretic comparator against REF, NMOS shunt | schematic |
| regulator | cells/regulator.spice | 600 um PMOS pass device, error amplifier on a res_high_po divider of VREG, gate driver, current limit, enable from PG and REGEN | schematic |
| level_up, level_down | cells/level_up.spice, cells/level_down.spice | VDD to VOUT and VOUT to VDD | schematic |
| cal_ctrl | rtl/cal_ctrl.sv | calibration logic, co-simulated through d_cosim | RTL |
| hierarchy | cells/active_diode.spice, cells/control.spice, cells/rectifier.spice | connections only | |

The top cell is the rectifier subcircuit of cells/rectifier.spice:

| Port | Direction | Domain | Function |
|---|---|---|---|
| AC1, AC2 | analog | coil | coil terminals and switch nodes |
| VOUT | output | VOUT | rectified output and supply of the control, to the 1 uF capacitor and the load |
| S1, S2 | analog | ground | sources of the NMOS switches and their comparators' reference inputs, to ground at the board |
| VSS | ground | ground | substrate and control ground |
| IBIAS | input | VOUT | bias current, 10 uA into the pin |
| REF | input | VOUT | 1.2 V reference of power-good, the clamp and the regulator, through 10 kohm; present before the coil drives VOUT |
| VDD | supply | VDD | 1.8 V logic rail of the level shifters |
| C1B0 to C1B3, C2B0 to C2B3 | input | VDD | offset codes of the two comparators, bit 0 the LSB |
| LATE1_L, LATE2_L | output | VDD | detector flags, high if the switch still carried reverse current at turn-off |
| Q1_L | output | VDD | side 1 comparator output, the calibration clock |
| PG_L | output | VDD | power-good, high from 2.7 V rising to 2.4 V falling on VOUT |
| REGEN | input | VDD | mode: low for the raw output, high to run the regulator once power-good is high |
| VREG | output | VREG | regulated 3.3 V for up to 20 mA, to a 1 uF ceramic capacitor, at 0 V while the regulator is off |

Schematics are simulated with junction areas on every device and estimated wire loads on the nets between blocks. The comparator, the driver and the detector are simulated everywhere as the netlists that signoff extracts from their layouts, with their wiring capacitance. Every whole-circuit deck uses gear integration with trtol=1, also where the codes are held by sources. At ngspice's default trtol of 7, which a deck without XSPICE devices keeps, a long step across a latch edge can solve a comparator's latch into its other state, which shows as a false extra gate pulse.

The regulator is the only feedback amplifier. Its voltage loop runs through the pass device and the 1 uF on VREG, whose output pole is dominant, and its current limit is a second loop through the pass gate that holds while VREG charges after power-good. The reg_stability row judges the phase margin of both, the voltage loop at 0.1 and 20 mA and the current limit in limit, at every corner, on a loop-gain bench broken at the pass gate. The clamp is a comparator with hysteresis, not a linear loop, and the comparators and the detector run open loop. No block is self-biased: the bias current and the 1.2 V reference come from the bench. The start-up that the design does have, from VOUT = 0 through the body diodes to power-good, is the startup row below, and with REGEN high the regulated row covers VREG's charge after it.

REGEN selects the mode. With REGEN low (raw output) the regulator is off and draws under 1 uA, VREG stays at 0 V, and VOUT carries the rectifier's output for the load, which is the condition of every rectifier row. With REGEN high (regulated output) the regulator turns on once power-good is high, charges the 1 uF on VREG at its current limit of about 60 mA and then holds VREG at 3.3 V for up to 20 mA. The clamp is on in both modes and from coil on.

## Results

The figures come from the CI run of 20 December 2026, .ci/run on a clean clone of 4d3985f with an empty HOME: `signoff run` on signoff/rectifier.toml, signoff/comparator.toml, signoff/driver.toml and signoff/detector.toml, each SIGNOFF PASS with signoff/pending empty. doc/datasheet.md, written by `make datasheet` from that run, lists every figure with its plots. Each whole-circuit figure is from the last 5 of 22 cycles from coil on at VOUT = 0 with REGEN low, the clamp in place and the logic co-simulated, the comparator, driver and detector extracted, one run a corner. The regulated row comes from the last 5 of 28 cycles with REGEN high. The corners are tt (5.0 V peak, 27 C), ss_cold and ss_hot (4.5 V peak, -40 C and 125 C) and ff_cold (5.5 V peak, -40 C), at 200 kHz unless stated.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| dc_output, load current (mA) | >= 20 | 20.43 | | | | met |
| switching, gate pulses in every cycle from power-good on, each side | 1 | 1 | 1 | 1 | 1 | met |
| startup, cycles from coil on to power-good | <= 50 | 1.81 | 2.78 | 2.43 | 1.34 | met |
| pce (%) | >= 80 | 95.38 | 95.50 | 94.41 | 95.97 | met |
| vce (%) | >= 85 | 91.93 | 92.12 | 91.16 | 92.38 | met |
| reverse_charge at turn-off, worst cycle, worse side (%) | <= 2 | 0.0062 | 0 | 0 | 0.078 | met |
| cal_freeze, cycles from power-good to frozen, later side | <= 64 | 10.9 | 11.9 | 12.3 | 11.3 | met |
| dac_margin, worst of 30 samples (LSB) | >= 2 | | 9.35 | 10.40 | 10.17 | met |
| turnoff_delay on the coil, worse side (ns) | <= 50 | | 20.32 | 27.30 | | met |
| comparator turnoff_delay, comparator configuration (ns) | <= 50 | | 22.35 | 30.45 | | met |
| driver turnoff_delay, driver configuration (ns) | <= 50 | | 10.92 | 14.48 | | met |
| detector_offset, worst of 30 samples (mV) | within 3.7 | | -1.85 to 2.85 | -2.25 to 2.95 | -2.15 to 2.75 | met |
| quiescent (uA) | <= 600 | 460.7 | | | | met |
| logic_bench, failures | 0 | 0 | | | | met |
| logic_reset, unknown outputs | 0 | 0 | | | | met |
| cal_code, frozen code against the model's best, worse side (codes) | <= 1 | 0 | 0 | 0 | 1 | met |
| model_agreement, model PCE against transistor PCE (points) | <= 2 | 0.33 | 0.40 | 0.39 | 0.28 | met |
| flow_route, violations after detailed routing | 0 | 0 | | | | met |
| flow_slack, worst setup and hold slack, slow and fast (ns) | >= 0 | 0.113 | | | | met |
| flow_derate, derate in the slack figures (%) | >= 5 | 5.0 | | | | met |
| pce_500k, stretch, model at the calibration's codes (%) | >= 85 | 94.87 | | | | met |
| reverse_stretch, stretch (%) | <= 0.5 | 0.0062 | 0 | 0 | 0.078 | met |
| reg_output, VREG over the last 5 cycles, whole circuit with REGEN high (V) | 3.2 to 3.4 | 3.2837 to 3.2842 | | | | met |
| reg_regulation, VREG at 9 points of VOUT and load, lowest to highest (V) | 3.2 to 3.4 | 3.2746 to 3.3106 | 3.2836 to 3.3041 | 3.2702 to 3.3231 | 3.2704 to 3.3041 | met |
| reg_stability, phase margin of the three loops, lowest (degrees) | >= 45 | 73.7 | 75.4 | 87.7 | 70.7 | met |
| clamp_stress, gate stress under the 6.2 V surge (V) | <= 5.5 | | | 5.382 | 5.360 | met |
| clamp_leak, clamp current at VOUT = 5.1 V (uA) | <= 10 | 7.73 | 7.54 | 7.82 | 7.82 | met |

The switching row judges two counts for each side: the lowest number of pulses of at least 100 ns in any cycle and the highest number of pulses of any width in any cycle. Every cycle from power-good on at every corner gave exactly one pulse, the shortest 575.4 ns long (ff_cold), read from the per-cycle lines of each run's log. A side that freezes after the first cycle of the measured window fails the run, because its figures would measure an uncalibrated circuit. The same runs printed these figures, which have no row of their own:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| final codes, side 1 and side 2 | 1, 1 | 2, 2 | 2, 2 | 1, 0 |
| VOUT at which power-good rose from the body-diode start-up (V) | 2.78 | 2.76 | 2.71 | 2.77 |
| switch-node slope just before turn-off (V/us) | 0.37 | 0.29 | 0.41 | 0.34, 0.35 |
| load current (mA) | 20.43 | 18.42 | 18.23 | 22.58 |
| gate stress stress_v, the largest of VOUT and VOUT less the lower switch node (V) | 4.67 | 4.21 | 4.19 | 5.15 |
| detector release after the gate's fall through 1 V, every turn-off of the window (ns) | -0.32 | -0.25 | -0.33 | -0.33 |
| DAC LSB over the 30 samples, from 0.8 V/us ramps (mV) | | 4.34 to 4.72 | 6.77 to 7.17 | 4.09 to 4.45 |

The pce_500k row reads the model at 500 kHz, fitted to the block decks of the tt run at 200 kHz, at the codes where the calibration's rule freezes there (code 4 on both sides, 94.87%). The transistor run at 500 kHz is a record, `make pce-500k` (doc/pce_500k.csv, 20 December 2026, this commit's deck): it froze both sides at code 4 in cycle 18.7, one pulse in every cycle, and gave 95.06% PCE over its last 5 of 32 cycles, with 6.9% of the input still going into the load capacitor, which PCE counts as output. The control draws the same current at code 0 as at code 15 (460.7 uA in both, quiescent bench at tt) and 331.9 uA with the switch nodes held high.

The 30 offset samples of this run are not those of the last landing: the bias block gained the regulator's and the clamp's outputs, and signoff's fixed-seed draw follows the devices in netlist order, so the same seeds now fall on other devices. The worst margins moved from 9.04, 10.15 and 9.81 LSB to 9.35, 10.40 and 10.17 LSB.

### Regulated output and clamp

The regulated bench runs the whole circuit from coil on at VOUT = 0 with REGEN high, 1 uF and 165 ohm on VREG and VOUT on its 1 uF alone. Power-good rose 1.79 cycles after coil on, the regulator then charged VREG at its current limit, and VREG entered its band 14.5 cycles after coil on. VOUT stayed at or above 2.79 V after power-good, well above the 2.4 V fall, both sides froze at code 2 in cycle 13.7, and every cycle after power-good had one gate pulse a side. Over the last 5 cycles VREG lay between 3.2837 and 3.2842 V with 19.90 mA in its load, and 66.0% of the input power reached VREG, while 2.5% still went into the two capacitors. The run fails if VREG enters its band or a side freezes inside the measured window.

The regulator bench feeds the block from a source through 1 ohm with 50 mV peak to peak of 400 kHz ripple. These figures come from the same CI run:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| dropout at 20 mA, where VREG has fallen 100 mV (V) | 0.252 | 0.212 | 0.328 | 0.210 |
| current limit, VREG on 33 ohm (mA) | 58.9 | 63.1 | 61.0 | 54.8 |
| current into a short (mA) | 65.6 | 71.3 | 69.3 | 60.5 |
| quiescent from VOUT at 5.25 V, on, no load (uA) | 44.1 | 46.8 | 39.1 | 49.3 |
| quiescent with power-good low (uA) | 0.0018 | 0.0014 | 0.0035 | 0.0022 |
| VREG drop on a 0.1 to 20 mA step, 1 us edges (mV) | 26.4 | 17.6 | 46.4 | 23.1 |
| phase margin, 0.1 mA, 20 mA and in limit (degrees) | 89.6, 80.4, 73.7 | 88.9, 75.4, 89.2 | 89.7, 87.7, 94.7 | 89.6, 82.3, 70.7 |
| unity-gain frequency at 20 mA and in limit (kHz) | 190, 956 | 241, 448 | 78, 255 | 200, 1289 |

The loop bench breaks both loops at the pass gate, where the cell holds a 0 V source (VLOOP) for the probe, with Middlebrook's double injection, and fails if a loop has no unity-gain crossing or its operating point is not in regulation or in limit. The load step settles without ringing at every corner. The regulator_compensation fault removes the current limit's 3.2 pF filter capacitor, and reg_stability then fails at every corner (4.9 to 31.8 degrees in limit), as the faults check of this run showed.

The clamp trips at 5.189 to 5.198 V on a 1 mV/us ramp and lets go 43 to 63 mV lower (clamp_leak bench). In the surge bench the codes are held at 1, VOUT starts at 0.92 of the peak, and the open-circuit peak steps to 6.2 V for 10 cycles and back. The shunt then fires once in every half-cycle for about 250 ns, at up to 540 mA at ss_hot and 739 mA at ff_cold, 43.8 and 66.0 mA on average over the surge, and VOUT peaks at 5.208 and 5.217 V. stress_v is taken from the start of the surge to the end of the run. Before power-good, 1.4 us into the run, one side conducts through its body diode with VOUT precharged, which gives 5.49 V at ff_cold and which no surge causes, so the bench prints that first cycle apart (start_stress_v). In the rectifier runs the clamp stays off: at ff_cold VOUT peaks at 5.10 V and stress_v is 5.15 V. The clamp needs REF before the coil drives VOUT, because with REF at 0 V it turns on from about 2 V.

Mismatch is not judged by these rows. Runs of the block benches over 30 fixed-seed samples (`signoff sim signoff/rectifier.toml clamp_leak --corner tt,ss_cold,ss_hot,ff_cold --samples 30` and `signoff sim signoff/rectifier.toml regulator --corner tt --samples 30`, 20 December 2026, on 4d3985f) put every clamp trip between 5.164 and 5.214 V with a sigma of 9.4 to 9.7 mV a corner and the leakage at 8.03 uA at most, and every VREG of the 9 points between 3.2475 and 3.3233 V at tt, the lowest point of each sample with a sigma of 9.9 mV.

The comparator configuration's bench drives the extracted comparator with a 0.3 V/us ramp into its real loads: the schematic driver and switch, the detector's clock input and a level shifter into a kit buffer. The driver configuration runs the same bench with the schematic comparator and the extracted driver, so its delay is shorter.

| comparator_delay figure | comparator extracted, ss_cold | ss_hot | driver extracted, ss_cold | ss_hot |
|---|---|---|---|---|
| zero crossing to gate, code 0 (ns) | 22.35 | 30.45 | 10.92 | 14.48 |
| of which the driver's fall (ns) | 0.89 | 1.19 | 0.97 | 1.31 |
| driver's rise (ns) | 0.94 | 1.27 | 1.05 | 1.42 |
| turn-on, zero crossing to gate (ns) | 35.1 | 47.4 | 20.5 | 28.6 |
| blanking after set (ns) | 123.9 | 137.1 | 118.3 | 129.6 |
| comparator supply current (uA) | 211.3 | 212.9 | 217.7 | 216.3 |

The detector configuration's short deck (benches/detector_offset.sp) finds the switch-node voltage at which the extracted detector flips by bisection to 0.1 mV, with its clock from a copy of the comparator's output buffer and the driver, the switch and a level shifter as its loads. Over the 30 samples the offset sigma is 1.10 mV at ss_cold, 1.17 mV at ss_hot and 1.14 mV at ff_cold, and the sample lies 0.50 to 0.56 ns, 0.95 to 1.00 ns and 0.14 to 0.15 ns after the gate's fall through 1 V, within the 2 ns that keeps the calibration within half a code.

The bridge bench shows the body path divided over the 30 instances: 100 mA through the array drops what one instance drops at a thirtieth of the current, plus the 5 mV of the routing estimate. Figures from `make bridge` (`signoff sim signoff/rectifier.toml bridge` at each corner, VOUT at 0.85 of the peak), unchanged since the first cut:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| NMOS body diode at 100 mA (mV) | 782.9 | 880.9 | 652.9 | 851.9 |
| one instance at 3.3 mA (mV) | 777.9 | 875.9 | 647.8 | 846.9 |
| NMOS on-resistance, 4.5 V gate, with routing (mohm) | 569 | 486 | 758 | 464 |
| PMOS on-resistance, gate at 0 V, with routing (mohm) | 777 | 715 | 1069 | 592 |

## Layout

The comparator, the driver and the detector are drawn by klayout.db scripts in layout/, which share the device, row and track helpers of layout/devices.py. `make layout` draws the three cells into build/gds, runs their three configurations and redraws the pictures with layout/picture.py. Each cell has zero errors in the kit's KLayout deck and in Magic's full rules, and its netlist matches the schematic in netgen. The figures come from the CI run of 20 December 2026.

| Block | Size (um) | Area (um2, signoff) | Wiring (fF, extraction) | DRC, LVS and extraction in CI |
|---|---|---|---|---|
| comparator | 193.5 by 44.7 | 8644 | 1262 | 120 s, 1 s, 1 s |
| driver | 61.6 by 20.6 | 1269 | 236 | 48 s, 1 s, 1 s |
| detector | 60.2 by 65.1 | 3918 | 575 | 9 s, 2 s, 2 s |

In every cell the devices sit in rows inside their guard rings: NMOS rows in p-tap rings, PMOS rows in n-wells with n-tap rings, and one thick-oxide marker covers the cell. Every terminal rises on met1 to a met2 track above its band of rows, and nets that leave a band rise on met3 at places that the script's tables give. The ports are labelled on met3.

![comparator layout](doc/comparator_layout.png)

| Comparator group | Arrangement |
|---|---|
| input pair XMINP, XMINN with XMGATE | six fingers each, interdigitated about the gate-bias device, one centroid, dummies at both ends |
| input load diodes | the two sides' units share sources in P N, N P, P N order |
| stage-two and stage-three pairs | one diffusion each on the shared tail, ABBA order, dummies at both ends |
| PMOS current units | every IB unit on one gate line, the 15 DAC units in common-centroid order, dummies at both ends |
| logic | each gate's NMOS directly below its PMOS |

![driver layout](doc/driver_layout.png)

| Driver group | Arrangement |
|---|---|
| input inverters and skewed pre-drivers | the schematic's sizes, each inverter's halves facing across the row gap, the input nets on the lowest tracks |
| output NMOS, 10 fingers of 10 um, and PMOS, 25 fingers of 10 um | one gate bar each, in their own guard rings, which stand between the output stage and the pre-drivers |
| output straps | a met1 strip on every column, drains on a met2 strap over the lower half of the fingers and sources on one over the upper half, each covered by met3 through a via2 grid, about 40 mV from VSS to OUT at 80 mA by the script's hand estimate, which the capacitance-only extraction does not check |
| ports | OUT a 34.4 um met3 pin along the bottom edge, VSS and VOUT met3 plates the width of their sources to the top edge |

![detector layout](doc/detector_layout.png)

| Detector group | Arrangement |
|---|---|
| input pair XMIP, XMIN | 15 fingers of 20 um each on one diffusion, drains alternating DA and DB between tail columns, mirror images about the middle, dummies at both ends |
| latch inputs XMXA, XMXB and regenerative pairs | B A, A B order with a dummy at each end and in the middle, the regenerative devices as two 2 um fingers each |
| routing | INP and INN on neighbouring tracks, OA and OB with equal met2 and riser lengths and via counts, RST on the track between DA and DB |
| balance in the extracted netlist | OA 25.54 and OB 25.34 fF, DA 62.14 and DB 62.00 fF, XA 12.54 and XB 12.52 fF |

## Model

The time-domain model in model/ integrates the coil (EMF, 2 ohm, parallel tank), the bridge, the 1 uF and 225 ohm load and both active diodes over one input period, and finds the periodic steady state by Newton's method on the state at the start of the period. Each switch is a channel whose conductance follows its gate, in parallel with its body diode. Each comparator is its turn-on trip and delay, its turn-off trip at the given code and delay, its blanking time and its arm level, with the latch's rules: it sets once armed, cannot reset while blanked, and re-arms only when its switch node rises above the arm level. The driver's edges ramp the gate, each gate pulse draws its charge from VOUT, and the control draws its quiescent current from VOUT. PCE counts the load capacitor's energy change over the period, as the transistor figure does, and every code within 0.001 points of the highest PCE counts as the highest.

The model takes every parameter from its own block decks at the same corner, which the rectifier bench (measure/rectifier_bench.py) runs one after another on one ngspice thread beside its whole-circuit run, with the comparator, driver and detector extracted. Nothing is shared with the other benches and nothing is cached. The tt column below is from the CI run of 20 December 2026 (the rectifier bench at tt, its figures.txt).

| Parameter | Deck | tt |
|---|---|---|
| NMOS resistance at 1, 0.8 and 0.6 of VOUT on its gate, with routing (ohm) | benches/model_bridge.sp | 0.583, 0.655, 0.813 |
| PMOS resistance at 1, 0.8 and 0.6 of VOUT across its gate (ohm) | benches/model_bridge.sp | 0.777, 0.902, 1.156 |
| NMOS body diode at 1, 10 and 100 mA (V) | benches/model_bridge.sp | 0.552, 0.639, 0.783 |
| PMOS body diode at 1, 10 and 100 mA (V) | benches/model_bridge.sp | 0.822, 0.913, 1.093 |
| turn-off trip at codes 0 and 15 (mV), all 16 codes measured | benches/model_comparator.sp | 0.04, -81.11 |
| turn-off delay from the trip, 0.3 V/us ramp (ns) | benches/model_comparator.sp | 20.0 |
| turn-on trip (mV) and delay on a 9 V/us fall (ns) | benches/model_comparator.sp | -6.6, 22.5 |
| blanking (ns), arm level (share of VOUT) | benches/model_comparator.sp | 142.6, 0.41 |
| gate rise and fall, full swing (ns), gate charge a pulse (nC) | benches/model_comparator.sp | 0.72, 0.67, 0.031 |
| control current from VOUT (uA), logic rail power (uW) | benches/model_control.sp | 460.7, 18.1 |

The switch fit is R = rs + 1/(k (vg - vt)) through the three resistances, and the diode fit is I = Is (exp((V - I Rs)/(n Vt)) - 1) through the three drops. The fit rejects a turn-off trip table that does not fall with every code, because the calibration can only count up.

The rectifier bench compares the model with its own run. code_error is the distance from each side's frozen code to the nearest of the model's highest-PCE codes, and pce_error_pts compares the model at the frozen codes with the run's PCE over the same last 5 cycles. The model also applies the calibration's own rule: each side steps up from code 0 while its switch node still lies above 0 V as its gate falls through 1 V, the detector's sample instant, and freezes at its first clean sample. The bench prints the codes where that rule freezes at 200 kHz (model_rule_code) and at 500 kHz (model_code_500k), and the PCE there at 500 kHz (model_pce_500k_pct, the pce_500k row at tt). A whole-circuit run off 200 kHz, such as the 500 kHz record, skips the model. Figures from the CI run of 20 December 2026, at 200 kHz unless stated (doc/model.csv, collected from that run by model/table.py):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| model's highest-PCE codes | 1 | 1, 2 | 2 | 1 |
| codes frozen in the transistor run, side 1 and side 2 | 1, 1 | 2, 2 | 2, 2 | 1, 0 |
| model PCE at the frozen codes (%) | 95.05 | 95.10 | 94.02 | 95.69 |
| transistor PCE (%) | 95.38 | 95.50 | 94.41 | 95.97 |
| model PCE with ideal control (%) | 97.34 | 97.56 | 96.52 | 97.84 |
| model PCE at 100, 300, 400, 500 kHz, each at its own best code (%) | 95.10, 95.00, 94.94, 94.87 | 95.15, 95.05, 95.00, 94.94 | 94.08, 93.96, 93.89, 93.82 | 95.74, 95.64, 95.58, 95.52 |
| model's best code at 100, 300, 400, 500 kHz | 1, 2, 3, 3 | 1, 2, 3, 3 | 1, 3, 3, 4 | 0, 2, 2, 3 |
| codes where the calibration's rule freezes, 200 and 500 kHz | 2, 4 | 2, 4 | 2, 5 | 2, 3 |
| model PCE at the calibration's codes, 500 kHz (%) | 94.87 | 94.94 | 93.81 | 95.52 |

The model reads 0.28 to 0.40 points low at every corner. Part of that is the clamp's 7.5 to 7.8 uA from VOUT, which the model's control deck does not carry (about 0.04 points). At ff_cold side 2 froze at code 0, one below the model's best, and the model puts the PCE lost there at 0.002 points. The model's detector has no offset, so at 200 kHz its rule keeps stepping through a reverse share of about 0.02% that the transistor detector does not resolve, and freezes at code 2 where the transistor runs froze at 0 to 2. At 500 kHz at tt the rule freezes at code 4, where the transistor record froze too, and the model gives 94.87% against the record's 95.06%. The ideal-control limit (zero delays and trips, no control current, no gate charge) shows what the control costs: about 2.3 points, most of it the 2.1 mW that the control draws from VOUT.

## Calibration records

These records are make targets, not CI steps. Each CSV under doc/ names its generator in its first line. The code sweep, the passive bridge and the trim search were recorded on 19 December 2026 with only the comparator drawn and extracted, and have not been run again with the drawn driver and detector. The 500 kHz record was made on 20 December 2026 with all three drawn blocks extracted.

`make pce-500k` runs the rectifier bench at tt and 500 kHz, 32 cycles from coil on at VOUT = 0, and collects its figures over the last 5 cycles into doc/pce_500k.csv (12.1 CPU-minutes). It froze both sides at code 4, 13.9 cycles after power-good, and gave 95.06% PCE and 91.46% VCE with one pulse in every cycle from power-good on, the shortest 225.1 ns long.

`make cal-sweep` holds both codes with bench sources and runs the whole rectifier at tt on transistors once for each code, 16 cycles from VOUT precharged to 0.92 of the peak, and measures the last 10 (doc/cal_sweep.csv, 68.6 minutes of wall time and 182 CPU-minutes at three runs at once). A run this short does not resolve PCE to hundredths of a point, so the reverse charge and the time that the switch node spends below 0 V after the gate's fall (early_ns) locate the best code on transistors. The body diode itself (node below -0.4 V) conducts after an early turn-off only from code 10 up, because the tank capacitor takes the current until then.

| Code | 0 | 1 | 2 | 3 | 5 | 9 | 10 | 15 |
|---|---|---|---|---|---|---|---|---|
| PCE, transistors (%) | 95.396 | 95.409 | 95.403 | 95.384 | 95.309 | 95.037 | 94.679 | 89.951 |
| PCE, model, make model of 19 December 2026 (%) | 95.043 | 95.055 | 95.054 | 95.038 | 94.970 | 94.710 | 94.625 | 91.703 |
| reverse charge, worst cycle (%) | 0.251 | 0.0071 | 0 | 0 | 0 | 0 | 0 | 0 |
| node below 0 V after turn-off (ns) | 0 | 0.08 | 14.5 | 35.5 | 78.4 | 161 | 283 | 753 |
| body diode a cycle (ns) | 0 | 0 | 0 | 0 | 0 | 0 | 64 | 588 |

Reverse charge is gone from code 2 and the node begins to undershoot at code 1, so the best code on transistors is 1 or 2, where the logic froze (code 1) and the model's best lies (code 1).

`make passive` runs the same coil and load with both gates tied low, so that only the body diodes and the cross-coupled PMOS rectify (doc/passive.csv). At tt it gives 82.84% PCE and 78.82% VCE, against 95.41% and the model's ideal-control 97.34% for the IP in the CI run of 20 December 2026.

`make trim` steps the code from 0 for each of the 30 mismatch samples at ss_cold, ss_hot and ff_cold on the offset bench's 0.8 V/us ramp, as the logic does, until the gate falls with the switch node below 0 V, and records the residual there (doc/trim.csv, 40.4 minutes of wall time and 79 CPU-minutes at two runs at once). Every sample trimmed, none reached code 15. The untrimmed figure is the switch node at the gate's fall at code 0, the offset plus the turn-off delay's equivalent.

| Corner | Untrimmed, lowest, median, highest (mV) | Code | Residual, lowest, median, highest (mV) | Residual (LSB) |
|---|---|---|---|---|
| ss_cold | 6.15, 17.09, 27.49 | 2 to 6 | -5.00, -2.09, -0.06 | -1.08 to -0.01 |
| ss_hot | 10.86, 23.00, 34.16 | 2 to 5 | -6.89, -3.97, -0.39 | -0.98 to -0.06 |
| ff_cold | 1.85, 12.64, 22.59 | 1 to 5 | -4.52, -2.76, -0.32 | -1.02 to -0.08 |

## Calibration logic flow

flow/run.sh takes rtl/cal_ctrl.sv through the kit's stock OpenROAD flow on sky130hd (flow/config.mk, flow/cal_ctrl.sdc) in a 70 um by 70 um die, and repairs and times it at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5% derate. The clock runs at 500 kHz, the highest input frequency. The detector flags must settle 0.7 us before the next edge and change no sooner than 100 ns after one, the codes must leave within 50 ns so that they reach the DAC inside the blanking time, and the asynchronous reset from power-good clears only the release synchroniser.

| Figure | Value | Read from |
|---|---|---|
| route_violations | 0 | the detailed router's last pass in 5_2_route.log |
| slack_ns, worst of setup and hold at both corners | 0.113 (hold, fast corner, sync[0] to sync[1]) | 6_corner_checks.rpt, written in the flow's final report step by flow/corner_report.tcl |
| derate_pct | 5.0 | the same report: the last cell arc of the worst path at each corner against its delay before the derate (1.0500 late, 0.9500 early) |
| gate_failures, gate_unknown_outputs | 0, 0 | the self-checking bench and the reset test on 6_final.v with the kit's cell models |

The worst setup slack is 9.77 ns at the slow corner, on the 10 ns bound of the reset release. The routed block has 19 flip-flops. The flow took 139 s of wall time and 182 s of CPU on 2 cores (`signoff sim signoff/rectifier.toml flow`, 19 December 2026).

## Getting started

You need the tools of this machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenROAD with the OpenROAD flow scripts at $FLOW_HOME, KLayout with its Python module, Magic, netgen, the sky130A PDK under $PDK_ROOT, Python 3.11 with NumPy, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that all that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make typ` | installs scipy, matplotlib and pytest from PyPI if they are missing, compiles the logic for d_cosim, draws the comparator, driver and detector and runs the rectifier bench at tt, which simulates the whole rectifier and prints PCE, VCE, reverse charge, the final codes and the model's figures. It prints the bench's progress as it runs (each cycle of the whole-circuit run and each step of the model), about 10 minutes in all |
| `make test` | installs the same packages if they are missing, runs the own tests and the logic benches, draws the three drawn blocks, then runs `signoff run` on each configuration in signoff/ side by side, which includes the OpenROAD flow |

Other targets:

| Target | What it does |
|---|---|
| `make corners` | the rectifier bench at every corner, then the offset mismatch set (30 samples at ss_cold, ss_hot and ff_cold) |
| `make layout` | draws the comparator, driver and detector, runs signoff/comparator.toml, signoff/driver.toml and signoff/detector.toml and writes doc/CELL_layout.png for each |
| `make gds` | draws the three cells into build/gds |
| `make bridge` | the bridge's body-diode drop at 100 mA and its on-resistance at every corner |
| `make logic` | the self-checking Icarus bench and the reset test of cal_ctrl |
| `make model` | the rectifier bench at every corner, four at a time, then one table of the model and doc/model.csv |
| `make supply` | the regulator, its loop gain and the clamp's leakage at every corner, the surge at ss_hot and ff_cold, and the regulated whole circuit at tt, into build/supply |
| `make flow` | the OpenROAD flow of cal_ctrl into build/flow, its three figures and the logic benches on the routed netlist |
| `make cal-sweep` | the whole rectifier at tt once for each of the 16 codes, held by bench sources, into doc/cal_sweep.csv |
| `make passive` | the same coil and load with both active diodes held off, into doc/passive.csv |
| `make trim` | the trim search over the 30 mismatch samples at ss_cold, ss_hot and ff_cold, into doc/trim.csv |
| `make pce-500k` | the rectifier bench at tt and 500 kHz on transistors, into doc/pce_500k.csv |
| `make datasheet` | doc/datasheet.md and its plots, from the last signoff run and the records above |

Every target that runs a bench, the model or the datasheet installs the Python packages first. CI runs `.ci/run`, which installs the Python packages, builds the logic and the layout, calls `make test`, prints signoff/pending, the time of each step, the highest memory in use and the CPU time of the whole run.

## Run time

Each ngspice run uses one thread. The rectifier bench runs its whole-circuit deck on one thread and the model's three block decks one after another on a second, so a rectifier job is two processes. make test runs signoff/rectifier.toml at one job a core (`-j` 8 here) and each of the three small configurations at one job beside it. signoff starts the runs in the order of the locked rows, the four whole-circuit runs first.

The machine is an 8-core Intel Xeon Processor at 2.60 GHz (one thread a core, 23 GB). As a yardstick between machines, the comparator_delay bench of signoff/comparator.toml takes 24.7 s of CPU at tt on it (`/usr/bin/time signoff sim signoff/comparator.toml comparator_delay --corner tt -j 1`, 20 December 2026, three such runs side by side), against 45 s in the ledger of the machine where the last landing ran, whose CPU times are about 1.8 times these. The CI run of d0474d1 ran on an 8-core Intel Xeon Processor at 2.00 GHz, where the same bench took 47.0 s of CPU alone (20 December 2026), 1.9 times the figure above.

The ledger gives each bench's CPU at tt and its runs in CI. The rectifier bench's figures are those that its own runs printed in the CI run of 20 December 2026 on a clean clone of 4d3985f. The new benches of the regulated output and the clamp were priced on this machine before they were built and measured alone with `/usr/bin/time signoff sim signoff/rectifier.toml BENCH --corner C -j 1` on 20 December 2026, two to five runs side by side; signoff prints no CPU time for a deck, so their CI column gives the wall time of each run from its folder, which exceeds its CPU while more runs than cores are in flight. The other benches' figures were taken on 20 December 2026 with the same command before the supply blocks existed (one sample where the row has samples), except the CPU of the flow and of DRC, LVS and extraction, which come from a CI run's logs. The priced saving of each earlier cut was worked out before it was built, from the last landing's ledger on its slower machine.

| Bench | Priced (CPU-minutes) | CPU at tt | Runs in CI | CPU in CI |
|---|---|---|---|---|
| rectifier: 22 cycles at 200 kHz, and the model's block decks and fit | savings on the slower machine: 22 cycles in place of 30: 26; pin capacitance on the four logic inputs: 3 to 4; comparator deck, with its fault: 13 | 802 s in CI (whole circuit 613 s), 651 s before the supply blocks | 4 corners | 3256 s, as printed (whole circuit 576 to 673 s) |
| regulated: 28 cycles from coil on with REGEN high | priced here: 15 for 38 cycles at 24 s | 665 s | 1 | about 980 s of wall time |
| surge: 12 cycles at ss_hot and ff_cold, codes held | priced here: 11 for two corners of 13 cycles at about 25 s | no run at tt; 285 s at ss_hot, 385 s at ff_cold | 2 | about 600 and 660 s of wall time |
| regulator, 9 points, dropout, limit, quiescent, load step | priced here: a few minutes for the three block benches, with the fault | 6.7 s | 4 | under 10 s each |
| regulator_loop, three loops | | 1.8 s | 8 (the row at four corners, the regulator_compensation fault at four) | under 5 s each |
| clamp_leak | | 1.7 s | 4 | under 5 s each |
| rectifier at 500 kHz | 22 (now a record, make pce-500k) | 716 s | 0 | 0 |
| offset, one sample, 0.8 V/us ramps with the detector's clock pin as its load | detector as its pin: 14; fast ramps for the LSB: 13 | 10.9 s | 90 | about 630 s (5.7 to 8.2 s a sample at the three corners) |
| turnoff, 5 cycles from the tank's steady state | 5 | 150 s | 2 | about 300 s |
| quiescent | | 106 s | 2 (the row, the tail_mirror_double fault) | about 210 s |
| model_fit | 4 with the comparator deck | 142 s | 2 (the dac_msb_gate_model fault on a clean and a planted copy) | about 280 s |
| comparator_delay, comparator configuration | | 24.7 s | 4 (the row at two corners, the dac_msb_gate fault at two) | about 210 s, from the CI log |
| comparator_delay, driver configuration | | 19.4 s | 2 | 87 s, from the CI log |
| detector_offset, one sample | | 5.4 s | 90 | 431 s, from the CI log |
| flow (OpenROAD, 2 cores) | | 75 s | 1 | 75 s |
| DRC, LVS and extraction | | 10 to 122 s a cell | 3, and the dac_unit_missing fault | about 190 s |
| own tests and logic benches | | 20 s | 1, and the counter_wrap fault | about 25 s |
| total | 26 priced here for the new benches | | | 119.3 CPU-minutes, as .ci/run printed |

bypass=1 would have saved 17% of the whole-circuit CPU, about 6 CPU-minutes here and 11 on the slower machine, and was not taken, because one gate edge moved by 2.33 ns against the converged reference (design notes, "Solver settings under a tolerance").

The whole of .ci/run took 21.1 minutes of wall time (1266 s) and 119.3 CPU-minutes (118 min 18 s user, 57 s system) on this machine in the CI run of 20 December 2026 on a clean clone of 4d3985f, with at most 7.0 GB of the 23.5 GB in use. A second run of .ci/run, on a clean clone of 5c78bfe (the same benches, with the measurement helpers shared between the rectifier and regulated figures), gave every figure of values.csv unchanged in 1226 s and 115.4 CPU-minutes (114 min 28 s user, 55 s system). The two runs before the regulated output took 75.7 and 84.4 CPU-minutes on the same machine (clean clones of 1f46f3f and 23ceb74), so the regulated output added 35 to 44 CPU-minutes, against the 40 allowed, and the total stays inside the 180 CPU-minutes and 30 minutes of wall time set for it on that machine. The new benches alone account for about 23 CPU-minutes at the CPU times they take alone. The rest comes mostly from the heavier overlap: with the regulated and surge runs beside the four rectifier runs, more runs than cores were in flight for most of the spec rows, and each took more CPU. The whole-circuit runs took 576 to 673 s against 479 to 596 s and the model's comparator deck 168 s at ff_cold against about 100 s before, while the ff_cold whole-circuit deck with the clamp and the regulator in it took 575 s with four other runs beside it (`signoff sim signoff/rectifier.toml rectifier --corner ff_cold -j 1`, 20 December 2026). Scaled by the yardstick (about 1.8 times this machine), the run would take about 215 CPU-minutes on the slower machine, over 180, and about 110 minutes on a 2-core machine of that kind. On the 2.00 GHz machine, .ci/run on a clean clone of d0474d1 (the same benches and circuits, with only the README and the design notes changed) gave every figure of the datasheet unchanged (`make datasheet` on that run changed only the name of the run) in 2077 s (34.6 minutes) of wall time and 192.2 CPU-minutes as printed (190 min 33 s user, 1 min 40 s system), with at most 6.9 GB in use. That is over the 180 CPU-minutes and the 30 minutes of wall time set for it. The next savings are the regulated run at 24 cycles (VREG is flat to 0.5 mV from cycle 16, about 2 CPU-minutes here), bypass=1 if the start-up hold's first pulse can be shown to follow the reference within 2 ns (about 6 CPU-minutes here), and fewer settling cycles in the logic before it calibrates, which would shorten every whole-circuit run by a cycle for each cycle saved.

| Step | Wall time, clean clone of 4d3985f, 2.60 GHz | Wall time, clean clone of d0474d1, 2.00 GHz |
|---|---|---|
| Python packages, tools, build | 3 s | 29 s |
| own tests (pytest, 144 tests) | 26 s | 69 s |
| logic benches | under 1 s | not timed apart |
| rectifier configuration, spec rows | 984 s | 1555 s |
| rectifier configuration, faults | 251 s | 419 s |
| comparator, driver and detector configurations, beside the rectifier's, by the check times that each printed | comparator spec 197 s, DRC 201 s and faults 127 s; driver spec 171 s; detector spec 563 s | comparator spec 274 s, DRC 26 s and faults 226 s; driver spec 229 s, DRC 111 s; detector spec 918 s |
| total | 1266 s | 2077 s |

Each whole-circuit run of the rectifier bench took 12.8 to 14.4 minutes of wall time in the run of 4d3985f. The regulated run started with them and ended the spec rows after 16.3 minutes, and the two surge runs took 10.0 and 11.0 minutes beside them. Letting the rectifier configuration start all of its runs at once ran out of the machine's 23 GB at an earlier landing: each ngspice run takes about 400 MB while it reads the kit's models, and the kernel killed the whole-circuit runs.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, and the hierarchy files |
| layout/ | comparator.py, driver.py and detector.py, the klayout.db scripts of the drawn blocks, devices.py, the helpers they share, and picture.py, which draws doc/CELL_layout.png from a cell's GDS |
| rtl/, tb/ | cal_ctrl.sv with its d_cosim wrapper, the Icarus benches and their runner |
| benches/ | ngspice decks |
| measure/ | measurement code of the benches: raw reader, waveform measures, the rectifier bench's command and the follower that prints its progress, figures of the whole-circuit, regulated, turn-off, model, sweep and flow runs, and the records |
| model/ | the time-domain model, its fit, its block decks' runner and its table |
| flow/ | the OpenROAD flow script, its configuration, SDC and report hook |
| signoff/ | rectifier.toml, comparator.toml, driver.toml and detector.toml, the locked limits they include, and pending |
| tests/ | own tests, and tests/faults/ with the planted faults |
| doc/ | design_review.rst, design_notes.rst, the datasheet with its generator and plots, the records and the layout pictures |
