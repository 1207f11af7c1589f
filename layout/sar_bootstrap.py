#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sar_bootstrap.py  drawn bootstrapped sampling switch
# ------------------------------------------------------------------------------

import draw
from draw import db, nm

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

GAP       = 0.70    # between transistor columns
TRACK     = 0.62    # channel track pitch
Y_PMOS    = 0.0     # PMOS active bottom
Y_NMOS    = 8.20    # NMOS active top
TAB       = 1.20    # top-plate via beyond the MIM edge, clear of the bottom plate
EDGE      = 1.00    # right edge beyond the switch, where vin and vout leave

drawing = draw.Drawing("sar_bootstrap")
layout, top = drawing.layout, drawing.top
rect, square, label, place, via, tie_strip = (drawing.rect, drawing.square, drawing.label,
                                              drawing.place, drawing.via, drawing.tie_strip)

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

TRACKS, SPANS = drawing.tracks, drawing.spans
tap, draw_tracks = drawing.tap, drawing.draw_tracks


def channel(name, start, step, nets, supplies=()):
    y = start
    for net in nets:
        TRACKS[(name, net)] = (y, 0.28)
        y += step
    for net in supplies:
        TRACKS[(name, net)] = (y + 0.16 * step, 0.60)


# NMOS drains and sources above their row, PMOS ones below theirs, gates in
# between. The gate node takes the track next to each row.
channel("cn", Y_NMOS + 0.55, TRACK,
        ["gate", "vin", "pgate", "vout", "boost_b", "dis_mid", "reset_mid", "reset_bottom",
         "sample_d", "sample_1", "hold"], supplies=["vss"])
channel("gc", Y_NMOS - 1.46 - 0.45, -TRACK,
        ["gate", "vdd", "reset_bottom", "sample", "sample_1", "sample_d", "hold", "pgate"])
channel("cp", Y_PMOS - 0.55, -TRACK,
        ["gate", "pgate", "hold", "sample_1", "sample_d", "reset_bottom", "dis_mid", "vdd"],
        supplies=["vdd_tie"])
TRACKS[("cp", "boost_t")] = TRACKS[("cp", "vdd_tie")]

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------


def boxes(cell, layer):
    index = layout.layer(*draw.LAYERS[layer])
    return [shape.box for shape in cell.shapes(index).each() if shape.is_box()]


def mos(kind, w, l, gate_x, edge, sy, contact="middle"):
    """One finger placed by its gate line, gate contact on the side away from the channel.

    Narrow devices have dog-bone contacts 0.3 um high, so the contact is set
    off from the taller of the two. contact "right" puts it at the right end
    of a long gate.
    """
    cell = drawing.pcell(kind, w=f"{w}u", l=f"{l}u", ng="1")
    poly = boxes(cell, "poly")[0]
    active = boxes(cell, "activ")
    height = max(box.top for box in active) / 1000
    x0 = gate_x - (poly.left + poly.right) / 2000
    place(cell, db.Trans(0, sy < 0, nm(x0), nm(edge)))

    terminals = sorted({(box.left + box.right) / 2000 for box in boxes(cell, "m1")})
    gate = gate_x if contact == "middle" else x0 + poly.right / 1000 - 0.15
    for layer, half, low, high in (("poly", 0.15, 0.10, 0.48), ("cont", 0.08, 0.25, 0.41),
                                   ("m1", 0.08, 0.20, 0.46)):
        rect(layer, gate - half, edge + sy * (height + low), gate + half, edge + sy * (height + high))
    return {"L": x0 + terminals[0], "R": x0 + terminals[-1], "G": gate,
            "pad": edge + sy * (height + 0.46), "left": x0,
            "right": x0 + max(box.right for box in active) / 1000}


def stub(x, y_from, name, net):
    y = tap(name, net, x)
    rect("m1", x - 0.08, y_from, x + 0.08, y)
    via(x, y, "m1", "m2", ["m1"])


# NMOS row left to right: (name, w, l, left net, gate, right net). PMOS
# entries first name the NMOS column whose gate line they continue; a shared
# gate net is one straight Metal1 link through the gate channel.
NMOS = [
    ("inv_n",       0.3,  0.13, "vss",       "sample",       "hold"),
    ("dly1_n",      0.15, 0.13, "vss",       "sample",       "sample_1"),
    ("dly2_n",      0.15, 0.5,  "vss",       "sample_1",     "sample_d"),
    ("rst_nb",      0.6,  0.13, "vss",       "sample",       "reset_mid"),
    ("rst_na",      0.6,  0.13, "reset_mid", "sample_d",     "reset_bottom"),
    ("dis_pull",    0.15, 0.39, "vss",       "hold",         "dis_mid"),
    ("bottom_rst",  1.0,  0.13, "vss",       "reset_bottom", "boost_b"),
    ("pgate_start", 0.3,  0.13, "boost_b",   "sample",       "pgate"),
    ("bottom_in",   0.15, 8.0,  "boost_b",   "gate",         "vin"),
    ("pgate_hold",  0.3,  0.13, "boost_b",   "gate",         "pgate"),
    ("dis_cas",     1.0,  0.13, "dis_mid",   "vdd",          "gate"),
    ("switch",      1.0,  0.13, "vin",       "gate",         "vout"),
]
PMOS = [
    ("inv_p",    "inv_n",       0.6, 0.13, "vdd_tie",      "sample",   "hold"),
    ("dly1_p",   "dly1_n",      0.3, 0.13, "vdd_tie",      "sample",   "sample_1"),
    ("dly2_p",   "dly2_n",      0.3, 0.5,  "vdd_tie",      "sample_1", "sample_d"),
    ("rst_pa",   "rst_nb",      0.6, 0.13, "vdd_tie",      "sample",   "reset_bottom"),
    ("rst_pb",   "rst_na",      0.6, 0.13, "reset_bottom", "sample_d", "vdd_tie"),
    ("dis_ref",  "dis_pull",    0.3, 0.13, "vdd_tie",      "hold",     "dis_mid"),
    ("pgate_up", "pgate_start", 0.3, 0.13, "vdd",          "sample",   "pgate"),
    ("gate_sw",  "dis_cas",     1.0, 0.13, "boost_t",      "pgate",    "gate"),
    ("charge",   "switch",      1.0, 0.13, "boost_t",      "gate",     "vdd"),
]

nmos = {}
left = 0.0
for name, w, l, net_left, gate, net_right in NMOS:
    cell_width = l + (0.74 if w < 0.3 else 0.68)
    contact = "right" if name == "bottom_in" else "middle"
    device = mos("nmos", w, l, left + cell_width / 2, Y_NMOS, -1, contact)
    device["net"] = gate
    nmos[name] = device
    for terminal, net in (("L", net_left), ("R", net_right)):
        stub(device[terminal], Y_NMOS - 0.1, "cn", net)
    left += cell_width + GAP
x_last = left - GAP

pmos = {}
for name, column, w, l, net_left, gate, net_right in PMOS:
    device = mos("pmos", w, l, nmos[column]["G"], Y_PMOS, 1)
    device["net"] = gate
    pmos[name] = device
    for terminal, net in (("L", net_left), ("R", net_right)):
        stub(device[terminal], Y_PMOS + 0.1, "cp", net)

# pgate_up's source also holds the upper vdd track to the bottom one, for
# the charge device in the boost well
stub(pmos["pgate_up"]["L"], TRACKS[("cp", "vdd")][0], "cp", "vdd_tie")

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

linked = {column: name for name, column, *_ in PMOS}
for name, device in nmos.items():
    x = device["G"]
    partner = pmos.get(linked.get(name))
    if partner is not None and partner["net"] == device["net"]:
        rect("m1", x - 0.08, partner["pad"], x + 0.08, device["pad"])
        if ("gc", device["net"]) in TRACKS:
            via(x, tap("gc", device["net"], x), "m1", "m2", ["m1"])
        continue
    stub(x, device["pad"], "gc", device["net"])
    if partner is not None:
        stub(x, partner["pad"], "gc", partner["net"])

# ------------------------------------------------------------------------------
# Risers between the channels
# ------------------------------------------------------------------------------


def riser(net, x, names):
    levels = [tap(name, net, x) for name in names]
    rect("m3", x - 0.14, min(levels) - 0.15, x + 0.14, max(levels) + 0.15)
    for level in levels:
        via(x, level, "m2", "m3")


RISERS = {
    "hold":         (nmos["inv_n"]["R"],      ["cn", "gc", "cp"]),
    "sample_1":     (nmos["dly1_n"]["R"],     ["cn", "gc", "cp"]),
    "sample_d":     (nmos["dly2_n"]["R"],     ["cn", "gc", "cp"]),
    "reset_bottom": (nmos["rst_na"]["R"],     ["cn", "gc", "cp"]),
    "dis_mid":      (nmos["dis_pull"]["R"],   ["cn", "cp"]),
    "pgate":        (nmos["pgate_start"]["R"], ["cn", "gc", "cp"]),
    "gate":         (nmos["dis_cas"]["R"],    ["cn", "gc", "cp"]),
    "vdd":          (nmos["pgate_hold"]["L"], ["gc", "cp"]),
}
for net, (x, names) in RISERS.items():
    riser(net, x, names)

# ------------------------------------------------------------------------------
# Wells and ties
# ------------------------------------------------------------------------------

# Xcharge and Xgate_sw have their body on boost_t, which rises above vdd, so
# they sit in a well of their own tied to boost_t.
x_left = -0.6
x_right = x_last + EDGE
y_tie = TRACKS[("cp", "vdd_tie")][0]
vdd_end = pmos["pgate_up"]["right"] + 0.6
boost_start = pmos["gate_sw"]["left"] - 0.6
boost_end = pmos["charge"]["right"] + 0.6
for low, high in ((x_left - 0.3, vdd_end), (boost_start, boost_end)):
    rect("nwell", low, y_tie - 0.6, high, Y_PMOS + 1.75)
    rect("psd", low + 0.3, Y_PMOS - 0.3, high - 0.3, Y_PMOS + 1.3)
    tie_strip(low + 0.3, high - 0.3, y_tie, False)
tap("cp", "vdd_tie", x_left)
tap("cp", "vdd_tie", vdd_end - 0.3)
tap("cp", "boost_t", boost_start + 0.3)
tap("cp", "boost_t", boost_end - 0.3)
tie_strip(x_left, x_right - 0.2, TRACKS[("cn", "vss")][0], True)
tap("cn", "vss", x_left)
tap("cn", "vss", x_right - 0.2)

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------


def capacitor(size, x, y):
    cell = drawing.pcell("cmim", w=f"{size}u", l=f"{size}u")
    place(cell, db.Trans(nm(x), nm(y)))


def top_tab(x, y_mim):
    """TopMetal1 tab below the plate, down to Metal5 clear of the bottom plate."""
    y = y_mim - TAB
    rect("tm1", x - 0.82, y - 0.63, x + 0.82, y_mim + 0.5)
    square("topvia1", x, y, 0.42)
    square("m5", x, y, 0.62)
    square("via4", x, y, 0.19)
    return y


def drop(x, y1, y2, width=0.28):
    rect("m4", x - width / 2, min(y1, y2) - 0.2, x + width / 2, max(y1, y2) + 0.2)


Y_MIM = TRACKS[("cn", "vss")][0] + 1.6
y_vss = TRACKS[("cn", "vss")][0]

# delay and discharge capacitors: top plates onto the tops of their risers,
# bottom plates to the vss strip
for size, net in ((3.5, "sample_d"), (2.6, "dis_mid")):
    x = RISERS[net][0]
    capacitor(size, x - size / 2, Y_MIM)
    y = top_tab(x, Y_MIM)
    level = TRACKS[("cn", net)][0]
    drop(x, y, level)
    square("via3", x, level, 0.19)
    x_bottom = x - size / 2 + 0.4
    square("via4", x_bottom, Y_MIM - 0.3, 0.19)
    drop(x_bottom, Y_MIM - 0.3, y_vss)
    via(x_bottom, tap("cn", "vss", x_bottom), "m2", "m4", ["m3"])

# Boost capacitor above the boost devices: its bottom plate straight down to
# boost_b, its top plate over the rows to the boost_t strip of the well tie.
BOOST = 11.5
x_boost = nmos["switch"]["right"] + 0.35 - BOOST
capacitor(BOOST, x_boost, Y_MIM)
x = pmos["charge"]["L"]
y = top_tab(x, Y_MIM)
drop(x, y, y_tie)
via(x, tap("cp", "boost_t", x), "m2", "m4", ["m3"])

x = (nmos["bottom_in"]["L"] + nmos["bottom_in"]["R"]) / 2 + 1.5
square("via4", x, Y_MIM - 0.3, 0.19)
drop(x, Y_MIM - 0.3, TRACKS[("cn", "boost_b")][0])
via(x, tap("cn", "boost_b", x), "m2", "m4", ["m3"])

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# vout on TopMetal1 and vin on Metal5, both at the right edge next to the switch
x = x_right - 0.82
y = tap("cn", "vout", x)
via(x, y, "m2", "m5", ["m3", "m4"])
square("m5", x, y, 0.62)
square("topvia1", x, y, 0.42)
rect("tm1", x_right - 1.64, y - 0.82, x_right, y + 0.82)
label("tm1", "vout", x, y)

y = tap("cn", "vin", x)
via(x, y, "m2", "m5", ["m3", "m4"])
rect("m5", x - 0.3, y - 0.3, x_right, y + 0.3)
label("m5", "vin", x_right - 0.3, y)

draw_tracks()
label("m2", "sample", min(SPANS[("gc", "sample")]), TRACKS[("gc", "sample")][0])
label("m2", "vdd", x_left, y_tie)
label("m2", "vss", x_left, y_vss)

drawing.write("build/gds/sar_bootstrap.gds")
