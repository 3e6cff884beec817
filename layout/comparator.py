# Comparator layout

import os

import klayout.db as db

OUTPUT = os.path.join("build", "gds", "comparator.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met3_label": (70, 5), "met3_pin": (70, 16), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
}

# Rules, um
CONTACT = 0.17
CONTACT_PITCH = 0.34
SD = 0.34
ENDCAP = 0.15
GATE_CONTACT_LOW = 0.24
GATE_TOP = 0.49
ISLAND_GAP = 0.45
RING_CLEAR = 0.45
RING = 0.29
STUB = 0.26
VIA = 0.15
TRACK = 0.3
TRACK_PITCH = 0.5
RISER = 0.4
RISER_PITCH = 0.8
VIA2 = 0.2
NWELL_OVER_TAP = 0.33
CHANNEL_MIN = 2.5
ROW_GAP = 2.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    """Snap a length in um to the 5 nm grid, in database units."""
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(layer_index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(low, high, size, pitch, enclosure):
    """Centres of contacts of one size spread from low to high with at least the enclosure."""
    count = max(1, int((high - low - 2 * enclosure - size) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch
    middle = (low + high) / 2
    return [middle - span / 2 + index * pitch for index in range(count)]


class Row:
    """Devices of one kind top-aligned in a row inside their guard ring, stubs rising to the channel above."""

    def __init__(self, name, kind, islands):
        self.name = name
        self.kind = kind
        self.islands = islands
        self.stubs = []

    def width(self):
        return sum(island.width() for island in self.islands) + ISLAND_GAP * (len(self.islands) - 1)

    def depth(self):
        return max(island.w for island in self.islands)


class Gap:
    """Empty space in a row."""

    def __init__(self, width):
        self.w = 0.0
        self.size = width

    def width(self):
        return self.size


class Island:
    """One diffusion with fingers between its source and drain columns."""

    def __init__(self, w, l, sd, gates, bar=False):
        assert len(sd) == len(gates) + 1
        self.w = w
        self.l = l
        self.sd = sd
        self.gates = gates
        self.bar = bar

    def width(self):
        return SD * len(self.sd) + self.l * len(self.gates)


def draw_island(row, island, x, top_y):
    """Diffusion, fingers and contacts of one island; its stubs go on the row's list."""
    bottom = top_y - island.w
    box("diff", x, bottom, x + island.width(), top_y)

    # source and drain columns
    for index, net in enumerate(island.sd):
        centre = x + index * (SD + island.l) + SD / 2
        licons = column(bottom, top_y, CONTACT, CONTACT_PITCH, 0.065)
        for y in licons:
            square("licon", centre, y, CONTACT)
        li_low, li_high = licons[0] - CONTACT / 2 - 0.08, licons[-1] + CONTACT / 2 + 0.08
        box("li", centre - CONTACT / 2, li_low, centre + CONTACT / 2, li_high)
        mcons = column(li_low, li_high, CONTACT, 0.36, 0.0)
        for y in mcons:
            square("mcon", centre, y, CONTACT)
        row.stubs.append((net, centre, mcons[0] - CONTACT / 2 - 0.06))

    # gate fingers, each contacted above the diffusion
    contact_y = top_y + GATE_CONTACT_LOW + CONTACT / 2
    for index, net in enumerate(island.gates):
        left = x + SD + index * (SD + island.l)
        centre = left + island.l / 2
        box("poly", left, bottom - ENDCAP, left + island.l, top_y + GATE_TOP)
        square("licon", centre, contact_y, CONTACT)
        square("npc", centre, contact_y, CONTACT + 0.2)
        box("li", centre - CONTACT / 2, contact_y - CONTACT / 2 - 0.08, centre + CONTACT / 2, contact_y + CONTACT / 2 + 0.08)
        square("mcon", centre, contact_y, CONTACT)
        row.stubs.append((net, centre, contact_y - CONTACT / 2 - 0.06))


def draw_row(row, x0, y0):
    """Place a row with its lower ring edge at y0; return the top of its ring and well."""
    depth = row.depth()
    inner_bottom = y0 + RING
    top_y = inner_bottom + RING_CLEAR + ENDCAP + depth
    inner_top = top_y + GATE_TOP + RING_CLEAR
    inner_left = x0 + RING
    x = inner_left + RING_CLEAR
    print(f"placing row {row.name}: {len(row.islands)} islands, {row.width():.2f} um", flush=True)
    bars = []
    joined = False
    for island in row.islands:
        if isinstance(island, Island):
            draw_island(row, island, x, top_y)
            if island.bar and joined:
                bars[-1][1] = x + island.width() - SD
            elif island.bar:
                bars.append([x + SD, x + island.width() - SD])
        joined = getattr(island, "bar", False)
        x += island.width() + ISLAND_GAP
    inner_right = x - ISLAND_GAP + RING_CLEAR
    lowest = top_y - depth

    # shared gate line
    # A bar joins the fingers of each run of islands at their contact height, above the diffusion.
    for left, right in bars:
        box("poly", left, top_y + 0.11, right, top_y + GATE_TOP)

    # implants and well
    first = inner_left + RING_CLEAR
    last = inner_right - RING_CLEAR
    implant = "nsdm" if row.kind == "n" else "psdm"
    tap_implant = "psdm" if row.kind == "n" else "nsdm"
    box(implant, first - 0.125, lowest - 0.125, last + 0.125, top_y + 0.125)
    if row.kind == "n":
        box("hvntm", first - 0.185, lowest - 0.185, last + 0.185, top_y + 0.185)

    # guard ring
    outer = (x0, y0, inner_right + RING, inner_top + RING)
    for x1, y1, x2, y2 in ((outer[0], outer[1], outer[2], inner_bottom), (outer[0], inner_top, outer[2], outer[3]),
                           (outer[0], outer[1], inner_left, outer[3]), (inner_right, outer[1], outer[2], outer[3])):
        box("tap", x1, y1, x2, y2)
        box(tap_implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    middle_left, middle_right = x0 + RING / 2, inner_right + RING / 2
    middle_bottom, middle_top = y0 + RING / 2, inner_top + RING / 2
    for y in (middle_bottom, middle_top):
        box("li", middle_left - CONTACT / 2, y - CONTACT / 2, middle_right + CONTACT / 2, y + CONTACT / 2)
        for x in column(middle_left, middle_right, CONTACT, 0.51, 0.0):
            square("licon", x, y, CONTACT)
    for x in (middle_left, middle_right):
        box("li", x - CONTACT / 2, middle_bottom - CONTACT / 2, x + CONTACT / 2, middle_top + CONTACT / 2)
        for y in column(middle_bottom + 0.51, middle_top - 0.51, CONTACT, 0.51, 0.0):
            square("licon", x, y, CONTACT)
    ring_net = "VSS" if row.kind == "n" else "VOUT"
    for x in (middle_left, middle_right):
        square("mcon", x, middle_top, CONTACT)
        row.stubs.append((ring_net, x, middle_top - CONTACT / 2 - 0.06))

    ceiling = outer[3]
    if row.kind == "p":
        box("nwell", outer[0] - NWELL_OVER_TAP, outer[1] - NWELL_OVER_TAP, outer[2] + NWELL_OVER_TAP, outer[3] + NWELL_OVER_TAP)
        ceiling += NWELL_OVER_TAP
    row.right = outer[2]
    return ceiling


def track(stubs, net, y):
    """One met2 track of a net at height y, with a met1 drop and via from each of its stubs."""
    xs = [x for stub_net, x, _ in stubs if stub_net == net]
    for stub_net, x, base in stubs:
        if stub_net == net:
            box("met1", x - STUB / 2, base, x + STUB / 2, y + VIA / 2 + 0.085)
            square("via1", x, y, VIA)
    if net in RISERS:
        xs.append(RISERS[net])
        square("via2", RISERS[net], y, VIA2)
        reach = riser_reach.setdefault(net, [y, y])
        reach[0], reach[1] = min(reach[0], y), max(reach[1], y)
    box("met2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
    return min(xs) - 0.2, max(xs) + 0.2


def route_channel(band, stubs, levels, floor):
    """Draw the tracks above a band, level by level; nets that share a level must not overlap."""
    on_band = {net for net, _, _ in stubs}
    listed = [net for level in levels for net in level]
    assert sorted(on_band) == sorted(listed), f"band {band}: tracks {sorted(set(listed) ^ on_band)} missing or unused"
    for index, level in enumerate(levels):
        y = floor + TRACK_PITCH * (index + 1)
        spans = sorted(track(stubs, net, y) for net in level)
        for (_, right), (left, _) in zip(spans, spans[1:]):
            assert left - right >= 0.2, f"band {band}: level {index} overlaps at {left:.2f} um"
    return floor + TRACK_PITCH * (len(levels) + 1)


riser_reach = {}


# Devices

def single(w, l, drain, gate, source):
    return Island(w, l, [drain, source], [gate])


def dummy(w, l, kind):
    net = "VSS" if kind == "n" else "VOUT"
    return Island(w, l, [net, net], [net])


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

def build():
    """Place the rows bottom to top with their channels, then the risers, labels and marker."""
    y = 0.0
    for band, rows in BANDS:
        x = NWELL_OVER_TAP
        ceiling = y
        for row in rows:
            ceiling = max(ceiling, draw_row(row, x, y + NWELL_OVER_TAP))
            x = row.right + 2 * NWELL_OVER_TAP + ROW_GAP
        floor = ceiling + 0.3
        print(f"routing above band {band}: {len(TRACKS[band])} levels", flush=True)
        roof = route_channel(band, [stub for row in rows for stub in row.stubs], TRACKS[band], floor)
        y = max(roof, floor + CHANNEL_MIN) + 0.3

    # risers, ports to the top edge
    places = sorted(RISERS.values())
    assert all(right - left > RISER_PITCH - 1e-6 for left, right in zip(places, places[1:])), "two risers share a place"
    summit = y
    for net, x in RISERS.items():
        low, high = riser_reach[net]
        if net in PORTS:
            high = summit
        box("met3", x - RISER / 2, low - VIA2 / 2 - 0.1, x + RISER / 2, high + VIA2 / 2 + 0.1)
    for net in PORTS:
        x = RISERS[net]
        box("met3_pin", x - RISER / 2, summit - 0.3, x + RISER / 2, summit + 0.2)
        for layer in ("met3_label", "met3_pin"):
            top.shapes(layer_index[layer]).insert(db.Text(net, db.Trans(nm(x), nm(summit))))

    # thick-oxide marker over the whole cell
    front = db.Region()
    for layer in ("diff", "tap", "nwell", "poly"):
        front += db.Region(top.begin_shapes_rec(layer_index[layer]))
    bounds = front.bbox()
    top.shapes(layer_index["hvi"]).insert(bounds.enlarged(nm(0.5), nm(0.5)))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    size = top.bbox()
    islands = sum(isinstance(island, Island) for _, rows in BANDS for row in rows for island in row.islands)
    print(f"wrote {OUTPUT}: {size.width() / 1000:.1f} um x {size.height() / 1000:.1f} um, {islands} islands", flush=True)


if __name__ == "__main__":
    build()
