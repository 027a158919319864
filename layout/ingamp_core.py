"""Drawn ingamp core: abutted varactor rows under a MIM array, amplifier rows above, trunks on the right."""

import math
import os
import re
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

OUTPUT = "build/gds/ingamp_core.gds"
VARACTOR_CIRCUIT = "circuits/ingamp_varactor.spice"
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

CORE_WIDTH = 1250.0
DEVICE_GAP = 2.0
TRACK_PITCH = 0.55
TRUNK_PITCH = 0.6

# varactor rows, in um from the active edge
BAR_HEIGHT = 0.5
TAP_SPACE = 0.45
ROW_GAP = 0.3
TRACK_SLOTS = [1.0, 2.5, 4.0, 5.5, 7.0, 8.5]
GATES = ["gate_cl_p", "gate_cl_n", "gate_ch_p", "gate_ch_n"]

# MIM tiles: the kit allows 5625 um2 a device. A vertical gap holds one drop to each tile's top plate.
MIM_MAX_SIDE = 75.0
MIM_MAX_AREA = 5600.0
MIM_GAP_X = 3.0
MIM_GAP_Y = 4.6
MIM_MIN_LENGTH = 50.0


class SizeError(Exception):
    pass


# sizes from the circuit

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip(), re.I)
    if not match:
        raise SizeError(f"'{text}' is not a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    return float(match[1]) * scale.get((match[2] or "").lower(), 1.0)


def circuit_sizes(path):
    """Finger counts and MIM sides (um) from the varactor circuit's .param lines."""
    if not os.path.isfile(path):
        raise SizeError(f"{path} does not exist")
    found = {}
    with open(path) as netlist:
        for line in netlist:
            match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
            if match:
                found[match[1].lower()] = match[2]
    sizes = {}
    for name in ("varactor_ch_fingers", "varactor_cl_fingers"):
        if name not in found:
            raise SizeError(f"{path} has no .param {name}")
        value = spice_number(found[name])
        if value < 1 or value != int(value):
            raise SizeError(f"{path}: {name}={found[name]} is not a whole number of fingers")
        sizes[name] = int(value)
    for name in ("varactor_finger_width", "varactor_length", "mim_ch_width", "mim_ch_length", "mim_cl_width", "mim_cl_length"):
        if name not in found:
            raise SizeError(f"{path} has no .param {name}")
        value = spice_number(found[name]) * 1e6
        if value <= 0:
            raise SizeError(f"{path}: {name}={found[name]} is not a positive length")
        sizes[name] = round(value, 3)
    return sizes


try:
    if os.path.exists(OUTPUT):
        os.remove(OUTPUT)
    SIZES = circuit_sizes(VARACTOR_CIRCUIT)
except SizeError as error:
    raise SystemExit(f"ingamp_core.py: {error}; no GDS written")

FINGER_WIDTH = SIZES["varactor_finger_width"]
FINGER_LENGTH = SIZES["varactor_length"]
FINGER_PITCH = FINGER_LENGTH + 0.38

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ingamp_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
variants = {}

tracks = []   # (net, y, x_left, metal)
jumpers = []  # (net, x, y_pin, row)
reach_heights = []  # Metal4 lines of the MIMs over the rows, which row tracks on Metal4 must clear


# drawing primitives

def snap(value):
    """Nearest point of the kit's 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via_stack(x, y, first, last):
    """Vias between two metals (1 is Metal1), centred on x, y."""
    x, y = snap(x), snap(y)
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

def mos(kind, w, l, ng, s, g, d, b=None, stack=1):
    """A device of ng fingers, each w by l (um), or a series stack of that many such devices
    from d to s, one finger each."""
    if stack > 1 and ng > 1:
        raise SystemExit(f"ingamp_core.py: a stack of {stack} elements of {ng} fingers; each stack element "
                         "must be one finger (at most 10 um wide); no GDS written")
    if stack > 1 and s == d:
        raise SystemExit(f"ingamp_core.py: a stack from {d} to itself; no GDS written")
    return dict(kind=kind, w=w, l=l, ng=ng, s=s, g=g, d=d, b=b, stack=stack)


def draw_mos(dev, x, y, row):
    """Places one PCell with its origin at x, y and wires its fingers.

    Sources go down to a bar below the device, drains up over the gate bar to a bar above it,
    and the gate fingers join in a poly bar contacted at the left end. A PMOS with a bulk net
    gets its own n-well with an ntap along its bottom. Returns the footprint's right edge.

    A stack is one PCell with a gate per element on one strip of diffusion. Only its end
    contacts are wired, the source end at the left and the drain end at the right, and the
    contacts between its gates are left on their own, one inner node each.
    """
    kind, gates = dev["kind"], dev["ng"] * dev["stack"]
    params = {"w": "%gu" % (dev["w"] * gates), "l": "%gu" % dev["l"], "ng": str(gates)}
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
    pin(dev["g"], x - 0.45, poly_top + 0.15, 1, row)

    # source bar below, drain bar above
    if dev["stack"] > 1:
        sources, drains = strips[:1], strips[-1:]
    elif shorted:
        sources, drains = strips, []
    else:
        sources, drains = strips[0::2], strips[1::2]
    rect("Metal1", x - 1.5, y - 0.8, sources[-1][2], y - 0.5)
    for s in sources:
        rect("Metal1", s[0], y - 0.5, s[2], s[3])
    pin(dev["s"], x - 1.3, y - 0.65, 1, row)
    # A narrow finger's inner contact pad is below the 0.09 um2 that Metal1 needs on its own
    # (M1.d), so it grows downwards, clear of the source bar at the stack's left end.
    if dev["stack"] > 1:
        for s in strips[1:-1]:
            rect("Metal1", s[0], min(s[1], s[3] - 0.1 / (s[2] - s[0])), s[2], s[3])
    if drains:
        bar = poly_top + 0.55
        rect("Metal1", drains[0][0], bar, right + 0.85, bar + 0.3)
        for s in drains:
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
    return max(far, bbox.right)


def left_offset(dev):
    return 4.3 if dev["kind"].startswith("pmos") and dev["b"] else 1.6


def draw_capacitor(size, top_net, bottom_net, x, y):
    """A MIM over the amplifier rows, both plates taken to the trunks on Metal4.

    Returns the two reaches: the bottom plate from its left edge, the top plate from a drop
    beside its right edge.
    """
    pcell("cmim", {"w": "%gu" % size, "l": "%gu" % size}, x, y)
    rect("Metal4", x - 0.45, y + 1.0, x - 0.15, y + 1.5)
    rect("Via4", x - 0.395, y + 1.155, x - 0.205, y + 1.345)
    # The PCell keeps its top plate up to 0.42 um inside the MIM, depending on the side.
    rect("TopMetal1", x + size - 1.0, y + size - 3.3, x + size + 3.8, y + size - 1.0)
    rect("Metal5", x + size + 1.6, y + size - 2.8, x + size + 3.6, y + size - 0.8)
    rect("TopVia1", x + size + 2.39, y + size - 2.01, x + size + 2.81, y + size - 1.59)
    via_stack(x + size + 2.6, y + size - 1.8, 4, 5)
    return [(bottom_net, y + 1.25, x - 0.3), (top_net, y + size - 1.8, x + size + 2.6)]


def footprint(dev):
    """Width that a device takes in a row, for packing."""
    pitch = max(dev["l"], 0.13) + 0.38 if dev["l"] >= 0.5 else dev["l"] + 0.62
    far = 1.6 if dev["kind"].startswith("pmos") and dev["b"] else 1.0
    return left_offset(dev) + dev["ng"] * dev["stack"] * pitch + 0.3 + far + DEVICE_GAP


# amplifier rows and their tracks

def free_tracks(row, low, count):
    """Metal2 track heights from low upwards that clear every Metal2 pad of the row's pins."""
    blocked = [jy for _, _, jy, r in jumpers if r == row]
    heights = []
    y = low
    for _ in range(100000):
        if len(heights) == count:
            return heights
        if all(abs(y - jy) >= 0.62 for jy in blocked) and (not heights or y - heights[-1] >= TRACK_PITCH - 1e-9):
            heights.append(round(y, 3))
        y += 0.05
    raise SystemExit(f"ingamp_core.py: no room for the tracks of row {row}")


def metal4_tracks(low, count):
    """Metal4 track heights from low upwards. Pins stop on Metal3, so only the MIMs' lines block them."""
    heights = []
    y = low
    for _ in range(100000):
        if len(heights) == count:
            return heights
        if all(abs(y - ry) >= 0.62 for ry in reach_heights):
            heights.append(round(y, 3))
            y += TRACK_PITCH
        else:
            y += 0.05
    raise SystemExit("ingamp_core.py: no room for the Metal4 tracks")


def track_slots(row, y, tie, count):
    """The count lowest track places of a row as (height, metal), Metal2 and Metal4 together."""
    metal2 = free_tracks(row, y - tie + 1.3, count)
    metal4 = metal4_tracks(y - tie + 0.3, count)
    return sorted([(h, 2) for h in metal2] + [(h, 4) for h in metal4])[:count]


def row_kind(devices):
    if all(dev["kind"].startswith("nmos") for dev in devices):
        return "nmos"
    if all(dev["kind"].startswith("pmos") and dev["b"] for dev in devices):
        return "pmos"
    return "mixed"


def tie_offset(devices, below=None):
    """Depth of the row's bottom edge under its baseline.

    A row with NMOS has a substrate tie there, below the PMOS wells or close under the NMOS.
    A PMOS row has no substrate tie and starts at its wells. Its wells reach into the row below
    when both rows hold only PMOS on vdd, and keep 2 um from other wells.
    """
    kind = row_kind(devices)
    if kind == "nmos":
        return 2.2
    if kind == "mixed" or below is None:
        return 5.6
    if row_kind(below) == "nmos":
        return 3.7
    if row_kind(below) == "pmos" and all(dev["b"] == "vdd" for dev in devices + below):
        return 2.7
    return 5.3


def draw_row(devices, y, row, tie, local):
    """Places devices left to right on one baseline, a substrate tie under rows with NMOS, then the net tracks.

    Tracks go over the devices wherever they clear the pins' pads, and above them otherwise.
    A net in local stays in this row: its track runs between its own pins only and shares a
    height with other nets that it does not overlap. Returns the row's top edge and right end.
    """
    x = 3.0
    top_edge = y + 1.0
    first = x
    for dev in devices:
        x += left_offset(dev)
        right = draw_mos(dev, x, y, row)
        top_edge = max(top_edge, y + dev["w"] + 1.3)
        x = right + DEVICE_GAP
    if row_kind(devices) != "pmos":
        pcell("ptap1", {"w": "%gu" % round(x - first + 1.0, 1), "l": "1u"}, first - 2.5, y - tie)
        pin("vss", first - 1.85, y - tie + 0.5, 1, row)

    spans = {}
    for net, jx, _, r in jumpers:
        if r == row:
            low, high = spans.get(net, (jx, jx))
            spans[net] = (min(low, jx), max(high, jx))
    slots = track_slots(row, y, tie, len(spans))
    free_from = [-math.inf] * len(slots)
    track = {}
    for net in sorted(spans, key=lambda n: spans[n][0]):
        low, high = spans[net]
        slot = next(k for k in range(len(slots)) if free_from[k] < low - 1.0)
        track[net] = slots[slot]
        free_from[slot] = high if net in local else math.inf
    for net, jx, jy, r in jumpers:
        if r != row:
            continue
        ty, metal = track[net]
        rect("Metal3", jx - 0.15, min(jy, ty - 0.15), jx + 0.15, max(jy, ty + 0.15))
        rect("Via2" if metal == 2 else "Via3", jx - 0.095, ty - 0.095, jx + 0.095, ty + 0.095)
    for net, (low, high) in spans.items():
        if net in local:
            rect("Metal%d" % track[net][1], low - 0.15, track[net][0] - 0.15, high + 0.15, track[net][0] + 0.15)
        else:
            tracks.append((net, track[net][0], low, track[net][1]))
    return max(top_edge, max(h for h, _ in track.values()) + 0.6), x


def draw_trunks(x0, reaches=()):
    """One vertical Metal3 trunk per net, fed by every track of that net.

    A reach (net, y, x) is a Metal4 line from x to the net's trunk, which it meets at y.
    """
    nets = []
    for net, _, _, _ in tracks:
        if net not in nets:
            nets.append(net)
    trunk_x = {net: x0 + i * TRUNK_PITCH for i, net in enumerate(nets)}
    for net, ty, x_left, metal in tracks:
        tx = trunk_x[net]
        rect("Metal%d" % metal, x_left - 0.15, ty - 0.15, tx + 0.15, ty + 0.15)
        rect("Via2" if metal == 2 else "Via3", tx - 0.095, ty - 0.095, tx + 0.095, ty + 0.095)
    for net, ry, rx in reaches:
        tx = trunk_x[net]
        rect("Metal4", rx - 0.15, ry - 0.15, tx + 0.15, ry + 0.15)
        rect("Via3", tx - 0.095, ry - 0.095, tx + 0.095, ry + 0.095)
    for net in nets:
        ys = [ty for n, ty, _, _ in tracks if n == net] + [ry for n, ry, _ in reaches if n == net]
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


# varactor bank

def varactor_units():
    """CL in 20-finger and CH in 10-finger units, the two sides alternating.

    CH comes last, into the rows next to the amplifier and its switches. Spread over every row,
    it brought a full-width gate track into each, and the extracted EMG band edge fell by 7%.
    """
    units = []
    for gate_p, gate_n, fingers, unit in (("gate_cl_p", "gate_cl_n", SIZES["varactor_cl_fingers"], 20),
                                         ("gate_ch_p", "gate_ch_n", SIZES["varactor_ch_fingers"], 10)):
        left = fingers
        while left > 0:
            units += [(gate_p, min(unit, left)), (gate_n, min(unit, left))]
            left -= unit
    return units


def bank_rows(row_fingers):
    """Units packed into rows of row_fingers, a unit split where a row ends: [[(gate, count)]]."""
    rows, row, used = [], [], 0
    for gate, fingers in varactor_units():
        while fingers:
            take = min(fingers, row_fingers - used)
            row.append((gate, take))
            used += take
            fingers -= take
            if used == row_fingers:
                rows.append(row)
                row, used = [], 0
    return rows + ([row] if row else [])


def draw_bank_row(segments, x0, y, bar_below):
    """One pmosHV PCell with a finger per gate, the fingers of each unit joined by a poly bar.

    Sources and drains all go to vss on a track over the gates. Each unit's bar goes to its
    gate track through one Metal1 strap over its middle finger. Returns {net: track y}.
    """
    fingers = sum(count for _, count in segments)
    params = {"w": "%gu" % round(FINGER_WIDTH * fingers, 3), "l": "%gu" % FINGER_LENGTH, "ng": str(fingers)}
    shapes, _ = pcell("pmosHV", params, x0, y)
    strips = sorted((x0 + a, y + b, x0 + c, y + e) for a, b, c, e in shapes["Metal1"])
    polys = sorted((x0 + a, y + b, x0 + c, y + e) for a, b, c, e in shapes["GatPoly"])
    poly_low, poly_high = min(p[1] for p in polys), max(p[3] for p in polys)

    nets = ["vss"] + [gate for gate in GATES if any(g == gate for g, _ in segments)]
    slots = TRACK_SLOTS if bar_below else [FINGER_WIDTH - s for s in TRACK_SLOTS]
    track_y = {net: y + slots[i] for i, net in enumerate(nets)}

    for strip in strips:
        xc = (strip[0] + strip[2]) / 2
        rect("Metal1", xc - 0.15, track_y["vss"] - 0.25, xc + 0.15, track_y["vss"] + 0.25)
        rect("Via1", xc - 0.095, track_y["vss"] - 0.095, xc + 0.095, track_y["vss"] + 0.095)

    bar_low = poly_low - BAR_HEIGHT if bar_below else poly_high
    bar_mid = bar_low + BAR_HEIGHT / 2
    start = 0
    for gate, count in segments:
        chosen = polys[start:start + count]
        left, right = chosen[0][0], chosen[-1][2]
        rect("GatPoly", left, bar_low, right, bar_low + BAR_HEIGHT)
        rect("Metal1", left, bar_mid - 0.17, right, bar_mid + 0.17)
        for poly in chosen:
            for offset in (2.5, 5.0, 7.5):
                xc = poly[0] + offset * FINGER_LENGTH / 10.0
                rect("Cont", xc - 0.08, bar_mid - 0.08, xc + 0.08, bar_mid + 0.08)
        middle = chosen[len(chosen) // 2]
        xj = (middle[0] + middle[2]) / 2
        ty = track_y[gate]
        rect("Metal1", xj - 0.15, min(bar_mid, ty - 0.25), xj + 0.15, max(bar_mid, ty + 0.25))
        rect("Via1", xj - 0.095, ty - 0.095, xj + 0.095, ty + 0.095)
        start += count

    for net, ty in track_y.items():
        tracks.append((net, ty, x0 - 0.5, 2))
    return track_y


def draw_bank(y0, row_fingers):
    """Rows in pairs about a shared ntap strip, bars on the outer sides, one well for all.

    Returns the bank's box, the tracks of each gate net and the ntap strips' heights.
    """
    rows = bank_rows(row_fingers)
    x0 = 3.0
    width = row_fingers * FINGER_PITCH + 0.3
    gate_tracks = {gate: [] for gate in GATES}
    taps = []
    y = y0 + BAR_HEIGHT + 0.18
    for pair in range(0, len(rows), 2):
        below = draw_bank_row(rows[pair], x0, y, True)
        tap_y = y + FINGER_WIDTH + TAP_SPACE
        pcell("ntap1", {"w": "%gu" % round(width, 2), "l": "1u"}, x0, tap_y)
        taps.append(tap_y + 0.5)
        tracks.append(("vctrl", tap_y + 0.5, x0 - 0.5, 2))
        upper = tap_y + 1.0 + TAP_SPACE
        found = [below]
        if pair + 1 < len(rows):
            found.append(draw_bank_row(rows[pair + 1], x0, upper, False))
        for track_y in found:
            for gate in GATES:
                if gate in track_y:
                    gate_tracks[gate].append(track_y[gate])
        y = upper + FINGER_WIDTH + 0.18 + BAR_HEIGHT + ROW_GAP + BAR_HEIGHT + 0.18
    top_edge = y - ROW_GAP - BAR_HEIGHT - 0.18
    box = pya.DBox(x0, y0, x0 + width, top_edge)
    rect("NWell", box.left - 1.0, box.bottom - 0.8, box.right + 1.0, box.top + 0.8)
    rect("ThickGateOx", box.left - 1.0, box.bottom - 0.8, box.right + 1.0, box.top + 0.8)
    return box, gate_tracks, taps


# MIM array over the bank

def mim_tiles(area, tile_width, tile_area):
    """Equal tiles whose areas add up to area: (count, width, length).

    A tile is kept at least MIM_MIN_LENGTH long, narrower if need be, so that it covers an
    ntap strip for its bottom plate.
    """
    if area < 2 * MIM_MIN_LENGTH:
        raise SystemExit(f"ingamp_core.py: a MIM of {area:.0f} um2 is too small to tile; no GDS written")
    count = max(1, math.ceil(area / tile_area - 1e-9))
    length = area / (count * tile_width)
    if length >= MIM_MIN_LENGTH:
        return count, tile_width, round(length, 2)
    return count, round(area / (count * MIM_MIN_LENGTH), 2), MIM_MIN_LENGTH


def draw_mim_array(box, gate_tracks, taps):
    """Tiles with the bottom plate on vctrl and the top plate on a gate net, CH nearest the amplifier.

    Each tile's top plate drops to its gate net's nearest bank track in the gap below the tile,
    and its bottom plate goes down to every ntap strip under it. Returns the MIM area per net.
    """
    columns = max(1, math.ceil((box.width() + MIM_GAP_X) / (MIM_MAX_SIDE + MIM_GAP_X)))
    tile_width = math.floor(((box.width() + MIM_GAP_X) / columns - MIM_GAP_X) * 100) / 100
    cell_height = min(MIM_MAX_SIDE, math.floor(MIM_MAX_AREA / tile_width * 100) / 100)
    levels = int((box.height() - MIM_GAP_Y) // (cell_height + MIM_GAP_Y))

    wanted = []
    for net, width, length in (("gate_ch_p", "mim_ch_width", "mim_ch_length"), ("gate_ch_n", "mim_ch_width", "mim_ch_length"),
                               ("gate_cl_p", "mim_cl_width", "mim_cl_length"), ("gate_cl_n", "mim_cl_width", "mim_cl_length")):
        wanted.append((net, *mim_tiles(SIZES[width] * SIZES[length], tile_width, tile_width * cell_height)))
    order = []
    for side_p, side_n in ((wanted[0], wanted[1]), (wanted[2], wanted[3])):
        for k in range(max(side_p[1], side_n[1])):
            order += [(net, width, length) for net, count, width, length in (side_p, side_n) if k < count]
    if len(order) > columns * levels:
        raise SystemExit(f"ingamp_core.py: the MIM needs {len(order)} tiles and the bank holds {columns * levels}; "
                         "no GDS written")

    drawn = {net: 0.0 for net in GATES}
    tap_vias = {}
    for number, (net, width, length) in enumerate(order):
        level, column = divmod(number, columns)
        x = box.left + column * (tile_width + MIM_GAP_X)
        y_top = box.top - MIM_GAP_Y - level * (cell_height + MIM_GAP_Y)
        y = y_top - length
        pcell("cmim", {"w": "%gu" % width, "l": "%gu" % length}, x, y)
        drawn[net] += width * length

        # top plate down to the gate net
        drop_x = snap(x + min(3.0 + 3.0 * GATES.index(net), width / 2))
        drop_y = y - MIM_GAP_Y / 2
        rect("TopMetal1", drop_x - 1.0, drop_y - 0.65, drop_x + 1.0, y + 1.5)
        rect("TopVia1", drop_x - 0.21, drop_y - 0.21, drop_x + 0.21, drop_y + 0.21)
        rect("Metal5", drop_x - 1.0, drop_y - 1.0, drop_x + 1.0, drop_y + 1.0)
        via_stack(drop_x, drop_y, 3, 5)
        if not gate_tracks[net]:
            raise SystemExit(f"ingamp_core.py: no bank row carries {net}; no GDS written")
        ty = min(gate_tracks[net], key=lambda t: abs(t - drop_y))
        rect("Metal3", drop_x - 0.15, min(drop_y, ty) - 0.15, drop_x + 0.15, max(drop_y, ty) + 0.15)
        via_stack(drop_x, ty, 2, 3)

        # bottom plate down to the ntap strips under it
        under = [t for t in taps if y + 1.0 < t < y + length - 1.0]
        if not under:
            raise SystemExit(f"ingamp_core.py: a {length} um MIM tile covers no ntap strip; no GDS written")
        for tap in under:
            for xv in (snap(x + width * 0.4), snap(x + width * 0.8)):
                via_stack(xv, tap, 1, 5)
                tap_vias.setdefault(tap, []).append(xv)

    # every strip on its vctrl track, also where no tile covers it
    for tap in taps:
        for xv in [box.left + 5.0 + k * 50.0 for k in range(int(box.width() // 50.0))]:
            if all(abs(xv - used) > 2.0 for used in tap_vias.get(tap, [])):
                via_stack(xv, tap, 1, 2)
    return drawn


# amplifier rows

def dummy(kind, w, l):
    net = "vss" if kind == "nmos" else "vdd"
    return mos(kind, w, l, 1, net, net, net, net if kind == "pmos" else None)


def stack(kind, w, l, ng, count, s, g, d, name, b=None):
    """The elements of a series stack from d to s, ng fingers each, as devices joined on the
    inner nets name_1, name_2, ..."""
    nets = [d] + ["%s_%d" % (name, k) for k in range(1, count)] + [s]
    return [mos(kind, w, l, ng, nets[k + 1], g, nets[k], b) for k in range(count)]


def parts(dev, count, first_larger=True):
    """A device's fingers shared out to count devices, the larger shares first or last."""
    base, extra = divmod(dev["ng"], count)
    shares = [base + (k < extra) for k in range(count)]
    return [dict(dev, ng=n) for n in (shares if first_larger else shares[::-1])]


def amplifier_groups():
    """Device groups in drawing order. A group stays in one row, a lone large device may be split."""
    nin1 = stack("nmos", 9, 10, 15, 6, "tn", "inp", "fold_n", "nin1")
    nin2 = stack("nmos", 9, 10, 15, 6, "tn", "inn", "fold_p", "nin2")
    pin1 = stack("pmos", 10, 10, 40, 2, "tp", "inp", "fnn", "pin1", "tp")
    pin2 = stack("pmos", 10, 10, 40, 2, "tp", "inn", "fnp", "pin2", "tp")
    pfold1 = stack("pmos", 0.75, 10, 72, 4, "vdd", "pb", "fold_n", "pfold1", "vdd")
    pfold2 = stack("pmos", 0.75, 10, 72, 4, "vdd", "pb", "fold_p", "pfold2", "vdd")
    nfold1 = stack("nmos", 0.5, 10, 25, 8, "vss", "nb", "fnn", "nfold1")
    nfold2 = stack("nmos", 0.5, 10, 25, 8, "vss", "nb", "fnp", "nfold2")
    ncm1 = stack("nmos", 0.5, 10, 24, 8, "vss", "ncm", "fnn", "ncm1")
    ncm2 = stack("nmos", 0.5, 10, 24, 8, "vss", "ncm", "fnp", "ncm2")
    fjp = stack("nmos", 0.15, 10, 7, 15, "subp", "g3sw", "vdd", "fjp")
    fjn = stack("nmos", 0.15, 10, 7, 15, "subn", "g3sw", "vdd", "fjn")
    nd, pd = dummy("nmos", 9, 10), dummy("pmos", 10, 10)

    # varactor switches, unit enables, the joined units' series switches and the vg3 buffer,
    # next to the bank's CH rows
    groups = [[
        mos("pmos", 4, 0.5, 1, "outp", "en_b", "gate_ch_p", "outp"),
        mos("pmos", 4, 0.5, 1, "outn", "en_b", "gate_ch_n", "outn"),
        mos("pmos", 4, 0.5, 1, "outp", "park_b", "gate_cl_p", "outp"),
        mos("pmos", 4, 0.5, 1, "outn", "park_b", "gate_cl_n", "outn"),
        mos("pmos", 1, 0.5, 1, "vref", "en", "gate_ch_p", "vref"),
        mos("pmos", 1, 0.5, 1, "vref", "en", "gate_ch_n", "vref"),
        mos("pmos", 1, 0.5, 1, "vref", "park", "gate_cl_p", "vref"),
        mos("pmos", 1, 0.5, 1, "vref", "park", "gate_cl_n", "vref"),
        mos("nmos", 1, 0.5, 1, "outp", "en", "subp"), mos("nmos", 1, 0.5, 1, "outn", "en", "subn"),
        mos("nmos", 0.3, 0.5, 1, "vref", "park", "subp"), mos("nmos", 0.3, 0.5, 1, "vref", "park", "subn"),
        mos("pmos", 0.5, 0.5, 1, "vg3", "en_b", "g3sw", "vdd"),
        mos("nmos", 0.5, 0.5, 1, "vref", "park", "g3sw"), mos("pmos", 0.5, 0.5, 1, "vref", "park_b", "g3sw", "vdd"),
        mos("nmos", 0.3, 0.13, 1, "nu", "en", "nusw"), mos("nmos", 0.3, 0.13, 1, "vss", "park", "nusw"),
        mos("nmos", 0.3, 0.13, 1, "nu", "park", "nu_eog"),
        mos("pmos", 1, 1, 1, "vg3", "va", "vss", "vg3"),
    ]]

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
    groups.append(logic)

    # Output units, their sinks and the follower replica. A joined unit's stack elements go
    # side by side with the other side's, in alternating order.
    groups.append([mos("nmos", 0.15, 10, 1, "outp", "vg3", "vdd", stack=15),
                   mos("nmos", 0.15, 10, 1, "outn", "vg3", "vdd", stack=15)])
    for k in range(15):
        groups.append([fjp[k], fjn[k]] if k % 2 == 0 else [fjn[k], fjp[k]])
    groups.append(stack("nmos", 0.15, 10, 2, 15, "rf", "vg3", "vdd", "rf"))
    groups.append([mos("nmos", 0.15, 10, 1, "vss", "nb", "vpr", stack=6)])

    # Folding and common-mode sinks, two stack elements of both sides to a group, so that
    # only every second inner net leaves its row
    for first, second in (nfold1, nfold2), (ncm1, ncm2):
        for k in range(0, 8, 2):
            groups.append([first[k], second[k], second[k + 1], first[k + 1]])
    groups += [
        [mos("nmos", 0.5, 10, 14, "vss", "nb", "tn")],
        [mos("nmos", 0.5, 10, 2, "vss", "da", "da")],
        [mos("nmos", 0.5, 10, 3, "vss", "ncm", "ncm")],
    ]

    # Input pairs, each stack element split between two rows with the sides swapped in the
    # second (common centroid), shorted dummies at the ends. The cascodes and the replica
    # amplifier are as tall as the pairs and fill their rows.
    upper, lower = [nd], [nd]
    for k in range(6):
        share = k % 2 == 0
        a1, b1 = parts(nin1[k], 2, share)
        a2, b2 = parts(nin2[k], 2, share)
        upper += [a1, a2]
        lower += [b2, b1]
    groups += [
        upper + [nd, mos("nmos", 10, 2, 1, "fnn", "vcn", "outn"), mos("nmos", 10, 2, 1, "fnp", "vcn", "outp")],
        lower + [nd, mos("nmosHV", 10, 2, 2, "rta", "cm", "ma"), mos("nmosHV", 10, 2, 4, "rta", "rf", "va"),
                 mos("nmosHV", 10, 2, 2, "rta", "vref", "ma")],
    ]
    # thick-oxide sinks and unit line, beside the input pairs, which are taller
    groups += [
        [mos("nmosHV", 3, 10, 1, "vss", "nu", "outp"), mos("nmosHV", 3, 10, 1, "vss", "nu", "outn"),
         mos("nmosHV", 3, 10, 1, "vss", "nu", "rta")],
        [mos("nmosHV", 3, 10, 7, "vss", "nusw", "subp"), mos("nmosHV", 3, 10, 7, "vss", "nusw", "subn")],
        [mos("nmosHV", 3, 10, 10, "vss", "nu", "nu")],
        [mos("nmosHV", 3, 10, 3, "vss", "nu", "nu_eog")],
        [mos("nmosHV", 3, 10, 2, "vss", "nu", "rd")],
        [mos("nmosHV", 3, 10, 2, "vss", "nu", "rf")],
    ]

    upper, lower = [pd], [pd]
    for k in range(2):
        a1, b1 = parts(pin1[k], 2)
        a2, b2 = parts(pin2[k], 2)
        upper += [a1, a2]
        lower += [b2, b1]
    groups += [
        upper + [pd, mos("pmos", 10, 2, 1, "fold_n", "vcp", "outn", "vdd"),
                 mos("pmos", 10, 2, 1, "fold_p", "vcp", "outp", "vdd")],
        lower + [pd, mos("pmos", 10, 2, 1, "ta", "cm", "da", "ta"), mos("pmos", 10, 2, 1, "ta", "vref", "ncm", "ta")],
        [mos("pmos", 9, 10, 6, "vref", "vpr", "vpr", "vref")],
    ]

    # PMOS mirrors of the output stage and the common-mode sense
    groups += [
        [mos("pmos", 1, 10, 2, "vdd", "rd", "rd", "vdd"), mos("pmos", 1, 10, 4, "vdd", "rd", "vg3", "vdd")],
        [mos("pmos", 1, 10, 1, "vdd", "ma", "ma", "vdd"), mos("pmos", 1, 10, 1, "vdd", "ma", "va", "vdd")],
        [mos("pmos", 0.15, 10, 1, "outp", "vpr", "mp", "mp"), mos("pmos", 0.15, 10, 1, "mp", "vpr", "cm", "mp"),
         mos("pmos", 0.15, 10, 1, "outn", "vpr", "mn", "mn"), mos("pmos", 0.15, 10, 1, "mn", "vpr", "cm", "mn")],
    ]

    # Folding sources in quarters of each stack element, the two sides swapping places from
    # one quarter to the next, then the tails and the unit line
    for k in range(4):
        for quarter, (a1, a2) in enumerate(zip(parts(pfold1[k], 4), parts(pfold2[k], 4))):
            groups.append([a1, a2] if quarter % 2 == 0 else [a2, a1])
    groups += [
        stack("pmos", 0.75, 10, 5, 3, "vdd", "pb", "nu", "pnu", "vdd"),
        [mos("pmos", 0.75, 10, 28, "vdd", "pb", "tp", "vdd")],
        [mos("pmos", 0.75, 10, 16, "vdd", "pb", "ta", "vdd")],
        [mos("pmos", 0.75, 10, 4, "vdd", "pb", "ncm", "vdd")],
    ]
    return groups


def fits(row, group):
    """Whether a group can go back into an earlier row: one of its own kind, at least as tall."""
    return row_kind(group) == row_kind(row) and max(dev["w"] for dev in group) <= max(dev["w"] for dev in row)


def pack_rows(groups, width):
    """Fills rows up to width, groups in order. A group goes into the first earlier row that
    fits it and has room, else into the last row or a new one. Lone devices of several fingers
    go last, widest first, into the space that the groups leave at the rows' ends, and split
    across rows where they must. A finger goes into no row that it would make taller or change
    in kind. A stack stays whole, in its group's place.
    """
    rows, used = [], []
    fill = [group[0] for group in groups if len(group) == 1 and group[0]["ng"] > 1 and group[0]["stack"] == 1]
    fill.sort(key=lambda dev: -dev["w"])
    for group in groups:
        if len(group) == 1 and group[0] in fill:
            continue
        size = sum(footprint(dev) for dev in group)
        if size > width:
            raise SystemExit(f"ingamp_core.py: a row group of {size:.0f} um is wider than the core's {width:.0f} um")
        room = [number for number in range(len(rows)) if used[number] + size <= width and fits(rows[number], group)]
        if rows and used[-1] + size <= width:
            room.append(len(rows) - 1)
        if room:
            rows[room[0]] += group
            used[room[0]] += size
        else:
            rows.append(list(group))
            used.append(size)

    for dev in fill:
        base = footprint(dict(dev, ng=0))
        step = footprint(dict(dev, ng=1)) - base
        if base + step > width:
            raise SystemExit(f"ingamp_core.py: one finger of {step:.0f} um is wider than the core")
        left = dev["ng"]
        for number in range(len(rows) + left):
            if not left:
                break
            if number == len(rows):
                rows.append([])
                used.append(0.0)
            fit = min(left, max(0, int((width - used[number] - base) // step)))
            if fit and rows[number] and (row_kind(rows[number] + [dev]) != row_kind(rows[number])
                                         or max(other["w"] for other in rows[number]) < dev["w"]):
                continue
            if fit:
                rows[number].append(dict(dev, ng=fit))
                used[number] += footprint(dict(dev, ng=fit))
                left -= fit
    return rows


# build

# Bank rows come in pairs about an ntap strip, so an odd count leaves half a pair empty.
# The rows are made as short as an even count allows.
fingers = sum(count for _, count in varactor_units())
rows_needed = math.ceil(fingers / int((CORE_WIDTH - 0.3) // FINGER_PITCH))
row_fingers = math.ceil(fingers / (rows_needed + rows_needed % 2))
bank, gate_tracks, taps = draw_bank(0.0, row_fingers)
mim_area = draw_mim_array(bank, gate_tracks, taps)

# MIMs over the first amplifier rows, right to left: (top plate, bottom plate, side in um)
CAPACITORS = [
    ("outp", "cm", 25.8), ("outn", "cm", 25.8),
    ("cm", "outp", 26.0), ("cm", "outn", 26.0),
    ("fnn", "vss", 25.8), ("fnp", "vss", 25.8),
    ("va", "vdd", 21.0), ("va", "vss", 29.8),
]

# Every plate's Metal4 line runs over the rows to the trunks, so each capacitor is raised
# until its two lines clear those of the others.
capacitor_y = []
for _, _, size in CAPACITORS:
    cy = bank.top + 8.0
    while any(abs(cy + offset - height) < 0.7 for offset in (1.25, size - 1.8) for height in reach_heights):
        cy += 0.05
    cy = round(cy, 2)
    capacitor_y.append(cy)
    reach_heights += [cy + 1.25, cy + size - 1.8]

rows = pack_rows(amplifier_groups(), CORE_WIDTH)
row_nets = [{net for dev in devices for net in (dev["s"], dev["g"], dev["d"], dev["b"]) if net} | {"vss"}
            for devices in rows]
local = {net for nets in row_nets for net in nets
         if sum(net in other for other in row_nets) == 1 and net not in PORTS
         and all(net != bank_net for bank_net, _, _, _ in tracks)
         and all(net not in (top_net, bottom_net) for top_net, bottom_net, _ in CAPACITORS)}

y = bank.top + 3.0
right = bank.right
below = None
for row, devices in enumerate(rows):
    tie = tie_offset(devices, below)
    y, x = draw_row(devices, y + tie, row, tie, local)
    right, below = max(right, x), devices

reaches = []
x = right
for (top_net, bottom_net, size), cy in zip(CAPACITORS, capacitor_y):
    x -= size + 9.0
    reaches += draw_capacitor(size, top_net, bottom_net, x, cy)
draw_trunks(right + 2.0, reaches)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print("%s: %.1f x %.1f um, %.0f um2 (%.3f mm2)" % (OUTPUT, box.width(), box.height(), box.width() * box.height(),
                                                    box.width() * box.height() * 1e-6))
print("amplifier rows: %d, %d devices; trunks: %d" % (len(rows), sum(len(devices) for devices in rows),
                                                    len({net for net, _, _, _ in tracks})))
print("varactor rows: %d of %d fingers, %.1f x %.1f um; MIM per gate net (um2): %s" % (
    len(bank_rows(row_fingers)), row_fingers, bank.width(), bank.height(),
    ", ".join("%s %.0f" % (net, area) for net, area in mim_area.items())))
