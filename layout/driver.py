# Driver layout

import math
import os

import klayout.db as db

from devices import (CHANNEL_MIN, CONTACT, ENDCAP, NWELL_OVER_TAP, RING, RING_CLEAR, ROW_GAP, SD, VIA, VIA2,
                     Drawing, Island, Row, column, nm, single)

OUTPUT = os.path.join("build", "gds", "driver.gds")

# Draw the input inverters (taper 4) and the skewed pre-drivers
# The nmos gate line gate_n has the strong pull-down and the pmos gate line
# gate_p the strong pull-up, exactly as sized in the schematic. The two
# halves of each input inverter face each other across the row gap, because
# a femtofarad of wire on first is several percent of its load.
pre_n_islands = [
    single(8, 0.5, "gate_p", "second", "VSS"),
    Island(8, 0.5, ["VSS", "gate_n", "VSS"], ["second"] * 2),
    single(4, 0.5, "second", "first", "VSS"),
    single(1, 0.5, "first", "IN", "VSS"),
]
pre_p_islands = [
    single(2.5, 0.5, "first", "IN", "VOUT"),
    single(10, 0.5, "second", "first", "VOUT"),
    Island(8, 0.5, ["VOUT", "gate_n", "VOUT"], ["second"] * 2),
    Island(12.5, 0.5, ["VOUT", "gate_p", "VOUT", "gate_p", "VOUT"], ["second"] * 4),
]

# Draw the output stage
# Each device is one finger array on one gate bar, sources at the ends of
# the nmos so that OUT has the fewer columns. The source and drain columns
# are not routed in the channel but strapped over the diffusion below.
FINGER = 10
out_n_island = Island(FINGER, 0.5, ["VSS", "OUT"] * 5 + ["VSS"], ["gate_n"] * 10, bar=True)
out_p_island = Island(FINGER, 0.5, ["VOUT", "OUT"] * 13, ["gate_p"] * 25, bar=True)

# Place the rows left to right, each in its own guard ring
# The output devices sit apart from the pre-drivers, so that the p-tap ring
# of the nmos and the n-tap ring of the pmos stand between the two stages.
ROWS = [
    Row("pre_n", "n", pre_n_islands),
    Row("pre_p", "p", pre_p_islands),
    Row("out_n", "n", [out_n_island]),
    Row("out_p", "p", [out_p_island]),
]
STRAPPED = {"out_n", "out_p"}

# Route the channel
# The input nets take the lowest tracks, so that their stubs are the
# shortest, and the supplies the highest.
PORTS = ["IN"]
RISERS = {"IN": 10.0, "VSS": 30.0, "VOUT": 49.2}
TRACKS = [
    ["IN"],
    ["first"],
    ["second"],
    ["gate_n"],
    ["gate_p"],
    ["VSS"],
    ["VOUT"],
]

# Strap the output stage
# Every source and drain column carries a 0.42 um met1 strip over its
# contacts. Drains join a met2 strap over the lower half of the fingers and
# sources one over the upper half, through via1 columns at 0.32 um pitch,
# and each met2 strap is covered by met3 through a 0.4 um via2 grid. OUT is
# one met3 plate over both drain straps, down to the bottom edge, and VSS and
# VOUT rise as met3 plates the full width of their sources to the top edge.
# At 80 mA the worst nmos column (16 mA) drops about 6 mV along its met1,
# 5 mV in its 14 via1 and 5 mV in its 27 mcon, on each side. With the via2
# grids and the met3 plates the straps drop about 40 mV from VSS to OUT
# through the nmos and under 20 mV through the pmos, under 1% of the 5 V
# swing. Note that the 29 diffusion contacts of a column add about 100 mV
# (nmos) and 130 mV (pmos) on each side. The finger width sets that, and the
# extraction leaves it out because it takes capacitance only.
COLUMN_METAL = 0.42
STRAP_GAP = 0.6
VIA_PITCH = 0.32
VIA2_PITCH = 0.4
STRAP_ENCLOSURE = 0.1


def frame(row, x0, y0):
    """Left edge, bottom and top of a single-island row's diffusion, as draw_row places it."""
    island = row.islands[0]
    top = y0 + RING + RING_CLEAR + ENDCAP + row.depth()
    return x0 + RING + RING_CLEAR, top - island.w, top


def cuts(low, high, size, pitch, enclosure):
    """Cut centres as column spreads them, the first snapped to the 5 nm grid and the rest at the exact pitch."""
    centres = column(low, high, size, pitch, enclosure)
    first = math.floor(centres[0] * 200 + 0.5) / 200
    return [first + index * pitch for index in range(len(centres))]


def grid(drawing, layer, size, pitch, box, enclosure):
    x1, y1, x2, y2 = box
    for x in cuts(x1, x2, size, pitch, enclosure):
        for y in cuts(y1, y2, size, pitch, enclosure):
            drawing.square(layer, x, y, size)


def strap(drawing, row, x0, y0):
    """Draw one output device's column strips and its two met2 straps; return the straps by net."""
    island = row.islands[0]
    left, bottom, top = frame(row, x0, y0)
    middle = (bottom + top) / 2
    centres = [left + index * (SD + island.l) + SD / 2 for index in range(len(island.sd))]
    span = (centres[0] - 0.25, centres[-1] + 0.25)
    licons = column(bottom, top, CONTACT, 0.34, 0.065)
    metal_low, metal_high = licons[0] - CONTACT / 2 - 0.08, licons[-1] + CONTACT / 2 + 0.08

    # Lay the straps, drain below and source above
    straps = {"OUT": (span[0], bottom, span[1], middle - STRAP_GAP / 2)}
    source = island.sd[0]
    straps[source] = (span[0], middle + STRAP_GAP / 2, span[1], top)
    for x1, y1, x2, y2 in straps.values():
        drawing.box("met2", x1, y1, x2, y2)

    # Drop the column strips and via1
    for net, x in zip(island.sd, centres):
        drawing.box("met1", x - COLUMN_METAL / 2, metal_low, x + COLUMN_METAL / 2, metal_high)
        _, y1, _, y2 = straps[net]
        for y in cuts(max(y1, metal_low), min(y2, metal_high), VIA, VIA_PITCH, 0.09):
            drawing.square("via1", x, y, VIA)

    # Fill the via2 grid under the plates
    for box in straps.values():
        grid(drawing, "via2", VIA2, VIA2_PITCH, box, STRAP_ENCLOSURE)
    return straps


def label(drawing, net, box, at):
    drawing.box("met3_pin", *box)
    for layer in ("met3_label", "met3_pin"):
        drawing.top.shapes(drawing.layer_index[layer]).insert(db.Text(net, db.Trans(nm(at[0]), nm(at[1]))))


def build():
    """Place the rows in one band, route the channel above, then strap and plate the output stage."""
    drawing = Drawing("driver", RISERS)

    # Place the rows, tops level
    # Shallow rows are raised to the deepest one's top, so that no stub
    # climbs further than it must to the channel.
    deepest = max(row.depth() for row in ROWS)
    x = NWELL_OVER_TAP
    ceiling = 0.0
    origins = {}
    for row in ROWS:
        origins[row.name] = (x, NWELL_OVER_TAP + deepest - row.depth())
        ceiling = max(ceiling, drawing.draw_row(row, *origins[row.name]))
        x = row.right + 2 * NWELL_OVER_TAP + ROW_GAP

    # Route the channel without the strapped columns
    stubs = []
    for row in ROWS:
        columns = len(row.islands[0].sd) if row.name in STRAPPED else 0
        stubs += row.stubs[columns:]
    floor = ceiling + 0.3
    print(f"routing the channel: {len(TRACKS)} levels", flush=True)
    roof = drawing.route_channel("driver", stubs, TRACKS, floor)
    summit = max(roof, floor + CHANNEL_MIN) + 0.3
    drawing.rise_and_label(PORTS, summit)

    # Strap the output devices
    print("strapping the output stage", flush=True)
    straps = {row.name: strap(drawing, row, *origins[row.name]) for row in ROWS if row.name in STRAPPED}

    # Run the OUT plate to the bottom edge
    drain_n, drain_p = straps["out_n"]["OUT"], straps["out_p"]["OUT"]
    plate = (drain_n[0], 0.0, drain_p[2], min(drain_n[3], drain_p[3]))
    drawing.box("met3", *plate)
    label(drawing, "OUT", (plate[0], plate[1], plate[2], plate[1] + 0.5), ((plate[0] + plate[2]) / 2, plate[1] + 0.25))

    # Raise the supply plates to the top edge
    for name, net in (("out_n", "VSS"), ("out_p", "VOUT")):
        x1, y1, x2, _ = straps[name][net]
        assert x1 < RISERS[net] < x2, f"{net} riser is off its plate"
        drawing.box("met3", x1, y1, x2, summit + VIA2 / 2 + 0.1)
        label(drawing, net, (x1, summit - 0.3, x2, summit + 0.2), ((x1 + x2) / 2, summit))

    drawing.write(OUTPUT)
    devices = sum(len(island.gates) for row in ROWS for island in row.islands)
    print(f"{devices} fingers", flush=True)


if __name__ == "__main__":
    build()
