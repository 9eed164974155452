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
        self.risers = []
        self.high = 0.0       # top of the lower row's pads

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, master, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(master.cell_index(), trans))
        return trans

    def stack(self, x, y, low, high):
        """Vias from level low up to level high at one point."""
        for level in range(low, high):
            self.square(VIA[level], x, y, 0.19)
            self.square(METAL[level], x, y, PAD)
            if level + 1 == 2:
                self.box(METAL[2], x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)  # M2.d wants 0.144 um2
            else:
                self.square(METAL[level + 1], x, y, PAD)

    def terminal(self, net, x0, x1, y, level):
        """A net reached anywhere from x0 to x1 at height y, on Metal1 or Metal2."""
        if net:
            self.ranges.append((net, x0, x1, y, level))

    def channel(self, order):
        """Bottom track and the height of the row above."""
        bottom = self.high + 0.5
        return bottom, bottom + len(order) * PITCH + 1.2

    def wire(self, channel, order):
        """Take every terminal straight to its net's track in the channel."""
        used = []
        tracks = {net: channel + index * PITCH for index, net in enumerate(order)}
        spans = {}
        for net, x0, x1, y, level in sorted(self.ranges, key=lambda r: r[2] - r[1]):
            track = tracks[net]
            low, high = min(y, track) - 0.5, max(y, track) + 0.5
            x = x0
            while any(abs(x - ux) < SLOT and low < uhigh and ulow < high for ux, ulow, uhigh in used):
                x = round(x + 0.05, 3)
            if x > x1 + 1e-6:
                raise SystemExit(f"{self.cell.name}: no free riser for {net} between {x0:.2f} and {x1:.2f}")
            used.append((x, low, high))
            self.stack(x, y, level, 3)
            self.box(METAL[3], x - RISER / 2, y - PAD / 2, x + RISER / 2, track)
            self.box(METAL[3], x - RISER / 2, track - PAD / 2, x + RISER / 2, track + PAD / 2)
            self.square(VIA[2], x, track, 0.19)
            self.square(METAL[2], x, track, PAD)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        self.tracks = {}
        for net, track in tracks.items():
            low, high = spans.get(net, (self.left, self.left + 2))
            low, high = min(low, self.left), high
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


def mos(drawing, x, y, kind, w, l, ng, drain, gate, source):
    """A transistor from the PCell, with a gate strap above, a source bar below and a drain bar on Metal2."""
    layout = drawing.layout
    master = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    stripes = sorted({(b.left, b.right, b.bottom, b.top) for b in geometry(master, METAL[1])})
    gates = sorted({(b.left, b.right, b.bottom, b.top) for b in geometry(master, GATPOLY)})
    active = db.DBox()
    for b in geometry(master, ACTIV):
        active += b
    metal_top = max(s[3] for s in stripes)
    metal_bottom = min(s[2] for s in stripes)
    spread = max(0.0, (2.1 - active.width()) / 2)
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
        drawing.stack(centre, y + middle, 1, 2)
    first, last = drains[0], drains[-1]
    drawing.box(METAL[2], x + left, y + middle - 0.15, x + right, y + middle + 0.15)

    low, high = x + left + 0.15, x + right - 0.15
    drawing.high = max(drawing.high, y + strap + 0.40)
    drawing.terminal(gate, low, high, y + strap + 0.15, 1)
    drawing.terminal(source, low, high, y + bar - 0.15, 1)
    drawing.terminal(drain, low, high, y + middle, 2)
    return x + right


def tap(drawing, x, y, kind, length, net, well=None):
    """A substrate or well tie along a row, reached at both ends."""
    master = drawing.layout.create_cell(kind, "SG13_dev", {"w": f"{length}u", "l": "1u"})
    drawing.place(master, x, y)
    drawing.terminal(net, x + 0.3, x + length / 2, y + 0.5, 1)
    drawing.terminal(net, x + length / 2 + 0.6, x + length - 0.3, y + 0.5, 1)


def nwell(drawing, x0, y0, x1, y1):
    drawing.box(NWELL, x0, y0, x1, y1)


def write(drawing, folder):
    os.makedirs(folder, exist_ok=True)
    drawing.layout.write(os.path.join(folder, f"{drawing.cell.name}.gds"))


# CELLS

def charge_source_n(layout):
    d = Drawing(layout, "charge_source_n")
    d.left = 0.0
    row, gap = 2.0, 1.2

    # NMOS ROW: sink and its cascode side by side so vg stays short
    x = 1.0
    x = mos(d, x, row, "nmos", 8, 0.13, 8, "mid", "vg", "vss") + gap
    x = mos(d, x, row, "nmos", 8, 0.13, 8, "out", "cas", "mid") + gap
    x = mos(d, x, row, "nmos", 2, 0.13, 2, "cas", "on_b", "vss") + gap
    x = mos(d, x, row, "nmos", 32, 0.13, 16, "out", "pre", "vpre") + gap
    nrow_right = x
    tap(d, 0.5, 0.0, "ptap1", nrow_right - 0.5, "vss")

    # PMOS ROW
    order = ["vg", "mid", "cas", "out", "vcas", "on_b", "on", "pre", "pre_b", "vpre", "vss", "vdd"]
    channel, prow = d.channel(order)
    x = 1.0
    x = mos(d, x, prow, "pmos", 6, 0.13, 2, "cas", "on_b", "vcas") + gap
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
    x = mos(d, x, row, "nmos", 4, 0.13, 2, "cas", "on", "vcas") + gap
    x = mos(d, x, row, "nmos", 48, 0.13, 24, "out", "pre", "vpre") + gap
    nrow_right = x
    tap(d, 0.5, 0.0, "ptap1", nrow_right - 0.5, "vss")

    # PMOS ROW: source, its charge dummy and its cascode side by side so vg stays short
    order = ["vss", "vcas", "on", "on_b", "pre", "vpre", "out", "cas", "pre_b", "mid", "vg", "vdd"]
    channel, prow = d.channel(order)
    x = 4.0
    x = mos(d, x, prow, "pmos", 1, 0.13, 1, "on", "vg", "on") + gap
    x = mos(d, x, prow, "pmos", 20, 0.13, 8, "mid", "vg", "vdd") + gap
    x = mos(d, x, prow, "pmos", 20, 0.13, 8, "out", "cas", "mid") + gap
    x = mos(d, x, prow, "pmos", 4, 0.13, 2, "cas", "on", "vdd") + gap
    x = mos(d, x, prow, "pmos", 48, 0.13, 24, "out", "pre_b", "vpre") + gap
    right = max(x, nrow_right)
    tap(d, 0.5, prow + 5.0, "ntap1", right - 0.5, "vdd")
    nwell(d, 0.0, prow - 1.5, right + 0.3, prow + 6.5)

    d.wire(channel, order)
    d.label(["vdd", "vss", "out", "vg", "vcas", "on", "on_b", "pre", "pre_b", "vpre"])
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
