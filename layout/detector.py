# Detector layout

import os

from devices import ISLAND_GAP, NWELL_OVER_TAP, RING, RING_CLEAR, ROW_GAP, Gap, Island, Row, build, dummy, single

OUTPUT = os.path.join("build", "gds", "detector.gds")


def mirrored(island):
    """The same island drawn right to left."""
    return Island(island.w, island.l, island.sd[::-1], island.gates[::-1], island.bar)


# input pair
# XMIP (A, drain DA) and XMIN (B, drain DB) as 15 fingers of 20 um each on
# one diffusion, in A BB AA ... BB AA B order: the drain columns alternate
# DA and DB between tail columns. Every drain column but the two end ones
# serves two fingers of one device, so DA and DB get the same drain area,
# and the order read backwards is itself with A and B exchanged, so DA and
# DB, and INP and INN, are mirror images about the middle. With an odd
# count a side the two centroids lie 1/15 of a finger pitch (0.09 um) apart,
# the closest that 15 fingers allow. A dummy at each end.
PAIR_FINGERS = 30
pair_columns = []
for index in range(PAIR_FINGERS + 1):
    pair_columns.append("TAIL" if index % 2 else ("DA" if index % 4 == 0 else "DB"))
pair_gates = []
for index in range(PAIR_FINGERS):
    drain = pair_columns[index] if index % 2 == 0 else pair_columns[index + 1]
    pair_gates.append("INP" if drain == "DA" else "INN")
pair_islands = [dummy(20, 1, "p"), Island(20, 1, pair_columns, pair_gates), dummy(20, 1, "p")]

# tail
tail_islands = [
    Island(6, 1, ["VOUT", "TAILS"], ["TAILG"]),
    Island(6, 0.5, ["TAIL", "TAILS", "TAIL"], ["DECIDED", "DECIDED"]),
]

# latch inputs
# XMXB (B) and XMXA (A) as single 8 um fingers in B A | A B order, with a
# dummy at each end and one in the middle. Each XA column faces an XB
# column, so the two nets span almost the same width; the order is the
# reverse of the nmos pair's below, so over both bands XA and XB get the
# same track length. The reset switches are mirrored outside, DB's on the
# left and DA's on the right, each with its gate outermost so that RST
# runs over every DA and DB stub alike.
latch_inputs = [Island(8, 1, ["VSS", "XB"], ["DB"]), Island(8, 1, ["XA", "VSS"], ["DA"])]
input_islands = [
    Island(1, 0.5, ["VSS", "DB"], ["RST"]),
    dummy(8, 1, "n"),
    *latch_inputs,
    dummy(8, 1, "n"),
    *[mirrored(island) for island in reversed(latch_inputs)],
    dummy(8, 1, "n"),
    Island(1, 0.5, ["DA", "VSS"], ["RST"]),
]

# regenerative pair and OA, OB loads
# The nmos pair XMLA (A) and XMLB (B) are split into two 2 um fingers each
# in A B | B A order and the pmos pair XMPA and XMPB likewise, each with a
# dummy at both ends and in the middle. In the nmos pair each XA column
# faces an XB column. Every other device on OA has its twin on OB at the
# mirror place (gate for gate), the outermost two each way, so that the OA
# and OB tracks are mirror images of one length with one via a device.
# Above the pmos the precharge pair is outermost, so that EVAL, which
# rises as the latch starts, runs over every OA and OB stub, and the output
# buffers sit side by side on the left, which keeps SA and SB off the
# middle; a gap on the right balances them.
regen_n = [Island(2, 1, ["OA", "XA"], ["OB"]), Island(2, 1, ["XB", "OB"], ["OA"])]
core_n_islands = [
    Island(1, 0.5, ["DECIDED", "NF1"], ["OA"]),
    Island(0.5, 0.5, ["SB", "VSS"], ["OB"]),
    dummy(2, 1, "n"),
    *regen_n,
    dummy(2, 1, "n"),
    *[mirrored(island) for island in reversed(regen_n)],
    dummy(2, 1, "n"),
    Island(0.5, 0.5, ["VSS", "SA"], ["OA"]),
    Island(1, 0.5, ["NF1", "VSS"], ["OB"]),
]
regen_p = Island(2, 1, ["OA", "VOUT", "OB"], ["OB", "OA"])
buffers_p = [Island(1, 0.5, ["SA", "VOUT"], ["OA"]), Island(1, 0.5, ["VOUT", "SB"], ["OB"])]
core_p_islands = [
    Island(1, 0.5, ["VOUT", "OA"], ["EVAL"]),
    Island(1, 0.5, ["DECIDED", "VOUT"], ["OB"]),
    *buffers_p,
    dummy(2, 1, "p"),
    regen_p,
    dummy(2, 1, "p"),
    mirrored(regen_p),
    dummy(2, 1, "p"),
    Gap(sum(island.width() for island in buffers_p) + ISLAND_GAP),
    Island(1, 0.5, ["VOUT", "DECIDED"], ["OA"]),
    Island(1, 0.5, ["OB", "VOUT"], ["EVAL"]),
]

# logic
# Each gate's nmos and pmos halves sit one above the other in their rows.
LOGIC = [
    (single(0.5, 0.5, "ENB", "EN", "VSS"), single(1, 0.5, "ENB", "EN", "VOUT")),
    (single(0.5, 0.5, "CLKB", "CLK", "VSS"), single(1, 0.5, "CLKB", "CLK", "VOUT")),
    (Island(2, 0.5, ["TAILG", "NAND", "VSS"], ["CLKB", "EN"]), Island(2, 0.5, ["TAILG", "VOUT", "TAILG"], ["CLKB", "EN"])),
    (single(0.5, 0.5, "RELEASE", "TAILG", "VSS"), single(1, 0.5, "RELEASE", "TAILG", "VOUT")),
    (single(1, 0.5, "RST", "RELEASE", "VSS"), single(2, 0.5, "RST", "RELEASE", "VOUT")),
    (single(1, 0.5, "EVAL", "RST", "VSS"), single(2, 0.5, "EVAL", "RST", "VOUT")),
    (single(1, 0.5, "LATE", "HOLDB", "VSS"), single(2, 0.5, "LATE", "HOLDB", "VOUT")),
    (Island(0.5, 0.5, ["HOLDB", "VSS", "HOLDB"], ["SB", "HOLD"]), Island(2, 0.5, ["VOUT", "HP4", "HOLDB"], ["SB", "HOLD"])),
    (Island(0.5, 0.5, ["HOLD", "VSS", "HOLD", "VSS"], ["SA", "ENB", "HOLDB"]),
     Island(2, 0.5, ["VOUT", "HP1", "HP2", "HOLD"], ["SA", "ENB", "HOLDB"])),
]
logic_n_islands, logic_p_islands = [], []
for pair in LOGIC:
    width = max(island.width() for island in pair)
    for island, islands in zip(pair, (logic_n_islands, logic_p_islands)):
        islands.append(island)
        if island.width() < width:
            islands.append(Gap(width - island.width() - ISLAND_GAP))

# Bands, bottom first, of rows side by side that share the channel above them
BANDS = [
    ("pmos", [Row("logic_p", "p", logic_p_islands), Row("latch_p", "p", core_p_islands)]),
    ("nmos", [Row("logic_n", "n", logic_n_islands), Row("latch_n", "n", core_n_islands)]),
    ("inputs", [Row("latch_inputs", "n", input_islands)]),
    ("pair", [Row("tail", "p", tail_islands), Row("pair", "p", pair_islands)]),
]


def band_starts(bands):
    """Offsets that put the last row of every band on one axis; return them and the axis."""
    frame = 2 * (RING + RING_CLEAR)
    axes = {}
    for band, rows in bands:
        x = NWELL_OVER_TAP
        for row in rows[:-1]:
            x += row.width() + frame + 2 * NWELL_OVER_TAP + ROW_GAP
        axes[band] = x + frame / 2 + rows[-1].width() / 2
    axis = max(axes.values())
    return {band: axis - natural for band, natural in axes.items()}, axis


STARTS, AXIS = band_starts(BANDS)

PORTS = ["CLK", "INP", "INN", "EN", "LATE", "VOUT", "VSS"]

# Routing
# Each net that leaves its band, and each port, rises on met3 at its offset
# from the axis of the matched rows: the matched nets in mirrored pairs,
# INP and INN side by side in the middle.
RISER_OFFSETS = {
    "VOUT": -32.0, "VSS": -31.2, "EN": -30.4, "CLK": -29.6, "CLKB": -28.8, "DECIDED": -28.0, "TAILG": -27.2, "RELEASE": -24.8,
    "RST": -23.2, "EVAL": -22.4, "LATE": -20.8, "HOLDB": -19.2, "SB": -18.4, "HOLD": -17.2, "ENB": -16.4, "SA": -15.6,
    "DA": -4.4, "OA": -2.0, "XA": -1.2, "INP": -0.4, "INN": 0.4, "OB": 2.0, "XB": 1.2, "DB": 4.4,
}
RISERS = {net: AXIS + offset for net, offset in RISER_OFFSETS.items()}

# Tracks above each band, bottom level first; nets on one level must not overlap
# The two nets of a matched pair take nearby levels and, for OA and OB, the
# same order in both bands, which gives them equal track and riser lengths.
# EVAL, which rises as the latch starts, runs lowest under VOUT, so that it
# couples to OA and OB alike, and RST runs between DA and DB. The order was
# settled on the extracted netlist: without mismatch it flips within 0.2 mV
# of the schematic.
TRACKS = {
    "pmos": [
        ["EN", "EVAL"],
        ["VOUT"],
        ["ENB", "OB"],
        ["CLKB", "RST", "HP4", "HP1", "HP2", "OA"],
        ["CLK", "RELEASE", "LATE"],
        ["TAILG", "HOLDB"],
        ["DECIDED"],
        ["SA"],
        ["SB"],
        ["HOLD"],
    ],
    "nmos": [
        ["ENB", "XB"],
        ["EN", "RELEASE", "EVAL", "LATE", "HOLD", "XA"],
        ["VSS"],
        ["CLKB", "RST", "HOLDB"],
        ["CLK", "TAILG", "OB"],
        ["NAND", "OA"],
        ["DECIDED", "NF1"],
        [],
        ["SB"],
        ["SA"],
    ],
    "inputs": [
        ["DA"],
        ["RST"],
        ["DB"],
        ["VSS"],
        ["XB"],
        ["XA"],
    ],
    "pair": [
        ["TAIL"],
        ["TAILG", "INN"],
        ["TAILS", "INP"],
        ["DECIDED"],
        [],
        ["DB"],
        ["DA"],
        [],
        ["VOUT"],
    ],
}


if __name__ == "__main__":
    build("detector", BANDS, TRACKS, RISERS, PORTS, OUTPUT, STARTS)
