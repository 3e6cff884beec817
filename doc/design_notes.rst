Design notes
============

Each note is a failure met while the design was built, with its cause and the fix that stands in the sources.

Calibration clock counted twice
-------------------------------
A counter in the co-simulated logic advanced by two on every rising edge of its clock. The adc_bridge that feeds d_cosim reports an unknown state while its input lies between in_low and in_high, and Verilog counts both 0 to x and x to 1 as a posedge. The benches now give every adc_bridge a single threshold (in_low = in_high = vdd/2).

Both switches turned on as power-good rose
------------------------------------------
In the first whole-circuit run both comparator outputs went high about 70 ns after power-good, while each switch node was still in the wrong half-cycle, and the shorted coil stopped the simulation with a time step too small. The first stages can pass a false "on" while their bias currents start. The start-up hold forced the latch's Q low, but the set request was gated by ARM_B, which also falls during the hold, and OUT was taken from QB. The set request is now gated by the inverted arm flag and OUT is taken from Q, so OUT stays low until the hold has run out.

Cycles missed at ss_cold and ff_cold
------------------------------------
In the whole-circuit run the comparator missed one cycle in five at ss_cold and most cycles at ff_cold, so the body diode carried those half-cycles and 85% of one side's charge flowed in reverse. At the "on" edge the arm flag fell from VOUT to 0 V within one 0.5 ns simulator step while nothing that drives it had switched. With device capacitance alone the flag's loop regenerates well inside one step, so the step equations have a second, flipped solution. Every logic and latch node of the schematic comparator was given a 5 fF wire estimate, as a drawn node would have, and the arm flag is cleared by OUT, so the set request lasts until the latch has flipped. The drawn comparator's extracted capacitance, 10 to 50 fF a logic node, has since replaced the estimates.

Latch mis-solved with the default truncation error
--------------------------------------------------
With ngspice's default trtol of 7, and also with 2, a long step across a latch or blanking edge skipped whole gate pulses at ss_hot, and the same run with different saved vectors gave a different pulse train. The whole-circuit and turn-off decks set trtol=1, which costs about 35% more CPU, and later moved to gear integration (see "Lone and doubled gate pulses under trapezoidal integration"). The offset and delay benches, whose inputs sit near the trip point for microseconds, also tighten reltol to 3e-4.

Reverse-current detector offset at 0 V input
--------------------------------------------
A plain PMOS-input latched comparator had an offset sigma of about 7 mV, because with both inputs near 0 V the devices stacked above the input pair pushed it into triode. The detector was rebuilt in two stages: a clocked PMOS pair integrating onto two nodes from VSS, with a gain of about 10, ahead of an NMOS regenerative latch. A first version of that had an 8.7 mV systematic offset from a strong tail, charge stored on the pair's common source and unequal loads on the latch outputs. A current-limited tail and identical output buffers removed it.

Small PMOS with a large drain current
-------------------------------------
A g5v0d10v5 PMOS of 2 um by 2 um (and a few other small sizes) draws up to five times its channel current in the kit's models with 4.5 V across it, so the power-good block first read 34 uA. Its mirrors use 4 um by 4 um units, which behave.

Power-good high at low VOUT
---------------------------
At ss_hot with VOUT between 0.3 V and 0.45 V, leakage beat a current-source pull-up and PG rose to 0.33 V. The gain stage is now an inverter with a long NMOS, and the PG output stage is skewed low, so PG stays low from 0 V up to the rise point.

Whole-circuit run too slow
--------------------------
A transient with a 2 ns print step took about 18 CPU-minutes for 50 cycles, because ngspice caps its internal step at the print step and the sparse solver factored about 650 devices at every point. The whole-circuit decks use KLU and a 10 ns step cap, and the switching edges still get the fine steps that the truncation error asks for.

Planted DAC fault that the margin row could not see
---------------------------------------------------
A DAC whose MSB never enters the input branch keeps 7 units of range, and the margin row normalises by the measured range, so it fails only where the nominal margin lies below 8.9 LSB. This comparator has 10.8 to 11.7 LSB at its worst samples, so that slip would pass. The planted fault instead ties the gates of the MSB steering switches to VSS, the slip of wiring a PMOS switch's gate to the wrong rail: the eight MSB units then stay in the input branch at every code, the range still shrinks to 7 units and the code-0 trip moves by about 8 LSB. The offset bench's code-0 ramp runs from -200 mV to +100 mV at 0.8 V/us so that the faulted trip is found and reported as a failing margin instead of voiding the run.

Lone and doubled gate pulses under trapezoidal integration
----------------------------------------------------------
At ss_cold the whole-circuit run gave a 3.7 ns gate pulse 4 ns ahead of the real one in one cycle on each side, and at ff_cold a lone 4.1 ns pulse left a half-cycle to the body diode, and one cycle had no pulse at all. The whole-circuit deck was rerun on the schematic comparator with its latch nodes saved, which showed the cause. At 28.286 us on side 1 at ss_cold a single 2.6 ns step took q from 0 V to 3.6 V and the arm flag from 3.8 V to 0.08 V while the set request and the comparator's on signal stayed at 0 V, and the next step took them back. No path in the circuit does that, so trapezoidal integration had found a second solution of the step equations. With gear integration at the same 10 ns step cap, both corners give exactly one pulse of at least 590 ns in every cycle. Halving the step cap to 5 ns leaves the pulse train, codes and freeze cycles unchanged and moves PCE by 0.04 points, at 12 to 20% more CPU. ngspice holds trtol at 1 in any deck with XSPICE devices, so the whole-circuit deck cannot relax it. The turn-off deck, which has none, still gave 2 to 7 ns pulses at ff_cold and ss_cold with gear at the default trtol of 7, so it keeps trtol=1. Both decks now use gear, which cost 10% more CPU than trapezoidal integration in the whole-circuit deck at ss_cold and 23% more in the turn-off deck at ff_cold. The quiescent deck holds every latch still and keeps the default integration.

Integration setting left out of the user documents
--------------------------------------------------
The README and the datasheet named the view of each block behind the figures but not how the decks integrate them, and only these notes gave the setting. A deck of the whole circuit with the codes held by sources, as the code sweep and surge decks hold them, has no XSPICE device, so ngspice keeps its default trtol of 7 unless the deck sets it. At that trtol gear integration still gave the turn-off deck 2 to 7 ns gate pulses at ff_cold and ss_cold (note above), and a user's deck would show such a mis-solve of the latch as a comparator that pulses twice in a cycle. The README now states, beside the views, that every whole-circuit deck uses gear integration with trtol=1, and why.

Switching row that averaged
---------------------------
pulses_per_cycle divided a ten-cycle pulse count by ten, so a doubled cycle beside an empty one read 1, and a 4 ns pulse counted as a good one. The figure now counts each cycle on its own, from the first whole cycle that starts at least 1 us after power-good to the end of the run, and prints two values that the switching row judges: the lowest count of pulses of at least 100 ns, the blanking time's lower bound, and the highest count of pulses of any width.

Reverse charge that measured the gate charge
--------------------------------------------
reverse_pct summed the reverse current of ten cycles while the gate was high. Almost all of it was gate charge returning through the source within 20 ns of turn-on, a floor of 0.008 to 0.018% that did not move with the code. The figure now integrates the reverse current from each cycle's forward peak while the gate is on, and reports the worst of the last ten cycles.

Arm sense well on the switch node
---------------------------------
XMARMP had its n-well on INP, which falls to -1.5 V during the body-diode start-up. The well-to-substrate diode that this forward-biases is in no MOS model, so neither the start-up run nor LVS could show it. The well now sits on VOUT. The body effect then raised the pass point from 0.61 to 0.69 of VOUT at ss_cold with the gate on bias_n, so the gate moved to VSS, which puts the pass point at 0.38 to 0.61 of VOUT from VOUT = 2.4 V up (`signoff sim signoff/rectifier.toml arm`, extracted comparator, all four corners).

Weak nodes slowed by their wires
--------------------------------
The first placement of the drawn comparator gave a turn-off delay of 36.2 ns at ss_cold against 10.8 ns for the schematic, and a blanking time of 202 ns, above its 200 ns bound (`signoff sim signoff/comparator.toml comparator_delay --corner ss_cold` on that placement, and on the schematic). The decision node is charged by 6 uA and the blanking ramp by 1 uA, and that placement gave them 37 fF and 20 fF of wire. The decision sink, its load and the on inverter now sit together, and each logic gate's nmos lies under its pmos, so that decide carries 14 fF and the logic nets 10 to 25 fF. The comparator_delay bench on the extracted comparator then gives 22.4 ns at ss_cold and 30.4 ns at ss_hot, with a blanking time of 124 to 137 ns (`signoff run signoff/comparator.toml` in CI).

Switch fit with a negative threshold
------------------------------------
The model first fitted each switch's conductance as k (vg - vt) through its resistance at full and at 0.6 of the drive. On the bridge bench at ss_cold that gave a threshold of -1.08 V, because the routing estimate and the channel's mobility loss add a resistance that does not scale with overdrive. The bridge deck now gives each switch at 1, 0.8 and 0.6 of the drive, and the model fits R = rs + 1/(k (vg - vt)) through the three points: at tt vt = 1.13 V and rs = 0.39 ohm for the NMOS, 0.89 V and 0.41 ohm for the PMOS (model bench at tt and ss_cold, `signoff sim signoff/rectifier.toml model_fit`).

Diode fit off at the hot corner
-------------------------------
The body-diode fit solved V = n Vt ln(I) + b + Rs I through the drops at 1, 10 and 100 mA, which holds only while the saturation current lies far below 1 mA. At ss_hot the NMOS diode's saturation current is 43 nA, and the fit, run on the figures of `signoff sim signoff/rectifier.toml model_fit --corner ss_hot`, missed its own 1 mA point by more than the 1 uV that its self-check allows (about 1.6 uV, worked by hand). The linear solution now only starts a Newton solve on the exact form.

Model events placed on the interpolant
--------------------------------------
The model first located each latch crossing on the integrator's interpolated curve over a 20 to 80 ns step, which placed it up to 25 ps off. That left an energy error of 1e-5 of the input that did not shrink with the tolerance, and PCE must be resolved to 0.001 points. Crossings are now refined on real integration steps, and the error scales with the tolerance (1.1e-4 points against a 1e-9 reference at the default).

Latch left on under ideal control
---------------------------------
With ideal control every turn-off trip is 0 mV, so the channel current reverses at the very instant of the reset crossing. Handling the reversal first left the latch on, and the model reported 4978% reverse charge at 500 kHz. Latch actions now go first, and every latch condition is checked again after each event.

Period map that jumps at high codes
-----------------------------------
At codes 11 to 15 the turn-off trip lies close to the switch node's voltage at the end of the blanking, so whether the latch resets at once depends on the state at the start of the period, and Newton's method on one period does not converge. The model then runs plain periods until an orbit of up to 6 periods closes and takes its figures over the orbit. Where none closes within 40 periods it averages 24 periods and says so. Those codes lie far from every corner's best code.

Turn-on trip outside its ramp under the DAC slip
------------------------------------------------
With the planted MSB slip the model bench's comparator deck stopped before the fit, because the turn-on trip moved to -51.7 mV, past the end of its ramp at -50 mV, so the fit never saw the trip table. A unit group stuck in the input branch moves the turn-on trip as well, so the turn-on ramp now reaches -150 mV, and the fit rejects the table as not monotonic (code 7 at -81.1 mV, code 8 at -45.1 mV at tt).

Routed netlist failing the logic bench under unit delays
--------------------------------------------------------
The self-checking bench run on the flow's netlist with the kit's cell models and UNIT_DELAY=#1 reported 540 failures. The kit's models delay only the flip-flops, and the bench checks outputs 0.1 ns after reset and 1 ns after a clock edge. The netlist bench uses UNIT_DELAY=#0.01.

PCE at 500 kHz read three points low
------------------------------------
The rectifier bench gave 91.93% at 500 kHz, where the model gave 94.87%. Forty cycles at 500 kHz last 80 us, a third of the load's 225 us time constant, so VOUT was still rising over the window and the energy going into the load capacitor was left out of the output. The model bench's own transistor run at tt and 500 kHz, 26 cycles from coil on, whose PCE counts that energy, gave 95.00% at the frozen codes 4 and 4, against the model's 94.87% (`signoff sim signoff/rectifier.toml model --corner tt --at fin=500e3 --at cycles=26`). The rectifier bench now counts the capacitor's energy change over its window as output too, and prints its share of the input as stored_share_pct.

Whole-circuit CPU per cycle
---------------------------
The whole-circuit deck was profiled at tt to find what sets its time points, with libngspice driven by a callback that records every step attempted (8 cycles from coil on, 9943 accepted and 3043 rejected points). All but 3 of the rejected points were rejected on truncation error, not on Newton failures, and the rejected attempts took 31% of the iterations. Over 4.7 settled cycles the steps fell as follows, each event's window running from 100 ns before it to 30 ns after.

.. list-table::
   :header-rows: 1

   * - Event
     - Steps
     - Rejected
     - Iterations
     - Nodes that set the step
   * - gate rise: comparator decision, latch, driver, detector reset
     - 28.5%
     - 39.6%
     - 31.7%
     - comparator 55%, detector 33%, driver 5%
   * - gate fall: latch, driver, detector sample and hold latch
     - 25.4%
     - 34.7%
     - 27.9%
     - comparator 42%, detector 40%, driver 13%
   * - 10 ns step cap between events
     - 27.2%
     - 1.0%
     - 16.8%
     -
   * - arm flag set, about 450 ns after the gate's fall
     - 10.5%
     - 14.7%
     - 15.3%
     - comparator
   * - end of the blanking, about 146 ns after the gate's rise
     - 3.8%
     - 4.6%
     - 4.0%
     - comparator
   * - XSPICE bridges and the co-simulated logic
     - 0
     - 0
     - 0
     -

The node column is the node whose charge would allow the smallest step, because ngspice does not say which device set it. The bridges post no breakpoints once the codes are frozen, and removing every XSPICE device, with the codes held by sources, changed the iterations by 0.5%. Holding the detector's clock saved 7.4%, and the steps under 10 ps lie mostly on the detector's reset, release and latch clock and the driver's inner nodes. The cost is the circuit's own switching.

Each change below was judged on the 30-cycle deck at tt, with the comparator extracted and the driver and detector as schematics (`signoff sim signoff/rectifier.toml rectifier --corner tt --at cycles=30` and the same deck run directly in ngspice), against a converged reference, the same deck at a 2.5 ns step cap, whose PCE is 95.4599% against 95.4180% for the deck as it stands. A change was to be taken if it lay no further from the reference in PCE, VCE and reverse charge, with the same pulse train and codes.

.. list-table::
   :header-rows: 1

   * - Change
     - Iterations against the deck as it stands (176729)
     - Result
   * - ``set xtrtol=2`` with trtol=7
     - -9.7%
     - one gate pulse 11 ns short at 74.6 us
   * - ``set xtrtol=3`` with trtol=7
     - -13.1%
     - side 2 froze at code 0 with 0.24% reverse charge
   * - xtrtol=3 and bypass=1
     - -13.0%, and 22% less CPU in a paired run
     - the first cycle's pulse 75 ns long, another 8.7 ns short
   * - bypass=1
     - +6.3%, at about 18% less CPU an iteration
     - pulse train and codes kept, reverse charge biased low
   * - bypass=1 with vntol=1e-7 or an 8 ns cap
     - +8.1% to +8.7%
     - reverse charge further from the reference
   * - abstol=1e-10 and vntol=1e-5
     - -3.4%
     - VCE and reverse charge further from the reference
   * - chgtol=1e-13
     - -22% on 8 cycles
     - two gate edges missing, VOUT 23 mV low
   * - maxord=3, newtrunc
     - none on 8 cycles
     - ngspice keeps gear at order 2 and this build ignores newtrunc
   * - 2 fF in place of the bench's kit buffers
     - -0.2%, and 11% to 13% less CPU in paired runs at tt, ss_cold and ff_cold
     - within the deck's own round-off, not taken, because the buffers give the level shifters their real load and the logic its real edges

The deck's own round-off sets what can be resolved. The same deck with 1e-21 F added across the load moved PCE by 0.0008 points and reverse charge by 1e-5 points, so it would itself fail the test above, and no change that alters the solution at all can pass it. Part of that spread was the measurement, not the circuit. The mean over a window took the first and last points inside it, which lie 0.2 to 7.7 ns inside the nominal ends, and the coil power's ripple made that sliver worth up to 0.014 points of PCE. The waveform measures now interpolate both ends, and the deck as it stands then gives 95.4184, 95.4184 and 95.4183% over three runs that differ only in round-off. The whole-circuit deck keeps trtol=1, gear and its 10 ns cap.

Every run at once ran out of memory
-----------------------------------
signoff starts the rectifier's 500 kHz run only after all 90 offset samples have started, so it ends alone at the end of the spec rows. Letting that configuration start all of its runs at once (`signoff run -j 108`) had the kernel kill the whole-circuit runs a few seconds into their transients, because about a hundred ngspice runs each took 350 to 500 MB while they read the kit's models, more than the machine's 23 GB. make test goes back to five runs more than the machine has cores for each configuration, which ran without a kill in the CI run of 20 December 2026.

Offset bench that could not be relaxed
--------------------------------------
The offset bench takes 90 samples in CI, so its tolerances were tried for a cheaper run. With the default reltol of 1e-3 and a 5 ns cap on the fast ramp, sample 1 at ss_cold took 30% fewer Newton iterations and its figures moved by under 0.01 mV, but over the 30 samples at ss_cold the veff0 of sample 2 moved from 19.78 to 15.92 mV and that of sample 13 from 26.06 to 21.56 mV, and three slow-ramp trips moved by 0.7 to 0.8 mV (`signoff sim signoff/rectifier.toml offset --corner ss_cold --samples 30`, comparator and driver extracted, both settings). Each moved figure is a latch decision taken a few nanoseconds early. Ramping at 100 mV/us, with the code-0 ramp from -60 mV, saved only 3% of the iterations and moved trip0 by 1.3 mV, and trtol=3 saved 21% with the hazard that the note above describes. The bench keeps reltol=3e-4, trtol=1 and its ramps, because its figures would move.

Turn-off bench from a cold start
--------------------------------
The turnoff bench charged VOUT from 0 V through the body diodes for 14 cycles before its last four turn-offs, and VOUT was still rising by 6 mV a cycle at the end. It now starts VOUT at 0.91 of the peak with power-good held off for 1 us by the reference, as the code sweep does, and runs 9 cycles. At ss_hot the worse side's delay is 27.18 ns against 27.17 ns from the cold start, and the other side's 26.94 ns against 27.10 ns, with the comparator extracted and the driver and detector as schematics (`signoff sim signoff/rectifier.toml turnoff --corner ss_hot`, both decks). Seven cycles left the worse side at 27.27 ns, because the tank's own transient, with a time constant of about six cycles, had not died out. The nine cycles took 327 s of CPU at ss_hot on a machine shared with other runs, where the ledger had priced the 14 cycles at 444 s.

Trip table glitch at the default relative tolerance
---------------------------------------------------
The model's comparator deck was tried at the default reltol of 1e-3. It saved 13% of its CPU, but the code-4 trip moved from -23.12 to -23.92 mV while every other code moved by under 0.01 mV (`signoff sim signoff/rectifier.toml model_fit --corner tt`, both settings). The deck keeps reltol=3e-4.

Quiescent bench at a longer step cap
------------------------------------
At a 100 ns or 250 ns cap in place of 20 ns, the quiescent bench stopped with a switch turned on while it measured, a latch solved into its other state. The bench keeps its 20 ns cap.

Driver wiring
-------------
The first placement of the drawn driver gave a 1.016 ns gate fall and a 1.105 ns rise on the comparator_delay bench at ss_cold, against 0.860 and 0.918 ns for the schematic. The extracted devices alone give 0.843 ns, so the wiring was the cause. The two halves of each input inverter now face each other across the row gap, the input nets take the lowest tracks and every row top is level, which cut the wire on IN and on the first stage's output by about 40%. The fall is now 0.969 ns and the rise 1.052 ns (`signoff sim signoff/driver.toml comparator_delay --corner ss_cold`). About 16 fF of what remains is the output PMOS's own poly to VOUT and OUT. Via cuts placed off the 5 nm grid first failed DRC, and the script now snaps them.

Detector balance
----------------
The first routing of the drawn detector had offsets of about -0.9 mV from OA and OB and +1.2 mV from XA and XB, found from the extracted capacitances. The couplings that mattered most were those of EVAL and RST, which switch as the latch starts, and half a micron of extra stub beside one side moved the offset by about 1 mV. A dummy sits in the middle of each A B | B A group, the XA and XB columns face each other, the precharge pair is outermost with EVAL on the lowest track under a VOUT track, and RST runs on the track between DA and DB. OA and OB now carry 25.54 and 25.34 fF of wiring, DA and DB 62.14 and 62.00 fF, and XA and XB 12.54 and 12.52 fF. Without mismatch the extracted detector flips 0.08 to 0.21 mV below the schematic at the four corners (`signoff sim signoff/detector.toml detector_offset`).

Detector deck stopped at the gate's fall
----------------------------------------
The short offset deck first ran at trtol=2, which matched a 20 ps reference on the sample instant, but ss_cold sample 20 stopped with a time step too small at the bridge's source as the gate fell, and the deck did not catch it. The deck now runs at trtol=1 and checks after every run that it reached its end and that LATE settled at a logic level.

Whole circuit with three blocks extracted
-----------------------------------------
Once the driver and the detector were drawn, the whole circuit was read again at every corner from the CI run of 20 December 2026, against the CI run of 19 December 2026 with only the comparator extracted. Every cycle from power-good on still has exactly one gate pulse on each side at every corner, the shortest 574.6 ns long (ff_cold) against 586 ns. PCE moved by at most 0.01 points (95.41, 95.53, 94.46 and 96.00% at tt, ss_cold, ss_hot and ff_cold), although the run is now 30 cycles long and its windows' ends are interpolated.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - frozen codes, comparator extracted
     - 1, 1
     - 1, 1
     - 2, 2
     - 0, 0
   * - frozen codes, three blocks extracted
     - 1, 1
     - 2, 2
     - 2, 2
     - 1, 0
   * - cycles from power-good to frozen, later side, before and after
     - 10.9, 10.9
     - 10.9, 11.9
     - 12.3, 12.3
     - 10.3, 11.3
   * - turn-off delay on the coil, worse side, before and after (ns)
     -
     - 20.20, 20.35
     - 27.17, 27.37
     -
   * - detector release after the gate's 1 V fall, after (ns)
     - -0.32
     - -0.25
     - -0.33
     - -0.33

The codes moved up by one at ss_cold on both sides and at ff_cold on side 1, and both new codes are among the model's highest-PCE codes (1 and 2 at ss_cold, 1 at ff_cold). The offset-only deck shows two reasons for the detector to report reverse current one code sooner: without mismatch the extracted detector flips 0.08 to 0.21 mV below its schematic, and at ss_cold it samples 0.50 to 0.56 ns after the gate's fall against 0.32 ns for the schematic, when the switch node has risen further. No whole-circuit run with the schematic detector at ss_cold or ff_cold was made, so which of the two moved the code is not shown. The turn-off delay on the coil grew by 0.15 to 0.2 ns, of which the extracted driver's slower fall accounts for about 0.1 ns (0.97 against 0.86 ns at ss_cold on the comparator_delay bench) and the turnoff bench's shorter run, which starts VOUT at its level, for the rest. The detector's release, the fall of its reset that starts the integration, comes 0.25 to 0.33 ns before the gate crosses 1 V in every turn-off of every corner's window, so the real comparator output buffer and driver keep the sample where the block bench puts it.

Budgets against the first cut
-----------------------------
Some of the plan's first-cut budgets proved wrong once the blocks were simulated. The first-cut figures come from the schematic comparator, the drawn ones from its extracted netlist, both from the block benches named in the last column at the corners given.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - First cut
     - Drawn comparator
     - Source
   * - NMOS switch on-resistance, tt, 4.5 V gate
     - 0.5 ohm for 3.5 mm
     - 0.52 ohm channel, 0.57 ohm with the routing estimate
     - unchanged
     - bridge bench
   * - Driver delay to the gate's 50% point
     - 5 ns
     - 0.9 to 1.3 ns
     - 0.89 ns at ss_cold, 1.19 ns at ss_hot
     - comparator_delay bench
   * - Zero crossing to gate, code 0, 0.3 V/us
     - 38 ns at ss
     - 11.2 ns at ss_cold, 14.8 ns at ss_hot
     - 22.4 ns at ss_cold, 30.4 ns at ss_hot
     - comparator_delay bench
   * - Turn-off delay on the coil, code 0, 4.5 V peak
     - 38 ns
     - 9.9 ns at ss_cold, 13.8 ns at ss_hot
     - 20.2 ns at ss_cold, 27.2 ns at ss_hot
     - turnoff bench
   * - Nominal LSB
     - 4.5 mV
     - 5.47 mV at tt, 4.25 mV at the worst ss_cold sample
     - 4.37 mV at the worst ss_cold sample, 4.13 mV at the worst ff_cold sample
     - offset bench
   * - Control quiescent, tt
     - 505 uA
     - 458 uA
     - 460.7 uA
     - quiescent bench
   * - CPU of the whole-circuit run, tt
     - 8 min for 50 cycles
     - about 15 min for 50 cycles with trtol=1
     - 27.7 min for 40 cycles with gear
     - rectifier bench

The NMOS switch is 4% over its resistance budget and dc_output is still met (20.43 mA). Because the drawn comparator's turn-off delay is still well below the plan's 38 ns, the uncalibrated reverse charge is far below the plan's 2.2%, and the calibration freezes at code 0 to 2.

Whole-circuit run of 22 cycles
------------------------------
The whole-circuit deck ran 30 cycles at 200 kHz and measured the last 10. Both sides freeze by cycle 14.7 at every corner, so the deck now runs 22 cycles and measures the last 5, which still open after the latest freeze, and a side that freezes after the window opens still fails the run. At the same time the four kit buffers on the logic's inputs (Q1, PG, LATE1 and LATE2) were replaced by the typical Liberty pin capacitance of the first cell that each input drives in the routed logic (clk drives a clkbuf_8 at 3.917 fF, rst_n, late1 and late2 each a clkdlybuf4s15_1 at 2.199 fF). Their switching reaches no figure, because the adc_bridge behind them reads only a threshold. The eight code buffers drive the level shifters and stay as transistors.

Each change was read from the raw files of one run a corner, with the comparator, driver and detector extracted: the deck as it stood (30 cycles, its last 10, and the same run cut at cycle 22, its last 5), and the new deck of 22 cycles. Every whole cycle from power-good on had exactly one gate pulse on each side in all three readings at every corner, over 26 to 28 whole cycles a side in the 30-cycle runs and 18 to 20 in the 22-cycle runs, read from each cycle's line of the figures' log.

.. list-table::
   :header-rows: 1

   * - Corner and reading
     - PCE (%)
     - VCE (%)
     - Reverse charge (%)
     - Codes
     - Freeze, after power-good (cycles)
     - Shortest pulse (ns)
   * - tt, 30 cycles, last 10
     - 95.4147
     - 91.9491
     - 0.0061
     - 1, 1
     - 10.88, 10.88
     - 598.4
   * - tt, 22 cycles, last 5, pin capacitance
     - 95.4144
     - 91.9329
     - 0.0062
     - 1, 1
     - 10.88, 10.88
     - 598.4
   * - ss_cold, 30 cycles, last 10
     - 95.5338
     - 92.1369
     - 0
     - 2, 2
     - 11.91, 11.91
     - 579.1
   * - ss_cold, 22 cycles, last 5, pin capacitance
     - 95.5344
     - 92.1185
     - 0
     - 2, 2
     - 11.91, 11.91
     - 579.1
   * - ss_hot, 30 cycles, last 10
     - 94.4555
     - 91.1969
     - 0
     - 2, 2
     - 12.26, 12.26
     - 618.7
   * - ss_hot, 22 cycles, last 5, pin capacitance
     - 94.4522
     - 91.1621
     - 0
     - 2, 2
     - 12.26, 12.26
     - 619.0
   * - ff_cold, 30 cycles, last 10
     - 96.0031
     - 92.3947
     - 0.0790
     - 1, 0
     - 11.35, 10.35
     - 574.6
   * - ff_cold, 22 cycles, last 5, pin capacitance
     - 96.0034
     - 92.3860
     - 0.0784
     - 1, 0
     - 11.35, 10.35
     - 575.3

Cut at cycle 22, the old deck's run gave the same codes and freeze as the new deck and PCE, VCE and reverse charge within 0.0005 points of it, and every gate edge lay within 0.07 ns of it, so the pin capacitance in place of the buffers moved nothing that the figures read. PCE moved by at most 0.004 points and VCE by at most 0.035 points (ss_hot) with the shorter window, because VOUT still rises by a few millivolts a cycle. The new deck took 527 to 646 s of CPU at the four corners, paired with the 30-cycle runs on a loaded machine. The runs were made with `signoff sim signoff/rectifier.toml rectifier --corner tt,ss_cold,ss_hot,ff_cold --at fin=200e3` on the deck as it stood, and the new deck was run in ngspice on the header and netlist of those runs.

Solver settings under a tolerance
---------------------------------
The solver settings were tried again against the converged reference, the new 22-cycle deck at a 2.5 ns step cap, under a tolerance: PCE and VCE within 0.05 points, reverse charge within 0.01 points, the same codes, and the same pulses in every cycle with every gate edge within 2 ns. The deck as it stands meets it at tt, 0.041 points of PCE and 0.003 points of VCE from the reference, with every edge within 0.09 ns.

.. list-table::
   :header-rows: 1

   * - Change
     - CPU at tt against the deck as it stands
     - Against the reference at tt
     - Result
   * - bypass=1
     - 488 s against 587 s (441 to 532 s against 527 to 646 s at the four corners)
     - PCE, VCE, reverse charge, codes and freeze as the deck as it stands, every edge within 0.13 ns but one: the first pulse after power-good, at cycle 1.86, rose 2.33 ns earlier
     - not taken, because one edge lies outside the 2 ns
   * - bypass=1 and a 20 ns step cap
     - 397 s
     - PCE 0.148 points low, VCE 0.011 points low
     - not taken, PCE outside the 0.05 points

The pulse that bypass moves is the one released by the comparators' start-up hold as power-good rises, the only edge that follows a slow ramp of the hold's own node. At ss_cold, ss_hot and ff_cold bypass moved every edge by at most 1.9 ns against the deck as it stands, so tt is the corner where it moved the figures most. The whole-circuit deck keeps gear integration, trtol=1 and its 10 ns cap. Each variant was run in ngspice on the header and netlist of the runs above, on the same machine, several at a time.

Calibration's rule in the model
-------------------------------
The 500 kHz figure was the model's PCE at its own highest-PCE code (3 at tt), while the transistor run froze both sides at code 4, so a calibration that went wrong at 500 kHz could not show in it. The model now applies the logic's rule: each side steps up from code 0 while its switch node still lies above 0 V as its gate falls through 1 V, the detector's sample instant, and freezes at its first clean sample. The rectifier bench prints the codes and the PCE there at 500 kHz (model_code_500k, model_pce_500k_pct) and the codes at 200 kHz (model_rule_code), all from the block decks of its own corner. On the typical block figures of the test cases the rule freezes at code 2 at 200 kHz, where the node lies 7.7 mV below 0 V at the sample and 4.6 mV above it at code 1, and at code 4 at 500 kHz, where the transistor run froze. The model's detector has no offset, so at 200 kHz it keeps stepping through a reverse share of 0.02% that the transistor detector does not resolve, and freezes one code above the transistor run's code 1.

Turn-off bench waiting on the tank inductor
-------------------------------------------
The 9-cycle turnoff bench started the tank at rest at the EMF's zero crossing, where LTANK should carry its negative peak. The missing 110 mA decayed through RSERIES and the bridge by a factor of 0.77 a cycle, a time constant of 3.8 cycles, and 12.9 mA of it was left after 9 cycles. That current moved the two sides' conduction in opposite directions, and their last turn-off delays still differed by 0.11 ns at both slow corners. The bench now starts CTANK at 0 V and LTANK at -(vpeak - 4 vstart/225)/40, the tank amplitude over wL, where vstart is the VOUT start of 0.91 of the peak. The bridge's current pulses have a fundamental of twice the load current, and its drop in RSERIES lowers the amplitude below the peak. An operating point cannot hold an inductor current, and uic starts every node at 0 V, which raised power-good within 4 ns instead of after the reference's 1 us hold. A current source therefore drives the current through LTANK for the operating point and is released within 1 ns. The run starts at -110.68 mA and 0 V across the tank, the inductor's offset stays at or below 2.7 mA, and the two sides' delays agree within 0.02 ns from the third cycle on.

Each measured turn-off delay in ns, oldest first, from `signoff sim signoff/rectifier.toml turnoff` on both decks:

=======  ====  ==================================  ========================  =========================
Corner   Side  9 cycles, last four turn-offs       5 cycles, last three      Change, last three
=======  ====  ==================================  ========================  =========================
ss_cold  1     20.086, 20.136, 20.161, 20.157      20.325, 20.272, 20.247    +0.189, +0.111, +0.090
ss_cold  2     20.346, 20.278, 20.249, 20.265      20.329, 20.277, 20.246    +0.051, +0.028, -0.019
ss_hot   1     27.102, 27.132, 27.155, 27.145      27.287, 27.274, 27.224    +0.155, +0.119, +0.079
ss_hot   2     27.375, 27.345, 27.313, 27.250      27.298, 27.271, 27.235    -0.047, -0.042, -0.015
=======  ====  ==================================  ========================  =========================

The run is now 5 cycles, and the figures take the last three turn-offs of each side, so that a single glitch stands out against the other two. The worse side's delay moved from 20.35 to 20.33 ns at ss_cold and from 27.37 to 27.30 ns at ss_hot, and each of the last three turn-offs of each side lies within 0.19 ns of its counterpart in the 9-cycle run (`signoff sim signoff/rectifier.toml turnoff --corner ss_cold` and `--corner ss_hot`, both decks). Every conduction half-cycle that starts after power-good has exactly one gate pulse, of 623 to 698 ns. The delays still fall by about 0.1 ns from the third cycle to the ninth while VOUT recovers. VOUT first drops by 17 mV at ss_cold and 35 mV at ss_hot and then settles with a time constant of 2.3 to 2.7 cycles, towards about 4.145 V at ss_cold and 4.10 V at ss_hot. Four cycles also met the comparison, but only with two turn-offs a side. Run side by side with ngspice on the decks that `signoff sim` wrote, the 5 cycles took 169 s of CPU at ss_cold and 136 s at ss_hot, against 273 s and 204 s for the 9 cycles.

Comparator deck time spent before the ramps
-------------------------------------------
At tt the model's comparator deck took 120 s of CPU, three quarters of it in the sixteen turn-off trip runs, at about 1250 time points a code. Each run spent about 700 of them before its ramp began, on the bias start-up, the ready delay and the latch's set, and about 350 after the trip, on the gate's fall and the rest of the ramp. Starting the ramp 100 ns sooner, arming 50 ns sooner, slowing the set edge to 100 ns or slowing the enable edge to 20 ns changed a run by under 2% of its points, so the settle intervals are unchanged. Every trip run now stops once OUT has fallen. It ramps at 1 V/us up to 30 mV below the previous code's trip and at 50 mV/us from there, and a trip that comes within 15 mV of the change of slope is measured again at 50 mV/us from the bottom of the ramp. Both ends of each ramp are unchanged. The turn-off delay, turn-on trip and arm runs also stop at the event they measure. The edge run keeps its 1.8 us length because i(VDRIVER) alternates by about 10 uA from one 1 ns step to the next. Ending that run at 1.0 us would move qgate_nc from 0.0305288 to 0.0305359 nC at tt.

The deck now takes 20278 time points at tt instead of 26583. In two pairs of runs, each pair with the old and new decks run together, it took 90 and 94 s of CPU against 120 and 119 s (`signoff sim signoff/rectifier.toml model_fit --corner tt -j 1`). Every trip lies within 0.0013 mV of the old deck at tt, 0.0019 mV at ss_hot and 0.0005 mV at ff_cold, and every other figure is unchanged at all three corners. The model's PCE at every code at 200 kHz is unchanged to four decimals (`python3 -m model.sweep` on the figures of both decks). With the planted MSB slip (tests/faults/dac_msb_gate.patch) the fit still fails as not monotonic, with code 7 at -81.11 mV and code 8 at -45.06 mV.

Offset bench on fast ramps with the detector's clock pin as its load
--------------------------------------------------------------------
The offset bench now loads the comparator's output with a capacitor in place of the extracted detector, and it takes the LSB from two 0.8 V/us ramps in one transient in place of two 50 mV/us ramps. The capacitor stands for the detector's clock pin. Its clock inverter and the 13.8 fF of extracted wiring on CLK take 76.6 fC over a full fall from VOUT at ss_cold, which is 20 fF (15.7 fF over the first half of the fall). With 20 fF in place of the detector, every trip of the 30 samples at ss_cold moved by under 0.003 mV, and veff0 fell by 0.08 mV on every sample. At ss_hot veff0 fell by 0.06 mV and at ff_cold by 0.13 mV. That shift is not the capacitance: on the sample without mismatch at ss_cold, 10, 20 and 30 fF give 16.04, 16.07 and 16.09 mV against 16.15 mV with the detector, and the gate falls 12 ps later without it. The difference comes from the detector's input pair, which kicks the switch node through the bench source's 0.5 ohm when its tail turns on after the trip, and veff0 reads that node at the gate's fall.

Every sample at ss_cold is listed below in mV, LSB in mV and margin in LSB: trip0, trip15 and veff0 of the bench as it stood and with the pin capacitance alone (slow-ramp trips), and the LSB and margin of the bench as it stood and of the final bench.

=======  ========  ========  =========  =========  ========  ========  ========  ========  ==========  ==========
Sample   trip0     trip0     trip15     trip15     veff0     veff0     LSB       LSB       margin      margin
         before    pin       before     pin        before    pin       before    after     before      after
=======  ========  ========  =========  =========  ========  ========  ========  ========  ==========  ==========
1        -0.853    -0.852    -70.153    -70.151    14.034    13.954    4.6200    4.5906    11.962      11.961
2        3.963     3.964     -64.241    -64.240    19.859    19.781    4.5469    4.5189    10.633      10.623
3        9.133     9.134     -59.030    -59.030    24.471    24.395    4.5442    4.5211    9.615       9.605
4        -7.644    -7.643    -74.662    -74.660    7.796     7.714     4.4679    4.4397    13.255      13.263
5        5.660     5.662     -64.219    -64.216    20.800    20.722    4.6586    4.6368    10.535      10.531
6        12.065    12.066    -57.654    -57.652    27.660    27.584    4.6479    4.6247    9.049       9.036
7        8.813     8.814     -61.321    -61.320    23.703    23.625    4.6756    4.6450    9.931       9.914
8        2.889     2.889     -65.835    -65.832    18.047    17.968    4.5816    4.5498    11.061      11.051
9        -4.135    -4.135    -70.945    -70.944    10.955    10.874    4.4540    4.4280    12.540      12.544
10       -5.745    -5.744    -72.070    -72.069    9.512     9.431     4.4216    4.3963    12.849      12.855
11       3.840     3.841     -64.669    -64.668    19.067    18.989    4.5673    4.5388    10.825      10.816
12       4.279     4.280     -64.478    -64.477    19.484    19.405    4.5838    4.5548    10.749      10.740
13       10.577    10.578    -57.517    -57.515    26.136    26.058    4.5396    4.5109    9.243       9.224
14       -6.082    -6.081    -73.684    -73.683    9.394     9.313     4.5068    4.4785    12.916      12.921
15       5.492     5.493     -65.716    -65.714    20.477    20.398    4.7472    4.7163    10.687      10.675
16       2.775     2.776     -65.455    -65.454    17.900    17.820    4.5486    4.5203    11.065      11.058
17       -8.767    -8.766    -77.400    -77.399    6.304     6.222     4.5756    4.5460    13.622      13.631
18       -1.014    -1.012    -69.215    -69.214    14.423    14.342    4.5467    4.5176    11.828      11.825
19       0.013     0.014     -68.597    -68.596    14.797    14.717    4.5740    4.5459    11.765      11.763
20       1.728     1.729     -67.403    -67.402    16.722    16.642    4.6087    4.5770    11.372      11.364
21       1.803     1.804     -65.690    -65.688    17.083    17.003    4.4995    4.4711    11.203      11.197
22       -0.364    -0.363    -69.572    -69.570    14.844    14.764    4.6139    4.5881    11.783      11.782
23       -4.137    -4.136    -71.512    -71.511    11.714    11.634    4.4917    4.4615    12.392      12.393
24       -1.957    -1.957    -69.205    -69.204    13.139    13.060    4.4832    4.4539    12.069      12.068
25       7.353     7.353     -61.867    -61.865    22.982    22.905    4.6146    4.5851    10.020      10.005
26       0.101     0.103     -69.236    -69.234    15.090    15.010    4.6224    4.5929    11.736      11.732
27       -3.800    -3.799    -69.326    -69.324    11.435    11.355    4.3684    4.3398    12.382      12.384
28       4.936     4.937     -64.064    -64.062    20.452    20.373    4.6001    4.5737    10.554      10.546
29       2.203     2.204     -66.152    -66.151    17.422    17.343    4.5570    4.5231    11.177      11.166
30       3.940     3.941     -65.943    -65.941    19.525    19.447    4.6589    4.6352    10.809      10.805
=======  ========  ========  =========  =========  ========  ========  ========  ========  ==========  ==========

The code-15 ramp now runs from -200 mV to 0 V and the code-0 ramp from -200 mV to 100 mV, and veff0 is read on the code-0 ramp as before. The comparator's delay puts every trip 13.9 to 15.4 mV further up the fast ramp, a little more at code 15 than at code 0. As a result the LSB reads low by 0.47 to 0.75% at ss_cold, 0.66 to 0.74% at ss_hot and 1.08 to 1.26% at ff_cold. The margin moves by at most 0.03 LSB at any corner, and the worst sample at ss_cold goes from 9.049 to 9.036 LSB. With the MSB switch gates tied to VSS (the dac_msb_gate patch on the comparator's schematic), both benches fail the margin on the same 20 of the 30 samples at ss_cold. Every faulted trip stays inside its ramp, with code 0 at -36.5 to -19.6 mV on the fast ramp. The figures come from `signoff sim signoff/rectifier.toml offset --corner C --samples 30 -j 1` on both decks, with the two decks run side by side on one machine at every corner but ff_cold, whose two runs each shared the machine with another offset run. The CPU is user time for the whole command divided by the samples. A single run without mismatch at tt (`--samples 0`) took 14.5 s before and 7.5 s after.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU a sample, before
     - after
     - Lowest margin, before
     - after
   * - ss_cold
     - 16.9 s
     - 8.2 s
     - 9.049 LSB
     - 9.036 LSB
   * - ss_hot
     - 14.0 s
     - 7.0 s
     - 10.178 LSB
     - 10.154 LSB
   * - ff_cold
     - 17.8 s
     - 5.7 s
     - 9.835 LSB
     - 9.807 LSB
   * - tt, 30 samples
     - 21.2 s
     - 9.4 s
     - 9.977 LSB
     - 9.947 LSB

Current-limit loop without a dominant pole
------------------------------------------
The regulator's current limit compares a sense device, one tenth of a pass finger, with 80 uA from the bias block, and the excess lowers the bound on the gate driver's current, so that the pass gate rises. This loop does not pass through the 1 uF on VREG. Its slowest node is the pass gate itself, where 59 kohm meets about 0.5 pF, and the sense and bound mirrors add lag at higher frequencies. With the excess taken straight to the bound, the loop in limit (VREG on 33 ohm) crossed unity at 10.6 to 23 MHz with 4.9 degrees of phase margin at tt, 21 at ss_cold, 32 at ss_hot and 6.6 at ff_cold (`signoff sim signoff/rectifier.toml regulator_loop` with tests/faults/regulator_compensation.patch applied to a copy). A 1 Mohm and 3.2 pF filter now lies between the sense node and the device that takes the excess, which puts a 50 kHz pole well below the gate pole. The limit loop then crosses at 0.26 to 1.3 MHz with 71 to 95 degrees of phase margin, and the voltage loop, which does not pass through the filter, keeps 75 to 88 degrees at 20 mA (the same command on the sources, all four corners). The planted fault takes the capacitor out again.

Current sense reading high in dropout
-------------------------------------
In the first cut the sense device's drain sat at a fixed level while the pass device's drain sat at VREG. At VOUT = 3.8 V and 20 mA the pass device is in triode, so the sense device read about twice its share, the limit acted at 20 mA and VREG fell to 3.16 V at ff_cold (regulator bench). A PMOS cascode whose gate follows a replica of VREG now holds the sense drain at VREG, and the lowest VREG at that point is 3.270 V.

Regulator bias switch without headroom at 2.4 V
-----------------------------------------------
A series PMOS switch in the IB path took the headroom of the bias input, and at VOUT = 2.4 V, the lowest VOUT with power-good high, IB fell to about 0 V at ss_cold and ff_cold, so the block had no bias. The switch now only closes the input device's diode connection and carries no current, and IB stays above 1 V at 2.4 V.

Clamp slow to let go
--------------------
In the first cut of the clamp the surge bench gave a gate stress of 5.454 V at ss_hot with VOUT at 5.265 V, and each pulse of the shunt lasted about 0.65 us and took VOUT from 5.24 V down to 4.90 V (`signoff sim signoff/rectifier.toml surge --corner ss_hot`). The comparator's output node carried the gate of an 8 um by 2 um gain device and was charged from a 2.5 uA tail, so it reached the gain stage's threshold about 300 ns after the tap had crossed REF. It then went on rising to 1.7 V while the tap lay within the hysteresis of a half-size mirror diode, and the shunt let go only once that node had been discharged again. The gain device is now 2 um by 0.5 um, the tail carries 5 uA, the hysteresis diode is a quarter of the mirror's size, and PMOS cascodes with their gates on VSS keep the input pair's drains off the output node. The pair was made 128 um2 a side, because at the first cut's 16 um2 the trip's sigma over mismatch was 31 mV, and its gate then held the tap 7% short of a fast VOUT step, so the capacitive divider has nine MIM squares below the tap in place of ten. The stress is now 5.382 V at ss_hot and 5.360 V at ff_cold, with VOUT at 5.208 and 5.217 V. Each pulse lasts about 250 ns and lets VOUT fall to about 5.09 V. On a 1 mV/us ramp the clamp trips at 5.189 to 5.198 V and lets go 43 to 63 mV lower, and over 30 mismatch samples at each corner every trip lies between 5.164 and 5.214 V with a sigma of 10 mV (`signoff sim signoff/rectifier.toml clamp_leak --corner ss_hot --samples 30`, and likewise at the other corners).

Surge stress before power-good
------------------------------
The surge bench holds power-good low for its first microsecond, as the turn-off bench does. Until the comparators start, one side conducts through its body diode with VOUT precharged near its active level, and at ff_cold that alone gave 5.495 V, which no surge causes and no clamp setting changed. The bench therefore takes stress_v from the start of the surge to the end of the run, and prints the first cycle's figure apart as start_stress_v.
