"""Drawn ingamp core: device rows over net channels, varactor bank below, trunks on the right."""

import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

OUTPUT = "build/gds/ingamp_core.gds"
PORTS = "inp inn outp outn vctrl vref mode nb pb vcn vcp fold_p fold_n vdd vss".split()

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

ROW_WIDTH = 1300.0
DEVICE_GAP = 2.0
TRACK_PITCH = 0.7
TRUNK_PITCH = 0.8

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ingamp_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
variants = {}

tracks = []   # (net, y, x_left)
jumpers = []  # (net, x, y_pin, row)


# drawing primitives

def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via_stack(x, y, first, last):
    """Vias between two metals (1 is Metal1), centred on x, y."""
    low, high = min(first, last), max(first, last)
    for metal in range(low, high + 1):
        if metal == low or metal == 1:
            rect(METALS[metal - 1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        else:
            # 0.3 x 0.5 keeps an isolated pad above the 0.144 um2 minimum area
            rect(METALS[metal - 1], x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    for via in range(low, high):
        rect(VIAS[via - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pcell(name, params, x, y):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", params)
        shapes = {}
        for layer_name in ("GatPoly", "Metal1"):
            boxes = {(round(s.dbox.left, 3), round(s.dbox.bottom, 3), round(s.dbox.right, 3), round(s.dbox.top, 3))
                     for s in cell.each_shape(layer[layer_name]) if s.is_box() or s.is_polygon()}
            shapes[layer_name] = sorted(boxes)
        variants[key] = (cell, shapes, cell.dbbox())
    cell, shapes, bbox = variants[key]
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return shapes, bbox.moved(x, y)


def pin(net, x, y, low, row):
    via_stack(x, y, low, 3)
    jumpers.append((net, x, y, row))


# devices

def mos(kind, w, l, ng, s, g, d, b=None):
    return dict(kind=kind, w=w, l=l, ng=ng, s=s, g=g, d=d, b=b)


def draw_mos(dev, x, y, row):
    """Places one PCell with its origin at x, y and wires its fingers.

    Sources go down to a bar below the device, drains up over the gate bar to a bar above it,
    and the gate fingers join in a poly bar contacted at the left end. A PMOS with a bulk net
    gets its own n-well with an ntap along its bottom. Returns the footprint's right edge.
    """
    kind, ng = dev["kind"], dev["ng"]
    params = {"w": "%gu" % (dev["w"] * ng), "l": "%gu" % dev["l"], "ng": str(ng)}
    shapes, bbox = pcell(kind, params, x, y)
    strips = sorted((x + a, y + b, x + c, y + e) for a, b, c, e in shapes["Metal1"])
    polys = sorted((x + a, y + b, x + c, y + e) for a, b, c, e in shapes["GatPoly"])
    poly_top = max(p[3] for p in polys)
    right = strips[-1][2]
    shorted = dev["s"] == dev["d"]

    # gate bar, contacted at its left end
    rect("GatPoly", x - 0.6, poly_top, polys[-1][2], poly_top + 0.3)
    rect("Cont", x - 0.53, poly_top + 0.07, x - 0.37, poly_top + 0.23)
    rect("Metal1", x - 0.6, poly_top, x - 0.3, poly_top + 0.3)
    if shorted and dev["w"] >= 1:
        # a long bank gate is strapped along its whole length
        rect("Metal1", polys[0][0], poly_top + 0.02, polys[-1][2], poly_top + 0.28)
        rect("Metal1", x - 0.6, poly_top + 0.02, polys[0][0], poly_top + 0.28)
        xc = polys[0][0] + 0.2
        while xc + 0.36 < polys[-1][2]:
            rect("Cont", xc, poly_top + 0.07, xc + 0.16, poly_top + 0.23)
            xc += 2.0
    pin(dev["g"], x - 0.45, poly_top + 0.15, 1, row)

    # source bar below, drain bar above
    sources = strips if shorted else strips[0::2]
    rect("Metal1", x - 1.5, y - 0.8, sources[-1][2], y - 0.5)
    for s in sources:
        rect("Metal1", s[0], y - 0.5, s[2], s[3])
    pin(dev["s"], x - 1.3, y - 0.65, 1, row)
    if not shorted:
        bar = poly_top + 0.55
        rect("Metal1", strips[1][0], bar, right + 0.85, bar + 0.3)
        for s in strips[1::2]:
            rect("Metal1", s[0], s[1], s[2], bar)
        pin(dev["d"], right + 0.7, bar + 0.15, 1, row)

    far = right + 1.0
    if kind.startswith("pmos") and dev["b"]:
        # The ntap runs under the whole device. Its well enclosure of 1.3 um keeps the kit's
        # nBuLay inside the buried layer that the deck derives from the well, so no slivers.
        pcell("ntap1", {"w": "%gu" % round(right + 0.3 - (x - 3.0), 2), "l": "1u"}, x - 3.0, y - 2.4)
        pin(dev["b"], x - 2.5, y - 1.9, 1, row)
        far = right + 1.6
        well_top = max(bbox.top, poly_top + 0.7)
        rect("NWell", x - 4.3, y - 3.7, far, well_top)
        if kind == "pmosHV":
            rect("ThickGateOx", x - 4.3, y - 3.7, far, well_top)
    return max(far, bbox.right)


def left_offset(dev):
    if dev["kind"] == "cmim":
        return 2.2
    return 4.3 if dev["kind"].startswith("pmos") and dev["b"] else 1.6


def draw_cmim(dev, x, y, row):
    """MIM with its bottom plate taken out on the left and its top plate on the right."""
    pcell("cmim", {"w": "%gu" % dev["w"], "l": "%gu" % dev["w"]}, x, y)
    size = dev["w"]
    rect("Metal5", x - 2.0, y, x - 0.6, y + 1.0)
    pin(dev["bottom"], x - 1.3, y + 0.5, 5, row)
    rect("TopMetal1", x + size - 0.3, y + 0.3, x + size + 3.8, y + 3.3)
    rect("Metal5", x + size + 1.6, y - 1.5, x + size + 3.6, y + 2.8)
    rect("TopVia1", x + size + 2.39, y + 1.59, x + size + 2.81, y + 2.01)
    pin(dev["top"], x + size + 2.6, y - 1.0, 5, row)
    return x + size + 3.8


def cmim(size, top_net, bottom_net):
    return dict(kind="cmim", w=size, top=top_net, bottom=bottom_net)


# rows and channels

def draw_row(devices, y, row, substrate_tie=True, well=None):
    """Places devices left to right on one baseline, then the row's channel of net tracks.

    Returns the channel's top edge and the row's right end.
    """
    x = 3.0
    top_edge = y + 1.0
    first = x
    for dev in devices:
        x += left_offset(dev)
        if dev["kind"] == "cmim":
            right = draw_cmim(dev, x, y, row)
            top_edge = max(top_edge, y + dev["w"] + 0.6)
        else:
            right = draw_mos(dev, x, y, row)
            top_edge = max(top_edge, y + dev["w"] + 1.3)
        x = right + DEVICE_GAP
    if substrate_tie:
        pcell("ptap1", {"w": "%gu" % round(x - first + 1.0, 1), "l": "1u"}, first - 2.5, y - 5.6)
        pin("vss", first - 1.85, y - 5.1, 1, row)
    if well:
        rect("NWell", first, y - 3.7, x - DEVICE_GAP, y + well)
        rect("ThickGateOx", first, y - 3.7, x - DEVICE_GAP, y + well)

    nets = []
    for net, _, _, r in jumpers:
        if r == row and net not in nets:
            nets.append(net)
    track_y = {net: top_edge + 0.8 + i * TRACK_PITCH for i, net in enumerate(nets)}
    for net, jx, jy, r in jumpers:
        if r != row:
            continue
        ty = track_y[net]
        rect("Metal3", jx - 0.15, jy, jx + 0.15, ty + 0.15)
        rect("Via2", jx - 0.095, ty - 0.095, jx + 0.095, ty + 0.095)
    for net in nets:
        x_left = min(jx for n, jx, _, r in jumpers if r == row and n == net)
        tracks.append((net, track_y[net], x_left))
    return top_edge + 0.8 + len(nets) * TRACK_PITCH, x


def draw_trunks(x0):
    """One vertical Metal3 trunk per net, fed by every channel track of that net."""
    nets = []
    for net, _, _ in tracks:
        if net not in nets:
            nets.append(net)
    trunk_x = {net: x0 + i * TRUNK_PITCH for i, net in enumerate(nets)}
    for net, ty, x_left in tracks:
        tx = trunk_x[net]
        rect("Metal2", x_left - 0.15, ty - 0.15, tx + 0.15, ty + 0.15)
        rect("Via2", tx - 0.095, ty - 0.095, tx + 0.095, ty + 0.095)
    for net in nets:
        ys = [ty for n, ty, _ in tracks if n == net]
        tx = trunk_x[net]
        rect("Metal3", tx - 0.15, min(ys) - 0.6, tx + 0.15, max(ys) + 0.6)
        if net in PORTS:
            ym = (min(ys) + max(ys)) / 2
            rect("Metal3.pin", tx - 0.15, ym - 0.5, tx + 0.15, ym + 0.5)
            top.shapes(layer["Metal3.text"]).insert(pya.DText(net, pya.DTrans(tx, ym)))
            top.shapes(layer["Metal3.pin"]).insert(pya.DText(net, pya.DTrans(tx, ym)))
    missing = [p for p in PORTS if p not in trunk_x]
    if missing:
        raise SystemExit("ports with no wiring: " + " ".join(missing))
    return x0 + len(nets) * TRUNK_PITCH


# varactor bank, CH and CL of both sides interleaved

def varactor_units():
    """2540 CL and 150 CH fingers per side, the sides alternating.

    CH goes last, into the rows next to its switches. Spread over every row, it brought a
    full-width gate track into each, and the extracted EMG band edge fell by 7%.
    """
    units = [("gate_cl_p", 20), ("gate_cl_n", 20)] * 127
    return units + [("gate_ch_p", 10), ("gate_ch_n", 10)] * 15


def bank_rows():
    rows, row, width = [], [], 0.0
    for gate, fingers in varactor_units():
        span = fingers * 10.38 + 4.0
        if row and width + span > ROW_WIDTH:
            rows.append(row)
            row, width = [], 0.0
        row.append(mos("pmosHV", 10, 10, fingers, "vss", gate, "vss", "vctrl"))
        width += span
    return rows + [row]


# amplifier rows

def dummy(kind, w, l):
    net = "vss" if kind == "nmos" else "vdd"
    return mos(kind, w, l, 1, net, net, net, net if kind == "pmos" else None)


def amplifier_rows():
    nin1 = mos("nmos", 10, 40, 10, "tn", "inp", "fold_n")
    nin2 = mos("nmos", 10, 40, 10, "tn", "inn", "fold_p")
    pin1 = mos("pmos", 10, 20, 20, "tp", "inp", "fnn", "tp")
    pin2 = mos("pmos", 10, 20, 20, "tp", "inn", "fnp", "tp")
    pfold1 = mos("pmos", 6, 80, 6, "vdd", "pb", "fold_n", "vdd")
    pfold2 = mos("pmos", 6, 80, 6, "vdd", "pb", "fold_p", "vdd")
    ptail = mos("pmos", 6, 80, 14, "vdd", "pb", "tp", "vdd")
    cmfb_tail = mos("pmos", 6, 80, 8, "vdd", "pb", "ta", "vdd")
    nd, pd = dummy("nmos", 10, 40), dummy("pmos", 10, 20)

    rows = [
        [nd, nin1, nin2, nd],
        [nd, nin2, nin1, nd],
        [pd, pin1, pin2, pd],
        [pd, pin2, pin1, pd],
        [mos("nmos", 4, 80, 14, "vss", "nb", "tn")],
        [ptail], [ptail],
        [pfold1, pfold2], [pfold2, pfold1], [pfold1, pfold2],
        # folding sinks and cascodes
        [mos("nmos", 4, 80, 3, "vss", "nb", "fnn"), mos("nmos", 4, 80, 3, "vss", "ncm", "fnn"),
         mos("nmos", 4, 80, 3, "vss", "ncm", "fnp"), mos("nmos", 4, 80, 3, "vss", "nb", "fnp"),
         mos("nmos", 10, 2, 1, "fnn", "vcn", "outn"), mos("nmos", 10, 2, 1, "fnp", "vcn", "outp"),
         mos("pmos", 10, 2, 1, "fold_n", "vcp", "outn", "vdd"),
         mos("pmos", 10, 2, 1, "fold_p", "vcp", "outp", "vdd")],
        # common-mode amplifier
        [cmfb_tail, mos("pmos", 10, 2, 1, "ta", "cm", "da", "ta"), mos("pmos", 10, 2, 1, "ta", "vref", "ncm", "ta"),
         mos("nmos", 4, 80, 2, "vss", "da", "da"), mos("nmos", 4, 80, 2, "vss", "ncm", "ncm")],
        # common-mode sense
        [cmfb_tail, mos("nmos", 0.3, 80, 1, "vss", "nb", "vpr"), mos("pmos", 15, 15, 3, "vref", "vpr", "vpr", "vref"),
         mos("pmos", 0.15, 15, 1, "outp", "vpr", "mp", "mp"), mos("pmos", 0.15, 15, 1, "mp", "vpr", "cm", "mp"),
         mos("pmos", 0.15, 15, 1, "outn", "vpr", "mn", "mn"), mos("pmos", 0.15, 15, 1, "mn", "vpr", "cm", "mn"),
         cmim(25.8, "outp", "cm"), cmim(25.8, "outn", "cm")],
    ]

    # output followers, the two sides alternating
    followers = []
    for unit in range(1, 9):
        gate = "vg3" if unit == 1 else "g3sw"
        followers += [mos("nmos", 0.15, 150, 1, "outp", gate, "vdd"), mos("nmos", 0.15, 150, 1, "outn", gate, "vdd")]
    rows += [followers[:8], followers[8:]]
    sinks = []
    for unit in range(1, 9):
        gate = "nu" if unit == 1 else "nusw"
        sinks += [mos("nmos", 0.6, 40, 1, "vss", gate, "outp"), mos("nmos", 0.6, 40, 1, "vss", gate, "outn")]
    rows.append(sinks + [mos("nmos", 0.6, 40, 10, "vss", "nu", "nu"),
                         mos("nmos", 0.6, 40, 1, "vss", "nu", "rd"), mos("nmos", 0.6, 40, 1, "vss", "nu", "rd")])

    # replica, unit enables and varactor switches
    rows.append([
        mos("nmos", 0.15, 150, 1, "vref", "vg3", "vg3"), mos("nmos", 0.15, 150, 1, "vref", "vg3", "vg3"),
        mos("pmos", 9, 80, 1, "vdd", "pb", "nu", "vdd"),
        mos("pmos", 1, 10, 1, "vdd", "rd", "rd", "vdd"), mos("pmos", 1, 10, 1, "vdd", "rd", "vg3", "vdd"),
        mos("pmos", 0.5, 0.5, 1, "vg3", "en_b", "g3sw", "vdd"),
        mos("nmos", 0.5, 0.5, 1, "vref", "park", "g3sw"), mos("pmos", 0.5, 0.5, 1, "vref", "park_b", "g3sw", "vdd"),
        mos("nmos", 0.5, 0.5, 1, "nu", "en", "nusw"), mos("nmos", 0.5, 0.5, 1, "vss", "park", "nusw"),
        mos("pmos", 4, 0.5, 1, "outp", "en_b", "gate_ch_p", "outp"),
        mos("pmos", 4, 0.5, 1, "outn", "en_b", "gate_ch_n", "outn"),
        mos("pmos", 4, 0.5, 1, "outp", "park_b", "gate_cl_p", "outp"),
        mos("pmos", 4, 0.5, 1, "outn", "park_b", "gate_cl_n", "outn"),
        mos("pmos", 1, 0.5, 1, "vref", "en", "gate_ch_p", "vref"),
        mos("pmos", 1, 0.5, 1, "vref", "en", "gate_ch_n", "vref"),
        mos("pmos", 1, 0.5, 1, "vref", "park", "gate_cl_p", "vref"),
        mos("pmos", 1, 0.5, 1, "vref", "park", "gate_cl_n", "vref"),
    ])

    # mode driver
    inverters = [("mode", "mode_b"), ("en", "en_b"), ("en_b", "en_d"), ("park", "park_b"), ("park_b", "park_d")]
    logic = []
    for a, z in inverters:
        logic += [mos("pmos", 0.6, 0.13, 1, "vdd", a, z, "vdd"), mos("nmos", 0.3, 0.13, 1, "vss", a, z)]
    logic += [
        mos("pmos", 1.2, 0.13, 1, "vdd", "mode", "pe", "vdd"), mos("pmos", 1.2, 0.13, 1, "pe", "park_d", "en", "vdd"),
        mos("nmos", 0.3, 0.13, 1, "vss", "mode", "en"), mos("nmos", 0.3, 0.13, 1, "vss", "park_d", "en"),
        mos("pmos", 1.2, 0.13, 1, "vdd", "mode_b", "pp", "vdd"), mos("pmos", 1.2, 0.13, 1, "pp", "en_d", "park", "vdd"),
        mos("nmos", 0.3, 0.13, 1, "vss", "mode_b", "park"), mos("nmos", 0.3, 0.13, 1, "vss", "en_d", "park"),
    ]
    rows.append(logic)
    return rows


# build

y = 0.0
right = 0.0
row = 0
for devices in bank_rows():
    y, x = draw_row(devices, y + 2.6, row, substrate_tie=False, well=10.9)
    right, row = max(right, x), row + 1
y += 3.0
for devices in amplifier_rows():
    y, x = draw_row(devices, y + 5.6, row)
    right, row = max(right, x), row + 1
draw_trunks(right + 2.0)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print("%s: %.1f x %.1f um, %.0f um2" % (OUTPUT, box.width(), box.height(), box.width() * box.height()))
