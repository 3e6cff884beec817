* comparator
.subckt comparator INP INN EN D0 D1 D2 D3 IB OUT VOUT VSS

* bias input
* Five 2 uA units, W/L 0.5 for matching, saturated from about 0.35 V
XMBIAS0 IB IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMBIAS1 IB IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMBIAS2 IB IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMBIAS3 IB IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMBIAS4 IB IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* mirrors off while disabled
XMBIASOFF IB EN VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* tail mirror
* Five units, 10 uA into the gate bias diode, which sets the input stage
XMTAIL0 gate_bias IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMTAIL1 gate_bias IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMTAIL2 gate_bias IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMTAIL3 gate_bias IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMTAIL4 gate_bias IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* input stage
* one sixth of an input device, 60 uA a branch
XMGATE gate_bias gate_bias INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.75 l=1.9 ad=0.875 as=0.875 pd=4.5 ps=4.5
* 20 um2 each, 3 mV sigma for the pair, W/L set by gm + gmb for the LSB
XMINP inp_load gate_bias INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=1.9 ad=5.25 as=5.25 pd=22 ps=22
XMINN inn_load gate_bias INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=1.9 ad=5.25 as=5.25 pd=22 ps=22
* A quarter-unit standing current into the INP side puts the turn-on trip
* near -1 mV, so the comparator rests off with INP held at INN.
XMREST inp_load IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.25 as=0.25 pd=2 ps=2
* diode loads, 3 units a side, 1.5 V at 60 uA
XMLOADP0 inp_load inp_load VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2.7 l=1 ad=1.35 as=1.35 pd=6.4 ps=6.4
XMLOADP1 inp_load inp_load VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2.7 l=1 ad=1.35 as=1.35 pd=6.4 ps=6.4
XMLOADP2 inp_load inp_load VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2.7 l=1 ad=1.35 as=1.35 pd=6.4 ps=6.4
XMLOADN0 inn_load inn_load VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2.7 l=1 ad=1.35 as=1.35 pd=6.4 ps=6.4
XMLOADN1 inn_load inn_load VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2.7 l=1 ad=1.35 as=1.35 pd=6.4 ps=6.4
XMLOADN2 inn_load inn_load VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2.7 l=1 ad=1.35 as=1.35 pd=6.4 ps=6.4

* nmos bias
* two units, 4 uA
XMREF0 bias_n IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMREF1 bias_n IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* 4 uA unit for the nmos mirrors
XMREFN bias_n bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XMREFOFF bias_n enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* stage two
* three units, 12 uA tail
XMTAIL20 tail2 bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XMTAIL21 tail2 bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XMTAIL22 tail2 bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
* wide pair for gain 6 into diode loads, 20 um2 for offset
XMPAIR2A pre_a inp_load tail2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMPAIR2B pre_b inn_load tail2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMLOAD2A pre_a pre_a VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XMLOAD2B pre_b pre_b VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5

* stage three
* three units, 12 uA tail
XMTAIL30 tail3 bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XMTAIL31 tail3 bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XMTAIL32 tail3 bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
* half the stage-two width, its offset is divided by 12
XMPAIR3A gain_a pre_a tail3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
XMPAIR3B gain_b pre_b tail3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
XMLOAD3A gain_a gain_a VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XMLOAD3B gain_b gain_b VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5

* decision stage
* matches the stage-three load
XMDECIDE decide gain_b VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
* 6 uA, the load's current at balance
XMSINK decide bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=1.5 as=1.5 pd=7 ps=7
XMDECIDEOFF decide EN VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* comparator output
* on is high while INP is below the trip point
* Logic from here on is near minimum width, its pmos stacks widened.
* The logic nodes take their wire capacitance from the extracted layout. With
* device capacitance alone the flag and latch loops regenerate well within
* one simulator step, and a step at the on edge can land the arm flag in its
* other state.
XMONN on decide VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMONP on decide VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMONBN on_b on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMONBP on_b on VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* enable inverter
XMENN enable_b EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMENP enable_b EN VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* start-up hold
* The latch and the arm flag are held reset for about 350 ns after EN rises.
* The stages can pass a false on while their currents start.
* quarter unit, 0.5 uA, on the unit array's gate line
XMREADYI ready_source IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.25 as=0.25 pd=2 ps=2
XMREADYP ready_ramp enable_b ready_source VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMREADYN ready_ramp enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* 29 um2 gate capacitor, the blanking capacitor's size
XMREADYC VSS ready_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3.6 ad=4 as=4 pd=17 ps=17
XMREADYBN ready_b ready_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMREADYBP ready_b ready_ramp VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* arm sense on INP
* The pmos well sits on VOUT, because INP falls to -1.5 V in the body-diode
* start-up and a well on INP would forward-bias its diode to the substrate.
* With the gate on VSS the body effect sets the pass point at about 0.4 to
* 0.6 of VOUT. The nmos holds the sense node below VOUT less a threshold.
XMARMP sense_pass VSS INP VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XMARMN sense_pass VOUT sense VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
* 0.3 uA pull-down
XMARMSINK sense bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.25 as=0.25 pd=2 ps=2
* schmitt input, a current-source load and extra pull-down while high
XMSCHLOAD sense_out IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.25 as=0.25 pd=2 ps=2
XMSCH1 sense_out sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XMSCH2 sense_low sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XMSCH3 sense_out high sense_low VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMHIGHN high sense_out VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMHIGHP high sense_out VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* arm flag
* Set by INP high, cleared by OUT or during the start-up hold. OUT rises two
* stages after q, so the set request lasts until the latch has flipped.
XMARMNA arm OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMARMNB arm ready_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMARMNC arm arm_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMARMPA arm_stack1 OUT VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMARMPB arm_stack2 ready_b arm_stack1 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMARMPC arm arm_b arm_stack2 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMARMBNA arm_b high VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMARMBNB arm_b arm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMARMBPA arm_b_stack high VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMARMBPB arm_b arm arm_b_stack VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* The set gate takes the inverted flag, not arm_b, which also falls while
* INP is high during the start-up hold.
XMARMINVN arm_inverted arm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMARMINVP arm_inverted arm VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* set request
* The switching input takes the pmos next to the output in each stack, so
* its edge cannot kick the stack node into the other input's latch.
XMSETNA set arm_inverted VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMSETNB set on_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMSETPA set_stack arm_inverted VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMSETPB set on_b set_stack VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* reset request
* comparator off once the blanking has run out
XMRSTNA reset blank_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMRSTNB reset on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMRSTPA reset_stack blank_b VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMRSTPB reset on reset_stack VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* nor latch
XMQNA q reset VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMQNB q ready_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMQNC q q_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMQPA q_stack1 reset VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMQPB q_stack2 ready_b q_stack1 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMQPC q q_b q_stack2 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
XMQBNA q_b set VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMQBNB q_b q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMQBPA q_b_stack set VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMQBPB q_b q q_b_stack VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* blanking delay
* After a set a 1 uA starved pull-up charges the capacitor, and the reset
* request waits until the ramp passes the inverter threshold.
* half unit, 1 uA
XMBLANKI blank_source IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMBLANKP blank_ramp q_b blank_source VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMBLANKN blank_ramp q_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* 29 um2 gate capacitor, 140 ns at tt
XMBLANKC VSS blank_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3.6 ad=4 as=4 pd=17 ps=17
XMBLANKBN blank_b blank_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMBLANKBP blank_b blank_ramp VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* output buffer
* Taken from q, which stays low while both latch inputs are high.
XMOUTBN out_b q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMOUTBP out_b q VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* sized for the driver, the detector clock and a level shifter, 90 fF
XMOUTN OUT out_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMOUTP OUT out_b VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
* A second inverter on out_b drives the steering gates, so the switch edges
* across the unit array do not load the latch.
* minimum, for about 35 fF of steering gates and wire
XMSTEERENN steer_enable out_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMSTEERENP steer_enable out_b VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* steering control
* A group's units go to the input branch while the latch is set and its bit
* is 1. The dump gate is derived from the input gate at the array.
XMSTEER0NA steer0_stack steer_enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER0NB steer_in_b0 D0 steer0_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER0PA steer_in_b0 steer_enable VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER0PB steer_in_b0 D0 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMDUMPGATE0N steer_dump0 steer_in_b0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMPGATE0P steer_dump0 steer_in_b0 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER1NA steer1_stack steer_enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER1NB steer_in_b1 D1 steer1_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER1PA steer_in_b1 steer_enable VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER1PB steer_in_b1 D1 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMDUMPGATE1N steer_dump1 steer_in_b1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMPGATE1P steer_dump1 steer_in_b1 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER2NA steer2_stack steer_enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER2NB steer_in_b2 D2 steer2_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER2PA steer_in_b2 steer_enable VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER2PB steer_in_b2 D2 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMDUMPGATE2N steer_dump2 steer_in_b2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMPGATE2P steer_dump2 steer_in_b2 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER3NA steer3_stack steer_enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER3NB steer_in_b3 D3 steer3_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER3PA steer_in_b3 steer_enable VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSTEER3PB steer_in_b3 D3 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMDUMPGATE3N steer_dump3 steer_in_b3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMPGATE3P steer_dump3 steer_in_b3 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* offset DAC
* 2 uA units, each with its own pair of minimum switches
* bit 0, 1 unit
XMUNIT0 unit0 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN0 inp_load steer_in_b0 unit0 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP0 VSS steer_dump0 unit0 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* bit 1, 2 units
XMUNIT1 unit1 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN1 inp_load steer_in_b1 unit1 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP1 VSS steer_dump1 unit1 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMUNIT2 unit2 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN2 inp_load steer_in_b1 unit2 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP2 VSS steer_dump1 unit2 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* bit 2, 4 units
XMUNIT3 unit3 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN3 inp_load steer_in_b2 unit3 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP3 VSS steer_dump2 unit3 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMUNIT4 unit4 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN4 inp_load steer_in_b2 unit4 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP4 VSS steer_dump2 unit4 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMUNIT5 unit5 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN5 inp_load steer_in_b2 unit5 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP5 VSS steer_dump2 unit5 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMUNIT6 unit6 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN6 inp_load steer_in_b2 unit6 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP6 VSS steer_dump2 unit6 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* bit 3, 8 units
XMUNIT7 unit7 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN7 inp_load steer_in_b3 unit7 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP7 VSS steer_dump3 unit7 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMUNIT8 unit8 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN8 inp_load steer_in_b3 unit8 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP8 VSS steer_dump3 unit8 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMUNIT9 unit9 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN9 inp_load steer_in_b3 unit9 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP9 VSS steer_dump3 unit9 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMUNIT10 unit10 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN10 inp_load steer_in_b3 unit10 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP10 VSS steer_dump3 unit10 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMUNIT11 unit11 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN11 inp_load steer_in_b3 unit11 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP11 VSS steer_dump3 unit11 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMUNIT12 unit12 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN12 inp_load steer_in_b3 unit12 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP12 VSS steer_dump3 unit12 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMUNIT13 unit13 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN13 inp_load steer_in_b3 unit13 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP13 VSS steer_dump3 unit13 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMUNIT14 unit14 IB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMIN14 inp_load steer_in_b3 unit14 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDUMP14 VSS steer_dump3 unit14 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends
