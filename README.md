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
| driver | cells/driver.spice | tapered inverters into the 6 pF switch gate | schematic |
| detector | cells/detector.spice | delay chain matched to the driver, latched comparator, LATE latch | schematic |
| powergood | cells/powergood.spice | res_high_po divider and hysteretic comparator, 2.7 V rise, 2.4 V fall | schematic |
| bias | cells/bias.spice | mirrors of the bench's 10 uA | schematic |
| level_up, level_down | cells/level_up.spice, cells/level_down.spice | VDD to VOUT and VOUT to VDD | schematic |
| cal_ctrl | rtl/cal_ctrl.sv | calibration logic, co-simulated through d_cosim | RTL |
| hierarchy | cells/active_diode.spice, cells/control.spice, cells/rectifier.spice | connections only | |

Schematics are simulated with junction areas on every device and estimated wire loads on the nets between blocks. The comparator is simulated everywhere as the netlist that signoff extracts from its layout, with its wiring capacitance.

No block contains a feedback amplifier or a self-biased circuit: the bias current and the power-good reference come from the bench, and the comparators and the detector run open loop, so there is no loop whose stability must be shown. The start-up that the design does have, from VOUT = 0 through the body diodes to power-good, is the startup row below.

## Results

The figures come from the CI run of 19 December 2026 on a clean clone: `signoff run signoff/rectifier.toml` and `signoff run signoff/comparator.toml`, both with the verdict SIGNOFF PASS. doc/datasheet.md, written by `make datasheet` from that run, lists every figure with its plots. Each whole-circuit figure is from 40 cycles from coil on at VOUT = 0, with the logic co-simulated and the comparators extracted. The corners are tt (5.0 V peak, 27 C), ss_cold and ss_hot (4.5 V peak, -40 C and 125 C) and ff_cold (5.5 V peak, -40 C), at 200 kHz unless stated.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| dc_output, load current (mA) | >= 20 | 20.43 | | | | met |
| switching, gate pulses in every cycle from power-good on, each side | 1 | 1 | 1 | 1 | 1 | met |
| startup, cycles from coil on to power-good | <= 50 | 1.81 | 2.78 | 2.43 | 1.34 | met |
| pce (%) | >= 80 | 95.40 | 95.54 | 94.45 | 96.00 | met |
| vce (%) | >= 85 | 91.95 | 92.14 | 91.21 | 92.39 | met |
| reverse_charge at turn-off, worst cycle, worse side (%) | <= 2 | 0.0055 | 0.016 | 0 | 0.077 | met |
| cal_freeze, cycles from power-good to frozen | <= 64 | 10.9 | 10.9 | 12.3 | 10.3 | met |
| dac_margin, worst of 30 samples (LSB) | >= 2 | | 9.08 | 10.21 | 9.87 | met |
| turnoff_delay on the coil, worse side (ns) | <= 50 | | 20.20 | 27.17 | | met |
| comparator turnoff_delay, comparator configuration (ns) | <= 50 | | 22.35 | 30.45 | | met |
| quiescent (uA) | <= 600 | 460.7 | | | | met |
| logic_bench, failures | 0 | 0 | | | | met |
| logic_reset, unknown outputs | 0 | 0 | | | | met |
| cal_code, frozen code against the model's best, worse side (codes) | <= 1 | 0 | 0 | 0 | 1 | met |
| model_agreement, model PCE against transistor PCE (points) | <= 2 | 0.30 | 0.41 | 0.38 | 0.29 | met |
| flow_route, violations after detailed routing | 0 | 0 | | | | met |
| flow_slack, worst setup and hold slack, slow and fast (ns) | >= 0 | 0.113 | | | | met |
| flow_derate, derate in the slack figures (%) | >= 5 | 5.0 | | | | met |
| pce_500k, stretch (%) | >= 85 | 95.06 | | | | met |
| reverse_stretch, stretch (%) | <= 0.5 | 0.0055 | 0.016 | 0 | 0.077 | met |

The switching row judges two counts for each side: the lowest number of pulses of at least 100 ns in any cycle and the highest number of pulses of any width in any cycle. Every cycle of every corner gave exactly one pulse, the shortest 586 ns long (ff_cold). The same runs printed these figures, which have no row of their own:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| final codes, side 1 and side 2 | 1, 1 | 1, 1 | 2, 2 | 0, 0 |
| VOUT at which power-good rose from the body-diode start-up (V) | 2.78 | 2.76 | 2.71 | 2.77 |
| switch-node slope just before turn-off (V/us) | 0.37 | 0.30 | 0.41 | 0.35 |
| load current (mA) | 20.43 | 18.43 | 18.24 | 22.59 |
| DAC LSB over the 30 samples (mV) | | 4.37 to 4.75 | 6.82 to 7.22 | 4.13 to 4.50 |

The control draws the same current at code 0 as at code 15 (460.7 uA in both, quiescent bench at tt) and 331.9 uA with the switch nodes held high. The comparator configuration's bench drives the extracted comparator with a 0.3 V/us ramp into its real loads: the schematic driver and switch, the detector's clock input and a level shifter into a kit buffer.

| comparator_delay figure, extracted | ss_cold | ss_hot |
|---|---|---|
| zero crossing to gate, code 0 (ns) | 22.35 | 30.45 |
| of which the driver (ns) | 0.89 | 1.19 |
| turn-on, zero crossing to gate (ns) | 35.1 | 47.4 |
| blanking after set (ns) | 123.9 | 137.1 |
| comparator supply current (uA) | 211.3 | 212.9 |

The bridge bench shows the body path divided over the 30 instances: 100 mA through the array drops what one instance drops at a thirtieth of the current, plus the 5 mV of the routing estimate. Figures from `make bridge` (`signoff sim signoff/rectifier.toml bridge` at each corner, VOUT at 0.85 of the peak), unchanged since the first cut:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| NMOS body diode at 100 mA (mV) | 782.9 | 880.9 | 652.9 | 851.9 |
| one instance at 3.3 mA (mV) | 777.9 | 875.9 | 647.8 | 846.9 |
| NMOS on-resistance, 4.5 V gate, with routing (mohm) | 569 | 486 | 758 | 464 |
| PMOS on-resistance, gate at 0 V, with routing (mohm) | 777 | 715 | 1069 | 592 |

## Comparator layout

![comparator layout](doc/comparator_layout.png)

The comparator is drawn by layout/comparator.py, a klayout.db script, in 193.5 um by 44.7 um (8644 um2, signoff's area figure). It has zero errors in the kit's KLayout deck and in Magic's full rules, and its netlist matches the schematic in netgen, all from `signoff run signoff/comparator.toml`.

The devices sit in rows inside their guard rings: NMOS rows in p-tap rings, PMOS rows in n-wells with n-tap rings, and one thick-oxide marker covers the cell. Every terminal rises on met1 to a met2 track above its band of rows, and nets that leave a band rise on met3 at places that the script's tables give. The ports are labelled on met3 at the top edge.

| Group | Arrangement |
|---|---|
| input pair XMINP, XMINN with XMGATE | six fingers each, interdigitated about the gate-bias device, one centroid, dummies at both ends |
| input load diodes | the two sides' units share sources in P N, N P, P N order |
| stage-two and stage-three pairs | one diffusion each on the shared tail, ABBA order, dummies at both ends |
| PMOS current units | every IB unit on one gate line, the 15 DAC units in common-centroid order, dummies at both ends |
| logic | each gate's NMOS directly below its PMOS |

`make layout` draws the cell, runs its configuration and redraws the picture. In CI the checks took 15 s for both DRC decks, 3 s for LVS and 3 s for the extraction, and the script itself under a second.

## Model

The time-domain model in model/ integrates the coil (EMF, 2 ohm, parallel tank), the bridge, the 1 uF and 225 ohm load and both active diodes over one input period, and finds the periodic steady state by Newton's method on the state at the start of the period. Each switch is a channel whose conductance follows its gate, in parallel with its body diode. Each comparator is its turn-on trip and delay, its turn-off trip at the given code and delay, its blanking time and its arm level, with the latch's rules: it sets once armed, cannot reset while blanked, and re-arms only when its switch node rises above the arm level. The driver's edges ramp the gate, each gate pulse draws its charge from VOUT, and the control draws its quiescent current from VOUT. PCE counts the load capacitor's energy change over the period, as the transistor figure does, and every code within 0.001 points of the highest PCE counts as the highest.

The model takes every parameter from its own block benches at the same corner, which the model bench runs through signoff with the extracted comparator. Nothing is shared with the other benches and nothing is cached. The tt column below is from `make model` on 19 December 2026 (the model bench at tt, its figures.txt).

| Parameter | Deck | tt |
|---|---|---|
| NMOS resistance at 1, 0.8 and 0.6 of VOUT on its gate, with routing (ohm) | benches/model_bridge.sp | 0.583, 0.655, 0.813 |
| PMOS resistance at 1, 0.8 and 0.6 of VOUT across its gate (ohm) | benches/model_bridge.sp | 0.777, 0.902, 1.156 |
| NMOS body diode at 1, 10 and 100 mA (V) | benches/model_bridge.sp | 0.552, 0.639, 0.783 |
| PMOS body diode at 1, 10 and 100 mA (V) | benches/model_bridge.sp | 0.822, 0.913, 1.093 |
| turn-off trip at codes 0 and 15 (mV), all 16 codes measured | benches/model_comparator.sp | 0.03, -81.11 |
| turn-off delay from the trip, 0.3 V/us ramp (ns) | benches/model_comparator.sp | 19.9 |
| turn-on trip (mV) and delay on a 9 V/us fall (ns) | benches/model_comparator.sp | -6.6, 22.3 |
| blanking (ns), arm level (share of VOUT) | benches/model_comparator.sp | 142.6, 0.41 |
| gate rise and fall, full swing (ns), gate charge a pulse (nC) | benches/model_comparator.sp | 0.70, 0.66, 0.030 |
| control current from VOUT (uA), logic rail power (uW) | benches/model_control.sp | 460.7, 18.1 |

The switch fit is R = rs + 1/(k (vg - vt)) through the three resistances, and the diode fit is I = Is (exp((V - I Rs)/(n Vt)) - 1) through the three drops. The fit rejects a turn-off trip table that does not fall with every code, because the calibration can only count up.

The model bench then runs its own 20-cycle whole-circuit transistor run from coil on at VOUT = 0, with the logic co-simulated. code_error is the distance from each side's frozen code to the nearest of the model's highest-PCE codes, and pce_error_pts compares the model and the transistor run at the frozen codes, over the whole cycles after both sides froze. A side that has not frozen by the end of the run scores 16 codes, which fails the cal_code row. Figures from `make model` on 19 December 2026, at 200 kHz unless stated:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| model's highest-PCE codes | 1 | 1, 2 | 2 | 1 |
| codes frozen in the transistor run, side 1 and side 2 | 1, 1 | 1, 1 | 2, 2 | 0, 0 |
| model PCE at the frozen codes (%) | 95.06 | 95.10 | 94.03 | 95.69 |
| transistor PCE at the frozen codes (%) | 95.36 | 95.52 | 94.40 | 95.97 |
| model PCE with ideal control (%) | 97.34 | 97.56 | 96.52 | 97.84 |
| model PCE at 100, 300, 400, 500 kHz, each at its own best code (%) | 95.10, 95.00, 94.94, 94.87 | 95.15, 95.06, 95.00, 94.94 | 94.08, 93.96, 93.90, 93.82 | 95.74, 95.64, 95.58, 95.52 |
| model's best code at 100, 300, 400, 500 kHz | 1, 2, 3, 3 | 1, 2, 3, 3 | 1, 3, 3, 4 | 0, 2, 2, 3 |

The model reads 0.29 to 0.41 points low at every corner. At 500 kHz the same bench at tt, run for 26 cycles (`signoff sim signoff/rectifier.toml model --corner tt --at fin=500e3 --at cycles=26`), froze both sides at code 4 against the model's best of 3 and gave 95.00% on transistors against the model's 94.87%. At ff_cold the logic froze at code 0, one below the model's best, and the model puts the PCE lost there at 0.005 points. The ideal-control limit (zero delays and trips, no control current, no gate charge) shows what the control costs: about 2.3 points, most of it the 2.1 mW that the control draws from VOUT.

## Calibration records

These records are make targets, not CI steps. Each CSV under doc/ names its generator in its first line.

`make cal-sweep` holds both codes with bench sources and runs the whole rectifier at tt on transistors once for each code, 16 cycles from VOUT precharged to 0.92 of the peak, and measures the last 10 (doc/cal_sweep.csv, 68.6 minutes of wall time and 182 CPU-minutes at three runs at once). A run this short does not resolve PCE to hundredths of a point, so the reverse charge and the time that the switch node spends below 0 V after the gate's fall (early_ns) locate the best code on transistors. The body diode itself (node below -0.4 V) conducts after an early turn-off only from code 10 up, because the tank capacitor takes the current until then.

| Code | 0 | 1 | 2 | 3 | 5 | 9 | 10 | 15 |
|---|---|---|---|---|---|---|---|---|
| PCE, transistors (%) | 95.396 | 95.409 | 95.403 | 95.384 | 95.309 | 95.037 | 94.679 | 89.951 |
| PCE, model, make model (%) | 95.043 | 95.055 | 95.054 | 95.038 | 94.970 | 94.710 | 94.625 | 91.703 |
| reverse charge, worst cycle (%) | 0.251 | 0.0071 | 0 | 0 | 0 | 0 | 0 | 0 |
| node below 0 V after turn-off (ns) | 0 | 0.08 | 14.5 | 35.5 | 78.4 | 161 | 283 | 753 |
| body diode a cycle (ns) | 0 | 0 | 0 | 0 | 0 | 0 | 64 | 588 |

Reverse charge is gone from code 2 and the node begins to undershoot at code 1, so the best code on transistors is 1 or 2, where the logic froze (code 1) and the model's best lies (code 1).

`make passive` runs the same coil and load with both gates tied low, so that only the body diodes and the cross-coupled PMOS rectify (doc/passive.csv). At tt it gives 82.84% PCE and 78.82% VCE, against 95.36% and the model's ideal-control 97.34% for the IP.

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
| `make typ` | compiles the logic for d_cosim, draws the comparator and simulates the whole rectifier at tt, printing PCE, VCE, reverse charge and the final codes |
| `make test` | installs scipy, matplotlib and pytest from PyPI if they are missing, runs the own tests and the logic benches, draws the comparator, then runs `signoff run` on each configuration in signoff/ side by side, which includes the model bench and the OpenROAD flow |

Other targets:

| Target | What it does |
|---|---|
| `make corners` | the whole rectifier at every corner, then the offset mismatch set (30 samples at ss_cold, ss_hot and ff_cold) |
| `make layout` | draws the comparator, runs `signoff run signoff/comparator.toml` and writes doc/comparator_layout.png |
| `make gds` | draws the comparator into build/gds/comparator.gds |
| `make bridge` | the bridge's body-diode drop at 100 mA and its on-resistance at every corner |
| `make logic` | the self-checking Icarus bench and the reset test of cal_ctrl |
| `make model` | the model bench at every corner, four at a time, then one table and doc/model.csv |
| `make flow` | the OpenROAD flow of cal_ctrl into build/flow, its three figures and the logic benches on the routed netlist |
| `make cal-sweep` | the whole rectifier at tt once for each of the 16 codes, held by bench sources, into doc/cal_sweep.csv |
| `make passive` | the same coil and load with both active diodes held off, into doc/passive.csv |
| `make trim` | the trim search over the 30 mismatch samples at ss_cold, ss_hot and ff_cold, into doc/trim.csv |
| `make datasheet` | doc/datasheet.md and its plots, from the last signoff run and the records above |

CI runs `.ci/run`, which installs the Python packages, builds the logic and the layout, calls `make test`, prints signoff/pending, the time of each step and the CPU time of the whole run.

## Run time

Each bench runs one ngspice thread. Each figure was taken with `/usr/bin/time signoff sim signoff/rectifier.toml BENCH --corner tt -j 1`, the rectifier's on an otherwise idle machine and the others beside a CI run that kept two cores busy.

| Bench | CPU at tt |
|---|---|
| rectifier, 40 cycles at 200 kHz | 1660 s |
| turnoff, 14 cycles | 444 s |
| offset, one sample | 21 s (two samples, 42.7 s) |
| quiescent | 120 s |
| logic (Icarus bench and reset test) | under 1 s |
| model bench, blocks, fit, model and a 20-cycle whole-circuit run | 860 to 1020 s a corner in CI (blocks and fit 225 to 245 s, model 20 to 30 s) |
| flow (OpenROAD, 2 cores) | 182 s |
| cal-sweep, 16 cycles a code (record, not CI) | 683 s a code |
| trim search (record, not CI) | 53 s a sample |

Against the first cut, gear integration costs 25% more time points in the whole-circuit run and the extracted comparator about 25% more CPU a point, both measured on the first ten cycles at tt.

The whole of .ci/run took 69 minutes of wall time (4156 s) and 313 CPU-minutes on 8 cores in the CI run of 19 December 2026. The comparator configuration ran beside the rectifier's in 110 s.

| Step | Wall time |
|---|---|
| Python packages, tools, build | 4 s |
| own tests (pytest, 118 tests) | 39 s |
| logic benches | under 1 s |
| rectifier configuration, spec rows | 2846 s |
| rectifier configuration, faults | 1262 s |

That is over the 30 minutes that CI aims at, and over the 180 CPU-minutes that would keep a 2-core machine inside the 120-minute limit. Two things set the wall time. signoff starts the 500 kHz whole-circuit run last among the spec rows, so it runs alone at their end. The dac_msb_gate fault reruns the 90 offset samples of dac_margin two at a time, about 20 minutes. Most of the CPU goes to the whole-circuit runs: five in the rectifier bench, and four in the model bench, whose runs printed 64 CPU-minutes in all.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, and the hierarchy files |
| layout/ | comparator.py, the comparator's klayout.db script, and comparator_png.py, which draws doc/comparator_layout.png from its GDS |
| rtl/, tb/ | cal_ctrl.sv with its d_cosim wrapper, the Icarus benches and their runner |
| benches/ | ngspice decks |
| measure/ | measurement code of the benches: raw reader, waveform measures, figures of the whole-circuit, turn-off, model, sweep and flow runs |
| model/ | the time-domain model, its fit, its bench command and its table |
| flow/ | the OpenROAD flow script, its configuration, SDC and report hook |
| signoff/ | rectifier.toml and comparator.toml, the locked limits they include, and pending |
| tests/ | own tests, and tests/faults/ with the planted faults |
| doc/ | design_review.rst, design_notes.rst and the layout picture |
