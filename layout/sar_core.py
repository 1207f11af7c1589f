#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sar_core.py  drawn comparator core from the kit's PCells
# ------------------------------------------------------------------------------

import draw
from draw import db, nm

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

UNIT      = 3.4     # capacitor pitch: TopMetal1 needs 1.64 um width and space
MIM       = 1.15
GAP       = 0.70    # between transistor columns
TRACK     = 0.62    # channel track pitch
Y_PMOS    = 0.0     # PMOS active bottom
Y_NMOS    = 8.16    # NMOS active top
Y_PAIR    = 14.40   # bottom dummy of the input pair
Y_EXIT    = 13.95   # pair tracks drop to Metal3
Y_ROUTE   = 27.20   # input routes on Metal5
Y_RISE    = 27.70   # driver risers turn to Metal4
BUSES     = {"bot_px": 30.4, "bot_nx": 29.7, "bot_py": 29.0, "bot_ny": 28.3}
X_INJ     = -15.875
Y_INJ     = 32.10
X_INT     = -5.675
Y_INT     = -29.50    # integration array, its top row kept below the spines
INT_ROWS  = "LRRL"
Y_SPINE   = -8.00   # integration spines meet their risers
X_SUPPLY  = 18.5    # vss lines down both sides
WALL      = (1.05, 1.35)  # vss walls on Metal5 and Metal4, out from the end column

drawing = draw.Drawing("sar_core")
layout, top = drawing.layout, drawing.top
rect, square, label, place, via, mos, tie_strip = (drawing.rect, drawing.square, drawing.label,
                                                    drawing.place, drawing.via, drawing.mos,
                                                    drawing.tie_strip)

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

TRACKS, SPANS = drawing.tracks, drawing.spans
tap, stub, gate_stub, gate_link, draw_tracks = (
    drawing.tap, drawing.stub, drawing.gate_stub, drawing.gate_link, drawing.draw_tracks)


def channel(name, start, step, rows, supply):
    """Horizontal Metal2 tracks; nets sharing a row lie on either side of x = 0."""
    y = start
    for row in rows:
        for net in row:
            TRACKS[(name, net)] = (y, 0.28)
        y += step
    TRACKS[(name, supply)] = (y + 0.16 * step, 0.60)


def jog(x1, x2, y):
    rect("m3", min(x1, x2) - 0.12, y - 0.15, max(x1, x2) + 0.12, y + 0.15)


def riser(net, x, y1, y2, names):
    rect("m3", x - 0.14, min(y1, y2) - 0.15, x + 0.14, max(y1, y2) + 0.15)
    for name in names:
        via(x, tap(name, net, x), "m2", "m3")


channel("cn", Y_NMOS + 0.55, TRACK,
        [("outp", "outn"), ("qb", "q"), ("comp", "clkb"), ("tail", "clki"),
         ("bot_px", "bot_nx"), ("bot_py", "bot_ny"), ("vrefl",)], supply="vss")
# Gate channel: NMOS stubs reach only gn and PMOS stubs only gp, so the two
# never meet; joined gates cross all of it.
GATE_TRACKS = [("gn", [("dn", "dp"), ("clki",)]), ("gm", [("q",), ("outp",), ("outn",), ("qb",)]),
               ("gp", [("clkb",), ("clki",)])]
y = Y_NMOS - 1.46 - 0.45
for name, rows in GATE_TRACKS:
    for row in rows:
        for net in row:
            TRACKS[(name, net)] = (y, 0.28)
        y -= TRACK
channel("cp", Y_PMOS - 0.55, -TRACK,
        [("outp", "outn"), ("top",), ("dn", "dp"), ("qb", "q"), ("qb_a", "q_a"),
         ("comp", "clkb"), ("clki",), ("bot_px", "bot_nx"), ("bot_py", "bot_ny"),
         ("vrefh",)], supply="vdd")

# ------------------------------------------------------------------------------
# Comparator rows
# ------------------------------------------------------------------------------

# Columns outward from the centre, the latch pair mirrored about x = 0.
# Each device is (w, l, source, gate, drain). Gates of one column are joined
# straight through the gate channel unless their nets differ.
COLUMNS = [
    ("C0", (0.5, 1.0, "vss", "clki", "tail"), (0.3, 0.26, "vdd", "clkb", "top"), None),
    ("L1", (0.5, 0.13, "vss", "dn", "outp"), (0.5, 0.13, "vdd", "clki", "dn"), None),
    ("R1", (0.5, 0.13, "vss", "dp", "outn"), (0.5, 0.13, "vdd", "clki", "dp"), None),
    ("L2", (0.5, 0.13, "vss", "outn", "outp"), (1.0, 0.13, "top", "outn", "outp"), ["outn"]),
    ("R2", (0.5, 0.13, "vss", "outp", "outn"), (1.0, 0.13, "top", "outp", "outn"), ["outp"]),
    ("L3", (0.3, 0.13, "vss", "outp", "qb"), (1.0, 0.13, "vdd", "outp", "qb_a"), ["outp"]),
    ("R3", (0.3, 0.13, "vss", "outn", "q"), (1.0, 0.13, "vdd", "outn", "q_a"), ["outn"]),
    ("L4", (0.3, 0.13, "vss", "q", "qb"), (1.0, 0.13, "qb_a", "q", "qb"), ["q"]),
    ("R4", (0.3, 0.13, "vss", "qb", "q"), (1.0, 0.13, "q_a", "qb", "q"), ["qb"]),
    ("L5", (0.3, 0.13, "vrefl", "inj_p1", "bot_px"), (0.5, 0.13, "vrefh", "inj_p1", "bot_px"), []),
    ("R5", (0.3, 0.13, "vrefl", "inj_n1", "bot_nx"), (0.5, 0.13, "vrefh", "inj_n1", "bot_nx"), []),
    ("L6", (0.3, 0.13, "vrefl", "inj_p0", "bot_py"), (0.5, 0.13, "vrefh", "inj_p0", "bot_py"), []),
    ("R6", (0.3, 0.13, "vrefl", "inj_n0", "bot_ny"), (0.5, 0.13, "vrefh", "inj_n0", "bot_ny"), []),
    ("L7", (0.5, 0.13, "vss", "qb", "comp"), (1.0, 0.13, "vdd", "qb", "comp"), ["qb"]),
    ("R7", (0.5, 0.13, "vss", "clk", "clkb"), (1.0, 0.13, "vdd", "clk", "clkb"), []),
    # the ng=2 PMOS of the clock buffer is drawn as two single fingers
    ("R8", (1.0, 0.13, "vss", "clkb", "clki"), (1.0, 0.13, "vdd", "clkb", "clki"), [("gp", "clkb")]),
    ("R9", None, (1.0, 0.13, "vdd", "clkb", "clki"), None),
]

CHANNEL_OF = {"outn": "gm", "outp": "gm", "q": "gm", "qb": "gm"}
devices = {}
for name, nmos, pmos, joined in COLUMNS:
    index = int(name[1:])
    sx = -1 if name[0] == "R" else 1
    pitch = 0.81 + GAP
    for kind, spec, edge, sy, tracks in (("nmos", nmos, Y_NMOS, -1, "cn"),
                                         ("pmos", pmos, Y_PMOS, 1, "cp")):
        if spec is None:
            continue
        w, l, source, gate, drain = spec
        width = l + 0.68
        if index == 0:
            left = -width / 2
        elif sx > 0:
            left = -0.84 - index * pitch
        else:
            left = 0.84 + GAP + (index - 1) * pitch
        device = mos(kind, w, l, left, edge, sx, sy)
        device["net"] = gate
        devices[(name, kind)] = device
        stub(device, "S", tracks, source)
        stub(device, "D", tracks, drain)

    nmos_device, pmos_device = devices.get((name, "nmos")), devices.get((name, "pmos"))
    if joined is not None:
        taps = [entry if isinstance(entry, tuple) else (CHANNEL_OF[entry], entry)
                for entry in joined]
        gate_link(nmos_device, pmos_device, taps)
    else:
        if nmos_device:
            gate_stub(nmos_device, "gn", nmos_device["net"])
        gate_stub(pmos_device, "gp", pmos_device["net"])


def drain(column, kind="nmos"):
    return devices[(column, kind)]["D"]


# outputs that cross the gate channel
for net, column, names in (("outp", "L2", ["cn", "gm", "cp"]), ("outn", "R2", ["cn", "gm", "cp"]),
                           ("qb", "L4", ["cn", "gm", "cp"]), ("q", "R4", ["cn", "gm", "cp"]),
                           ("comp", "L7", ["cn", "cp"]), ("clkb", "R7", ["cn", "gp", "cp"]),
                           ("clki", "R8", ["cn", "gn", "gp", "cp"])):
    levels = [TRACKS[(name, net)][0] for name in names]
    riser(net, drain(column), min(levels), max(levels), names)

# Injection drivers rise past the core to their buses. A riser close to a
# spine couples to it, so the nearer pair (Y) goes to the two lower buses,
# where it picks up less.
for net, x in (("bot_px", -17.9), ("bot_py", -17.4), ("bot_nx", 17.9), ("bot_ny", 17.4)):
    riser(net, x, TRACKS[("cp", net)][0], Y_RISE, ["cn", "cp"])
    via(x, Y_RISE, "m3", "m4")
    rect("m4", x - 0.13, Y_RISE - 0.15, x + 0.13, BUSES[net] + 0.2)
    via(x, BUSES[net], "m3", "m4")

# ------------------------------------------------------------------------------
# Input pair in common centroid
# ------------------------------------------------------------------------------

# A is Xpre_in_p, B is Xpre_in_n, each unit one 2 um finger of the same
# orientation. Both centroids are in the middle, and read backwards the
# pattern is the same with A and B exchanged, so a half turn maps the A gate
# line onto the B gate line.
PAIR = "DABBABAABD"   # D: dummy
PAIR_X = {"dn": -0.75, "tail": -0.25, "tail2": 0.25, "dp": 0.75}
PAIR_VSS = 1.3
unit = layout.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "0.26u", "ng": "1"})
gate_y = {}
for position, role in enumerate(PAIR):
    y = Y_PAIR + 1.24 * position
    place(unit, db.Trans(1, False, nm(1.0), nm(y)))
    gate_y[position] = y + 0.47
    for side in ((-1,) if role == "A" else (1,) if role == "B" else (-1, 1)):
        rect("poly", side * 1.10, y + 0.32, side * 1.47, y + 0.62)
        rect("cont", side * 1.24, y + 0.39, side * 1.40, y + 0.55)
    if role == "D":
        rect("m1", -1.5, y + 0.07, 1.5, y + 0.87)
        for side in (-1, 1):
            via(side * PAIR_VSS, y + 0.47, "m1", "m2")
        continue
    for strip, net in ((0.15, "tail"), (0.15, "tail2"), (0.79, "dn" if role == "A" else "dp")):
        rect("m1", PAIR_X[net] - 0.145, y + strip - 0.105, PAIR_X[net] + 0.145, y + strip + 0.105)
        via(PAIR_X[net], y + strip, "m1", "m2")

# gate lines, joined at the last unit and taken up outside the dummy
top_unit = len(PAIR) - 2
for side, net in ((-1, "inp"), (1, "inn")):
    rect("m1", side * 1.24, gate_y[1] - 0.13, side * 1.40, gate_y[top_unit] + 0.13)
    rect("m1", side * 1.24, gate_y[top_unit] - 0.08, side * 2.18, gate_y[top_unit] + 0.08)
    rect("m1", side * 2.02, gate_y[top_unit] - 0.08, side * 2.18, Y_ROUTE)
    via(side * 2.1, Y_ROUTE, "m1", "m5", ["m1", "m2", "m3", "m4", "m5"])

# pair tracks, two for the tail so that dn and dp have like neighbours; the
# dummies hold vss through the outer two
y_last = Y_PAIR + 1.24 * top_unit
for x in PAIR_X.values():
    rect("m2", x - 0.13, Y_EXIT - 0.15, x + 0.13, y_last + 0.95)
for side in (-1, 1):
    x = side * PAIR_VSS
    rect("m2", x - 0.13, TRACKS[("cn", "vss")][0], x + 0.13, Y_PAIR + 1.24 * (len(PAIR) - 1) + 0.7)
    tap("cn", "vss", x)

for net, column in (("dn", "L1"), ("dp", "R1")):
    x = PAIR_X[net]
    via(x, Y_EXIT, "m2", "m3")
    jog(x, drain(column, "pmos"), Y_EXIT)
    riser(net, drain(column, "pmos"), Y_EXIT, Y_SPINE, ["gn", "cp"])
for x in (PAIR_X["tail"], PAIR_X["tail2"]):
    via(x, Y_EXIT, "m2", "m3")
jog(PAIR_X["tail"], PAIR_X["tail2"], Y_EXIT)
riser("tail", 0.0, Y_EXIT, TRACKS[("cn", "tail")][0], ["cn"])

# ------------------------------------------------------------------------------
# Capacitor arrays
# ------------------------------------------------------------------------------

cmim = layout.create_cell("cmim", "SG13_dev", {"w": f"{MIM}u", "l": f"{MIM}u"})

# Injection units are 20 nm wider than the grid unit. The cross coupling to
# the other side's bottom plates takes about 3 % off the differential step,
# and the larger plate puts it back. They sit centred on the 1.15 um grid.
INJ_MIM  = 1.17
cmim_inj = layout.create_cell("cmim", "SG13_dev", {"w": f"{INJ_MIM}u", "l": f"{INJ_MIM}u"})


def cap_array(x0, y0, columns, rows, wall=None, active=None):
    """Units with two comb top plates; rows lists 'L' or 'R' for each active row.

    The outer columns carry the spines and are dummies shorted to them. The
    outer rows are dummies on their own bars, to be tied to vss at the via
    heights returned. Every dummy has its bottom plate tied to its top plate.
    With wall set, a vss wall on Metal5 and Metal4 stands inside each spine,
    its Metal4 reaching down to the height wall. With active set, the units
    inside the dummy ring are that unit, centred on the grid.
    """
    last = len(rows) + 1
    right = x0 + (columns + 1) * UNIT
    top_row = y0 + last * UNIT
    for column in range(columns + 2):
        for row in range(last + 1):
            inside = 1 <= column <= columns and 1 <= row <= len(rows)
            if active and inside:
                shift = (MIM - INJ_MIM) / 2
                place(active, db.Trans(nm(x0 + column * UNIT + shift), nm(y0 + row * UNIT + shift)))
            else:
                place(cmim, db.Trans(nm(x0 + column * UNIT), nm(y0 + row * UNIT)))

    # spines
    for mim_x, side in ((x0, -1), (right, 1)):
        inner, outer = (mim_x + MIM + 0.245, mim_x - 0.245) if side < 0 else (mim_x - 0.245, mim_x + MIM + 0.245)
        rect("tm1", inner, y0 - 0.245, outer + side * 1.225, top_row + 1.395)
        inner, outer = (mim_x + MIM + 0.6, mim_x - 0.6) if side < 0 else (mim_x - 0.6, mim_x + MIM + 0.6)
        rect("m5", inner, y0 - 0.6, outer + side * 0.6, top_row + 1.75)
        for row in range(last + 1):
            square("topvia1", mim_x + MIM / 2 + side * 1.415, y0 + row * UNIT + MIM / 2, 0.42)

    # fingers
    for row, side in enumerate(rows, start=1):
        centre = y0 + row * UNIT + MIM / 2
        if side == "L":
            rect("tm1", x0, centre - 0.82, x0 + columns * UNIT + 1.395, centre + 0.82)
        else:
            rect("tm1", x0 + UNIT - 0.245, centre - 0.82, right, centre + 0.82)

    # dummy rows, each on one bar and one bottom strip
    heights = []
    for mim_y, side in ((y0, -1), (top_row, 1)):
        low, high = x0 + UNIT, x0 + columns * UNIT + MIM
        edge = mim_y + MIM / 2 + side * 0.575
        rect("tm1", low - 0.245, edge - side * 1.395, high + 0.245, edge + side * 1.47)
        margin = WALL[0] if wall else 0.6
        rect("m5", low - margin, edge - side * 1.75, high + margin, edge + side * 1.2)
        heights.append(edge + side * 0.84)
        for column in range(1, columns + 1):
            square("topvia1", x0 + column * UNIT + MIM / 2, heights[-1], 0.42)

    # Walls between each spine and its end column, joined by the dummy rows.
    # Without them the spine's Metal5 couples to the nearest column line and
    # to the end column's plates, which favours one group.
    if wall:
        for mim_x, side in ((x0 + UNIT, -1), (right - UNIT + MIM, 1)):
            strip = mim_x + side * WALL[0]
            rect("m5", strip, y0 + MIM / 2, strip - side * 0.2, top_row + MIM / 2)
            rect("m4", mim_x + side * WALL[1], wall, mim_x + side * 0.5, top_row + MIM / 2)
            for row in range(1, last):
                square("via4", strip - side * 0.1, y0 + row * UNIT + MIM / 2, 0.19)
    return heights


# Rows P N N P N P P N have both centroids in the middle, and a half turn
# maps P rows onto N rows, so the two combs see the same parasitics.
ROWS = "LRRLRLLR"
dummy_heights = cap_array(X_INJ, Y_INJ, 8, ROWS, wall=min(BUSES.values()) - 0.3, active=cmim_inj)

# X and Y units of the P rows, columns 1 to 8. Every row and every column
# holds as many X as Y units, so both groups are centred on the array and
# share the end columns beside the spines alike. The N rows take the half
# turn of this pattern.
P_GROUPS = {1: "XYXYYXYX", 4: "YXYXXYXY", 6: "XYXYYXYX", 7: "YXYXXYXY"}


def bottom_net(column, row):
    if ROWS[row - 1] == "L":
        return "bot_p" + P_GROUPS[row][column - 1].lower()
    return "bot_n" + P_GROUPS[9 - row][8 - column].lower()


# Each column carries all four bottom-plate lines under its plates. X and Y
# swap tracks from one column to the next, so each group has the outer track
# in half of the columns; the half turn maps P tracks onto N tracks. The
# inner lines meet their plates with Via4 under the MIM.
LINES_ODD  = {"bot_px": -0.13, "bot_py": 0.34, "bot_nx": 0.81, "bot_ny": 1.28}
LINES_EVEN = {"bot_py": -0.13, "bot_px": 0.34, "bot_ny": 0.81, "bot_nx": 1.28}
for column in range(1, 9):
    x = X_INJ + column * UNIT
    for net, offset in (LINES_ODD if column % 2 else LINES_EVEN).items():
        line_x = x + offset
        rect("m4", line_x - 0.1, BUSES[net] - 0.2, line_x + 0.1, Y_INJ + 8 * UNIT + 0.8)
        via(line_x, BUSES[net], "m3", "m4")
        for row in range(1, 9):
            if bottom_net(column, row) == net:
                via(line_x, Y_INJ + row * UNIT + MIM / 2, "m4", "m5")

for net, y in BUSES.items():
    rect("m3", -18.1, y - 0.2, 18.1, y + 0.2)

# spines down to the pair's gate lines
for side in (-1, 1):
    inner = X_INJ + 1.75 if side < 0 else -X_INJ - 1.75
    rect("m5", inner + side * 1.4, Y_ROUTE - 0.3, inner, Y_INJ)
    rect("m5", inner, Y_ROUTE - 0.3, side * 1.9, Y_ROUTE + 0.3)

# dummy rows to the vss lines, between the column lines
for y in dummy_heights:
    rect("m3", -X_SUPPLY - 0.2, y - 0.15, X_SUPPLY + 0.2, y + 0.15)
    for x in (-X_SUPPLY, X_SUPPLY):
        via(x, y, "m3", "m4", ["m3", "m4"])
    for column in range(1, 8):
        via(X_INJ + column * UNIT + MIM + (UNIT - MIM) / 2, y, "m3", "m5", ["m3", "m4"])

# Integration: two columns in the same rows, dn on the left comb; one bottom
# plate at vss under them and the dummy rows
dummy_heights = cap_array(X_INT, Y_INT, 2, INT_ROWS)
rect("m5", X_INT + UNIT - 0.6, dummy_heights[0], X_INT + 2 * UNIT + 1.75, dummy_heights[1])

y_bar = Y_INT + len(INT_ROWS) // 2 * UNIT + MIM + (UNIT - MIM) / 2
rect("m4", -X_SUPPLY - 0.2, y_bar - 0.2, X_SUPPLY + 0.2, y_bar + 0.2)
via(X_INT + UNIT + MIM + (UNIT - MIM) / 2, y_bar, "m4", "m5")
for x in (-X_SUPPLY, X_SUPPLY):
    rect("m4", x - 0.2, y_bar - 0.2, x + 0.2, Y_INJ + 9 * UNIT + MIM + 1.2)
    via(x, tap("cn", "vss", x), "m2", "m4", ["m3"])

for side, net, column in ((-1, "dn", "L1"), (1, "dp", "R1")):
    x = X_INT + MIM / 2 if side < 0 else -X_INT - MIM / 2
    rect("m5", x - 0.6, Y_INT + (len(INT_ROWS) + 1) * UNIT, x + 0.6, Y_SPINE + 0.3)
    via(x, Y_SPINE, "m3", "m5", ["m3", "m4"])
    jog(x, drain(column, "pmos"), Y_SPINE)

# ------------------------------------------------------------------------------
# Wells, ties and tracks
# ------------------------------------------------------------------------------

x_left = -0.84 - 7 * (0.81 + GAP) - 0.2
x_right = 0.84 + GAP + 8 * (0.81 + GAP) + 0.81 + 0.2
vdd_y = TRACKS[("cp", "vdd")][0]
rect("nwell", x_left - 0.6, vdd_y - 0.6, x_right + 0.6, Y_PMOS + 1.45)
rect("psd", x_left, Y_PMOS - 0.3, x_right, Y_PMOS + 1.3)
tie_strip(x_left, x_right, vdd_y, False)
tie_strip(x_left, x_right, TRACKS[("cn", "vss")][0], True)
for name, net in (("cn", "vss"), ("cp", "vdd")):
    tap(name, net, x_left)
    tap(name, net, x_right)
# clock tracks next to dn and dp reach as far left as right
for name in ("gn", "gp"):
    tap(name, "clki", -max(SPANS[(name, "clki")]))
draw_tracks()

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

for net, device in (("clk", "R7"), ("inj_p1", "L5"), ("inj_p0", "L6"),
                    ("inj_n1", "R5"), ("inj_n0", "R6")):
    x = devices[(device, "nmos")]["G"]
    label("m1", net, x, (TRACKS[("gp", "clki")][0] + TRACKS[("gn", "clki")][0]) / 2)
for net, name in (("comp", "cn"), ("vrefl", "cn"), ("vss", "cn"), ("vrefh", "cp"), ("vdd", "cp")):
    label("m2", net, SPANS[(name, net)][0], TRACKS[(name, net)][0])
label("m5", "inp", -8.0, Y_ROUTE)
label("m5", "inn", 8.0, Y_ROUTE)

drawing.write("build/gds/sar_core.gds")
