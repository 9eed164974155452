"""Draw the first integrator's detector, charge sources and correction array from the kit's PCells."""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
TECH = db.Technology.create_technology("sg13g2")
TECH.load(os.path.join(KIT, "tech", "sg13g2.lyt"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

STDCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")

# LAYERS
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}

# WIRING PITCHES
PAD = 0.29      # metal around a 0.19 via
RISER = 0.29    # vertical Metal3 from a terminal to its track
TRACK = 0.30    # horizontal Metal2 in the channel
SLOT = 0.50     # riser pitch
PITCH = 0.60    # track pitch


class Drawing:
    """One top cell, its terminals and the channel wiring between its rows."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.terminals = {}   # net -> [(x, y, level)]
        self.ranges = []      # (net, x low, x high, y, level) waiting for a riser
        self.high = 0.0       # top of the lower row's pads
        self.used = []        # risers and stacks already on Metal3: (x, y low, y high, wide, net)
        self.wide = set()     # nets that keep twice the riser pitch from their neighbours
        self.pcells = []      # (kind, w, l, ng, drain, gate, source) of every transistor PCell

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (round(v / 0.005) * 0.005 for v in (x0, y0, x1, y1))  # 5 nm grid
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, master, x, y):
        trans = db.DCplxTrans(1.0, 0, False, round(x / 0.005) * 0.005, round(y / 0.005) * 0.005)
        self.cell.insert(db.DCellInstArray(master.cell_index(), trans))
        return trans

    def stack(self, x, y, low, high, bare=False):
        """Vias from level low up to level high at one point; bare leaves a cell's own Metal1 alone."""
        for level in range(low, high):
            self.square(VIA[level], x, y, 0.19)
            if not (bare and level == 1):
                self.square(METAL[level], x, y, PAD)
            if level + 1 < high:
                self.box(METAL[level + 1], x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)  # area rules want 0.144 um2
            else:
                self.square(METAL[level + 1], x, y, PAD)

    def terminal(self, net, x0, x1, y, level):
        """A net reached anywhere from x0 to x1 at height y: level 0 is a kit cell's Metal1 pin, 4 and 5 are Metal4 and Metal5."""
        if net:
            self.ranges.append((net, x0, x1, y, level))

    def channel(self, order):
        """Bottom track and the height of the row above."""
        bottom = self.high + 0.5
        return bottom, bottom + len(order) * PITCH + 1.2

    def wire(self, channel, order):
        """Take every terminal straight to its net's track in the channel."""
        used = self.used
        tracks = {net: channel + index * PITCH for index, net in enumerate(order)}
        spans = {}
        for net, x0, x1, y, level in sorted(self.ranges, key=lambda r: r[2] - r[1]):
            track = tracks[net]
            low, high = min(y, track) - 0.5, max(y, track) + 0.5
            x = x0
            wide = net in self.wide
            # Risers of one net may share an x, but not sit closer than the pitch.
            while any(low < uhigh and ulow < high and (0 < abs(x - ux) < SLOT if unet == net else
                                                       abs(x - ux) < (2 * SLOT if wide or uwide else SLOT))
                      for ux, ulow, uhigh, uwide, unet in used):
                x = round(x + 0.05, 3)
            if x > x1 + 1e-6:
                raise SystemExit(f"{self.cell.name}: no free riser for {net} between {x0:.2f} and {x1:.2f}")
            used.append((x, low, high, wide, net))
            if level > 3:
                self.stack(x, y, 3, level)
            else:
                self.stack(x, y, max(level, 1), 3, bare=level == 0)
            self.box(METAL[3], x - RISER / 2, y - PAD / 2, x + RISER / 2, track)
            self.box(METAL[3], x - RISER / 2, track - PAD / 2, x + RISER / 2, track + PAD / 2)
            self.square(VIA[2], x, track, 0.19)
            self.square(METAL[2], x, track, PAD)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        self.tracks = {}
        for net, track in tracks.items():
            if not net:
                continue  # a spare slot beside a sensitive track
            low, high = spans.get(net, (self.left, self.left + 0.6))
            self.box(METAL[2], low - 0.3, track - TRACK / 2, high + 0.3, track + TRACK / 2)
            self.tracks[net] = (low - 0.3, track)

    def label(self, nets):
        """Ports as Metal2 pins at the left end of their tracks."""
        for net in nets:
            x, y = self.tracks[net]
            self.box(PIN[2], x, y - TRACK / 2, x + 0.6, y + TRACK / 2)
            self.cell.shapes(self.layout.layer(*TEXT[2])).insert(db.DText(net, db.DTrans(x + 0.3, y)))


def geometry(cell, layer):
    layout = cell.layout()
    index = layout.layer(*layer)
    found, shapes = [], cell.begin_shapes_rec(index)
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return found


def mos(drawing, x, y, kind, w, l, ng, drain, gate, source, reach=2.1):
    """A transistor from the PCell, with a gate strap above, a source bar below and a drain bar on Metal2."""
    layout = drawing.layout
    master = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    drawing.pcells.append((kind, w, l, ng, drain, gate, source))
    stripes = sorted({(b.left, b.right, b.bottom, b.top) for b in geometry(master, METAL[1])})
    gates = sorted({(b.left, b.right, b.bottom, b.top) for b in geometry(master, GATPOLY)})
    active = db.DBox()
    for b in geometry(master, ACTIV):
        active += b
    metal_top = max(s[3] for s in stripes)
    metal_bottom = min(s[2] for s in stripes)
    spread = max(0.0, (reach - active.width()) / 2)
    left, right = active.left - spread, active.right + spread
    x -= left
    drawing.place(master, x, y)

    # GATE STRAP
    middle = (metal_bottom + metal_top) / 2
    strap = max(metal_top + 0.25, middle + 0.46)
    poly_bottom = max(active.top + 0.10, strap - 0.05)
    for g in gates:
        drawing.box(GATPOLY, x + g[0], y + g[3] - 0.05, x + g[1], y + poly_bottom + 0.01)
    drawing.box(GATPOLY, x + active.left, y + poly_bottom, x + active.right, y + strap + 0.37)
    for g in gates:
        centre = x + (g[0] + g[1]) / 2
        drawing.box(CONT, centre - 0.08, y + strap + 0.07, centre + 0.08, y + strap + 0.23)
    drawing.box(METAL[1], x + left, y + strap, x + right, y + strap + 0.30)

    # SOURCE BAR
    bar = min(metal_bottom - 0.28, middle - 0.46)
    sources, drains = stripes[0::2], stripes[1::2]
    for s in sources:
        drawing.box(METAL[1], x + s[0], y + bar, x + s[1], y + s[3])
    drawing.box(METAL[1], x + left, y + bar - 0.30, x + right, y + bar)

    # DRAIN BAR
    for d in drains:
        centre = x + (d[0] + d[1]) / 2
        drawing.box(METAL[1], centre - PAD / 2, y + middle - 0.2, centre + PAD / 2, y + middle + 0.2)  # M1.d on narrow devices
        drawing.stack(centre, y + middle, 1, 2)
    first, last = drains[0], drains[-1]
    drain_low, drain_high = x + left, x + right
    if ng > 1 and reach <= 2.1 and not drain == gate == source:
        # The drain bar covers the drains only, which keeps it off the source stripes.
        drain_low, drain_high = x + first[0] - 0.065, x + last[1] + 0.065
        if drain_high - drain_low < 1.1:
            centre = (drain_low + drain_high) / 2
            drain_low, drain_high = centre - 0.55, centre + 0.55  # M2.d, and room for two risers
    drawing.box(METAL[2], drain_low, y + middle - 0.15, drain_high, y + middle + 0.15)

    low, high = x + left + 0.15, x + right - 0.15
    if drain == gate == source:
        # A dummy is shorted in place and takes a single riser.
        first = sources[0]
        drawing.box(METAL[1], x + first[0], y + first[3], x + first[1], y + strap + 0.1)
        drawing.box(METAL[1], x + (first[0] + first[1]) / 2 - PAD / 2, y + middle - 0.2, x + (first[0] + first[1]) / 2 + PAD / 2, y + middle + 0.2)
        drawing.stack(x + (first[0] + first[1]) / 2, y + middle, 1, 2)
        drain = gate = None
    drawing.high = max(drawing.high, y + strap + 0.40)
    drawing.terminal(gate, low, high, y + strap + 0.15, 1)
    drawing.terminal(source, low, high, y + bar - 0.15, 1)
    drawing.terminal(drain, drain_low + 0.145, drain_high - 0.145, y + middle, 2)
    drawing.device = {"left": x + left, "right": x + right, "drain": y + middle, "strap": y + strap, "bar": y + bar}
    return x + right


def tap(drawing, x, y, kind, length, net):
    """A substrate or well tie along a row, reached at both ends."""
    master = drawing.layout.create_cell(kind, "SG13_dev", {"w": f"{length}u", "l": "1u"})
    drawing.place(master, x, y)
    drawing.terminal(net, x + 0.3, x + length / 2, y + 0.5, 1)
    drawing.terminal(net, x + length / 2 + 0.6, x + length - 0.3, y + 0.5, 1)


def resistor(drawing, x, y, length, bottom, top, width=1):
    """An rppd along y, its end pads widened sideways so both ends get a riser."""
    master = drawing.layout.create_cell("rppd", "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "b": "0"})
    drawing.place(master, x, y)
    drawing.box(METAL[1], x + 0.02, y - 0.43, x - 0.62, y - 0.13)
    drawing.box(METAL[1], x + width - 0.02, y + length + 0.13, x + width + 0.62, y + length + 0.43)
    drawing.terminal(bottom, x - 0.47, x + width / 2, y - 0.28, 1)
    drawing.terminal(top, x + width / 2, x + width + 0.47, y + length + 0.28, 1)
    return x + width + 1.6


def kit_cell(layout, name, cache={}):
    """A standard cell copied from the kit's GDS, with its pins as {name: (x, y)}."""
    if "library" not in cache:
        cache["library"] = db.Layout()
        cache["library"].read(STDCELLS)
    source = cache["library"].cell(name)
    copy = layout.cell(name) or layout.create_cell(name)
    if copy.is_empty():
        copy.copy_tree(source)
    pins = {}
    shapes = source.shapes(cache["library"].layer(*TEXT[1]))
    for shape in shapes.each():
        if shape.is_text():
            pins[shape.text_string] = (shape.text_dpos.x, shape.text_dpos.y)
    return copy, pins


def capacitor(drawing, x, y, size):
    """A square cap_cmim with its TopMetal1 at least 1.64 um wide (TM1.a); returns its centre."""
    master = drawing.layout.create_cell("cmim", "SG13_dev", {"w": f"{size}u", "l": f"{size}u"})
    drawing.place(master, x, y)
    centre = (x + size / 2, y + size / 2)
    half = max(0.82, size / 2 - 0.02)
    drawing.box(METAL[6], centre[0] - half, centre[1] - half, centre[0] + half, centre[1] + half)
    return centre


def top_via(drawing, x, y):
    """TopVia1 between a TopMetal1 strip and a Metal5 island."""
    drawing.square(VIA[5], x, y, 0.42)
    drawing.square(METAL[5], x, y, 0.62)


def bleeder(drawing, x, y, plate, up, mid):
    """The mid-node bleeder under its Metal5 strip, drain straight up at up, gate and a local tie to vss."""
    mos(drawing, x, y, "nmos", 0.15, 0.13, 1, None, "vss", plate, reach=3.0)
    drawing.pcells[-1] = drawing.pcells[-1][:4] + (mid,) + drawing.pcells[-1][5:]  # several bleeders share a plate
    device = drawing.device
    drawing.stack(up, device["drain"], 2, 5)
    drawing.used.append((up, device["drain"] - 0.5, device["drain"] + 0.5, False, None))
    tie = drawing.layout.create_cell("ptap1", "SG13_dev", {"w": "1.6u", "l": "0.8u"})
    drawing.place(tie, device["left"] + 0.25, device["strap"] + 0.45)
    drawing.box(METAL[1], device["left"] + 0.3, device["strap"] + 0.2, device["left"] + 1.6, device["strap"] + 0.7)


def nwell(drawing, x0, y0, x1, y1):
    drawing.box(NWELL, x0, y0, x1, y1)


def write(drawing, folder):
    os.makedirs(folder, exist_ok=True)
    drawing.layout.write(os.path.join(folder, f"{drawing.cell.name}.gds"))
    # The PCells' finger counts, which the extracted netlist loses (layout/merge_fingers.py reads them);
    # '-' stands for a drain or source that the neighbouring PCell's bar connects.
    with open(os.path.join(folder, f"{drawing.cell.name}.pcells"), "w") as handle:
        handle.write("# kind w_um l_um ng drain gate source, written by layout/draw_cells.py\n")
        for kind, w, l, ng, drain, gate, source in drawing.pcells:
            handle.write(f"{kind} {w} {l} {ng} {drain or '-'} {gate} {source or '-'}\n")


# CELLS

def charge_source_n(layout):
    d = Drawing(layout, "charge_source_n")
    d.left = 0.0
    row, gap = 2.0, 1.2

    # NMOS ROW: sink, cascode and output switch side by side so vg and steer stay short
    x = 1.0
    x = mos(d, x, row, "nmos", 8, 0.13, 8, "mid", "vg", "vss") + gap
    x = mos(d, x, row, "nmos", 8, 0.13, 8, "steer", "vcas", "mid") + gap
    x = mos(d, x, row, "nmos", 4, 0.13, 2, "out", "on", "steer") + gap
    x = mos(d, x, row, "nmos", 32, 0.13, 16, "out", "pre", "vpre") + gap
    nrow_right = x
    tap(d, 0.5, 0.0, "ptap1", nrow_right - 0.5, "vss")

    # PMOS ROW
    order = ["vg", "mid", "vcas", "steer", "out", "on", "on_b", "pre", "pre_b", "vpre", "vss", "vdd"]
    channel, prow = d.channel(order)
    x = 1.0
    x = mos(d, x, prow, "pmos", 2, 0.13, 1, "steer", "on", "vdd") + gap
    x = mos(d, x, prow, "pmos", 80, 0.13, 40, "out", "pre_b", "vpre") + gap
    tap(d, 0.5, prow + 4.5, "ntap1", max(x, nrow_right) - 0.5, "vdd")
    nwell(d, 0.0, prow - 1.5, max(x, nrow_right) + 0.3, prow + 6.0)

    d.wire(channel, order)
    d.label(["vdd", "vss", "out", "vg", "vcas", "on", "on_b", "pre", "pre_b", "vpre"])
    return d


def charge_source_p(layout):
    d = Drawing(layout, "charge_source_p")
    d.left = 0.0
    row, gap = 2.0, 1.2

    # NMOS ROW
    x = 1.0
    x = mos(d, x, row, "nmos", 1, 0.13, 1, "steer", "on_b", "vss") + gap
    x = mos(d, x, row, "nmos", 48, 0.13, 24, "out", "pre", "vpre") + gap
    nrow_right = x
    tap(d, 0.5, 0.0, "ptap1", nrow_right - 0.5, "vss")

    # PMOS ROW: source, cascode and output switch side by side so vg and steer stay short
    order = ["vss", "on", "on_b", "pre", "vpre", "out", "steer", "pre_b", "vcas", "mid", "vg", "vdd"]
    channel, prow = d.channel(order)
    x = 1.0
    x = mos(d, x, prow, "pmos", 20, 0.13, 8, "mid", "vg", "vdd") + gap
    x = mos(d, x, prow, "pmos", 20, 0.13, 8, "steer", "vcas", "mid") + gap
    x = mos(d, x, prow, "pmos", 6, 0.13, 2, "out", "on_b", "steer") + gap
    x = mos(d, x, prow, "pmos", 48, 0.13, 24, "out", "pre_b", "vpre") + gap
    right = max(x, nrow_right)
    tap(d, 0.5, prow + 5.0, "ntap1", right - 0.5, "vdd")
    nwell(d, 0.0, prow - 1.5, right + 0.3, prow + 6.5)

    d.wire(channel, order)
    d.label(["vdd", "vss", "out", "vg", "vcas", "on", "on_b", "pre", "pre_b", "vpre"])
    return d


def crossing_detector(layout):
    d = Drawing(layout, "crossing_detector")
    d.left = 0.0
    row, gap = 2.0, 2.4

    # LOWER ROW: the sign stage, the input pair as ABBA BAAB in quarters with a dummy at each end, the later stages
    # Each half of the pair then has one quarter beside a dummy, and the two outputs see the same drain neighbours.
    x = 1.0
    x = mos(d, x, row, "nmos", 32, 0.5, 8, "tail3", "vbn", "tail3c") + gap
    x = mos(d, x, row, "nmos", 8, 0.5, 4, "outn", "prep", "tail3") + gap
    x = mos(d, x, row, "nmos", 8, 0.5, 4, "outp", "pren", "tail3") + gap
    first = x
    a = ("pren", "inp", "tail1")
    b = ("prep", "inn", "tail1")
    dummy = ("vss", "vss", "vss")
    pieces = (dummy, a, b, b, a, b, a, a, b, dummy)
    for index, nets in enumerate(pieces):
        # The pair shares one source bar, so tail1 takes a single riser in the middle.
        shared = nets[2] == "tail1" and index != 5
        width, fingers = (10, 2) if nets == dummy else (20, 4)
        x = mos(d, x, row, "nmos", width, 0.25, fingers, nets[0], nets[1], None if shared else nets[2]) + 0.6
        if index == 1:
            bar_left, bar_y = d.device["left"], d.device["bar"]
        if index == 8:
            d.box(METAL[1], bar_left, bar_y - 0.30, d.device["right"], bar_y)
    x += gap
    stages = x
    x = mos(d, x, row, "nmos", 4, 0.13, 2, "mirror", "pren", "tail2") + gap
    x = mos(d, x, row, "nmos", 4, 0.13, 2, "stage2", "prep", "tail2", reach=3.2) + gap
    x = mos(d, x, row, "nmos", 0.5, 0.3, 1, "stage3", "stage2", "vss", reach=3.2) + gap
    x = mos(d, x, row, "nmos", 0.5, 0.13, 1, "trip_b", "stage3", "vss", reach=3.2) + gap
    x = mos(d, x, row, "nmos", 1, 0.13, 1, "trip", "trip_b", "vss") + gap
    x = mos(d, x, row, "nmos", 64, 0.5, 16, "tail2", "vbn", "tail2c") + gap
    x = mos(d, x, row, "nmos", 128, 0.5, 32, "tail1", "vbn", "tail1c") + gap
    nrow_right = x
    tap(d, 0.5, 0.0, "ptap1", nrow_right - 0.5, "vss")

    # Consecutive stages of the inverting chain are kept off neighbouring tracks, where coupling acts as Miller load.
    # A spare slot keeps the preamplifier outputs apart, whose coupling counts twice for a differential signal.
    order = ["tail1", "tail2", "tail3", "inp", "inn", "vss", "", "pren", "", "prep", "", "r1mid", "r2mid", "outn", "outp",
             "r3mid", "r4mid", "mirror", "tail2c", "tail3c", "", "stage2", "", "tail1c", "stage3", "vbn", "trip_b",
             "trip", "vdd"]
    d.wide = {"stage2", "stage3"}
    channel, prow = d.channel(order)

    # UPPER ROW: the sign loads over the sign stage, the preamplifier loads as ABBA halves with dummies
    # over the pair, the PMOS over the second stage, the sinks
    # The outputs take the lower ends, next to the channel, so that no riser climbs a resistor's length.
    x = 1.3
    for bottom, top in (("vss", "vss"), ("outn", "r3mid"), ("outp", "r4mid"), ("vdd", "r4mid"), ("vdd", "r3mid"),
                        ("vss", "vss")):
        x = resistor(d, x + 0.7, prow + 0.6, 60, bottom, top)
    x = max(x, first - 1.0)
    for bottom, top in (("vss", "vss"), ("pren", "r1mid"), ("prep", "r2mid"), ("vdd", "r2mid"), ("vdd", "r1mid"),
                        ("vss", "vss")):
        x = resistor(d, x + 0.7, prow + 0.6, 26, bottom, top, width=2)
    x = max(x + 2.5, stages)
    well = x - 1.5
    x = mos(d, x, prow, "pmos", 2, 0.13, 2, "mirror", "mirror", "vdd") + gap
    x = mos(d, x, prow, "pmos", 2.4, 0.13, 2, "stage2", "mirror", "vdd", reach=3.2) + gap
    x = mos(d, x, prow, "pmos", 2, 0.13, 2, "stage3", "stage2", "vdd", reach=3.2) + gap
    x = mos(d, x, prow, "pmos", 1, 0.13, 1, "trip_b", "stage3", "vdd", reach=3.2) + gap
    x = mos(d, x, prow, "pmos", 2, 0.13, 1, "trip", "trip_b", "vdd") + gap
    tap(d, well + 1.0, prow + 5.0, "ntap1", x - well - 1.0, "vdd")
    nwell(d, well, prow - 1.5, x + 0.5, prow + 6.5)
    x += 2.0
    sinks = x
    x = mos(d, x, prow, "nmos", 32, 1, 16, "tail2c", "vbn", "vss") + gap
    x = mos(d, x, prow, "nmos", 64, 1, 32, "tail1c", "vbn", "vss") + gap
    x = mos(d, x, prow, "nmos", 16, 1, 8, "tail3c", "vbn", "vss") + gap
    tap(d, sinks, prow + 4.5, "ptap1", x - sinks, "vss")

    d.wire(channel, order)
    d.label(["vdd", "vss", "inp", "inn", "vbn", "outp", "outn", "trip"])
    return d


UNIT = 1.145      # every MIM of the array, the smallest square on the grid that meets MIM.f (1.30 um2)
PLATE = UNIT / 2 + 0.6  # half width of a MIM's bottom plate
COLUMN = 3.8      # column pitch, kept from the old array's closest bleeders
BAND = 5.2        # MIM to MIM within a unit, room for a bleeder
SPAN = 2.8        # MIM edge to the output bus centre, TopMetal1 spacing to a dummy's pad


def plate_tab(d, cx, y, net):
    """The plate tab below a unit's lower MIM, and its terminal."""
    d.box(METAL[5], cx - PLATE, y(-1.3), cx + PLATE, y(-0.59))
    if net:
        # The range starts where a bleeder's source range starts, so the two can share a riser.
        d.terminal(net, cx - 1.05, cx + 1.1, y(-1.0), 5)


def mim_pair(d, cx, y):
    """Lower and upper MIM of a unit, in the row's own coordinates."""
    for offset in (0.0, UNIT + BAND):
        capacitor(d, cx - UNIT / 2, min(y(offset), y(offset + UNIT)), UNIT)


def band_bleeder(d, cx, y, source, up, mid):
    """A bleeder in the band between a unit's MIMs, drawn upright in either row."""
    low = min(y(UNIT + 0.6), y(UNIT + BAND - 0.6))
    bleeder(d, cx - 1.2, low + 1.2, source, up, mid)


def array_unit(d, cx, y, plate, mid, source=None):
    """Plate to mid to the output bus, optionally with the bit's bleeder."""
    mim_pair(d, cx, y)
    plate_tab(d, cx, y, plate)
    d.box(METAL[5], cx - 1.0, y(UNIT + 0.9), cx + 1.0, y(UNIT + BAND - 0.59))
    d.box(METAL[6], cx - 0.82, y(UNIT / 2), cx + 0.82, y(UNIT + 1.84))
    top_via(d, cx + 0.18, y(UNIT + 1.21))
    d.box(METAL[6], cx - 0.82, y(UNIT + BAND + UNIT / 2), cx + 0.82, y(2 * UNIT + BAND + SPAN))
    if source:
        band_bleeder(d, cx, y, source, cx + 0.18, mid)


def half_unit(d, cx, y):
    """The half step's second unit: tops joined on hm3, hm2 below and plateh above."""
    mim_pair(d, cx, y)
    plate_tab(d, cx, y, None)
    d.box(METAL[6], cx - 0.82, y(UNIT / 2), cx + 0.82, y(UNIT + BAND + UNIT / 2))
    d.box(METAL[5], cx - 0.49, y(UNIT + 0.9), cx + 0.13, y(UNIT + 4.0))
    top_via(d, cx - 0.18, y(UNIT + 1.21))
    d.box(METAL[5], cx + 0.43, y(UNIT + 2.6), cx + PLATE, y(UNIT + BAND - 0.59))
    d.terminal("plateh", cx + 0.58, cx + 1.1, y(UNIT + 3.6), 5)
    band_bleeder(d, cx, y, "plateh", cx - 0.18, "hm3")


def solid_dummy(d, cx, y, reach=(-PLATE, PLATE)):
    """A dummy unit with every plate on one sheet of Metal5, tied to vss."""
    mim_pair(d, cx, y)
    d.box(METAL[5], cx + reach[0], y(-0.6), cx + reach[1], y(2 * UNIT + BAND + 0.6))
    d.box(METAL[6], cx - 0.82, y(UNIT / 2), cx + 0.82, y(UNIT + BAND + UNIT / 2))
    top_via(d, cx + 0.18, y(UNIT + 1.21))


def correction_array(layout):
    d = Drawing(layout, "correction_array")
    d.left = 0.0
    bits = ["b0", "b1", "b2", "b3", "b4", "b5", "bh"]
    drivers = ["sg13g2_inv_1", "sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_4",
               "sg13g2_inv_1"]
    plates = [f"plate{bit}" for bit in range(6)] + ["plateh"]

    # PLATE DRIVERS: one row of kit cells sharing rails
    x = 1.0
    for bit, driver, plate in zip(bits, drivers, plates):
        nand, nand_pins = kit_cell(layout, "sg13g2_nand2_1")
        inverter, inverter_pins = kit_cell(layout, driver)
        d.place(nand, x, 0)
        d.terminal("strobe", x + nand_pins["A"][0], x + nand_pins["A"][0], nand_pins["A"][1], 0)
        d.terminal(bit, x + nand_pins["B"][0], x + nand_pins["B"][0], nand_pins["B"][1], 0)
        select = (x + nand_pins["Y"][0], 2.6)
        x += nand.dbbox_per_layer(layout.layer(189, 4)).width()
        d.place(inverter, x, 0)
        gate = (x + inverter_pins["A"][0], inverter_pins["A"][1])
        d.stack(select[0], select[1], 1, 2, bare=True)
        d.stack(gate[0], gate[1], 1, 2, bare=True)
        d.box(METAL[2], select[0] - 0.1, select[1] - 0.1, gate[0] + 0.1, select[1] + 0.1)
        d.box(METAL[2], gate[0] - 0.1, gate[1] - 0.145, gate[0] + 0.1, select[1] + 0.1)
        d.terminal(plate, x + inverter_pins["Y"][0], x + inverter_pins["Y"][0], inverter_pins["Y"][1], 0)
        x += inverter.dbbox_per_layer(layout.layer(189, 4)).width()
    d.terminal("vss", 1.5, x - 0.5, 0.0, 1)
    d.terminal("vdd", 1.5, x - 0.5, 3.78, 1)

    # COLUMNS: 33 units wide, two rows mirrored about the output bus
    columns = 33
    left = 6.0 + COLUMN  # centre of column 0; column -1 and 33 are dummies
    centre = [left + COLUMN * c for c in range(-1, columns + 1)]

    def cx(c):
        return centre[c + 1]

    # hm2's bleeder sits in the driver row under the columns of b4, whose risers leave room.
    mos(d, cx(9) - 1.2, 2.0, "nmos", 0.15, 0.13, 1, "hm2", "vss", "plateh")
    tap(d, cx(9) - 4.2, 0.0, "ptap1", 3.0, "vss")

    d.high = max(d.high, 4.3)
    order = ["vdd", "vss", "hm2", "strobe"] + bits + plates + ["", "out"]
    channel, row = d.channel(order)

    # Bits by column: b5 outermost, b4, b3 and b2 mirrored about the centre; the half step,
    # b0, b1 and one dummy in the middle three columns. Each entry is (lower row, upper row).
    layout_bits = {}
    for c in range(columns):
        side = min(c, columns - 1 - c)
        bit = 5 if side < 8 else 4 if side < 12 else 3 if side < 14 else 2
        layout_bits[c] = (bit, bit)
    layout_bits[15] = ("hA", 1)
    layout_bits[16] = ("hB", 0)
    layout_bits[17] = (1, "spare")
    bled = {(7, 0): 5, (11, 0): 4, (13, 0): 3, (14, 0): 2, (17, 0): 1, (16, 1): 0}

    y0 = row + 7.0
    bus = y0 + 2 * UNIT + BAND + SPAN
    rows = [lambda v: y0 + v, lambda v: 2 * bus - y0 - v]

    # UNITS
    for c in range(columns):
        for level, y in enumerate(rows):
            kind = layout_bits[c][level]
            if kind == "hA":
                array_unit(d, cx(c), y, "hm2", "hm1", "plateh")
            elif kind == "hB":
                half_unit(d, cx(c), y)
            elif kind == "spare":
                solid_dummy(d, cx(c), y)
                plate_tab(d, cx(c), y, "vss")
            else:
                source = f"plate{kind}" if (c, level) in bled else None
                array_unit(d, cx(c), y, f"plate{kind}", f"mid{kind}", source)

    # MID NODES: neighbours of one bit share their upper plates, and a column's two units meet across the bus
    for level, y in enumerate(rows):
        for c in range(columns - 1):
            if layout_bits[c][level] == layout_bits[c + 1][level] and isinstance(layout_bits[c][level], int):
                d.box(METAL[5], cx(c) + PLATE - 0.05, y(UNIT + BAND - 0.6), cx(c + 1) - PLATE + 0.05,
                      y(2 * UNIT + BAND + 0.6))
    d.box(METAL[5], cx(15) + PLATE - 0.05, y0 - 0.6, cx(16) - PLATE + 0.05, y0 + UNIT + 0.6)  # hm2 between the half step's units
    edge = [rows[0](2 * UNIT + BAND + 0.6), rows[1](2 * UNIT + BAND + 0.6)]
    for c in range(columns):
        if layout_bits[c][0] == layout_bits[c][1]:
            d.box(METAL[5], cx(c) + PLATE - 0.35, edge[0], cx(c) + PLATE, edge[1])

    # The two halves of each bit meet on Metal4 between the rows.
    joins = [(5, 7, 25, -1.4), (4, 11, 21, -0.7), (1, 17, 15, 0.0), (3, 13, 19, 0.7), (2, 14, 18, 1.4)]
    for bit, first, second, offset in joins:
        level = bus + offset
        d.box(METAL[4], cx(min(first, second)) + PLATE - 0.32, level - 0.15, cx(max(first, second)) + PLATE - 0.03,
              level + 0.15)
        for c in (first, second):
            d.stack(cx(c) + PLATE - 0.175, level, 4, 5)
    d.box(METAL[5], cx(17) + PLATE - 0.35, edge[0], cx(17) + PLATE, bus + 0.3)
    d.box(METAL[5], cx(15) + PLATE - 0.35, bus - 0.3, cx(15) + PLATE, edge[1])

    # DUMMY RING: a solid dummy unit at each end of both rows, a row of single MIMs above and below
    for level, y in enumerate(rows):
        solid_dummy(d, cx(-1), y, (-3.9, PLATE))
        solid_dummy(d, cx(columns), y, (-PLATE, 3.9))
        for c in range(-1, columns + 1):
            capacitor(d, cx(c) - UNIT / 2, min(y(-2.3 - UNIT), y(-2.3)), UNIT)
            d.box(METAL[6], cx(c) - 0.82, y(-2.3 - UNIT / 2), cx(c) + 0.82, y(-2.3 - UNIT - 3.2))
            top_via(d, cx(c), y(-2.3 - UNIT - 2.1))
        d.box(METAL[5], cx(-1) - 3.9, y(-2.3 - UNIT - 2.5), cx(columns) + 3.9, y(-2.3 - UNIT - 0.58))
    for x_low in (cx(-1) - 3.9, cx(columns) + 3.3):
        d.box(METAL[5], x_low, rows[0](-2.3 - UNIT - 2.5), x_low + 0.6, rows[1](-2.3 - UNIT - 2.5))
    d.terminal("vss", cx(-1) - 3.0, cx(-1) - 1.5, rows[0](-5.0), 5)

    # OUTPUT BUS on TopMetal1 between the rows, down at the left end
    d.box(METAL[6], cx(-1) - 5.25, bus - 0.82, cx(columns - 1) + 0.82, bus + 0.82)
    top_via(d, cx(-1) - 4.6, bus)
    d.terminal("out", cx(-1) - 4.6, cx(-1) - 4.6, bus, 5)

    d.wire(channel, order)
    d.label(["vdd", "vss", "out", "b0", "b1", "b2", "b3", "b4", "b5", "bh", "strobe"])
    return d


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    wanted = sys.argv[2:] or ["charge_source_n"]
    for name in wanted:
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        drawing = globals()[name](layout)
        write(drawing, folder)
        print(name, drawing.cell.dbbox())


if __name__ == "__main__":
    main()
