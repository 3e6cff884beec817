# enwind-rectifier

enwind-rectifier is a self-calibrating active full-wave rectifier IP in SKY130 for the inductive power receiver of a battery-free sensor node. It takes a 5 V peak, 200 kHz coil voltage and delivers 20 mA of DC into an off-chip 225 ohm load on 1 uF. Every device is a 5 V g5v0d10v5 transistor or a kit poly resistor.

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

  logic rail VDD (1.8 V)
    Q1, PG, LATE1, LATE2 --level_down--> cal_ctrl --CODE1, CODE2--level_up--> comparators
```

| Block | File | Function | View simulated |
|---|---|---|---|
| bridge | cells/bridge.spice | MP1, MP2, MN1, MN2, each 30 parallel instances | schematic |
| comparator | cells/comparator.spice, layout/comparator.py | common-gate comparator, switched-current DAC, NOR latch with blanking and re-arm | extracted layout |
| driver | cells/driver.spice, layout/driver.py | tapered inverters into the 6 pF switch gate | extracted layout |
| detector | cells/detector.spice, layout/detector.py | delay chain matched to the driver, latched comparator, LATE latch | extracted layout |
| powergood | cells/powergood.spice | res_high_po divider and hysteretic comparator, 2.7 V rise, 2.4 V fall | schematic |
| bias | cells/bias.spice | mirrors of the bench's 10 uA | schematic |
| level_up, level_down | cells/level_up.spice, cells/level_down.spice | VDD to VOUT and VOUT to VDD | schematic |
| cal_ctrl | rtl/cal_ctrl.sv | calibration logic, co-simulated through d_cosim | RTL |
| hierarchy | cells/active_diode.spice, cells/control.spice, cells/rectifier.spice | connections only | |

Schematics are simulated with junction areas on every device and estimated wire loads on the nets between blocks. The comparator, the driver and the detector are simulated everywhere as the netlists that signoff extracts from their layouts, with their wiring capacitance.

No block contains a feedback amplifier or a self-biased circuit: the bias current and the power-good reference come from the bench, and the comparators and the detector run open loop, so there is no loop whose stability must be shown. The start-up that the design does have, from VOUT = 0 through the body diodes to power-good, is the startup row below.

## Results

The figures come from the CI run of 20 December 2026, .ci/run on a clean clone of be511db: `signoff run` on signoff/rectifier.toml (verdict SIGNOFF OPEN, with only the regulated output's rows and parts open, all of them in signoff/pending), and on signoff/comparator.toml, signoff/driver.toml and signoff/detector.toml (each SIGNOFF PASS). doc/datasheet.md, written by `make datasheet` from that run, lists every figure with its plots. Each whole-circuit figure is from the last 10 of 30 cycles from coil on at VOUT = 0, with the logic co-simulated and the comparator, driver and detector extracted. The corners are tt (5.0 V peak, 27 C), ss_cold and ss_hot (4.5 V peak, -40 C and 125 C) and ff_cold (5.5 V peak, -40 C), at 200 kHz unless stated.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| dc_output, load current (mA) | >= 20 | 20.43 | | | | met |
| switching, gate pulses in every cycle from power-good on, each side | 1 | 1 | 1 | 1 | 1 | met |
| startup, cycles from coil on to power-good | <= 50 | 1.81 | 2.78 | 2.43 | 1.34 | met |
| pce (%) | >= 80 | 95.41 | 95.53 | 94.46 | 96.00 | met |
| vce (%) | >= 85 | 91.95 | 92.14 | 91.20 | 92.39 | met |
| reverse_charge at turn-off, worst cycle, worse side (%) | <= 2 | 0.0061 | 0 | 0 | 0.079 | met |
| cal_freeze, cycles from power-good to frozen, later side | <= 64 | 10.9 | 11.9 | 12.3 | 11.3 | met |
| dac_margin, worst of 30 samples (LSB) | >= 2 | | 9.05 | 10.18 | 9.83 | met |
| turnoff_delay on the coil, worse side (ns) | <= 50 | | 20.35 | 27.37 | | met |
| comparator turnoff_delay, comparator configuration (ns) | <= 50 | | 22.35 | 30.45 | | met |
| driver turnoff_delay, driver configuration (ns) | <= 50 | | 10.92 | 14.48 | | met |
| detector_offset, worst of 30 samples (mV) | within 3.7 | | -1.85 to 2.85 | -2.25 to 2.95 | -2.15 to 2.75 | met |
| quiescent (uA) | <= 600 | 460.7 | | | | met |
| logic_bench, failures | 0 | 0 | | | | met |
| logic_reset, unknown outputs | 0 | 0 | | | | met |
| cal_code, frozen code against the model's best, worse side (codes) | <= 1 | 0 | 0 | 0 | 1 | met |
| model_agreement, model PCE against transistor PCE (points) | <= 2 | 0.36 | 0.43 | 0.43 | 0.32 | met |
| flow_route, violations after detailed routing | 0 | 0 | | | | met |
| flow_slack, worst setup and hold slack, slow and fast (ns) | >= 0 | 0.113 | | | | met |
| flow_derate, derate in the slack figures (%) | >= 5 | 5.0 | | | | met |
| pce_500k, stretch (%) | >= 85 | 95.04 | | | | met |
| reverse_stretch, stretch (%) | <= 0.5 | 0.0061 | 0 | 0 | 0.079 | met |
| reg_output, reg_regulation, reg_stability, clamp_stress, clamp_leak | | | | | | not built, pending |

The switching row judges two counts for each side: the lowest number of pulses of at least 100 ns in any cycle and the highest number of pulses of any width in any cycle. Every cycle of every corner gave exactly one pulse, the shortest 574.6 ns long (ff_cold). A side that freezes after the first cycle of the measured window fails the run, because its figures would measure an uncalibrated circuit. The same runs printed these figures, which have no row of their own:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| final codes, side 1 and side 2 | 1, 1 | 2, 2 | 2, 2 | 1, 0 |
| VOUT at which power-good rose from the body-diode start-up (V) | 2.78 | 2.76 | 2.71 | 2.77 |
| switch-node slope just before turn-off (V/us) | 0.37 | 0.29 | 0.41 | 0.34, 0.35 |
| load current (mA) | 20.43 | 18.43 | 18.24 | 22.59 |
| gate stress stress_v, the largest of VOUT and VOUT less the lower switch node (V) | 4.67 | 4.21 | 4.19 | 5.15 |
| detector release after the gate's fall through 1 V, every turn-off of the window (ns) | -0.32 | -0.25 | -0.33 | -0.33 |
| DAC LSB over the 30 samples (mV) | | 4.37 to 4.75 | 6.82 to 7.22 | 4.13 to 4.50 |

At 500 kHz the run (32 cycles, no model) froze both sides at code 4 in cycle 18.7 and gave 95.04% PCE with 11% of the input still going into the load capacitor, which PCE counts as output. The control draws the same current at code 0 as at code 15 (460.7 uA in both, quiescent bench at tt) and 331.9 uA with the switch nodes held high.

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
| comparator | 193.5 by 44.7 | 8644 | 1262 | 34 s, 4 s, 4 s |
| driver | 61.6 by 20.6 | 1269 | 236 | 33 s, 2 s, 2 s |
| detector | 60.2 by 65.1 | 3918 | 575 | 30 s, 2 s, 2 s |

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

The model takes every parameter from its own block decks at the same corner, which the rectifier bench (measure/rectifier_bench.py) runs beside its whole-circuit run, each on one ngspice thread, with the comparator, driver and detector extracted. Nothing is shared with the other benches and nothing is cached. The tt column below is from the CI run of 20 December 2026 (the rectifier bench at tt, its figures.txt).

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

The rectifier bench compares the model with its own run. code_error is the distance from each side's frozen code to the nearest of the model's highest-PCE codes, and pce_error_pts compares the model at the frozen codes with the run's PCE over the same last 10 cycles. At 500 kHz the bench skips the model, because no row reads it there. Figures from the CI run of 20 December 2026, at 200 kHz unless stated (doc/model.csv, collected from that run by model/table.py):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| model's highest-PCE codes | 1 | 1, 2 | 2 | 1 |
| codes frozen in the transistor run, side 1 and side 2 | 1, 1 | 2, 2 | 2, 2 | 1, 0 |
| model PCE at the frozen codes (%) | 95.05 | 95.10 | 94.02 | 95.69 |
| transistor PCE (%) | 95.41 | 95.53 | 94.46 | 96.00 |
| model PCE with ideal control (%) | 97.34 | 97.56 | 96.52 | 97.84 |
| model PCE at 100, 300, 400, 500 kHz, each at its own best code (%) | 95.10, 95.00, 94.94, 94.87 | 95.15, 95.05, 95.00, 94.94 | 94.08, 93.96, 93.89, 93.82 | 95.74, 95.64, 95.58, 95.52 |
| model's best code at 100, 300, 400, 500 kHz | 1, 2, 3, 3 | 1, 2, 3, 3 | 1, 3, 3, 4 | 0, 2, 2, 3 |

The model reads 0.32 to 0.43 points low at every corner. At ff_cold side 2 froze at code 0, one below the model's best, and the model puts the PCE lost there at 0.002 points. At 500 kHz the transistor run at tt froze both sides at code 4 against the model's best of 3 and gave 95.04% against the model's 94.87%. The ideal-control limit (zero delays and trips, no control current, no gate charge) shows what the control costs: about 2.3 points, most of it the 2.1 mW that the control draws from VOUT.

## Calibration records

These records are make targets, not CI steps. Each CSV under doc/ names its generator in its first line. They were recorded on 19 December 2026 with only the comparator drawn and extracted, and have not been run again with the drawn driver and detector.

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
| `make typ` | compiles the logic for d_cosim, draws the comparator, driver and detector and runs the rectifier bench at tt, which simulates the whole rectifier and prints PCE, VCE, reverse charge, the final codes and the model's figures |
| `make test` | installs scipy, matplotlib and pytest from PyPI if they are missing, runs the own tests and the logic benches, draws the three drawn blocks, then runs `signoff run` on each configuration in signoff/ side by side, which includes the OpenROAD flow |

Other targets:

| Target | What it does |
|---|---|
| `make corners` | the rectifier bench at every corner, then the offset mismatch set (30 samples at ss_cold, ss_hot and ff_cold) |
| `make layout` | draws the comparator, driver and detector, runs signoff/comparator.toml, signoff/driver.toml and signoff/detector.toml and writes doc/CELL_layout.png for each |
| `make gds` | draws the three cells into build/gds |
| `make bridge` | the bridge's body-diode drop at 100 mA and its on-resistance at every corner |
| `make logic` | the self-checking Icarus bench and the reset test of cal_ctrl |
| `make model` | the rectifier bench at every corner, four at a time, then one table of the model and doc/model.csv |
| `make flow` | the OpenROAD flow of cal_ctrl into build/flow, its three figures and the logic benches on the routed netlist |
| `make cal-sweep` | the whole rectifier at tt once for each of the 16 codes, held by bench sources, into doc/cal_sweep.csv |
| `make passive` | the same coil and load with both active diodes held off, into doc/passive.csv |
| `make trim` | the trim search over the 30 mismatch samples at ss_cold, ss_hot and ff_cold, into doc/trim.csv |
| `make datasheet` | doc/datasheet.md and its plots, from the last signoff run and the records above |

CI runs `.ci/run`, which installs the Python packages, builds the logic and the layout, calls `make test`, prints signoff/pending, the time of each step and the CPU time of the whole run.

## Run time

Each bench runs one ngspice thread, and the rectifier bench runs its whole-circuit deck and the model's three block decks side by side, one thread each. The ledger gives each bench's CPU at tt and how many runs CI makes of it. The rectifier bench's figures are those that its own runs printed in the CI run of 20 December 2026. The others were taken on 20 December 2026 with `/usr/bin/time signoff sim CONFIG BENCH --corner tt -j 1`, up to four such runs side by side on the 8 cores. CPU times on this machine rise by 20 to 30% when every core is busy, so the same bench costs more inside CI.

| Bench | CPU at tt | Runs in CI | CPU in CI |
|---|---|---|---|
| rectifier: 30 cycles at 200 kHz, and the model's block decks and fit | 1837 s (whole circuit 1453 s, model_comparator 313 s, model_control 50 s) | 4 corners | 7478 s, as printed |
| rectifier at 500 kHz: 32 cycles, no model | 1344 s | 1 | 1344 s, as printed |
| offset, one sample | 29 s | 90 | about 2600 s |
| turnoff, 9 cycles | 357 s | 2 | about 710 s |
| quiescent | 144 s | 2 (the row, the tail_mirror_double fault) | about 290 s |
| model_fit | 210 s | 2 (the dac_msb_gate_model fault on a clean and a planted copy) | about 420 s |
| comparator_delay, comparator configuration | 45 s | 4 (the row at two corners, the dac_msb_gate fault at two) | about 180 s |
| comparator_delay, driver configuration | 37 s | 2 | about 75 s |
| detector_offset, one sample | 6.5 s | 90 | about 590 s |
| flow (OpenROAD, 2 cores) | 182 s | 1 | 182 s |
| DRC, LVS and extraction | 35 to 42 s a cell | 3, and the dac_unit_missing fault | about 160 s |
| own tests and logic benches | 42 s | 1, and the counter_wrap fault | about 45 s |
| total | | | about 14070 s, 235 CPU-minutes |

The whole of .ci/run took 52.5 minutes of wall time (3149 s) and 274 CPU-minutes on 8 cores in the CI run of 20 December 2026, against 69 minutes and 313 CPU-minutes at the last landing. The three small configurations ran beside the rectifier's and took 5 to 10 minutes each.

| Step | Wall time |
|---|---|
| Python packages, tools, build | 6 s |
| own tests (pytest, 122 tests) | 41 s |
| logic benches | under 1 s |
| rectifier configuration, spec rows | 2500 s |
| rectifier configuration, faults | 597 s |

That is over the 30 minutes that CI aims at and over the 140 CPU-minutes of the budget, so a 2-core machine would take about 140 minutes, past CI's 120-minute limit. The five whole-circuit runs cost 148 CPU-minutes, 54% of the run, and no change to their solver or bench was taken (design notes, "Whole-circuit CPU per cycle"). The items that remain, with what each costs in CI and what was tried:

| Item | CPU in CI | Tried |
|---|---|---|
| five whole-circuit runs, 30 cycles (32 at 500 kHz) | 148 minutes | xtrtol, bypass, chgtol, abstol and vntol, maxord, a longer step cap: each moved the pulse train, the codes or the figures further from a converged reference than round-off does. Replacing the bench's twelve kit buffers by their input capacitance saves 11 to 13% and is not taken, because the buffers give the level shifters their real load and real edges. |
| the model's block decks, four corners | 25 minutes, inside the rectifier bench's figure | the default reltol moved one code's trip by 0.8 mV (design notes, "Trip table glitch at the default relative tolerance") |
| offset, 90 samples | about 43 minutes | the default reltol with a 5 ns cap on the fast ramp moved two samples' veff0 by 4 to 4.5 mV, and faster ramps saved 3% (design notes, "Offset bench that could not be relaxed") |
| turnoff, two corners | about 12 minutes | shortened from 14 to 9 cycles with VOUT started at its level; 7 cycles moved the worse side by 0.1 ns |
| faults on the rectifier configuration | 10 minutes of wall time | none is aimed at a whole-circuit run |

make test lets each configuration start five runs more than the machine has cores (`-j` 13 here), so that the four whole-circuit runs at 200 kHz start at once. signoff starts the 500 kHz run only after every offset sample has started, so in this run it ended alone, several minutes after the others. Letting the rectifier configuration start all of its runs at once, so that the 500 kHz run starts with the others, ran out of the machine's 23 GB at once: each ngspice run takes about 400 MB while it reads the kit's models, and the kernel killed the whole-circuit runs.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, and the hierarchy files |
| layout/ | comparator.py, driver.py and detector.py, the klayout.db scripts of the drawn blocks, devices.py, the helpers they share, and picture.py, which draws doc/CELL_layout.png from a cell's GDS |
| rtl/, tb/ | cal_ctrl.sv with its d_cosim wrapper, the Icarus benches and their runner |
| benches/ | ngspice decks |
| measure/ | measurement code of the benches: raw reader, waveform measures, the rectifier bench's command, figures of the whole-circuit, turn-off, model, sweep and flow runs |
| model/ | the time-domain model, its fit, its block decks' runner and its table |
| flow/ | the OpenROAD flow script, its configuration, SDC and report hook |
| signoff/ | rectifier.toml, comparator.toml, driver.toml and detector.toml, the locked limits they include, and pending |
| tests/ | own tests, and tests/faults/ with the planted faults |
| doc/ | design_review.rst, design_notes.rst, the datasheet with its generator and plots, the records and the layout pictures |
