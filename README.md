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

RESULTS_TABLE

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
