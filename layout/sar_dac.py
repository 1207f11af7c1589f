#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sar_dac.py  drawn capacitor array and drivers of one side
# ------------------------------------------------------------------------------

import draw
from draw import db, nm

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

UNIT     = 3.4      # capacitor pitch: TopMetal1 needs 1.64 um width and space
MIM      = 1.15
COLUMNS  = 34       # active grid inside the dummy ring
ROWS     = 33
GAP      = 0.70     # between transistor columns
TRACK    = 0.62     # channel track pitch
BUS_TOP  = -1.5     # first bottom-plate bus, under the lower dummy row
BUS_STEP = 1.1
Y_NMOS   = -19.0    # NMOS active top
Y_PMOS   = -26.9    # PMOS active bottom
Y_VSS    = Y_NMOS + 3.16
Y_VDD    = Y_PMOS - 3.16
X_LOGIC  = 3.0      # left edge of the first logic column
WALL     = 2.2      # vss walls on Metal4, out from the end columns
DUMMY_GAP = 1.5     # dummy ring beyond the grid pitch, off the top plate

WEIGHTS = {"bot11a": 354, "bot11b": 149, "bot10": 274, "bot9": 149, "bot8": 81, "bot7": 44,
           "bot6": 24, "bot5": 13, "bot4": 7, "bot3": 4, "bot2": 2, "bot1": 1, "bot0": 1}
NETS = list(WEIGHTS)

drawing = draw.Drawing("sar_dac")
layout, top = drawing.layout, drawing.top
rect, square, label, place, via, tie_strip = (drawing.rect, drawing.square, drawing.label,
                                              drawing.place, drawing.via, drawing.tie_strip)


def mim_x(column):
    """Left edge of a unit's MIM; the dummy columns are -1 and COLUMNS."""
    return (column + 1) * UNIT


def mim_y(row):
    """Bottom edge of a unit's MIM; the dummy rows -1 and ROWS stand DUMMY_GAP out."""
    return (row + 1) * UNIT + DUMMY_GAP * ((row >= ROWS) - (row < 0))


X_RIGHT = mim_x(COLUMNS) + MIM          # right edge of the last dummy column
X_CENTRE = X_RIGHT / 2


def gap_x(column):
    """Middle of the space right of a column."""
    return mim_x(column) + MIM + (UNIT - MIM) / 2

# ------------------------------------------------------------------------------
# Common-centroid pattern
# ------------------------------------------------------------------------------

# Every place (c, r) of the left half and its half turn (33 - c, 32 - r)
# hold the same weight, so each weight is centred on the array, except the
# mirrored places of columns 16 and 17 below. An odd
# weight shares one such pair with another odd weight (9 with 8, 11b with a
# spare). Columns 0 to 12 each hold one weight: 10 and 9 outside, the MSB
# parts inside. The MSB then borders bot10 at one column edge a side, since
# every fF between them slows the MSB step while bot10's driver recovers.
# Columns 13 to 16 hold the rest. The 19 spare places sit at the ends of the
# middle columns, next to the dummy rows.
FULL = ["bot10", "bot9", "bot10", "bot10", "bot9", "bot10", "bot11a",
        "bot11a", "bot11b", "bot11a", "bot11a", "bot11b", "bot11a"]
LEFT_COUNTS = {column: {net: ROWS} for column, net in enumerate(FULL)}
LEFT_COUNTS[13] = {"bot11a": 12, "bot11b": 8, "bot6": 12}
LEFT_COUNTS[14] = {"bot7": 22, "bot9": 7}
LEFT_COUNTS[15] = {"bot8": 23, "bot10": 5, "bot9": 1, "bot2": 1}
SPARES = [(column, row) for column in (14, 15, 16) for row in (0, ROWS - 2, ROWS - 1)]

# left place: (its net, its partner's net)
SPLITS = {(13, ROWS - 1): ("spare", "bot11b"), (14, 16): ("bot9", "bot8")}

# The small weights take the low rows of columns 16 and 17, mirrored about
# the vertical centre line instead of turned, so that their lines from the
# buses below stay short: the centring bits toggle at every step of a
# conversion, and their lines up to the centre rows held four to thirteen
# times their own capacitance. bot8 fills the same rows at the top of both
# columns. Row: (column 16, column 17).
MIRRORED = {2: ("bot1", "bot0"), 3: ("bot3", "bot3"), 4: ("bot3", "bot3"),
            5: ("bot4", "bot4"), 6: ("bot4", "bot4"), 7: ("bot4", "bot4"),
            8: ("bot4", "bot5"), 9: ("bot5", "bot5"), 10: ("bot5", "bot5"),
            11: ("bot5", "bot5"), 12: ("bot5", "bot5"), 13: ("bot5", "bot5"),
            14: ("bot5", "bot5")}
MIRRORED.update({ROWS - 1 - row: ("bot8", "bot8") for row in range(2, 15)})


def spread(rows, counts):
    """Spreads each net's units evenly down the free rows of one column."""
    wanted = []
    for net, count in counts.items():
        wanted += [((index + 0.5) / count, NETS.index(net), net) for index in range(count)]
    assert len(wanted) == len(rows), (len(wanted), len(rows))
    return {row: net for row, (_, _, net) in zip(rows, sorted(wanted))}


def pattern():
    grid = {place: "spare" for place in SPARES}
    for (column, row), (net, _) in SPLITS.items():
        grid[(column, row)] = net
    for row in range(ROWS):
        if row not in MIRRORED:
            grid.setdefault((16, row), "bot8")
    for column, counts in LEFT_COUNTS.items():
        free = [row for row in range(ROWS) if (column, row) not in grid]
        grid.update({(column, row): net for row, net in spread(free, counts).items()})

    for (column, row), net in list(grid.items()):
        partner = SPLITS.get((column, row), (net, net))[1]
        grid[(COLUMNS - 1 - column, ROWS - 1 - row)] = partner
    for row, (left, right) in MIRRORED.items():
        grid[(16, row)], grid[(17, row)] = left, right

    for net, weight in WEIGHTS.items():
        assert sum(1 for value in grid.values() if value == net) == weight, net
    return grid


GRID = pattern()

# ------------------------------------------------------------------------------
# Units, top plate and dummies
# ------------------------------------------------------------------------------

# The spine columns stand DUMMY_GAP further out than the grid, so that their
# Metal5, at the top plate, couples to the end columns no more than the
# plates of a neighbouring column do; next to them, bot10 read 1.3 % high.
DUMMY_X = {-1: mim_x(-1) - DUMMY_GAP, COLUMNS: mim_x(COLUMNS) + DUMMY_GAP}

cmim = layout.create_cell("cmim", "SG13_dev", {"w": f"{MIM}u", "l": f"{MIM}u"})
for column in range(-1, COLUMNS + 1):
    for row in range(-1, ROWS + 1):
        place(cmim, db.Trans(nm(DUMMY_X.get(column, mim_x(column))), nm(mim_y(row))))

# Spines over the dummy columns, whose units are shorted to them
top_row = mim_y(ROWS)
EXIT = (top_row + MIM + 1.47 + 1.70, top_row + MIM + 1.47 + 3.70)
SPINE = {-1: (DUMMY_X[-1] - 1.47, DUMMY_X[-1] + MIM + 0.245),
         1: (DUMMY_X[COLUMNS] - 0.245, DUMMY_X[COLUMNS] + MIM + 1.47)}
for side, column in ((-1, -1), (1, COLUMNS)):
    x = DUMMY_X[column]
    rect("tm1", SPINE[side][0], mim_y(-1) - 0.245, SPINE[side][1], EXIT[1])
    inner, outer = (x + MIM + 0.6, x - 1.2) if side < 0 else (x - 0.6, x + MIM + 1.2)
    rect("m5", inner, mim_y(-1) - 0.6, outer, top_row + 1.75)
    for row in range(-1, ROWS + 1):
        square("topvia1", x + MIM / 2 + side * 1.415, mim_y(row) + MIM / 2, 0.42)

# top plate leaves over the upper dummy row, where no bottom-plate line runs
rect("tm1", SPINE[-1][0], EXIT[0], SPINE[-1][1], EXIT[1])
label("tm1", "top", (SPINE[-1][0] + SPINE[-1][1]) / 2, (EXIT[0] + EXIT[1]) / 2)

# fingers, broken where a row holds spare places
for row in range(ROWS):
    spares = [column for column in range(COLUMNS) if GRID[(column, row)] == "spare"]
    centre = mim_y(row) + MIM / 2
    if not spares:
        rect("tm1", SPINE[-1][0], centre - 0.82, SPINE[1][1], centre + 0.82)
        continue
    rect("tm1", SPINE[-1][0], centre - 0.82, mim_x(min(spares) - 1) + MIM + 0.055, centre + 0.82)
    rect("tm1", mim_x(max(spares) + 1) - 0.055, centre - 0.82, SPINE[1][1], centre + 0.82)

# dummy rows at vss, each on one bar and one bottom strip
low, high = mim_x(0), mim_x(COLUMNS - 1) + MIM
for row, side in ((-1, -1), (ROWS, 1)):
    edge = mim_y(row) + MIM / 2 + side * 0.575
    rect("tm1", low - 0.245, edge - side * 1.395, high + 0.245, edge + side * 1.47)
    rect("m5", WALL - 0.2, edge - side * 1.75, X_RIGHT - WALL + 0.2, edge + side * 1.2)
    for column in range(COLUMNS):
        square("topvia1", mim_x(column) + MIM / 2, edge + side * 0.84, 0.42)

# spare places joined to the dummy row beside them, both plates at vss
for column in range(COLUMNS):
    for bar, step in ((ROWS, -1), (-1, 1)):
        row = bar + step
        while GRID.get((column, row)) == "spare":
            row += step
        if row == bar + step:
            continue
        y1, y2 = sorted((mim_y(row - step) + MIM / 2, mim_y(bar) + MIM / 2))
        x = mim_x(column)
        rect("tm1", x + MIM / 2 - 0.82, y1 - 0.63, x + MIM / 2 + 0.82, y2 + 0.63)
        rect("m5", x - 0.6, y1 - 1.175, x + MIM + 0.6, y2 + 1.175)

# ------------------------------------------------------------------------------
# Bottom-plate lines and buses
# ------------------------------------------------------------------------------

# Up to six Metal4 lines fit under each column's bottom plates, spread as
# far apart as their number allows. Every line stays under its column, so
# the top-plate fingers cross them only above Metal5.
SLOTS = [-0.45, -0.04, 0.37, 0.78, 1.19, 1.60]
# Columns whose small weights' lines would lie side by side: slot of each
# line, so that no two centring bits are neighbours
PLACED = {15: {"bot9": 0, "bot2": 2, "bot8": 4, "bot10": 5},
          16: {"bot5": 0, "bot8": 1, "bot3": 3, "bot1": 4, "bot0": 4, "bot4": 5}}
# Large and small weights alternate on the buses, so that no two large
# weights that move apart lie side by side.
BUS_ORDER = ["bot11a", "bot11b", "bot0", "bot10", "bot1", "bot9", "bot2", "bot8", "bot3",
             "bot7", "bot4", "bot6", "bot5"]
BUS = {net: BUS_TOP - index * BUS_STEP for index, net in enumerate(BUS_ORDER)}
BUS_SPAN = {}


def bus_tap(net, x):
    BUS_SPAN.setdefault(net, []).append(x)
    via(x, BUS[net], "m3", "m4")


for column in range(COLUMNS):
    rows = {}
    for row in range(ROWS):
        if GRID[(column, row)] != "spare":
            rows.setdefault(GRID[(column, row)], []).append(row)
    nets = sorted(rows, key=NETS.index)
    assert len(nets) <= len(SLOTS), (column, nets)
    if min(column, COLUMNS - 1 - column) in PLACED:
        placed = PLACED[min(column, COLUMNS - 1 - column)]
        slots = [SLOTS[placed[net]] for net in nets]
    elif len(nets) == 1:
        slots = [MIM / 2]
    elif len(nets) < len(SLOTS):
        # One line keeps a free slot beside it: bot8's, whose driver is the
        # weakest for its load, or else the smallest weight's.
        alone = "bot8" if "bot8" in nets else max(nets, key=NETS.index)
        order = sorted(nets, key=lambda net: (net != alone, NETS.index(net)))
        spaced = [0] + [index + 6 - len(nets) for index in range(1, len(nets))]
        slots = [SLOTS[spaced[order.index(net)]] for net in nets]
    else:
        slots = SLOTS[:len(nets)]
    # the right half takes the mirror image of the left half's slots
    if column >= COLUMNS // 2:
        slots = [MIM - slot for slot in slots]
    for net, slot in zip(nets, slots):
        x = mim_x(column) + slot
        rect("m4", x - 0.1, BUS[net] - 0.2, x + 0.1, mim_y(max(rows[net])) + MIM / 2 + 0.3)
        bus_tap(net, x)
        for row in rows[net]:
            via(x, mim_y(row) + MIM / 2, "m4", "m5")

# Metal4 walls at vss between each spine and its end column join both dummy
# rows; they also keep the spine's Metal5 off the end column's lines.
WALLS = (WALL, X_RIGHT - WALL)
for x in WALLS:
    rect("m4", x - 0.1, Y_VSS - 0.2, x + 0.1, mim_y(ROWS) + MIM / 2 + 0.3)
    shift = 0.26 if x < X_CENTRE else -0.26
    rect("m5", x + shift - 0.1, mim_y(-1), x + shift + 0.1, mim_y(ROWS) + MIM)
    for row in (-1, ROWS):
        via(x, mim_y(row) + MIM / 2, "m4", "m5")

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# Horizontal Metal2 tracks. Each channel row may hold several nets whose
# spans do not overlap, which draw_tracks checks.
TRACKS, SPANS = drawing.tracks, drawing.spans
tap, stub, gate_stub, gate_link, draw_tracks = (
    drawing.tap, drawing.stub, drawing.gate_stub, drawing.gate_link, drawing.draw_tracks)


def channel(name, rows):
    for y, width, nets in rows:
        for net in nets:
            TRACKS[(name, net)] = (y, width)


Y_OUT_N, Y_OUT_P = Y_NMOS + 0.45, Y_PMOS - 0.45     # driver drains go up from here
channel("cn", [(Y_NMOS + 1.15, 0.50, ["vrefl"]),
               (Y_NMOS + 1.82, 0.28, ["atten_1", "atten_2", "atten_3", "atten_d", "nand_m",
                                      "drv_en", "d11b_nm", "vin"]),
               (Y_NMOS + 2.44, 0.28, ["tg_b", "tg", "drv_en_b", "bot11b"]),
               (Y_VSS, 0.60, ["vss"])])
channel("cp", [(Y_PMOS - 1.15, 0.50, ["vrefh"]),
               (Y_PMOS - 1.82, 0.28, ["atten_1", "atten_2", "atten_3", "atten_d", "tg_b",
                                      "nor_m", "drv_en_b", "d11b_pm", "vin"]),
               (Y_PMOS - 2.44, 0.28, ["tg", "drv_en", "bot11b"]),
               (Y_VDD, 0.60, ["vdd"])])
# NMOS gate stubs reach only gn and PMOS gate stubs only gp; joined gates
# cross all of it.
gate_y = Y_NMOS - 1.91
for name, nets in (("gn", ["drv_en"]), ("gn", ["tg"]), ("gm", ["atten"]),
                   ("gm", ["atten_1", "atten_3"]), ("gm", ["atten_2", "atten_d"]),
                   ("gp", ["drv_en_b", "ctl11", "ctl10"]), ("gp", ["tg_b"])):
    channel(name, [(gate_y, 0.28, nets)])
    gate_y -= TRACK


def mos(kind, w, l, left, edge, sx, sy):
    """One finger; as draw.Drawing.mos, and also for the kit's dog-bone under 0.3 um."""
    narrow = w < 0.3
    width = l + (0.74 if narrow else 0.68)
    x0 = left if sx > 0 else left + width
    cell = drawing.pcell(kind, w=f"{w}u", l=f"{l}u", ng="1")
    place(cell, db.Trans(*draw.ORIENT[(sx, sy)], nm(x0), nm(edge)))

    # Gate contact beyond the active, on the side away from the channel. The
    # dog-bone's ends are 0.3 um high, so a narrow gate's pad sits above them
    # on a stem of gate poly.
    gate = (0.37 if narrow else 0.34) + l / 2
    start = 0.40 if narrow else w + 0.18
    if narrow:
        rect("poly", x0 + sx * (gate - l / 2), edge + sy * 0.20, x0 + sx * (gate + l / 2), edge + sy * 0.45)
    for layer, half, low, high in (("poly", 0.15, 0.00 if narrow else -0.08, 0.30),
                                   ("cont", 0.08, 0.07, 0.23), ("m1", 0.08, 0.02, 0.28)):
        rect(layer, x0 + sx * (gate - half), edge + sy * (start + low),
             x0 + sx * (gate + half), edge + sy * (start + high))
    return {"S": x0 + sx * 0.15, "D": x0 + sx * (l + (0.59 if narrow else 0.53)),
            "G": x0 + sx * gate, "edge": edge, "pad": edge + sy * (start + 0.28), "sy": sy,
            "left": left, "right": left + width}


def riser(net, x, names):
    levels = [tap(name, net, x) for name in names]
    rect("m3", x - 0.14, min(levels) - 0.15, x + 0.14, max(levels) + 0.15)
    for name in names:
        via(x, TRACKS[(name, net)][0], "m2", "m3")


def drain_up(device, y):
    """Drain straight to a Metal1 to Metal4 stack just outside the active."""
    x = device["D"]
    rect("m1", x - 0.08, device["edge"] + device["sy"] * 0.1, x + 0.08, y)
    via(x, y, "m1", "m4", ["m1", "m2", "m3"])

# ------------------------------------------------------------------------------
# Non-overlap logic, split part's driver and input gate
# ------------------------------------------------------------------------------

# Each column is (name, nmos, pmos, taps); a device is (w, l, source, gate,
# drain). With taps, both gates are linked straight through the gate channel
# and tap the tracks listed; otherwise each gate has its own stub. A device
# of several fingers is drawn as single fingers, one a column.
LOGIC = [
    ("dly1", (0.15, 0.5, "vss", "atten", "atten_1"), (0.3, 0.5, "vdd", "atten", "atten_1"), [("gm", "atten")]),
    ("dly2", (0.15, 0.5, "vss", "atten_1", "atten_2"), (0.3, 0.5, "vdd", "atten_1", "atten_2"), [("gm", "atten_1")]),
    ("dly3", (0.15, 0.5, "vss", "atten_2", "atten_3"), (0.3, 0.5, "vdd", "atten_2", "atten_3"), [("gm", "atten_2")]),
    ("dly4", (0.15, 0.5, "vss", "atten_3", "atten_d"), (0.3, 0.5, "vdd", "atten_3", "atten_d"), [("gm", "atten_3")]),
    ("nand_a", (0.3, 0.13, "nand_m", "atten", "tg_b"), (0.3, 0.13, "vdd", "atten", "tg_b"), [("gm", "atten")]),
    ("nand_b", (0.3, 0.13, "vss", "atten_d", "nand_m"), (0.3, 0.13, "vdd", "atten_d", "tg_b"), [("gm", "atten_d")]),
    ("tg_inv", (0.3, 0.13, "vss", "tg_b", "tg"), (0.6, 0.13, "vdd", "tg_b", "tg"), [("gp", "tg_b")]),
    ("nor_a", (0.15, 0.13, "vss", "atten", "drv_en"), (0.6, 0.13, "vdd", "atten", "nor_m"), [("gm", "atten")]),
    ("nor_b", (0.15, 0.13, "vss", "atten_d", "drv_en"), (0.6, 0.13, "nor_m", "atten_d", "drv_en"), [("gm", "atten_d")]),
    ("en_inv", (0.3, 0.13, "vss", "drv_en", "drv_en_b"), (0.6, 0.13, "vdd", "drv_en", "drv_en_b"), [("gn", "drv_en")]),
    ("d11b_e1", (0.7, 0.13, "vrefl", "drv_en", "d11b_nm"), (1.0, 0.13, "vrefh", "drv_en_b", "d11b_pm"), None),
    ("d11b_e2", None, (1.0, 0.13, "vrefh", "drv_en_b", "d11b_pm"), None),
    ("d11b_1", (0.7, 0.13, "d11b_nm", "ctl11", "bot11b"), (1.0, 0.13, "d11b_pm", "ctl11", "bot11b"), [("gp", "ctl11")]),
    ("d11b_2", None, (1.0, 0.13, "d11b_pm", "ctl11", "bot11b"), None),
    ("tg_1", (1.0, 0.13, "vin", "tg", "bot11b"), (1.0, 0.13, "vin", "tg_b", "bot11b"), None),
    ("tg_2", (1.0, 0.13, "vin", "tg", "bot11b"), (1.0, 0.13, "vin", "tg_b", "bot11b"), None),
    ("tg_3", None, (1.0, 0.13, "vin", "tg_b", "bot11b"), None),
    ("tg_4", None, (1.0, 0.13, "vin", "tg_b", "bot11b"), None),
    ("tg_5", None, (1.0, 0.13, "vin", "tg_b", "bot11b"), None),
    ("tg_6", None, (1.0, 0.13, "vin", "tg_b", "bot11b"), None),
]
GATE_CHANNEL = {"nmos": "gn", "pmos": "gp"}


def place_column(left, nmos, pmos):
    """Both devices of a column with their gates on one vertical line."""
    devices = {}
    shift = 0.03 if nmos and pmos and nmos[0] < 0.3 <= pmos[0] else 0.0
    for kind, spec, edge, sy, offset in (("nmos", nmos, Y_NMOS, -1, 0.0),
                                         ("pmos", pmos, Y_PMOS, 1, shift)):
        if spec is not None:
            w, l = spec[:2]
            devices[kind] = mos(kind, w, l, left + offset, edge, 1, sy)
            devices[kind]["spec"] = spec
    return devices


logic = {}
x = X_LOGIC
for name, nmos, pmos, taps in LOGIC:
    devices = place_column(x, nmos, pmos)
    logic[name] = devices
    for kind, device in devices.items():
        _, _, source, gate, drain = device["spec"]
        tracks = "cn" if kind == "nmos" else "cp"
        stub(device, "S", tracks, source)
        stub(device, "D", tracks, drain)
        if taps is None:
            gate_stub(device, GATE_CHANNEL[kind], gate)
    if taps is not None:
        gate_link(devices["nmos"], devices["pmos"], taps)
    x = max(device["right"] for device in devices.values()) + GAP
x_logic_end = x - GAP

# nets that cross the gate channel, each on one Metal3 riser
for net, column, terminal, names in (
        ("atten_1", "dly1", "D", ["cn", "gm", "cp"]), ("atten_2", "dly2", "D", ["cn", "gm", "cp"]),
        ("atten_3", "dly3", "D", ["cn", "gm", "cp"]), ("atten_d", "dly4", "D", ["cn", "gm", "cp"]),
        ("tg_b", "nand_a", "D", ["cn", "gp", "cp"]), ("tg", "tg_inv", "D", ["cn", "gn", "cp"]),
        ("drv_en", "nor_b", "D", ["cn", "gn", "cp"]), ("drv_en_b", "en_inv", "D", ["cn", "gp", "cp"]),
        ("bot11b", "d11b_1", "D", ["cn", "cp"]), ("vin", "tg_1", "S", ["cn", "cp"])):
    riser(net, logic[column]["pmos"][terminal], names)

# ------------------------------------------------------------------------------
# Bottom-plate drivers
# ------------------------------------------------------------------------------

# Each driver's drain rises on Metal4 at the middle of a column gap, where no
# bottom-plate line comes down, to its bus. The split part leaves its cn
# track at the first gap past the logic. Each driver is (net, gate, NMOS
# width, PMOS finger width, PMOS fingers).
DRIVERS = [("bot11a", "ctl11", 0.8, 1.2, 2), ("bot10", "ctl10", 0.6, 0.9, 2),
           ("bot9", "ctl9", 0.35, 1.0, 1), ("bot8", "ctl8", 0.2, 0.6, 1),
           ("bot7", "ctl7", 0.15, 0.45, 1), ("bot6", "ctl6", 0.15, 0.45, 1),
           ("bot5", "ctl5", 0.15, 0.3, 1), ("bot4", "ctl4", 0.15, 0.3, 1),
           ("bot3", "ctl3", 0.15, 0.3, 1), ("bot2", "ctl2", 0.15, 0.3, 1),
           ("bot1", "ctl1", 0.15, 0.3, 1), ("bot0", "ctl0", 0.15, 0.3, 1)]

first_gap = next(column for column in range(COLUMNS) if gap_x(column) > x_logic_end + 0.8)
x = gap_x(first_gap)
tap("cn", "bot11b", x)
via(x, TRACKS[("cn", "bot11b")][0], "m2", "m4", ["m3"])
rect("m4", x - 0.13, TRACKS[("cn", "bot11b")][0] - 0.2, x + 0.13, BUS["bot11b"] + 0.2)
bus_tap("bot11b", x)

x_drivers = [x]
for index, (net, ctl, wn, wp, fingers) in enumerate(DRIVERS):
    x = gap_x(first_gap + 1 + 2 * index)
    left = x - (0.13 + 0.53)
    devices = place_column(left, (wn, 0.13, "vrefl", ctl, net), (wp, 0.13, "vrefh", ctl, net))
    nmos, pmos = devices["nmos"], devices["pmos"]
    stub(nmos, "S", "cn", "vrefl")
    stub(pmos, "S", "cp", "vrefh")
    drain_up(nmos, Y_OUT_N)
    drain_up(pmos, Y_OUT_P)
    gate_taps = []
    if fingers == 2:
        # second finger mirrored, drain to drain on a Metal1 bar
        second = mos("pmos", wp, 0.13, pmos["right"] + 0.35, Y_PMOS, -1, 1)
        stub(second, "S", "cp", "vrefh")
        rect("m1", second["D"] - 0.08, Y_PMOS + 0.1, second["D"] + 0.08, Y_OUT_P)
        rect("m1", pmos["D"], Y_OUT_P - 0.13, second["D"] + 0.08, Y_OUT_P + 0.13)
        gate_stub(second, "gp", ctl)
        gate_taps = [("gp", ctl)]
    gate_link(nmos, pmos, gate_taps)
    label("m1", ctl, nmos["G"], (nmos["pad"] + pmos["pad"]) / 2)
    xs = (nmos["D"], pmos["D"])
    rect("m4", min(xs) - 0.13, Y_OUT_P - 0.2, max(xs) + 0.13, BUS[net] + 0.2)
    bus_tap(net, (min(xs) + max(xs)) / 2)
    x_drivers.append(x)

for net, xs in BUS_SPAN.items():
    rect("m3", min(xs) - 0.2, BUS[net] - 0.2, max(xs) + 0.2, BUS[net] + 0.2)

# ------------------------------------------------------------------------------
# Wells, ties, supplies and ports
# ------------------------------------------------------------------------------

x_left, x_right = WALL - 0.4, X_RIGHT - WALL + 0.4
x_last = max(x_drivers) + 2.0
rect("nwell", x_left - 0.6, Y_VDD - 0.6, x_right + 0.6, Y_PMOS + 1.75)
rect("psd", X_LOGIC - 0.3, Y_PMOS - 0.3, x_last, Y_PMOS + 1.5)
tie_strip(x_left, x_right, Y_VDD, False)
tie_strip(x_left, x_right, Y_VSS, True)
for name, net in (("cn", "vss"), ("cp", "vdd")):
    tap(name, net, x_left + 0.2)
    tap(name, net, x_right - 0.2)
for name, net in (("cn", "vrefl"), ("cp", "vrefh")):
    tap(name, net, x_last)

# walls down to the vss track
for x in WALLS:
    via(x, Y_VSS, "m2", "m4", ["m3"])

draw_tracks()

label("m2", "vin", logic["tg_1"]["nmos"]["S"], TRACKS[("cn", "vin")][0])
label("m2", "atten", logic["dly1"]["nmos"]["G"], TRACKS[("gm", "atten")][0])
for net, name in (("vrefl", "cn"), ("vss", "cn"), ("vrefh", "cp"), ("vdd", "cp")):
    label("m2", net, max(SPANS[(name, net)]) - 0.3, TRACKS[(name, net)][0])

drawing.write("build/gds/sar_dac.gds")
