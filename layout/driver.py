# Line driver layout: kit PCells placed by rows, wires drawn per net.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/driver.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "driver.gds")

# Layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
TEXT_PURPOSE = 25

# Pitches (um)
GRID = 0.005
# Cuts stand 0.29 um apart, which arrays of more than 3 by 3 need (V1.b1 and its like).
CUT, CUT_PITCH, CUT_MARGIN = 0.19, 0.48, 0.05
TOP_CUT, TOP_CUT_PITCH, TOP_CUT_MARGIN = 0.42, 0.84, 0.42
CONTACT, CONTACT_PITCH = 0.16, 0.36

layout = pya.Layout()
layout.dbu = 0.001


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def layer(name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(name)).insert(box)
    return box


def label(cell, metal, text, x, y):
    number, _ = LAYERS[metal]
    cell.shapes(layout.layer(number, TEXT_PURPOSE)).insert(pya.DText(text, snap(x), snap(y)))


def cuts(cell, name, box, size, pitch, margin):
    columns = max(1, int((box.width() - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((box.height() - 2 * margin - size) / pitch + 1e-6) + 1)
    x0 = box.center().x - ((columns - 1) * pitch + size) / 2
    y0 = box.center().y - ((rows - 1) * pitch + size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(x0 + column * pitch), snap(y0 + row * pitch)
            rect(cell, name, x, y, x + size, y + size)


def via(cell, x1, y1, x2, y2, bottom, top):
    """Metal on every level from bottom to top over the box, with cut arrays between them."""
    low, high = METALS.index(bottom), METALS.index(top)
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    for level in range(low, high + 1):
        rect(cell, METALS[level], box.left, box.bottom, box.right, box.top)
    for level in range(low, high):
        if CUTS[level] == "TopVia1":
            cuts(cell, "TopVia1", box, TOP_CUT, TOP_CUT_PITCH, TOP_CUT_MARGIN)
        else:
            cuts(cell, CUTS[level], box, CUT, CUT_PITCH, CUT_MARGIN)
    return box


def place(cell, device, params, x, y, rotate=0):
    pcell = layout.create_cell(device, "SG13_dev", params)
    trans = pya.DCplxTrans(1, rotate, False, snap(x), snap(y))
    cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
    return pcell, trans


def shapes_of(pcell, trans, name):
    region = pya.Region(pcell.begin_shapes_rec(layer(name)))
    region.merge()
    boxes = [trans * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


class Mos:
    """A MOS PCell with its fingers joined: sources on a Metal1 bus below, drains on a Metal2 bar
    across the middle, gates on a poly bar with a Metal1 strap above."""

    def __init__(self, cell, device, w, l, ng, x, y, source_bus=0.4):
        self.pcell, trans = place(cell, device, {"w": w, "l": l, "ng": ng}, x, y)
        stripes = shapes_of(self.pcell, trans, "Metal1")
        fingers = shapes_of(self.pcell, trans, "GatPoly")
        height = stripes[0].height()
        bottom, top = stripes[0].bottom, stripes[0].top

        # gate strap
        centre = (fingers[0].left + fingers[-1].right) / 2
        left, right = min(fingers[0].left, centre - 0.16), max(fingers[-1].right, centre + 0.16)
        rect(cell, "GatPoly", left, top + 0.18, right, top + 0.62)
        contacts = pya.DBox(left, top + 0.32, right, top + 0.48)
        count = max(1, int((contacts.width() - 0.2 - CONTACT) / CONTACT_PITCH) + 1)
        start = contacts.center().x - ((count - 1) * CONTACT_PITCH + CONTACT) / 2
        for n in range(count):
            rect(cell, "Cont", start + n * CONTACT_PITCH, top + 0.32, start + n * CONTACT_PITCH + CONTACT, top + 0.48)
        self.gate = rect(cell, "Metal1", start - 0.05, top + 0.27, start + (count - 1) * CONTACT_PITCH + CONTACT + 0.05, top + 0.53)

        # source bus
        sources, drains = stripes[0::2], stripes[1::2]
        for stripe in sources:
            rect(cell, "Metal1", stripe.left, bottom - 0.3, stripe.right, bottom)
        self.source = rect(cell, "Metal1", sources[0].left, bottom - 0.3 - source_bus, sources[-1].right, bottom - 0.3)

        # drain bar
        band = height - 0.2
        middle = (bottom + top) / 2
        for stripe in drains:
            centre = stripe.center().x
            pad = rect(cell, "Metal1", centre - 0.145, middle - band / 2, centre + 0.145, middle + band / 2)
            cuts(cell, "Via1", pad, CUT, CUT_PITCH, CUT_MARGIN)
        self.drain = rect(cell, "Metal2", drains[0].center().x - 0.145, middle - band / 2,
                          drains[-1].center().x + 0.145, middle + band / 2)
        self.left = min(stripes[0].left, fingers[0].left)
        self.right = max(stripes[-1].right, fingers[-1].right)
        self.box = pya.DBox(self.left, self.source.bottom, self.right, self.gate.top)


class Npn:
    """npn13G2: collector strap on Metal1 above, base on Metal1 below, emitter on Metal2 in the middle."""

    def __init__(self, cell, nx, x, y):
        self.pcell, trans = place(cell, "npn13G2", {"Nx": nx}, x, y)
        metal1 = shapes_of(self.pcell, trans, "Metal1")
        straps = sorted([box for box in metal1 if box.height() < 0.5], key=lambda box: box.bottom)
        self.base, self.collector = straps[0], straps[-1]
        self.emitter = shapes_of(self.pcell, trans, "Metal2")[0]
        self.box = shapes_of(self.pcell, trans, "pSD")[0]


def ptap(cell, x1, y1, x2, y2):
    """Substrate tie with its Metal1 over the whole strip."""
    width, height = snap(x2 - x1), snap(y2 - y1)
    pcell, trans = place(cell, "ptap1", {"w": f"{width:g}u", "l": f"{height:g}u"}, x1, y1)
    metal = shapes_of(pcell, trans, "Metal1")[0]
    return rect(cell, "Metal1", metal.left, metal.bottom, metal.right, metal.top)


def rppd(cell, w, l, x, y):
    pcell, trans = place(cell, "rppd", {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y)
    heads = shapes_of(pcell, trans, "Metal1")
    return heads[0], heads[-1]


# driver_follower: npn on top, cascode, tail and switch below it. Metal3 tracks cross the cell at
# fixed heights, so that followers placed side by side share them.
FOLLOWER = {"left": -5.4, "exit": 5.3, "exit_y": (-4.9, -4.3), "tap": (4.05, 4.85), "bottom": -26.1, "top": 3.78}
TRACKS = {}


def track(cell, net, box, left, right, tracks=None):
    """A Metal3 track across the cell at the height of box, tied down to its Metal1 there."""
    via(cell, box.left, box.bottom, box.right, box.top, "Metal1", "Metal3")
    if tracks is not None:
        tracks.setdefault(net, []).append((box.bottom, box.top))
    return rect(cell, "Metal3", left, box.bottom, right, box.top)


def follower():
    cell = layout.create_cell("driver_follower")
    left, right = FOLLOWER["left"], FOLLOWER["exit"] + 0.6
    q = Npn(cell, 1, 0, 0)
    cascode = Mos(cell, "nmosHV", "40u", "0.45u", 8, -3.47, -11.5, source_bus=0.5)
    switch = Mos(cell, "nmos", "15u", "0.13u", 3, -0.915, -19.0, source_bus=0.5)
    tail = Mos(cell, "nmos", "15u", "0.5u", 6, -2.79, -24.1, source_bus=0.6)

    # e: emitter down to the cascode drain, and out to the right
    rect(cell, "Metal2", -0.5, cascode.drain.bottom, 0.5, q.emitter.bottom + 0.1)
    rect(cell, "Metal2", -0.5, FOLLOWER["exit_y"][0], FOLLOWER["exit"] + 0.6, FOLLOWER["exit_y"][1])
    # c: cascode source to the switch drain
    via(cell, -0.5, cascode.source.bottom, 0.5, cascode.source.top, "Metal1", "Metal2")
    rect(cell, "Metal2", -0.5, switch.drain.bottom, 0.5, cascode.source.top)
    # s: switch source to the mirror drain
    via(cell, -0.5, switch.source.bottom, 0.5, switch.source.top, "Metal1", "Metal2")
    rect(cell, "Metal2", -0.5, tail.drain.bottom, 0.5, switch.source.top)

    # substrate ties: a strip beside every device, and a row under the mirror
    low, high = FOLLOWER["tap"]
    side = ptap(cell, low, FOLLOWER["bottom"], high, FOLLOWER["top"])
    tie = ptap(cell, -4.5, FOLLOWER["bottom"], low, FOLLOWER["bottom"] + 0.8)
    rect(cell, "Metal1", tail.source.left, tie.top, tail.source.right, tail.source.bottom)
    rect(cell, "Metal1", tie.right, tie.bottom, side.left, tie.top)
    gnd = track(cell, "gnd", pya.DBox(-4.3, tie.bottom, -3.7, tie.top), left, right, TRACKS)

    # gates out to the left, each on its own track
    pads = {}
    for net, mos in (("cascode", cascode), ("bias", tail), ("tail_en", switch)):
        middle = mos.gate.center().y
        rect(cell, "Metal1", -4.5, mos.gate.bottom, mos.gate.left, mos.gate.top)
        pads[net] = track(cell, net, pya.DBox(-4.5, middle - 0.3, -3.8, middle + 0.3), left, right, TRACKS)

    # collector up to the vcc track
    vcc = track(cell, "vcc", pya.DBox(-0.9, q.collector.bottom + 0.04, 0.9, q.collector.bottom + 0.64), left, right, TRACKS)
    rect(cell, "Metal1", -0.9, q.collector.bottom, 0.9, q.collector.bottom + 0.64)

    # base out to the left, up to Metal4
    rect(cell, "Metal1", left, q.base.bottom, q.base.left, q.base.top)
    middle = q.base.center().y
    base = via(cell, left, middle - 0.3, left + 0.6, middle + 0.3, "Metal1", "Metal4")

    label(cell, "Metal4", "b", base.center().x, base.center().y)
    label(cell, "Metal2", "e", q.emitter.center().x, q.emitter.center().y)
    label(cell, "Metal3", "vcc", vcc.center().x, vcc.center().y)
    for net, pad in pads.items():
        label(cell, "Metal3", net, pad.left + 0.3, pad.center().y)
    label(cell, "Metal3", "gnd", gnd.left + 0.3, gnd.center().y)
    return cell


def head_via(cell, head, upward, metal):
    """A via on a resistor head, grown away from the body to hold the upper metals' least area."""
    low, high = (head.bottom, head.top + 0.2) if upward else (head.bottom - 0.2, head.top)
    rect(cell, "Metal1", head.left, low, head.right, high)
    return via(cell, head.left, low, head.right, high, "Metal1", metal)


def chain(cell, w, length, count, x, y, pitch=1.5, start=1):
    """rppd segments in series, side by side, entered at the top (start=1) or bottom (0) head of
    the first. Returns the free heads (first, last) of the chain."""
    heads = [rppd(cell, w, length, x + n * pitch, y) for n in range(count)]
    for n in range(count - 1):
        end = (n + 1 + start) % 2
        one, other = heads[n][end], heads[n + 1][end]
        rect(cell, "Metal1", min(one.left, other.left), one.bottom, max(one.right, other.right), one.top)
    return heads[0][start], heads[-1][(start + count) % 2]


def keeper(cell, switch, x):
    """The long hv nmos that holds an idle emitter node: beside the hv switch, its gate strap joined to
    its drain, its drain to the switch's drain bar and its source to the switch's source bus."""
    y = switch.source.top + 0.3
    keep = Mos(cell, "nmosHV", "0.5u", "4u", 1, x, y, source_bus=0.6)
    rect(cell, "Metal1", keep.gate.left, keep.gate.bottom, keep.drain.right, keep.gate.top)
    rect(cell, "Metal1", keep.drain.left, keep.drain.bottom, keep.drain.right, keep.gate.top)
    rect(cell, "Metal1", switch.source.right, keep.source.bottom, keep.source.left, keep.source.top)
    rect(cell, "Metal2", switch.drain.right - 0.3, keep.drain.bottom, keep.drain.right, keep.drain.top)
    # one thick-oxide region with the switch's (TGO.e)
    rect(cell, "ThickGateOx", switch.right, y - 0.52, keep.left, y + 1.02)
    return keep


def placed(cell, child, x, y=0.0):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DCplxTrans(1, 0, False, x, y)))


# driver_leg: its two followers upside down at the foot, so that the inputs arrive next to their
# bases; the tail and switch above them, and the output pair on top. Tracks span the whole pitch,
# so that legs side by side join their supplies and biases.
PITCH = 40.0
LEG_TRACKS = {}
LEG = {"half": PITCH / 2, "follower": 7.0, "follower_y": -36.0, "pair": 4.5, "pair_y": 9.0, "top": 14.0,
       "bottom": -40.0}


def upside_down(cell, child, x, y, mirror=False):
    """The follower turned over the x axis, and also over the y axis where mirror is set."""
    turn = pya.DCplxTrans(1, 180, False, x, y) if mirror else pya.DCplxTrans(1, 0, True, x, y)
    cell.insert(pya.DCellInstArray(child.cell_index(), turn))


def follower_rows(y):
    """The followers' tracks as they lie when turned over at height y: {net: [(low, high)]}."""
    return {net: [(y - high, y - low) for low, high in heights] for net, heights in TRACKS.items()}


def leg(child):
    cell = layout.create_cell("driver_leg")
    half, spread, base_y = LEG["half"], LEG["follower"], LEG["follower_y"]
    upside_down(cell, child, -spread, base_y)
    upside_down(cell, child, spread, base_y, mirror=True)
    rows = follower_rows(base_y)
    for net, heights in rows.items():
        for low, high in heights:
            rect(cell, "Metal3", -half, low, half, high)

    # output pair, one Nx=2 device a side
    qa = Npn(cell, 2, -LEG["pair"] - 0.925, LEG["pair_y"])
    qb = Npn(cell, 2, LEG["pair"] - 0.925, LEG["pair_y"])
    rect(cell, "Metal2", qa.emitter.right, qa.emitter.bottom + 0.3, qb.emitter.left, qa.emitter.top - 0.2)

    # fp and fn up to the bases on Metal4, past the tail and switch
    exit_low, exit_high = sorted(base_y - y for y in FOLLOWER["exit_y"])
    riser = spread - FOLLOWER["exit"] - 0.6
    for q, sign in ((qa, -1), (qb, 1)):
        x1, x2 = sorted((sign * riser, sign * (riser + 0.6)))
        via(cell, x1, exit_low, x2, exit_high, "Metal2", "Metal4")
        rect(cell, "Metal4", x1, exit_low, x2, q.base.top + 0.18)
        pad = via(cell, x1, q.base.top + 0.18 - 0.6, x2, q.base.top + 0.18, "Metal1", "Metal4")
        if sign < 0:
            rect(cell, "Metal1", q.base.right, q.base.bottom, pad.right, q.base.top)
        else:
            rect(cell, "Metal1", pad.left, q.base.bottom, q.base.left, q.base.top)

    # collectors up to the pad trunks: padn on Metal4, padp on Metal3
    for q, net, metal in ((qa, "padn", "Metal4"), (qb, "padp", "Metal3")):
        c = q.collector
        rect(cell, "Metal1", c.left, c.bottom, c.right, c.bottom + 1.1)
        via(cell, c.left, c.bottom + 0.1, c.right, c.bottom + 1.1, "Metal1", metal)
        rect(cell, metal, c.left, c.bottom + 0.1, c.right, LEG["top"])
        label(cell, metal, net, c.center().x, LEG["top"] - 0.5)

    # substrate row over the followers, then mirror and hv switch
    floor = ptap(cell, -half + 0.5, -9.2, half - 0.5, -8.4)
    tail = Mos(cell, "nmos", "80u", "0.5u", 32, -14.09, -6.1, source_bus=0.6)
    switch = Mos(cell, "nmosHV", "120u", "0.45u", 24, -10.11, -1.5, source_bus=0.6)
    keeper(cell, switch, 10.6)
    # e and s carry the leg's 3.2 mA, which takes 1.6 um of Metal2 at 2 mA/um
    rect(cell, "Metal2", -0.85, switch.drain.bottom, 0.85, qa.emitter.top - 0.2)
    via(cell, -1.0, switch.source.bottom, 1.0, switch.source.top, "Metal1", "Metal2")
    rect(cell, "Metal2", -1.0, tail.drain.bottom, 1.0, switch.source.top)
    own = {}
    for net, mos in (("bias", tail), ("tail_hv", switch)):
        middle = mos.gate.center().y
        rect(cell, "Metal1", mos.left - 1.2, mos.gate.bottom, mos.gate.left, mos.gate.top)
        own[net] = track(cell, net, pya.DBox(mos.left - 1.2, middle - 0.3, mos.left - 0.6, middle + 0.3), -half, half)

    # gnd: mirror source down to the substrate row
    rect(cell, "Metal1", tail.source.left, floor.top, tail.source.right, tail.source.bottom)
    own["gnd"] = track(cell, "gnd", pya.DBox(-half + 1.0, floor.bottom, -half + 1.6, floor.top), -half, half)

    # stacks up to the Metal5 supply rails that the top cell draws over the row, clear of fp and fn
    for sign in (-1, 1):
        x1, x2 = sorted((sign * 2.0, sign * 3.5))
        via(cell, x1, floor.bottom, x2, tail.source.top, "Metal1", "Metal5")
        low, high = rows["vcc"][0]
        via(cell, sign * 8.5, low, sign * 10.5, high, "Metal3", "Metal5")

    # ties beside the pair, brought out on Metal2 to the gnd straps
    for sign in (-1, 1):
        x = sign * (qa.box.width() / 2 + LEG["pair"] + 0.6)
        strip = ptap(cell, min(x, x + sign * 0.8), qa.box.bottom, max(x, x + sign * 0.8), qa.box.top)
        y = qa.box.bottom + 0.6
        via(cell, strip.left, y, strip.right, y + 0.6, "Metal1", "Metal2")
        rect(cell, "Metal2", strip.center().x, y, sign * (half - 0.4), y + 0.6)
        via(cell, sign * (half - 1.2), y, sign * (half - 0.4), y + 0.6, "Metal2", "Metal4")

    # Metal4 straps join each net's tracks
    straps = {"gnd": [(-half + 0.4, -half + 1.2), (half - 1.2, half - 0.4)], "bias": [(half - 3.0, half - 2.4)]}
    for net, places in straps.items():
        heights = rows[net] + [(own[net].bottom, own[net].top)]
        low, high = min(h[0] for h in heights), max(h[1] for h in heights)
        if net == "gnd":
            high = max(high, qa.box.bottom + 1.2)
        for x1, x2 in places:
            rect(cell, "Metal4", x1, low, x2, high)
            for bottom, top in heights:
                via(cell, x1, bottom, x2, top, "Metal3", "Metal4")

    # inputs up to the follower bases on Metal4
    base = FOLLOWER["left"] - spread
    for net, sign in (("inp", -1), ("inn", 1)):
        x1, x2 = sorted((sign * -base, sign * -(base + 0.6)))
        rect(cell, "Metal4", x1, LEG["bottom"], x2, base_y + 1.44)
        label(cell, "Metal4", net, (x1 + x2) / 2, LEG["bottom"] + 0.5)

    LEG_TRACKS.update({net: list(heights) for net, heights in rows.items()})
    for net in ("bias", "gnd"):
        LEG_TRACKS[net].append((own[net].bottom, own[net].top))
    LEG_TRACKS["tail_hv"] = [(own["tail_hv"].bottom, own["tail_hv"].top)]
    for net in ("vcc", "cascode", "tail_en"):
        low, high = rows[net][0]
        label(cell, "Metal3", net, -half + 0.5, (low + high) / 2)
    for net in ("bias", "tail_hv", "gnd"):
        label(cell, "Metal3", net, -half + 0.5, own[net].center().y)
    return cell


# driver_shift: one row of six devices between a channel of nets above and the rails below
SHIFT = {"rails": {"gnd": (-1.9, -1.1), "vdd": (-2.9, -2.3), "vcc": (-3.9, -3.3)},
         "lines": {"en": (3.4, 3.8), "enb": (4.3, 4.7), "pg": (5.2, 5.6), "pgb": (6.1, 6.5)},
         "left": -2.0, "right": 16.5}


def gate_pad(cell, mos):
    """The gate strap carried to the left of the device, with a Metal1-Metal2 pad there."""
    x = mos.left - 0.75
    rect(cell, "Metal1", x, mos.gate.bottom, mos.gate.right, mos.gate.top)
    return via(cell, x, mos.gate.bottom, x + 0.6, mos.gate.bottom + 0.4, "Metal1", "Metal2")


def up_to_line(cell, x1, x2, y, net, lines):
    low, high = lines[net]
    rect(cell, "Metal2", x1, y, x2, high)
    via(cell, x1, low, x2, high, "Metal2", "Metal3")


def source_down(cell, mos, source, floor, rails):
    bus = mos.source
    x1, x2 = bus.center().x - 0.15, bus.center().x + 0.15
    if source == "gnd":
        rect(cell, "Metal1", x1, floor.top, x2, bus.top)
    else:
        via(cell, x1, bus.bottom, x2, bus.top, "Metal1", "Metal2")
        low, high = rails[source]
        rect(cell, "Metal2", x1, low, x2, bus.top)
        via(cell, x1, low, x2, high, "Metal2", "Metal3")


def shift():
    cell = layout.create_cell("driver_shift")
    lines, rails = SHIFT["lines"], SHIFT["rails"]
    left, right = SHIFT["left"], SHIFT["right"]
    devices = {
        "invp": (Mos(cell, "pmos", "1u", "0.13u", 1, 0.0, 0.0), "en", "enb", "vdd"),
        "invn": (Mos(cell, "nmos", "0.5u", "0.13u", 1, 2.6, 0.0), "en", "enb", "gnd"),
        "pullp": (Mos(cell, "nmosHV", "2u", "0.45u", 1, 4.6, 0.0), "en", "pg", "gnd"),
        "pulln": (Mos(cell, "nmosHV", "2u", "0.45u", 1, 7.2, 0.0), "enb", "pgb", "gnd"),
        "latchp": (Mos(cell, "pmosHV", "0.5u", "0.4u", 1, 10.3, 0.0), "pgb", "pg", "vcc"),
        "latchn": (Mos(cell, "pmosHV", "0.5u", "0.4u", 1, 12.6, 0.0), "pg", "pgb", "vcc"),
    }
    for net, (low, high) in {**lines, **rails}.items():
        rect(cell, "Metal3", left, low, right, high)

    # wells: the inverter's on vdd, the latch's on vcc
    place(cell, "ntap1", {"w": "1u", "l": "1u"}, -1.5, 0.0)
    place(cell, "ntap1", {"w": "1u", "l": "1u"}, 14.8, 0.0)
    rect(cell, "NWell", -1.74, -0.31, 0.0, 1.24)
    rect(cell, "NWell", 14.0, -0.62, 15.04, 1.12)
    for x, net in ((-1.0, "vdd"), (15.3, "vcc")):
        via(cell, x - 0.3, 0.2, x + 0.3, 0.8, "Metal1", "Metal2")
        rect(cell, "Metal2", x - 0.3, rails[net][0], x + 0.3, 0.8)
        via(cell, x - 0.3, rails[net][0], x + 0.3, rails[net][1], "Metal2", "Metal3")
    floor = ptap(cell, 2.3, -1.9, 9.0, -1.1)
    via(cell, floor.left, floor.bottom, floor.left + 0.6, floor.top, "Metal1", "Metal3")

    for name, (mos, gate, drain, source) in devices.items():
        # gate and drain up into the channel, source down to its rail
        pad = gate_pad(cell, mos)
        stripe = mos.drain
        up_to_line(cell, pad.left, pad.right, pad.bottom, gate, lines)
        up_to_line(cell, stripe.left, stripe.right, stripe.bottom, drain, lines)
        source_down(cell, mos, source, floor, rails)

    for net in ("en", "pg"):
        label(cell, "Metal3", net, left + 0.3, sum(lines[net]) / 2)
    for net in rails:
        label(cell, "Metal3", net, left + 0.3, sum(rails[net]) / 2)
    return cell


# driver_enable: four hv devices in a row under one thick-oxide region, lines above and rails below,
# and the reference detector's sg13_lv row over those lines
ENABLE = {"rails": {"gnd": (-1.9, -1.1), "vcc": (-2.9, -2.3)}, "held": (-3.9, -3.3),
          "lines": {"tail_hvb": (11.2, 11.6), "tail_hv": (12.1, 12.5), "tail_en": (13.0, 13.4)},
          "left": -2.0, "right": 17.5}
# reference detector: a row of sg13_lv devices over the enable's lines, with its own rails and lines
READY = {"row": 17.0, "rails": {"gnd": (15.1, 15.9), "vdd": (14.1, 14.7)},
         "lines": {"ib": (24.0, 24.4), "sense": (24.9, 25.3), "ib_ok": (25.8, 26.2), "held": (26.7, 27.1)},
         "strap": (-1.6, -1.0), "right": 22.0}


def enable():
    cell = layout.create_cell("driver_enable")
    lines, rails = ENABLE["lines"], ENABLE["rails"]
    left, right = ENABLE["left"], ENABLE["right"]
    devices = {
        "down": (Mos(cell, "nmosHV", "10u", "0.45u", 2, 0.0, 0.0), "tail_en", "tail_hvb", "gnd"),
        "bufn": (Mos(cell, "nmosHV", "10u", "0.45u", 2, 3.0, 0.0), "tail_hvb", "tail_hv", "gnd"),
        "up": (Mos(cell, "pmosHV", "1u", "1u", 1, 7.4, 0.0), "gnd", "tail_hvb", "vcc"),
        "bufp": (Mos(cell, "pmosHV", "40u", "0.4u", 4, 10.4, 0.0), "tail_hvb", "tail_hv", "vcc"),
    }
    for net, (low, high) in {**lines, **rails}.items():
        rect(cell, "Metal3", left, low, right, high)
    rect(cell, "ThickGateOx", -0.27, -0.62, 14.44, 10.62)

    # one well for both pmos, tied to vcc at the right
    place(cell, "ntap1", {"w": "1u", "l": "5u"}, 15.2, 0.0)
    rect(cell, "NWell", 6.78, -0.62, 16.44, 10.62)
    via(cell, 15.4, 0.2, 16.0, 0.8, "Metal1", "Metal2")
    rect(cell, "Metal2", 15.4, rails["vcc"][0], 16.0, 0.8)
    via(cell, 15.4, rails["vcc"][0], 16.0, rails["vcc"][1], "Metal2", "Metal3")
    floor = ptap(cell, -0.5, -1.9, 5.5, -1.1)
    via(cell, floor.left, floor.bottom, floor.left + 0.6, floor.top, "Metal1", "Metal3")

    # the pull-down's source goes to held, under the detector's switch
    low, high = ENABLE["held"]
    strap_left, strap_right = READY["strap"]
    rect(cell, "Metal3", strap_left, low, devices["down"][0].source.right, high)
    via(cell, strap_left, low, strap_right, high, "Metal3", "Metal4")
    sources = {**rails, "held": ENABLE["held"]}
    devices["down"] = devices["down"][:3] + ("held",)
    for mos, gate, drain, source in devices.values():
        gate_drive(cell, mos, gate, drain, source, lines, rails, floor, sources)

    ready(cell)
    for net in lines:
        label(cell, "Metal3", net, right - 0.3, sum(lines[net]) / 2)
    for net in rails:
        label(cell, "Metal3", net, right - 0.3, sum(rails[net]) / 2)
    return cell


def gate_drive(cell, mos, gate, drain, source, lines, rails, floor, sources):
    """Gate and drain up to their lines (a gate on a rail jogs left and down to it), source down."""
    pad = gate_pad(cell, mos)
    stripe = mos.drain
    if gate in rails:
        low, high = rails[gate]
        rect(cell, "Metal2", pad.left - 0.9, pad.bottom, pad.right, pad.top)
        rect(cell, "Metal2", pad.left - 0.9, low, pad.left - 0.3, pad.top)
        via(cell, pad.left - 0.9, low, pad.left - 0.3, high, "Metal2", "Metal3")
    else:
        up_to_line(cell, pad.left, pad.right, pad.bottom, gate, lines)
    up_to_line(cell, stripe.left, stripe.right, stripe.bottom, drain, lines)
    source_down(cell, mos, source, floor, sources)


def ready(cell):
    """ib_ok: a copy of ib against a weak pull-up, then an inverter, which gates the enable's
    pull-down through held."""
    y = READY["row"]
    lines, rails = READY["lines"], READY["rails"]
    left, right = ENABLE["left"], READY["right"]
    for net, (low, high) in {**lines, **rails}.items():
        rect(cell, "Metal3", left, low, right, high)
    devices = {
        "pull": (Mos(cell, "pmos", "0.5u", "4u", 1, 0.9, y), "gnd", "sense", "vdd"),
        "okp": (Mos(cell, "pmos", "1u", "0.13u", 1, 6.8, y), "sense", "ib_ok", "vdd"),
        "okn": (Mos(cell, "nmos", "0.5u", "0.13u", 1, 15.8, y), "sense", "ib_ok", "gnd"),
        "held": (Mos(cell, "nmos", "20u", "0.13u", 4, 18.2, y), "ib_ok", "held", "gnd"),
    }
    copy = Mos(cell, "nmos", "2.5u", "0.5u", 1, 11.0, y)
    switch = Mos(cell, "nmos", "1u", "0.13u", 1, 13.4, y)

    # one well for both pmos, tied to vdd at its right
    place(cell, "ntap1", {"w": "1u", "l": "1u"}, 8.6, y)
    rect(cell, "NWell", 0.0, y - 0.31, 9.84, y + 1.31)
    via(cell, 8.8, y + 0.2, 9.4, y + 0.8, "Metal1", "Metal2")
    low, high = rails["vdd"]
    rect(cell, "Metal2", 8.8, low, 9.4, y + 0.8)
    via(cell, 8.8, low, 9.4, high, "Metal2", "Metal3")
    floor = ptap(cell, 10.6, y - 1.9, 21.6, y - 1.1)
    via(cell, floor.right - 0.6, floor.bottom, floor.right, floor.top, "Metal1", "Metal3")

    for mos, gate, drain, source in devices.values():
        gate_drive(cell, mos, gate, drain, source, lines, rails, floor, rails)

    # copy over its tail_en switch: the copy's source bus across on Metal3 to the switch's drain bar,
    # and the switch's gate down to the enable's tail_en line
    up_to_line(cell, copy.drain.left, copy.drain.right, copy.drain.bottom, "sense", lines)
    pad = gate_pad(cell, copy)
    up_to_line(cell, pad.left, pad.right, pad.bottom, "ib", lines)
    bus = copy.source
    via(cell, bus.right - 0.4, bus.bottom, bus.right, bus.top, "Metal1", "Metal3")
    rect(cell, "Metal3", bus.right - 0.4, bus.bottom, switch.drain.right, bus.top)
    via(cell, switch.drain.left, bus.bottom, switch.drain.right, bus.top, "Metal2", "Metal3")
    rect(cell, "Metal2", switch.drain.left, bus.bottom, switch.drain.right, switch.drain.top)
    pad = gate_pad(cell, switch)
    low, high = ENABLE["lines"]["tail_en"]
    rect(cell, "Metal2", pad.left, low, pad.right, pad.top)
    via(cell, pad.left, low, pad.right, high, "Metal2", "Metal3")
    source_down(cell, switch, "gnd", floor, rails)

    # held down to the enable's pull-down
    low, high = lines["held"]
    strap_left, strap_right = READY["strap"]
    rect(cell, "Metal4", strap_left, ENABLE["held"][0], strap_right, high)
    via(cell, strap_left, low, strap_right, high, "Metal3", "Metal4")
    label(cell, "Metal3", "ib", right - 0.3, sum(lines["ib"]) / 2)
    for net in rails:
        label(cell, "Metal3", net, right - 0.3, sum(rails[net]) / 2)


# driver_pre: load switches on top, the pair, then hv switch, code switch and mirror down the middle.
# Bleeders and the trickle run as rppd chains down both sides; the Metal3 tracks of shared nets span the pitch.
PRE = {"floor": -5.0, "tracks": {"bias": (3.2, 3.8), "tail_hv": (17.1, 17.7), "inp": (20.6, 21.2),
       "inn": (22.4, 23.0), "gnd": (26.4, 27.0), "vcc": (31.5, 32.1)}, "out": (29.0, 29.6), "riser": 11.8, "top": 38.6}


PRE_TRACKS = {}


def pre():
    cell = layout.create_cell("driver_pre")
    half, tracks = PITCH / 2, PRE["tracks"]
    for net, (low, high) in tracks.items():
        rect(cell, "Metal3", -half, low, half, high)

    # mirror, code switch, hv switch and pair up the middle
    tail = Mos(cell, "nmos", "40u", "0.5u", 16, -7.045, 0.6, source_bus=0.6)
    enable = Mos(cell, "nmos", "80u", "0.13u", 16, -4.095, 5.0, source_bus=0.6)
    gated = Mos(cell, "nmosHV", "20u", "0.45u", 4, -1.77, 12.0, source_bus=0.6)
    keeper(cell, gated, 2.3)
    for upper, lower in ((gated, enable), (enable, tail)):
        via(cell, -0.5, upper.source.bottom, 0.5, upper.source.top, "Metal1", "Metal2")
        rect(cell, "Metal2", -0.5, lower.drain.bottom, 0.5, upper.source.top)
    qb = Npn(cell, 1, -3.8, 25.0)
    qa = Npn(cell, 1, 3.8, 25.0)
    rect(cell, "Metal2", qb.emitter.right, qb.emitter.bottom + 0.3, qa.emitter.left, qb.emitter.top - 0.3)
    rect(cell, "Metal2", -0.5, gated.drain.bottom, 0.5, qb.emitter.top - 0.3)

    # gates: tail_hv and bias on their tracks, en on Metal4 down to the cell's foot
    for net, mos in (("tail_hv", gated), ("bias", tail)):
        low, high = tracks[net]
        rect(cell, "Metal1", mos.left - 1.7, mos.gate.bottom, mos.gate.left, mos.gate.top)
        via(cell, mos.left - 1.7, low, mos.left - 1.1, high, "Metal1", "Metal3")
    enable_pad = via(cell, 1.0, enable.gate.top - 0.33, 1.6, enable.gate.top + 0.27, "Metal1", "Metal4")
    rect(cell, "Metal4", 1.0, PRE["floor"], 1.6, enable_pad.top)

    # bases down to the input tracks
    for q, net, x in ((qb, "inn", -3.8), (qa, "inp", 3.8)):
        low, high = tracks[net]
        rect(cell, "Metal1", x - 0.3, low, x + 0.3, q.base.top)
        via(cell, x - 0.3, low, x + 0.3, high, "Metal1", "Metal3")

    # loads: collector, load resistor, switch drain; gates joined across the middle on pg
    switches = {sign: Mos(cell, "pmosHV", "60u", "0.4u", 12, -14.9 if sign < 0 else 5.24, 32.4, source_bus=0.6)
                for sign in (-1, 1)}
    for sign, q in ((-1, qb), (1, qa)):
        mos = switches[sign]
        low_head, high_head = rppd(cell, 2.3, 0.5, sign * 6.5 - 1.15, 30.0)
        c = q.collector
        column = rect(cell, "Metal1", c.center().x - 0.6, c.bottom, c.center().x + 0.6, low_head.top)
        rect(cell, "Metal1", min(column.left, low_head.left), low_head.bottom, max(column.right, low_head.right), low_head.top)
        pad = rect(cell, "Metal1", high_head.left, high_head.bottom, high_head.right, high_head.top + 0.27)
        via(cell, pad.left, pad.bottom, pad.right, pad.top, "Metal1", "Metal2")
        rect(cell, "Metal2", sign * 6.5 - 0.5, pad.top - 0.3, sign * 6.5 + 0.5, mos.drain.bottom + 0.3)

        # well tie beside the switch
        tap_x = -3.6 if sign < 0 else 2.6
        place(cell, "ntap1", {"w": "1u", "l": "5u"}, tap_x, 32.4)
        rect(cell, "NWell", sign * 2.36, 31.78, sign * 4.75, 38.02)
        inner = mos.source.right if sign < 0 else mos.source.left
        rect(cell, "Metal1", min(inner, tap_x + 0.5), mos.source.bottom, max(inner, tap_x + 0.5), 32.6)
        via(cell, sign * 9.5 - 1.0, mos.source.bottom, sign * 9.5 + 1.0, mos.source.top, "Metal1", "Metal5")
    gate = (switches[-1].gate.bottom, switches[-1].gate.top)
    rect(cell, "Metal1", switches[-1].gate.right, gate[0], switches[1].gate.left, gate[1])
    pg_pad = via(cell, -0.3, gate[0] - 0.17, 0.3, gate[0] + 0.43, "Metal1", "Metal4")
    rect(cell, "Metal4", -0.3, PRE["floor"], 0.3, pg_pad.top)

    # bleeders (vcc to the outputs) over the trickle halves (s1 to gnd), one of each a side
    floor = ptap(cell, -18.0, PRE["floor"], 18.0, PRE["floor"] + 0.8)
    out_low, out_high = PRE["out"]
    s1_row = (enable.drain.center().y - 0.3, enable.drain.center().y + 0.3)
    for sign, net in ((-1, "outp"), (1, "outn")):
        step = -1.4 * sign
        x = -16.5 if sign < 0 else 16.0
        first, last = chain(cell, 0.5, 16.0, 6, x, 14.5, pitch=step)
        head_via(cell, first, 1, "Metal3")
        rect(cell, "Metal3", first.left, first.bottom, first.right, tracks["vcc"][1])
        # outputs: bleeder end over to the load resistor, then up toward the leg on Metal4
        target = -5.5 if sign < 0 else 5.5
        rect(cell, "Metal1", last.left, 29.57, last.right, last.top)
        rect(cell, "Metal1", min(last.left, target), 29.57, max(last.right, target), 29.87)
        x = sign * 8.5
        rect(cell, "Metal1", x - 0.3, out_low, x + 0.3, 29.87)
        port = via(cell, x - 0.3, out_low, x + 0.3, out_high, "Metal1", "Metal2")
        x1, x2 = sorted((sign * PRE["riser"], sign * (PRE["riser"] + 0.6)))
        rect(cell, "Metal2", min(port.left, x1), out_low, max(port.right, x2), out_high)
        via(cell, x1, out_low, x2, out_high, "Metal2", "Metal4")
        rect(cell, "Metal4", x1, out_low, x2, PRE["top"])
        label(cell, "Metal4", net, (x1 + x2) / 2, PRE["top"] - 0.3)

        first, last = chain(cell, 0.5, 16.0, 6, -16.5 if sign < 0 else 9.0, -3.1)
        if sign < 0:
            # s1 to the left chain's top head
            head_via(cell, first, 1, "Metal2")
            rect(cell, "Metal2", first.left, first.bottom, first.right, s1_row[1])
            rect(cell, "Metal2", first.left, s1_row[0], enable.drain.left + 0.3, s1_row[1])
            left_end = last
        else:
            # the halves joined on Metal3 below the gated switch's track
            for head in (left_end, first):
                head_via(cell, head, 1, "Metal3")
            rect(cell, "Metal3", left_end.left, left_end.bottom, first.right, left_end.top)
            rect(cell, "Metal1", last.right + 0.22, floor.top, max(floor.right, last.right + 0.62), last.top)
            rect(cell, "Metal1", last.left, last.bottom, last.right + 0.62, last.top)

    # substrate: floor under the switches, strips beside the pair on the gnd track
    rect(cell, "Metal1", tail.source.left, floor.top, tail.source.right, tail.source.bottom)
    via(cell, floor.left, floor.bottom, floor.left + 0.6, floor.top, "Metal1", "Metal3")
    via(cell, -3.6, floor.bottom, -0.8, tail.source.bottom - 0.6, "Metal1", "Metal5")
    rect(cell, "Metal3", -half, floor.bottom, half, floor.top)
    low, high = tracks["gnd"]
    for sign in (-1, 1):
        strip = ptap(cell, min(sign * 7.5, sign * 8.3), 22.0, max(sign * 7.5, sign * 8.3), 28.5)
        via(cell, strip.left, low, strip.right, high, "Metal1", "Metal3")
        x = sign * (half - 0.8)
        rect(cell, "Metal4", x - 0.4, floor.bottom, x + 0.4, high)
        for y1, y2 in ((floor.bottom, floor.top), (low, high)):
            via(cell, x - 0.4, y1, x + 0.4, y2, "Metal3", "Metal4")

    PRE_TRACKS.update({net: [heights] for net, heights in tracks.items()})
    PRE_TRACKS["gnd"] += [(floor.bottom, floor.top)]
    label(cell, "Metal4", "pg", 0.0, PRE["floor"] + 0.4)
    label(cell, "Metal4", "en", 1.3, PRE["floor"] + 0.4)
    for net in ("bias", "tail_hv", "inp", "inn", "vcc"):
        label(cell, "Metal3", net, -half + 0.4, sum(tracks[net]) / 2)
    label(cell, "Metal3", "gnd", -half + 0.4, floor.center().y)
    return cell


# driver: shifts, pre-drivers and legs in five columns, the RC line and its capacitors in a band
# between pre-drivers and legs, pad trunks over the legs. Supplies and biases reach every row from
# Metal4 spines on the left, beside the input followers and the bias reference.
TOP = {"shift": (-8.0, 0.0), "pre": 13.0, "leg": 108.0, "band": (54.2, 54.8, 58.2, 58.8), "caps": 61.5,
       "padp": (123.0, 133.0), "padn": (136.0, 146.0), "terminations": 150.0, "vcc_rail": (155.0, 167.0)}
# The gnd spine lies between ip and in, which would otherwise couple along their whole run.
SPINES = {"tail_hv": (-37.0, -36.4), "vcc": (-25.0, -21.0), "tail_en": (-26.0, -25.4), "cascode": (-27.0, -26.4), "ib": (-28.0, -27.4),
          "vdd": (-29.0, -28.4), "ip": (-30.0, -29.4), "gnd": (-34.4, -30.4), "in": (-35.4, -34.8)}
REACH = {}
ROWS = []
LEFT_EDGE = -64.0
COLUMNS = 5
# line caps of about 14 fF; TopMetal1 over the plate needs at least 2.62 um (TM1.a)
LINE_CAP = 3.0
CANCEL_CAP = 10.5
ENABLE_AT = (-60.0, 130.0)
RENAMED = {"bias": "ib", "inp": "ip", "inn": "in"}


def spine_via(cell, net, low, high, metal="Metal3"):
    """A via onto the spine of net. The spine is drawn afterwards over just the heights reached."""
    left, right = SPINES[net]
    reached = REACH.setdefault(net, [low, high])
    reached[:] = [min(reached[0], low), max(reached[1], high)]
    bottom, top = sorted((metal, "Metal4"), key=METALS.index)
    if bottom != top:
        via(cell, left, low, right, high, bottom, top)


def tie(cell, net, low, high, x):
    """A Metal3 track from x to the spine of net, with its via there."""
    left, right = SPINES[net]
    rect(cell, "Metal3", min(x, left), low, max(x, right), high)
    spine_via(cell, net, low, high)
    ROWS.append((low, high))


def cap(cell, w, x, y):
    """cmim with its top plate brought out on TopMetal1 to a pad at its right. Returns (plate, pad)."""
    pcell, trans = place(cell, "cmim", {"w": f"{w:g}u", "l": f"{w:g}u"}, x, y)
    plate = shapes_of(pcell, trans, "Metal5")[0]
    top = shapes_of(pcell, trans, "TopMetal1")[0]
    pad = pya.DBox(plate.right + 0.6, top.center().y - 0.9, plate.right + 2.4, top.center().y + 0.9)
    rect(cell, "TopMetal1", top.right - 0.5, pad.bottom, pad.right, pad.top)
    via(cell, pad.left, pad.bottom, pad.right, pad.top, "Metal4", "TopMetal1")
    return plate, pad


def top(cells):
    cell = layout.create_cell("driver")
    half = PITCH / 2
    right_end = COLUMNS * PITCH - half

    # columns
    shift_x, shift_y = TOP["shift"]
    for column in range(COLUMNS):
        x = column * PITCH
        placed(cell, cells["shift"], x + shift_x, shift_y)
        placed(cell, cells["pre"], x, TOP["pre"])
        placed(cell, cells["leg"], x, TOP["leg"])

        # en and pg from the shift up into the pre-driver
        for net, x1, x2 in (("en", 1.0, 1.6), ("pg", -0.3, 0.3)):
            low, high = SHIFT["lines"][net]
            rect(cell, "Metal4", x + x1, shift_y + low, x + x2, TOP["pre"] + PRE["floor"] + 0.5)
            via(cell, x + x1, shift_y + low, x + x2, shift_y + high, "Metal3", "Metal4")
        label(cell, "Metal4", f"en{column}", x + 1.3, TOP["pre"] + PRE["floor"] - 0.5)

        # the pre-driver's outputs straight up into the leg's inputs
        for sign in (-1, 1):
            x1, x2 = sorted((x + sign * PRE["riser"], x + sign * (PRE["riser"] + 0.6)))
            rect(cell, "Metal4", x1, TOP["pre"] + PRE["top"] - 0.5, x2, TOP["leg"] + LEG["bottom"] + 0.5)

        # collectors up into the trunks, padn's through padp's
        collector = LEG["pair"] - 0.925 - 0.925
        # 2 um carries a side's 3.2 mA and keeps the crossing over padp small
        rect(cell, "Metal4", x - collector - 2.85, TOP["leg"] + LEG["top"] - 0.5, x - collector - 0.85, TOP["padn"][0] + 1.0)
        rect(cell, "Metal3", x + collector, TOP["leg"] + LEG["top"] - 0.5, x + collector + 3.7, TOP["padp"][0] + 1.0)

    # rows of tracks out to the spines
    for net, (low, high) in SHIFT["rails"].items():
        tie(cell, net, shift_y + low, shift_y + high, (COLUMNS - 1) * PITCH + shift_x + SHIFT["right"])
    for net, heights in PRE_TRACKS.items():
        for low, high in heights:
            tie(cell, RENAMED.get(net, net), TOP["pre"] + low, TOP["pre"] + high, -half)
    followers = follower_rows(LEG["follower_y"])
    for net, heights in LEG_TRACKS.items():
        for low, high in heights:
            # the followers' own tracks run on through the input followers beside the legs
            tie(cell, RENAMED.get(net, net), TOP["leg"] + low, TOP["leg"] + high, -half)
            if (low, high) in followers.get(net, []):
                rect(cell, "Metal3", LEFT_EDGE, TOP["leg"] + low, -half, TOP["leg"] + high)

    # RC line: one segment a column, each between the same two points of its columns
    line = {"lp": (TOP["band"][0], TOP["band"][1], -1), "ln": (TOP["band"][2], TOP["band"][3], 1)}
    for name, (low, high, sign) in line.items():
        for column in range(COLUMNS):
            node = column * PITCH + sign * (PRE["riser"] + 0.3)
            via(cell, node - 0.3, low, node + 0.3, high, "Metal2", "Metal4")
            if column == COLUMNS - 1:
                continue
            middle = node + PITCH / 2
            pcell, trans = place(cell, "rppd", {"w": "2u", "l": "4u"}, middle + 2.0, (low + high) / 2 - 1.0, rotate=90)
            heads = shapes_of(pcell, trans, "Metal1")
            for head, toward in ((heads[0], node), (heads[-1], node + PITCH)):
                x1, x2 = (head.left - 0.3, head.right) if toward < head.left else (head.left, head.right + 0.3)
                rect(cell, "Metal1", x1, head.bottom, x2, head.top)
                via(cell, x1, head.bottom, x2, head.top, "Metal1", "Metal2")
                rect(cell, "Metal2", min(x1, toward - 0.3), low, max(x2, toward + 0.3), high)
                rect(cell, "Metal2", x1, head.bottom, x2, head.top)

    # line capacitors to vcc, plates strapped up to a Metal5 rail
    rail_low = TOP["caps"] + 4.0
    for column in range(COLUMNS):
        x = column * PITCH
        for sign in (-1, 1):
            node = x + sign * (PRE["riser"] + 0.3)
            plate, pad = cap(cell, LINE_CAP, node - LINE_CAP - 2.1, TOP["caps"])
            rect(cell, "Metal5", plate.left, plate.top - 0.6, plate.right, rail_low + 0.6)
    rect(cell, "Metal5", SPINES["vcc"][0], rail_low, right_end, rail_low + 1.6)
    spine_via(cell, "vcc", rail_low, rail_low + 1.6, "Metal5")

    # Pad trunks and back-termination are sized by the maximum current densities for 11 years at
    # 105 C in the SG13G2 Process Specification (Rev. 1.2, section 2.15): Metal1 1 mA/um (JMAXM1),
    # Metal2 to Metal5 2 mA/um (JMAXM2..5), TopMetal1 15 mA/um (JMAXM6), 0.4 mA a cut for Via1 to
    # Via4. A trunk carries at most the five legs' 16 mA, so it is 10 um wide over the middle three
    # legs and 4 um beyond them, where it feeds one leg. A termination's 12 mA leaves its 12 um head
    # through at least 30 cuts a level and runs on 6.5 um of Metal3 or Metal4.
    ends = (-LEG["pair"] - 2.5, (COLUMNS - 1) * PITCH + LEG["pair"] + 2.5)
    for metal, (low, high), net in (("Metal3", TOP["padp"], "padp"), ("Metal4", TOP["padn"], "padn")):
        rect(cell, metal, ends[0], low, ends[1], low + 4.0)
        rect(cell, metal, PITCH - 10.0, low, (COLUMNS - 2) * PITCH + 10.0, high)
        label(cell, metal, net, 2 * PITCH, (low + high) / 2)
    rail_bottom, rail_top = TOP["vcc_rail"]
    rect(cell, "Metal4", SPINES["vcc"][0], rail_bottom, right_end, rail_top)
    spine_via(cell, "vcc", rail_bottom, rail_top, "Metal4")
    for x, metal, trunk in ((60.0, "Metal3", TOP["padp"]), (88.0, "Metal4", TOP["padn"])):
        low, high = rppd(cell, 12.0, 2.04, x, TOP["terminations"])
        rect(cell, "Metal1", low.left, low.bottom - 1.0, low.right, low.top)
        via(cell, low.left, low.bottom - 1.0, low.right, low.top, "Metal1", metal)
        middle = low.center().x
        rect(cell, metal, middle - 3.25, trunk[1] - 1.0, middle + 3.25, low.top)
        rect(cell, "Metal1", high.left, high.bottom, high.right, high.top + 1.0)
        via(cell, high.left, high.bottom, high.right, high.top + 1.0, "Metal1", "Metal4")
        rect(cell, "Metal4", high.left, high.bottom, high.right, rail_bottom + 1.0)

    # Supplies: Metal5 rails over the rows, fed from TopMetal1 over the vcc and gnd spines. The leg
    # row's gnd rail returns 16 mA of tails and 6 mA of followers, hence its 11 um.
    rails = (("gnd", TOP["leg"] - 11.5, TOP["leg"] - 0.5),
             ("vcc", TOP["leg"] + LEG["bottom"] + 0.4, TOP["leg"] + LEG["bottom"] + 4.4),
             ("gnd", TOP["pre"] + PRE["floor"], TOP["pre"] + PRE["floor"] + 5.6),
             ("vcc", TOP["pre"] + 29.8, TOP["pre"] + 34.8))
    for net, low, high in rails:
        rect(cell, "Metal5", SPINES[net][0], low, right_end, high)
        spine_via(cell, net, low, high, "Metal4")
        via(cell, SPINES[net][0], low, SPINES[net][1], high, "Metal4", "TopMetal1")
    for net in ("vcc", "gnd"):
        heights = [(low, high) for one, low, high in rails if one == net]
        if net == "vcc":
            heights.append((rail_bottom, rail_top))
            via(cell, SPINES[net][0], rail_bottom, SPINES[net][1], rail_top, "Metal4", "TopMetal1")
        rect(cell, "TopMetal1", SPINES[net][0], min(heights)[0], SPINES[net][1], max(h[1] for h in heights))

    left_block(cell, cells["follower"], cells["enable"])
    for net, (left, right) in SPINES.items():
        low, high = REACH[net]
        rect(cell, "Metal4", left, low, right, high)
        if net in ("vcc", "gnd", "ib", "tail_en", "vdd"):
            label(cell, "Metal4", net, (left + right) / 2, low + 0.3)
    return cell


def free_row(y, downward=True):
    """The nearest 0.6 um row from y that no other Metal3 row crosses the spines at."""
    while any(low - 0.25 < y + 0.6 and y < high + 0.25 for low, high in ROWS):
        y += -0.1 if downward else 0.1
    return snap(y)


def spine_row(cell, net, x, y, metal, downward=True, offset=0.0):
    """From a pad at (x, y) on metal, a riser to a free row (searched from offset away) and the row
    over to the spine of net."""
    row = free_row(y + offset, downward)
    rect(cell, metal, x - 0.3, min(y, row), x + 0.3, max(y, row + 0.6))
    via(cell, x - 0.3, row, x + 0.3, row + 0.6, *sorted((metal, "Metal3"), key=METALS.index))
    tie(cell, net, row, row + 0.6, x)
    return row


def left_block(cell, child, enables):
    """Input followers beside the legs, the bias reference beside the level shifters, the two
    capacitors beside the pre-drivers and the cascode divider beside the RC line."""
    base_y = TOP["leg"] + LEG["follower_y"]
    row = base_y - FOLLOWER["bottom"]
    for x, mirror, port, net, drop in ((-44.0, True, "dn", "in", 1.6), (-58.0, False, "dp", "ip", -0.6)):
        upside_down(cell, child, x, base_y, mirror)
        base = x + (FOLLOWER["left"] + 0.3) * (-1 if mirror else 1)
        label(cell, "Metal4", port, base, base_y + 1.14)
        exit_end = x + (FOLLOWER["exit"] + 0.6) * (-1 if mirror else 1)
        riser = exit_end + drop
        exit_low, exit_high = sorted(base_y - y for y in FOLLOWER["exit_y"])
        rect(cell, "Metal2", min(exit_end, riser - 0.3), exit_low, max(exit_end, riser + 0.3), exit_high)
        # up over the followers to rows of their own, ip's above in's, which in's riser would cross
        row = free_row(row + 0.85, downward=False)
        rect(cell, "Metal2", riser - 0.3, exit_low, riser + 0.3, row + 0.6)
        rect(cell, "Metal2", riser - 0.3, row, SPINES[net][1], row + 0.6)
        spine_via(cell, net, row, row + 0.6, "Metal2")
        ROWS.append((row, row + 0.6))

    # reference with a tie under it
    reference = Mos(cell, "nmos", "2.5u", "0.5u", 1, -52.0, -1.0)
    gate = gate_pad(cell, reference)
    rect(cell, "Metal2", gate.left, gate.bottom, reference.drain.right, gate.top)
    rect(cell, "Metal2", reference.drain.left, reference.drain.bottom, reference.drain.right, gate.top)
    spine_row(cell, "ib", reference.drain.center().x, gate.top - 0.6, "Metal2", downward=False)
    floor = ptap(cell, -55.0, -3.6, -44.0, -2.8)
    rect(cell, "Metal1", reference.source.left, floor.top, reference.source.right, reference.source.bottom)
    spine_row(cell, "gnd", floor.right - 0.4, floor.bottom, "Metal1", downward=False)

    # enable and its cancelling capacitor from ib to tail_hvb, over the input followers
    x, y = ENABLE_AT
    placed(cell, enables, x, y)
    for net in ("tail_en", "tail_hv"):
        low, high = ENABLE["lines"][net]
        tie(cell, net, y + low, y + high, x + ENABLE["right"])
    for net, (low, high) in ENABLE["rails"].items():
        tie(cell, net, y + low, y + high, x + ENABLE["right"])
    for net, (low, high) in (("ib", READY["lines"]["ib"]), *READY["rails"].items()):
        tie(cell, net, y + low, y + high, x + READY["right"])
    plate, pad = cap(cell, CANCEL_CAP, -63.5, 113.0)
    spine_row(cell, "ib", pad.center().x, pad.center().y - 0.3, "Metal4")
    low, high = ENABLE["lines"]["tail_hvb"]
    rect(cell, "Metal3", plate.left, y + low, x + ENABLE["left"], y + high)
    rect(cell, "Metal5", plate.left, plate.top, plate.left + 1.6, y + high + 0.2)
    via(cell, plate.left, y + low - 0.2, plate.left + 1.6, y + high + 0.2, "Metal3", "Metal5")

    # capacitors: top plates on TopMetal1 to Metal4, bottom plates on Metal5, both out to the spines
    for size, y, net in ((20.0, 28.0, "ib"), (10.0, 10.6, "cascode")):
        plate, pad = cap(cell, size, -62.4, y)
        spine_row(cell, net, pad.center().x, pad.center().y - 0.3, "Metal4")
        rect(cell, "Metal5", plate.left, plate.bottom - 1.0, plate.right, plate.bottom)
        spine_row(cell, "gnd", plate.right - 1.2, plate.bottom - 1.0, "Metal5")

    # cascode divider, 0.6 vcc: 77 um up to vcc and 115 um down to gnd in series chains
    upper_first, upper_last = chain(cell, 0.5, 11.0, 7, -63.5, 54.0, pitch=1.4)
    lower_first, lower_last = chain(cell, 0.5, 11.5, 10, -63.5 + 7 * 1.4, 54.0, pitch=1.4, start=0)
    rect(cell, "Metal1", upper_last.left, upper_last.bottom, lower_first.right, upper_last.top)
    head = head_via(cell, upper_first, 1, "Metal2")
    spine_row(cell, "vcc", head.center().x, head.top, "Metal2", downward=False)
    for net, head in (("cascode", upper_last), ("gnd", lower_last)):
        pad = head_via(cell, head, 0, "Metal2")
        spine_row(cell, net, pad.center().x, pad.bottom, "Metal2", offset=-1.0 - (1.0 if net == "gnd" else 0.0))


def main():
    unit = follower()
    top({"leg": leg(unit), "shift": shift(), "pre": pre(), "enable": enable(), "follower": unit})
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)


main()
