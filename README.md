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

| Block | File | Function |
|---|---|---|
| bridge | cells/bridge.spice | MP1, MP2, MN1, MN2, each 30 parallel instances |
| comparator | cells/comparator.spice | common-gate comparator, switched-current DAC, NOR latch with blanking and re-arm |
| driver | cells/driver.spice | tapered inverters into the 6 pF switch gate |
| detector | cells/detector.spice | delay chain matched to the driver, latched comparator, LATE latch |
| powergood | cells/powergood.spice | res_high_po divider and hysteretic comparator, 2.7 V rise, 2.4 V fall |
| bias | cells/bias.spice | mirrors of the bench's 10 uA |
| level_up, level_down | cells/level_up.spice, cells/level_down.spice | VDD to VOUT and VOUT to VDD |
| cal_ctrl | rtl/cal_ctrl.sv | calibration logic, co-simulated through d_cosim |
| hierarchy | cells/active_diode.spice, cells/control.spice, cells/rectifier.spice | connections only |

## Results

Every figure below comes from `signoff run signoff/rectifier.toml`, on the schematic with junction areas and estimated wire loads, with the logic co-simulated. Nothing is drawn yet. A row marked missed stands in signoff/pending.

The corners are tt (5.0 V peak, 27 C), ss_cold and ss_hot (4.5 V peak, -40 C and 125 C) and ff_cold (5.5 V peak, -40 C), at 200 kHz unless stated. The figures are from `signoff run signoff/rectifier.toml` as .ci/run ran it on a clean clone, with the verdict SIGNOFF OPEN.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| dc_output, load current (mA) | >= 20 | 20.44 | | | | met |
| switching, gate pulses per cycle, each side | 1 | 1 | 1 | 1 | 1 | met |
| startup, cycles from coil on to power-good | <= 50 | 1.81 | 2.78 | 2.49 | 1.35 | met |
| pce (%) | >= 80 | 95.48 | 95.56 | 94.52 | 96.11 | met |
| vce (%) | >= 85 | 91.97 | 92.16 | 91.23 | 92.42 | met |
| reverse_charge, worse side (%) | <= 2 | 0.011 | 0.012 | 0.008 | 0.018 | met |
| cal_freeze, cycles from power-good to frozen | <= 64 | 11.9 | 10.9 | 11.2 | 10.3 | met |
| dac_margin, worst of 30 samples (LSB) | >= 2 | | 10.83 | 11.68 | 11.58 | met |
| turnoff_delay, worse side (ns) | <= 50 | | 9.87 | 13.84 | | met on the schematic |
| quiescent (uA) | <= 600 | 458.2 | | | | met |
| logic_bench, failures | 0 | 0 | | | | met |
| logic_reset, unknown outputs | 0 | 0 | | | | met |
| cal_code, model_agreement | | | | | | not built |
| flow_route, flow_slack, flow_derate | | | | | | not built |
| pce_500k, stretch (%) | >= 85 | 94.62 | | | | met |
| reverse_stretch, stretch (%) | <= 0.5 | 0.011 | 0.012 | 0.008 | 0.018 | met |

The same run printed these figures, which have no row of their own:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| final codes, side 1 and side 2 | 1, 1 | 1, 1 | 1, 1 | 0, 0 |
| VOUT at which power-good rose from the body-diode start-up (V) | 2.78 | 2.76 | 2.70 | 2.76 |
| switch-node slope just before turn-off (V/us) | 0.36 | 0.29 | 0.42 | 0.34 |
| load current (mA) | 20.44 | 18.43 | 18.25 | 22.59 |

The control draws the same current at code 0 as at code 15 (458.2 uA in both, quiescent bench at tt), and 330.2 uA with the switch nodes held high. The turn-off delay is measured on the schematic comparator, because the comparator is not drawn yet.

The bridge bench shows the body path divided over the 30 instances: 100 mA through the array drops what one instance drops at a thirtieth of the current, plus the 5 mV of the routing estimate. Figures from `make bridge` (`signoff sim signoff/rectifier.toml bridge` at each corner, VOUT at 0.85 of the peak):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| NMOS body diode at 100 mA (mV) | 782.9 | 880.9 | 652.9 | 851.9 |
| one instance at 3.3 mA (mV) | 777.9 | 875.9 | 647.8 | 846.9 |
| NMOS on-resistance, 4.5 V gate, with routing (mohm) | 569 | 486 | 758 | 464 |
| PMOS on-resistance, gate at 0 V, with routing (mohm) | 777 | 715 | 1069 | 592 |

## Getting started

You need the tools of this machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, the sky130A PDK under $PDK_ROOT, Python 3.11 with NumPy, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that all that failed stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make typ` | compiles the logic for d_cosim and simulates the whole rectifier at tt, printing PCE, VCE, reverse charge and the final codes |
| `make test` | installs scipy, matplotlib and pytest from PyPI if they are missing, runs the own tests and the logic benches, then `signoff run` on each configuration in signoff/ |

Other targets:

| Target | What it does |
|---|---|
| `make corners` | the whole rectifier at every corner, then the offset mismatch set (30 samples at ss_cold, ss_hot and ff_cold) |
| `make bridge` | the bridge's body-diode drop at 100 mA and its on-resistance at every corner |
| `make logic` | the self-checking Icarus bench and the reset test of cal_ctrl |

CI runs `.ci/run`, which installs the Python packages, builds the logic, calls `make test`, prints signoff/pending and the time of each step.

## Run time

Each bench runs one ngspice thread. The CPU times were taken with `/usr/bin/time signoff sim signoff/rectifier.toml BENCH --corner tt -j 1` on this machine.

| Bench | CPU at tt |
|---|---|
| rectifier, 50 cycles at 200 kHz | 856 s |
| turnoff, 14 cycles | 224 s |
| offset, 30 samples | 310 s (10.3 s a sample) |
| quiescent | 61 s |
| logic (Icarus bench and reset test) | under 1 s |

The whole of .ci/run took 27 minutes of wall time and 122 CPU-minutes on 8 cores, faults included.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, and the hierarchy files |
| rtl/, tb/ | cal_ctrl.sv with its d_cosim wrapper, the Icarus benches and their runner |
| benches/ | ngspice decks |
| model/ | measurement code for the whole-circuit and turn-off benches |
| signoff/ | rectifier.toml, the locked rectifier.limits.toml, and pending |
| tests/ | own tests, and tests/faults/ with the planted faults |
| doc/ | design_review.rst and design_notes.rst |
