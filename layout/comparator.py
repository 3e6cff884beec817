# Comparator layout

import os

from devices import ISLAND_GAP, Gap, Island, Row, build, dummy, single

OUTPUT = os.path.join("build", "gds", "comparator.gds")


# input pair
# XMINP (A) and XMINN (B) each as six 1.75 um fingers, interdigitated about
# the gate-bias device XMGATE (G) so that all three share one centroid, with
# a dummy at each end.
INPUT_ORDER = "ABABABGBABABA"
input_islands = [dummy(1.75, 1.9, "n")]
for letter in INPUT_ORDER:
    input_islands.append({"A": single(1.75, 1.9, "inp_load", "gate_bias", "INP"),
                          "B": single(1.75, 1.9, "inn_load", "gate_bias", "INN"),
                          "G": single(1.75, 1.9, "gate_bias", "gate_bias", "INN")}[letter])
input_islands.append(dummy(1.75, 1.9, "n"))

# stage two and three pairs, nmos mirrors
# Each pair is one diffusion on its shared tail in ABBA order, so that the
# two sides see the same gradient, with a dummy at each end.
stage_islands = [
    # on inverter and decision sink under the decision load, to keep decide short
    single(1, 0.5, "on", "decide", "VSS"),
    single(3, 2, "decide", "bias_n", "VSS"),
    single(1, 0.5, "bias_n", "enable_b", "VSS"),
    single(0.5, 8, "sense", "bias_n", "VSS"),
    # tail mirrors on the bias_n gate line
    Island(2, 2, ["tail3", "VSS", "tail3", "VSS"], ["bias_n"] * 3, bar=True),
    Island(2, 2, ["bias_n", "VSS"], ["bias_n"], bar=True),
    Island(2, 2, ["tail2", "VSS", "tail2", "VSS"], ["bias_n"] * 3, bar=True),
    dummy(5, 1, "n"),
    Island(5, 1, ["gain_a", "tail3", "gain_b", "tail3", "gain_a"], ["pre_a", "pre_b", "pre_b", "pre_a"]),
    dummy(5, 1, "n"),
    dummy(5, 1, "n"),
    Island(5, 1, ["pre_a", "tail2", "pre_b", "tail2", "pre_a", "tail2", "pre_b", "tail2", "pre_a"],
           ["inp_load", "inn_load", "inn_load", "inp_load", "inp_load", "inn_load", "inn_load", "inp_load"]),
    dummy(5, 1, "n"),
]

# logic
# Each gate's nmos and pmos halves sit one above the other in their rows,
# with a gap where a device has no partner, so that their nets stay short.
LOGIC = [
    (single(1, 0.5, "on_b", "on", "VSS"), single(2, 0.5, "on_b", "on", "VOUT")),
    (single(1, 0.5, "enable_b", "EN", "VSS"), single(2, 0.5, "enable_b", "EN", "VOUT")),
    (single(1, 0.5, "ready_ramp", "enable_b", "VSS"), single(1, 0.5, "ready_ramp", "enable_b", "ready_source")),
    (Island(4, 3.6, ["VSS", "VSS", "VSS"], ["ready_ramp", "ready_ramp"]), None),
    (single(1, 0.5, "ready_b", "ready_ramp", "VSS"), single(2, 0.5, "ready_b", "ready_ramp", "VOUT")),
    (single(1, 1, "sense_pass", "VOUT", "sense"), single(1, 1, "sense_pass", "VSS", "INP")),
    (single(1, 1, "sense_out", "sense", "VSS"), None),
    (Island(2, 1, ["VSS", "sense_low"], ["sense"]), None),
    (Island(2, 0.5, ["sense_low", "sense_out"], ["high"]), single(2, 0.5, "high", "sense_out", "VOUT")),
    (single(1, 0.5, "high", "sense_out", "VSS"), None),
    (Island(1, 0.5, ["VSS", "arm", "VSS", "arm"], ["OUT", "ready_b", "arm_b"]),
     Island(6, 0.5, ["VOUT", "arm_stack1", "arm_stack2", "arm"], ["OUT", "ready_b", "arm_b"])),
    (Island(1, 0.5, ["VSS", "arm_b", "VSS"], ["high", "arm"]), Island(4, 0.5, ["VOUT", "arm_b_stack", "arm_b"], ["high", "arm"])),
    (single(1, 0.5, "arm_inverted", "arm", "VSS"), single(2, 0.5, "arm_inverted", "arm", "VOUT")),
    (Island(1, 0.5, ["VSS", "set", "VSS"], ["arm_inverted", "on_b"]), Island(4, 0.5, ["VOUT", "set_stack", "set"], ["arm_inverted", "on_b"])),
    (Island(1, 0.5, ["VSS", "reset", "VSS"], ["blank_b", "on"]), Island(4, 0.5, ["VOUT", "reset_stack", "reset"], ["blank_b", "on"])),
    (Island(1, 0.5, ["VSS", "q", "VSS", "q"], ["reset", "ready_b", "q_b"]),
     Island(6, 0.5, ["VOUT", "q_stack1", "q_stack2", "q"], ["reset", "ready_b", "q_b"])),
    (Island(1, 0.5, ["VSS", "q_b", "VSS"], ["set", "q"]), Island(4, 0.5, ["VOUT", "q_b_stack", "q_b"], ["set", "q"])),
    (single(1, 0.5, "blank_ramp", "q_b", "VSS"), single(1, 0.5, "blank_ramp", "q_b", "blank_source")),
    (Island(4, 3.6, ["VSS", "VSS", "VSS"], ["blank_ramp", "blank_ramp"]), None),
    (single(1, 0.5, "blank_b", "blank_ramp", "VSS"), single(2, 0.5, "blank_b", "blank_ramp", "VOUT")),
    (single(1, 0.5, "out_b", "q", "VSS"), single(2, 0.5, "out_b", "q", "VOUT")),
    (single(2, 0.5, "OUT", "out_b", "VSS"), single(5, 0.5, "OUT", "out_b", "VOUT")),
    (single(1, 0.5, "steer_enable", "out_b", "VSS"), single(2, 0.5, "steer_enable", "out_b", "VOUT")),
]
for bit in range(4):
    LOGIC.append((Island(2, 0.5, ["VSS", f"steer{bit}_stack", f"steer_in_b{bit}"], ["steer_enable", f"D{bit}"]),
                  Island(2, 0.5, [f"steer_in_b{bit}", "VOUT", f"steer_in_b{bit}"], ["steer_enable", f"D{bit}"])))
    LOGIC.append((single(1, 0.5, f"steer_dump{bit}", f"steer_in_b{bit}", "VSS"), single(2, 0.5, f"steer_dump{bit}", f"steer_in_b{bit}", "VOUT")))
LOGIC.append((None, single(1, 0.5, "IB", "EN", "VOUT")))
logic_n_islands, logic_p_islands = [], []
for pair in LOGIC:
    width = max(island.width() for island in pair if island)
    for island, islands in zip(pair, (logic_n_islands, logic_p_islands)):
        islands.append(island or Gap(width))
        if island and island.width() < width:
            islands.append(Gap(width - island.width() - ISLAND_GAP))

# pmos loads and DAC switches
# Each DAC unit's two switches share the unit's drain. The input loads of the
# two sides share sources in P N, N P, P N order. The decision load and the
# on inverter come last, above the decision sink.
GROUP = [0, 1, 1, 2, 2, 2, 2, 3, 3, 3, 3, 3, 3, 3, 3]
load_islands = []
for unit, group in enumerate(GROUP):
    load_islands.append(Island(1, 0.5, ["inp_load", f"unit{unit}", "VSS"], [f"steer_in_b{group}", f"steer_dump{group}"]))
load_islands += [
    dummy(2.7, 1, "p"),
    Island(2.7, 1, ["inp_load", "VOUT", "inn_load"], ["inp_load", "inn_load"]),
    Island(2.7, 1, ["inn_load", "VOUT", "inp_load"], ["inn_load", "inp_load"]),
    Island(2.7, 1, ["inp_load", "VOUT", "inn_load"], ["inp_load", "inn_load"]),
    dummy(2.7, 1, "p"),
    Island(2, 2, ["pre_a", "VOUT", "pre_b"], ["pre_a", "pre_b"]),
    Island(2, 2, ["gain_a", "VOUT", "gain_b"], ["gain_a", "gain_b"]),
    single(2, 2, "decide", "gain_b", "VOUT"),
    single(1, 0.5, "decide", "EN", "VOUT"),
    single(2, 0.5, "on", "decide", "VOUT"),
]

# pmos current units
# Every unit mirrors IB on one gate line. The DAC units go in common-centroid
# order (bit 3 on odd places, bit 2 on every fourth, bit 1 either side of
# the middle, bit 0 in it), the bias, tail and nmos-bias feed units
# mirrored either side of them (the fifth bias and tail units on the right),
# the small sources on the left above their loads, then a dummy at each end.
DAC_ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
units_of_group = {group: [unit for unit, owner in enumerate(GROUP) if owner == group] for group in range(4)}
dac = [f"unit{units_of_group[group].pop(0)}" for group in DAC_ORDER]
left_units = ["ready_source", "blank_source", "sense_out", "inp_load", "gate_bias", "IB", "gate_bias", "IB", "bias_n"]
right_units = ["bias_n", "IB", "gate_bias", "IB", "gate_bias", "IB", "gate_bias"]
unit_width = {"inp_load": 0.5, "ready_source": 0.5, "sense_out": 0.5, "blank_source": 1}
unit_islands = [dummy(2, 4, "p")]
for drain in left_units + dac + right_units:
    unit_islands.append(Island(unit_width.get(drain, 2), 4, [drain, "VOUT"], ["IB"], bar=True))
unit_islands.append(dummy(2, 4, "p"))

# Bands, bottom first, of rows side by side that share the channel above them
BANDS = [
    ("nmos", [Row("logic_n", "n", logic_n_islands), Row("input", "n", input_islands), Row("stages", "n", stage_islands)]),
    ("pmos", [Row("logic_p", "p", logic_p_islands), Row("loads", "p", load_islands)]),
    ("units", [Row("units", "p", unit_islands)]),
]


PORTS = ["INP", "INN", "EN", "D0", "D1", "D2", "D3", "IB", "OUT", "VOUT", "VSS"]

# Routing
# Each net that leaves its band, and each port, rises on met3 at the x below.
# Above each band its nets' met2 tracks run in the levels listed, bottom
# first, and nets on one level must not overlap.
RISERS = {
    "enable_b": 4.8,
    "ready_source": 6.4,
    "ready_ramp": 12.0,
    "sense_pass": 16.8,
    "sense_out": 23.2,
    "high": 24.8,
    "ready_b": 27.2,
    "arm": 30.4,
    "arm_b": 31.2,
    "arm_inverted": 33.6,
    "on_b": 34.4,
    "on": 37.6,
    "reset": 39.2,
    "set": 42.4,
    "q": 43.2,
    "q_b": 44.0,
    "blank_source": 44.8,
    "blank_ramp": 52.0,
    "blank_b": 54.4,
    "OUT": 57.6,
    "out_b": 58.4,
    "D0": 62.4,
    "steer_dump0": 63.2,
    "steer_in_b0": 64.0,
    "steer_enable": 65.6,
    "D1": 66.4,
    "steer_in_b1": 68.0,
    "D2": 70.4,
    "steer_in_b2": 72.0,
    "D3": 74.4,
    "VOUT": 76.8,
    "EN": 77.6,
    "VSS": 84.0,
    "IB": 85.6,
    "steer_dump1": 86.4,
    "unit1": 87.2,
    "unit0": 88.8,
    "unit3": 91.2,
    "steer_dump2": 93.6,
    "unit4": 94.4,
    "unit5": 98.4,
    "INP": 100.0,
    "unit7": 100.8,
    "steer_in_b3": 103.2,
    "unit8": 104.0,
    "gate_bias": 104.8,
    "unit9": 105.6,
    "INN": 106.4,
    "unit10": 108.0,
    "steer_dump3": 108.8,
    "unit2": 109.6,
    "inp_load": 110.4,
    "unit11": 111.2,
    "unit12": 113.6,
    "unit13": 116.0,
    "unit6": 119.2,
    "unit14": 124.0,
    "inn_load": 125.6,
    "decide": 145.6,
    "gain_b": 146.4,
    "bias_n": 151.2,
    "gain_a": 168.0,
    "pre_b": 172.0,
    "pre_a": 172.8,
}

TRACKS = {
    "nmos": [
        ["VSS"],
        ["on_b", "blank_b", "out_b", "steer0_stack", "steer_in_b0", "steer1_stack", "steer_in_b1", "steer2_stack", "steer_in_b2", "steer3_stack", "steer_in_b3", "decide", "gain_b"],
        ["on", "bias_n", "gain_a"],
        ["enable_b", "tail3"],
        ["EN", "inp_load"],
        ["ready_ramp", "sense_pass", "sense", "tail2"],
        ["ready_b", "q_b", "steer_enable", "D3", "steer_dump3", "pre_a"],
        ["VOUT", "gate_bias", "pre_b"],
        ["sense_out", "OUT", "D0", "steer_dump0", "D1", "steer_dump1", "INP"],
        ["sense_low", "arm", "set", "blank_ramp", "D2", "steer_dump2"],
        ["high", "arm_inverted", "reset", "inn_load"],
        ["arm_b", "q", "INN"],
    ],
    "pmos": [
        ["VOUT"],
        ["on_b", "blank_b", "out_b", "steer_in_b0", "unit1", "unit2", "unit11", "unit12", "unit13", "unit14", "pre_a"],
        ["on"],
        ["enable_b", "ready_b", "q_b", "steer_enable", "D3", "steer_dump3", "inn_load", "pre_b"],
        ["EN"],
        ["ready_ramp", "sense_pass", "INP", "unit7", "unit8", "unit9", "unit10", "gain_a"],
        ["ready_source", "VSS", "gain_b"],
        ["high", "arm_inverted", "set", "blank_ramp", "D0", "steer_dump0", "unit3", "unit4", "unit5", "decide"],
        ["sense_out", "OUT", "steer_in_b1", "unit6"],
        ["arm_stack1", "arm_stack2", "arm", "set_stack", "reset_stack", "reset", "q_stack2", "q", "D1", "steer_dump1"],
        ["arm_b", "q_stack1", "q_b_stack", "blank_source", "steer_in_b2"],
        ["arm_b_stack", "D2", "steer_dump2"],
        ["steer_in_b3"],
        ["IB"],
        ["inp_load"],
        ["unit0"],
    ],
    "units": [
        ["VOUT"],
        ["ready_source", "IB"],
        ["blank_source", "bias_n"],
        ["sense_out", "gate_bias"],
        ["inp_load", "unit13", "unit6", "unit14"],
        ["unit7", "unit12"],
        ["unit3", "unit11"],
        ["unit8", "unit2"],
        ["unit1", "unit0", "unit5"],
        ["unit9"],
        ["unit4"],
        ["unit10"],
    ],
}


if __name__ == "__main__":
    build("comparator", BANDS, TRACKS, RISERS, PORTS, OUTPUT)
