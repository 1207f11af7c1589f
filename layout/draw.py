# ------------------------------------------------------------------------------
# draw.py  drawing primitives shared by the layout scripts
# ------------------------------------------------------------------------------

import os
import sys

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(TECH, "python"),
                os.path.join(TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db      # noqa: E402
import sg13g2_pycell_lib     # noqa: E402,F401  registers the library SG13_dev

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS   = {"m1": ("via1", 0.19), "m2": ("via2", 0.19), "m3": ("via3", 0.19),
          "m4": ("via4", 0.19), "m5": ("topvia1", 0.42)}

# (sx, sy) -> (quarter turns, mirror about x before turning)
ORIENT = {(1, 1): (0, False), (-1, 1): (2, True), (1, -1): (0, True), (-1, -1): (2, False)}


def nm(value):
    return int(round(value * 200)) * 5


class Drawing:
    """One top cell on a 5 nm grid, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.tracks = {}    # (channel, net): (y, width) of a Metal2 track
        self.spans = {}     # (channel, net): x of every tap on it

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, name, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 2)).insert(
            db.Box(nm(x) - 50, nm(y) - 50, nm(x) + 50, nm(y) + 50))
        self.top.shapes(self.layout.layer(number, 25)).insert(db.Text(name, db.Trans(nm(x), nm(y))))

    def place(self, cell, transform):
        self.top.insert(db.CellInstArray(cell.cell_index(), transform))

    def pcell(self, kind, **params):
        return self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})

    def via(self, x, y, lower, upper, pads=(), pad=0.40):
        """Cuts from lower to upper metal, with square pads on the metals named."""
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            cut, size = CUTS[metal]
            self.square(cut, x, y, size)
        for metal in pads:
            self.square(metal, x, y, 0.29 if metal == "m1" else pad)

    def mos(self, kind, w, l, left, edge, sx, sy):
        """One finger; left is the active's left edge, edge its source/drain side."""
        width = l + 0.68
        x0 = left if sx > 0 else left + width
        cell = self.pcell(kind, w=f"{w}u", l=f"{l}u", ng="1")
        self.place(cell, db.Trans(*ORIENT[(sx, sy)], nm(x0), nm(edge)))

        # gate contact beyond the active, on the side away from the channel
        gate = 0.34 + l / 2
        for layer, half, low, high in (("poly", 0.15, 0.10, 0.48), ("cont", 0.08, 0.25, 0.41),
                                       ("m1", 0.08, 0.20, 0.46)):
            self.rect(layer, x0 + sx * (gate - half), edge + sy * (w + low),
                      x0 + sx * (gate + half), edge + sy * (w + high))
        return {"S": x0 + sx * 0.15, "D": x0 + sx * (l + 0.53), "G": x0 + sx * gate,
                "edge": edge, "pad": edge + sy * (w + 0.46), "sy": sy}

    def tie_strip(self, x1, x2, y, implant):
        """Substrate or well tie under a supply track, joined to it by the supply stubs."""
        self.rect("activ", x1, y - 0.18, x2, y + 0.18)
        self.rect("m1", x1 + 0.02, y - 0.13, x2 - 0.02, y + 0.13)
        if implant:
            self.rect("psd", x1 - 0.03, y - 0.21, x2 + 0.03, y + 0.21)
        x = x1 + 0.12
        while x + 0.28 <= x2:
            self.square("cont", x + 0.08, y, 0.16)
            x += 0.36

    # Metal2 channel tracks

    def tap(self, name, net, x):
        self.spans.setdefault((name, net), []).append(x)
        return self.tracks[(name, net)][0]

    def stub(self, device, terminal, name, net):
        x = device[terminal]
        y = self.tap(name, net, x)
        self.rect("m1", x - 0.08, device["edge"] + device["sy"] * 0.1, x + 0.08, y)
        self.via(x, y, "m1", "m2", ["m1"])

    def gate_stub(self, device, name, net):
        x = device["G"]
        y = self.tap(name, net, x)
        self.rect("m1", x - 0.08, device["pad"], x + 0.08, y)
        self.via(x, y, "m1", "m2", ["m1"])

    def gate_link(self, nmos, pmos, taps):
        x = nmos["G"]
        self.rect("m1", x - 0.08, nmos["pad"], x + 0.08, pmos["pad"])
        for name, net in taps:
            self.via(x, self.tap(name, net, x), "m1", "m2", ["m1"])

    def draw_tracks(self):
        """Each track from its first tap to its last; nets sharing a row must not overlap."""
        drawn = {}
        for (name, net), xs in self.spans.items():
            y, width = self.tracks[(name, net)]
            low, high = min(xs) - 0.25, max(xs) + 0.25
            if high - low < 0.6:
                low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
            for other, (other_low, other_high) in drawn.get(y, {}).items():
                assert high + 0.21 <= other_low or other_high + 0.21 <= low, (name, net, other)
            drawn.setdefault(y, {})[net] = (low, high)
            self.rect("m2", low, y - width / 2, high, y + width / 2)

    def write(self, default):
        output = sys.argv[1] if len(sys.argv) > 1 else default
        os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
        self.layout.write(output)
