# Layout devices and tracks

import os

import klayout.db as db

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


def nm(value):
    """Snap a length in um to the 5 nm grid, in database units."""
    return int(round(value * 200)) * 5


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


def single(w, l, drain, gate, source):
    return Island(w, l, [drain, source], [gate])


def dummy(w, l, kind):
    net = "VSS" if kind == "n" else "VOUT"
    return Island(w, l, [net, net], [net])


class Drawing:
    """One top cell on the kit's layers, with the nets that rise on met3 at the x given in risers."""

    def __init__(self, name, risers):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer_index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.risers = risers
        self.riser_reach = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer_index[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def draw_island(self, row, island, x, top_y):
        """Diffusion, fingers and contacts of one island; its stubs go on the row's list."""
        bottom = top_y - island.w
        self.box("diff", x, bottom, x + island.width(), top_y)

        # source and drain columns
        for index, net in enumerate(island.sd):
            centre = x + index * (SD + island.l) + SD / 2
            licons = column(bottom, top_y, CONTACT, CONTACT_PITCH, 0.065)
            for y in licons:
                self.square("licon", centre, y, CONTACT)
            li_low, li_high = licons[0] - CONTACT / 2 - 0.08, licons[-1] + CONTACT / 2 + 0.08
            self.box("li", centre - CONTACT / 2, li_low, centre + CONTACT / 2, li_high)
            mcons = column(li_low, li_high, CONTACT, 0.36, 0.0)
            for y in mcons:
                self.square("mcon", centre, y, CONTACT)
            row.stubs.append((net, centre, mcons[0] - CONTACT / 2 - 0.06))

        # gate fingers, each contacted above the diffusion
        contact_y = top_y + GATE_CONTACT_LOW + CONTACT / 2
        for index, net in enumerate(island.gates):
            left = x + SD + index * (SD + island.l)
            centre = left + island.l / 2
            self.box("poly", left, bottom - ENDCAP, left + island.l, top_y + GATE_TOP)
            self.square("licon", centre, contact_y, CONTACT)
            self.square("npc", centre, contact_y, CONTACT + 0.2)
            self.box("li", centre - CONTACT / 2, contact_y - CONTACT / 2 - 0.08, centre + CONTACT / 2, contact_y + CONTACT / 2 + 0.08)
            self.square("mcon", centre, contact_y, CONTACT)
            row.stubs.append((net, centre, contact_y - CONTACT / 2 - 0.06))

    def draw_row(self, row, x0, y0):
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
                self.draw_island(row, island, x, top_y)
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
            self.box("poly", left, top_y + 0.11, right, top_y + GATE_TOP)

        # implants and well
        first = inner_left + RING_CLEAR
        last = inner_right - RING_CLEAR
        implant = "nsdm" if row.kind == "n" else "psdm"
        tap_implant = "psdm" if row.kind == "n" else "nsdm"
        self.box(implant, first - 0.125, lowest - 0.125, last + 0.125, top_y + 0.125)
        if row.kind == "n":
            self.box("hvntm", first - 0.185, lowest - 0.185, last + 0.185, top_y + 0.185)

        # guard ring
        outer = (x0, y0, inner_right + RING, inner_top + RING)
        for x1, y1, x2, y2 in ((outer[0], outer[1], outer[2], inner_bottom), (outer[0], inner_top, outer[2], outer[3]),
                               (outer[0], outer[1], inner_left, outer[3]), (inner_right, outer[1], outer[2], outer[3])):
            self.box("tap", x1, y1, x2, y2)
            self.box(tap_implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        middle_left, middle_right = x0 + RING / 2, inner_right + RING / 2
        middle_bottom, middle_top = y0 + RING / 2, inner_top + RING / 2
        for y in (middle_bottom, middle_top):
            self.box("li", middle_left - CONTACT / 2, y - CONTACT / 2, middle_right + CONTACT / 2, y + CONTACT / 2)
            for x in column(middle_left, middle_right, CONTACT, 0.51, 0.0):
                self.square("licon", x, y, CONTACT)
        for x in (middle_left, middle_right):
            self.box("li", x - CONTACT / 2, middle_bottom - CONTACT / 2, x + CONTACT / 2, middle_top + CONTACT / 2)
            for y in column(middle_bottom + 0.51, middle_top - 0.51, CONTACT, 0.51, 0.0):
                self.square("licon", x, y, CONTACT)
        ring_net = "VSS" if row.kind == "n" else "VOUT"
        for x in (middle_left, middle_right):
            self.square("mcon", x, middle_top, CONTACT)
            row.stubs.append((ring_net, x, middle_top - CONTACT / 2 - 0.06))

        ceiling = outer[3]
        if row.kind == "p":
            self.box("nwell", outer[0] - NWELL_OVER_TAP, outer[1] - NWELL_OVER_TAP, outer[2] + NWELL_OVER_TAP, outer[3] + NWELL_OVER_TAP)
            ceiling += NWELL_OVER_TAP
        row.right = outer[2]
        return ceiling

    def track(self, stubs, net, y):
        """One met2 track of a net at height y, with a met1 drop and via from each of its stubs."""
        xs = [x for stub_net, x, _ in stubs if stub_net == net]
        for stub_net, x, base in stubs:
            if stub_net == net:
                self.box("met1", x - STUB / 2, base, x + STUB / 2, y + VIA / 2 + 0.085)
                self.square("via1", x, y, VIA)
        if net in self.risers:
            xs.append(self.risers[net])
            self.square("via2", self.risers[net], y, VIA2)
            reach = self.riser_reach.setdefault(net, [y, y])
            reach[0], reach[1] = min(reach[0], y), max(reach[1], y)
        self.box("met2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
        return min(xs) - 0.2, max(xs) + 0.2

    def route_channel(self, band, stubs, levels, floor):
        """Draw the tracks above a band, level by level; nets that share a level must not overlap."""
        on_band = {net for net, _, _ in stubs}
        listed = [net for level in levels for net in level]
        assert sorted(on_band) == sorted(listed), f"band {band}: tracks {sorted(set(listed) ^ on_band)} missing or unused"
        for index, level in enumerate(levels):
            y = floor + TRACK_PITCH * (index + 1)
            spans = sorted(self.track(stubs, net, y) for net in level)
            for (_, right), (left, _) in zip(spans, spans[1:]):
                assert left - right >= 0.2, f"band {band}: level {index} overlaps at {left:.2f} um"
        return floor + TRACK_PITCH * (len(levels) + 1)

    def place_bands(self, bands, tracks, starts=None):
        """Place the bands bottom to top, rows side by side, each with its channel and moved right by starts[band] um; return the top."""
        y = 0.0
        for band, rows in bands:
            x = NWELL_OVER_TAP + (starts or {}).get(band, 0.0)
            ceiling = y
            for row in rows:
                ceiling = max(ceiling, self.draw_row(row, x, y + NWELL_OVER_TAP))
                x = row.right + 2 * NWELL_OVER_TAP + ROW_GAP
            floor = ceiling + 0.3
            print(f"routing above band {band}: {len(tracks[band])} levels", flush=True)
            roof = self.route_channel(band, [stub for row in rows for stub in row.stubs], tracks[band], floor)
            y = max(roof, floor + CHANNEL_MIN) + 0.3
        return y

    def rise_and_label(self, ports, summit):
        """Draw each riser over its tracks, the ports' up to the top edge, with a met3 pin and label there."""
        places = sorted(self.risers.values())
        assert all(right - left > RISER_PITCH - 1e-6 for left, right in zip(places, places[1:])), "two risers share a place"
        for net, x in self.risers.items():
            low, high = self.riser_reach[net]
            if net in ports:
                high = summit
            self.box("met3", x - RISER / 2, low - VIA2 / 2 - 0.1, x + RISER / 2, high + VIA2 / 2 + 0.1)
        for net in ports:
            x = self.risers[net]
            self.box("met3_pin", x - RISER / 2, summit - 0.3, x + RISER / 2, summit + 0.2)
            for layer in ("met3_label", "met3_pin"):
                self.top.shapes(self.layer_index[layer]).insert(db.Text(net, db.Trans(nm(x), nm(summit))))

    def write(self, output):
        """Cover the cell with the thick-oxide marker and write it."""
        front = db.Region()
        for layer in ("diff", "tap", "nwell", "poly"):
            front += db.Region(self.top.begin_shapes_rec(self.layer_index[layer]))
        bounds = front.bbox()
        self.top.shapes(self.layer_index["hvi"]).insert(bounds.enlarged(nm(0.5), nm(0.5)))

        os.makedirs(os.path.dirname(output), exist_ok=True)
        self.layout.write(output)
        size = self.top.bbox()
        print(f"wrote {output}: {size.width() / 1000:.1f} um x {size.height() / 1000:.1f} um", flush=True)


def build(name, bands, tracks, risers, ports, output, starts=None):
    """Draw a cell of bands: rows and channels, then the risers, labels and marker."""
    drawing = Drawing(name, risers)
    summit = drawing.place_bands(bands, tracks, starts)
    drawing.rise_and_label(ports, summit)
    drawing.write(output)
    islands = sum(isinstance(island, Island) for _, rows in bands for row in rows for island in row.islands)
    print(f"{islands} islands", flush=True)
