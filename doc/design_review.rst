Design review
=============

The plan was reviewed against the specification and its limits before any circuit was drawn. Each finding below came with a failing case worked by hand, and the plan was changed to fix it. No limit was eased. The last column names the run that covers the finding today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bridge NMOS drawn as one instance puts the kit's per-instance body resistors (about 33 ohm) in series with its body diode. Diode-mode VOUT is then 2.46 V at ss_cold and 2.68 V at ss_hot, below the 2.7 V power-good rise, and start-up stalls.
     - high
     - Every bridge switch is 30 parallel instances (m = 30). The bridge bench shows that the body path is divided: 100 mA through the array gives the drop of one instance at 3.3 mA.
     - ``bridge`` bench (body_drop_mv against body_drop_unit_mv), startup row at every corner, vout_pg_v in the rectifier bench
   * - R2
     - A DAC that shifts both trips and draws more current at higher codes makes each code step cost more PCE than the reverse charge it saves, so PCE peaks at code 0 while the detector freezes at code 4 to 7.
     - high
     - Switched-current DAC whose units go into the input branch only while the latch is set and its bit is 1, and into a dump otherwise. The turn-on trip stays at 0 V and the VOUT current is the same at every code. The detector samples within 2 ns of the switch's own turn-off.
     - quiescent bench (iq_low_ua at code 15 beside iq_code0_ua at code 0, both 458.2 uA at tt); the cal_code row and make cal-sweep
   * - R3
     - With the switch nodes held high, the common-gate input device is cut off and the quiescent bench reads about half of the real current, so a comparator at twice its budget passes.
     - medium
     - The quiescent bench holds each switch node at its source with code 15, runs the high state too, and reports the larger.
     - quiescent row, tail_mirror_double fault
   * - R4
     - The LSB is the unit current over the input gm. The unit current is flat with temperature and gm rises at -40 C, so a 4 mV nominal LSB falls to 3.1 to 3.5 mV cold and the margin goes negative, while a 5 mV LSB lets a weak planted DAC fault pass.
     - medium
     - LSB 4.5 mV nominal and at least 3.7 mV at every corner and sample. The planted fault ties the MSB switch's gate to VSS (range 7 units).
     - dac_margin row (30 samples at ss_cold, ss_hot and ff_cold), dac_msb_gate fault
   * - R5
     - A driver taper into 6 pF takes 1.5 to 3 ns, so a planted driver fault adds about 1 ns and cannot fail the turn-off delay row.
     - high
     - Driver budget 5 ns. The second circuit fault is the comparator tail mirror at twice its ratio, which the short quiescent bench catches.
     - tail_mirror_double fault
   * - R6
     - On a 2-core machine the whole-circuit deck ran nine times and CI came to about 106 minutes against a 120-minute limit.
     - medium
     - The whole-circuit deck stops at 50 cycles, faults aim at short benches, and CI prints the time of each step.
     - .ci/run step times. On this 8-core machine CI took 27 minutes of wall time and 122 CPU-minutes; the README lists each bench's CPU time at tt

Review of the first landing
---------------------------

The first cut was read as a designer reads it, from its netlists, benches, measurement code and the corner waveforms of a clean-clone CI run. Each finding below came with its failing case, and each fix stands in the sources.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss_cold a 3.7 ns gate pulse came 4 ns ahead of the real one on both sides in cycle 5, with the switch node still at +9 mV. At ff_cold a lone 4.1 ns pulse left the half-cycle to the body diode, and one cycle had no pulse. Each short pulse is also a calibration clock edge.
     - high
     - The saved latch nodes show trapezoidal integration flipping q and the arm flag within one step with no set request, so the step equations were mis-solved. The whole-circuit and turn-off decks use gear integration at the same 10 ns step cap.
     - rectifier bench at every corner, per cycle (switching row); turnoff bench
   * - L2
     - pulses_per_cycle divided a ten-cycle count by ten, so a doubled cycle beside an empty one read 1 and a 4 ns pulse counted as a good one.
     - high
     - Each cycle from the first whole cycle after power-good and the start-up hold is counted on its own. The lowest count of pulses of at least 100 ns and the highest count of pulses of any width are both judged.
     - switching row; own tests with a doubled cycle beside an empty one and with a lone 4 ns pulse
   * - L3
     - reverse_pct was almost all gate charge returned through the source within 20 ns of turn-on, a floor of 0.008 to 0.018% that did not move with the code.
     - medium
     - Reverse charge is integrated from each cycle's forward peak while the gate is on, and the worst of the last ten cycles is reported.
     - reverse_charge row; own tests with a turn-on spike and with unequal worst cycles in both orders
   * - L4
     - XMARMP had its n-well on INP, which falls to -1.5 V in the body-diode start-up. The well-to-substrate diode that this forward-biases is in no MOS model, so neither the start-up run nor LVS would show it.
     - medium
     - The well is on VOUT, and the gate moved from bias_n to VSS so that the pass point stays between 0.38 and 0.61 of VOUT from 2.4 V up (arm bench, extracted comparator, all four corners).
     - startup row at every corner; LVS of the drawn comparator
   * - C1
     - The cal_code row would take its codes from the model's own run, which starts near the active VOUT. A start-up from VOUT = 0 in which a detector reads 0 once would freeze a side at code 0 where about 4 is best, with every other row still met.
     - medium
     - code_error takes the codes frozen in a whole-circuit transistor run from coil on at VOUT = 0 with the logic co-simulated, which is now the rectifier bench's own 30-cycle run. A side that freezes after the first cycle of the measured window fails the run, and the log says why.
     - cal_code row at every corner (rectifier bench); own tests with a side frozen inside the window on either side and with unequal distances in both orders
   * - C2
     - The dac_msb_gate slip, caught first by dac_margin and now by the comparator's turnoff_delay row, must also move a figure of the model.
     - medium
     - The model reads each code's trip from its own comparator deck. Under the slip, codes 0 to 7 trip 8 LSB low at tt (code 0 at -45.06 mV against 0.03 mV, code 7 at -81.12 mV against -39.56 mV), equal to codes 8 to 15, and the turn-on trip moves from -6.6 mV to -51.7 mV. The fit rejects a trip table that is not monotonic in code, which a model of an up-counting calibration cannot accept.
     - dac_msb_gate_model fault (model_fit bench at tt)

Review of the plan after the specification
------------------------------------------

The landed sign-off and the plan for its budget, the drawn control and the regulated output were reviewed in the same way. B2, B3 and B5 concern the regulated output and the clamp, which were built after this review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - One whole-circuit run a corner at 30 cycles, the model's block decks, the offset and turn-off benches, the faults and the analog configurations come to about 185 to 190 CPU-minutes, over the 140 that keep a 2-core machine inside CI's limit, and removing every sub-0.1 ns point would save at most about 50.
     - high
     - The rectifier bench is one command that runs the whole circuit for 30 cycles and the model's block decks beside it, and the model bench with its own four whole-circuit runs is gone. The dac_msb_gate fault moved from the 90-sample offset row to the comparator's turn-off delay row. The turn-off bench starts VOUT at its level and runs 9 cycles in place of 14. Solver and bench changes were judged against a converged reference run and none was taken, because each moved the pulse train, the codes or the figures further from the reference than the deck's own round-off does.
     - the ledger in the README, from the step and CPU times that .ci/run prints; the design notes on each attempt
   * - B2
     - A clamp on VOUT at 5.6 to 5.75 V lets the gate stress reach 6.2 to 6.35 V under a surge, above the 5.5 V for which the kit's g5v0d10v5 models are valid.
     - high
     - A clamp trip between 5.15 and 5.25 V, a 6.2 V surge, and stress_v judged at ss_hot and ff_cold.
     - clamp_stress row at ss_hot and ff_cold (surge bench, 10 cycles at 6.2 V with the codes held); clamp_leak row at every corner, which also prints the trip and release from a slow ramp; the rectifier bench's stress_v and figures at ff_cold with the clamp in place
   * - B3
     - An enabled regulator charging its 1 uF at its current limit would load the calibration and the measured windows, and a 30-cycle run would measure VREG out of band.
     - medium
     - The mode input REGEN, low in every rectifier bench, and a regulated bench long enough to measure 5 cycles after VREG is in band.
     - reg_output row at tt (regulated bench, 28 cycles from coil on, which fails if VREG enters its band or a side freezes inside the measured window, and prints the lowest VOUT after power-good); every rectifier row with REGEN low
   * - B4
     - A turn-off delay row sees the detector only as a few femtofarads on Q, so a layout that unbalanced OA and OB, the mechanism of the 8.7 mV offset found in the first detector, would pass.
     - medium
     - The detector's configuration holds detector_offset, within 3.7 mV over 30 mismatch samples at ss_cold, ss_hot and ff_cold on the extracted detector, on a short offset-only deck that also prints the sample instant against the driver's gate fall.
     - detector_offset row of signoff/detector.toml; the wiring capacitance of OA and OB, DA and DB, and XA and XB in the extracted netlist, equal within 1%
   * - B5
     - The regulator's current limit is a second loop through the pass gate, active for about 20 cycles after every power-good rise, which the voltage loop's phase margin does not cover.
     - medium
     - reg_stability covers every loop, the current limit measured in limit with VREG on 33 ohm.
     - reg_stability row at every corner (regulator_loop bench, Middlebrook's double injection at the pass gate, which fails if a loop has no unity-gain crossing or its operating point is not in regulation or in limit); the regulator_compensation fault

Review of the second budget step
--------------------------------

The landing with the driver and detector drawn was read again with its raw files, and the plan's second budget step was reviewed against the specification, the locked limits, the README's ledger and that run. Each finding below came with its failing case, and its fix stands in the sources.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Priced from the ledger on the slower machine, 22 cycles, the 500 kHz run, the input buffers, the comparator deck and the offset bench's detector save about 85 of the 134 CPU-minutes to be saved, so CI would land near 190.
     - high
     - Every cut is priced in the README's ledger before it is built, and the rest is named: the offset bench's LSB from fast ramps, the turnoff bench's tank started at its steady state, and the solver settings judged under a tolerance.
     - the README's ledger, from the CPU times of the CI run; the design notes "Offset bench on fast ramps with the detector's clock pin as its load", "Turn-off bench waiting on the tank inductor" and "Solver settings under a tolerance"
   * - D2
     - VREG reaches its band about 22 cycles after power-good, so a regulated bench held to 22 cycles would measure VREG out of band, and its locked description named 10 cycles.
     - high
     - The regulated bench is exempt from the 22 cycles and measures the last 5 cycles once VREG is in band. The locked row says so and stands early in the locked file.
     - reg_output row at tt (regulated bench, 28 cycles, VREG in band from about cycle 15)
   * - D3
     - signoff counts jobs, and a rectifier job ran four ngspice processes for its first few minutes, so no -j could keep the runs in flight near the core count.
     - medium
     - The model's three block decks run one after another on one worker beside the whole-circuit run, so a rectifier job is two processes. make test runs signoff/rectifier.toml at one job a core and each small configuration at one job, and .ci/run prints the highest memory in use.
     - make test and .ci/run; the wall-time ledger in the README, with the faults phase on its own line
   * - D4
     - Eight of the twelve kit buffers of the whole-circuit bench drive the level shifters from the logic's codes, so replacing them would leave the shifters driven by an XSPICE bridge with 1 ns ideal edges.
     - medium
     - Only the four input-side buffers (Q1, PG, LATE1 and LATE2) became the typical Liberty pin capacitance of the first cell that each drives in the routed logic. The code buffers stay as transistors.
     - the design note "Whole-circuit run of 22 cycles", with every corner's figures and pulses before and after
   * - D5
     - model_pce_500k_pct was the model's PCE at its own best code (3 at tt), while the transistors froze at code 4, so a calibration that went wrong at 500 kHz could never show in the stretch row.
     - medium
     - The model applies the calibration's rule, stepping each side from code 0 while its switch node lies above 0 V as its gate falls through 1 V, and the rectifier bench prints the PCE and the codes there at 500 kHz from the tt run's block decks. The transistor run at 500 kHz is a record (make pce-500k).
     - pce_500k row at tt (rectifier bench); own tests of the rule with unequal sides in both orders, a side with no turn-off, and a detector late at every code; doc/pce_500k.csv
