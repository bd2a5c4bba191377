# ---------------------------------------------------------------------------
# opamp.py  op-amp core layout from the kit's PCells
# ---------------------------------------------------------------------------
import os
import struct
import zlib

import pya

# ---------------------------------------------------------------------------
# device sizes and counts
# ---------------------------------------------------------------------------
PAIR_W         = "30u"
PAIR_L         = "2u"
PAIR_FINGERS   = 3
PAIR_UNITS     = 4
PAIR_DUMMY_W   = "10u"

SEGMENTS       = 32
SEGMENT_W      = "1u"
SEGMENT_L      = "1.85u"
SEGMENT_PITCH  = 2.0

SWITCH_W       = "2u"
SWITCH_L       = "0.13u"
LEVELS         = 5


# ---------------------------------------------------------------------------
# layers
# ---------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Metal2":    (10, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes":   (128, 0),
    "MIM":       (36, 0),
}
PIN = 2
TEXT = 25


# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------
class Device:
    def __init__(self, drawing, cell, trans):
        self.drawing = drawing
        self.cell = cell
        self.trans = trans

    def boxes(self, layer):
        index = self.drawing.layer(layer)
        region = pya.Region(self.cell.begin_shapes_rec(index))
        found = [p.bbox().to_dtype(self.drawing.layout.dbu).transformed(self.trans)
                 for p in region.each_merged()]
        return sorted(found, key=lambda b: (round(b.left, 3), round(b.bottom, 3)))

    @property
    def active(self):
        return self.boxes("Activ")[0]

    @property
    def strips(self):
        area = self.active
        return [b for b in self.boxes("Metal1") if b.overlaps(area)]

    @property
    def fingers(self):
        area = self.active
        return [b for b in self.boxes("GatPoly") if b.overlaps(area)]

    @property
    def heads(self):
        return sorted(self.boxes("Metal1"), key=lambda b: b.bottom)


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {kind}")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, kind, x, y, flip_x=False, flip_y=False, **params):
        """Place a PCell with the lower left corner of its anchor at (x, y)."""
        cell = self.pcell(kind, params)
        anchor_layer = {"rppd": "PolyRes", "cmim": "MIM"}.get(kind, "Activ")
        region = pya.Region(cell.begin_shapes_rec(self.layer(anchor_layer)))
        anchor = region.bbox().to_dtype(self.layout.dbu)
        if flip_x and flip_y:
            trans = pya.DCplxTrans(1, 180, False, x + anchor.right, y + anchor.top)
        elif flip_x:
            trans = pya.DCplxTrans(1, 180, True, x + anchor.right, y - anchor.bottom)
        elif flip_y:
            trans = pya.DCplxTrans(1, 0, True, x - anchor.left, y + anchor.top)
        else:
            trans = pya.DCplxTrans(1, 0, False, x - anchor.left, y - anchor.bottom)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Device(self, cell, trans)

    def box(self, layer, x1, y1, x2, y2, datatype=None):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer, datatype)).insert(shape)

    def wire(self, layer, points, width):
        """Straight Manhattan segments through the points, square ends."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half,
                     max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        self.place_at("via_stack", x, y, b_layer=bottom, t_layer=top,
                      vn_columns=columns, vn_rows=rows)
        stack = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        if bottom in stack and top in stack:
            for layer in stack[stack.index(bottom) + 1:stack.index(top)]:
                self.landing(layer, x, y)

    def landing(self, layer, x, y):
        """A pad of the layer's least area."""
        half = {"Metal1": 0.16, "Metal5": 0.31}.get(layer, 0.2)
        self.box(layer, x - half, y - half, x + half, y + half)

    def place_at(self, kind, x, y, **params):
        cell = self.pcell(kind, params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, False, x, y)))

    def label(self, layer, net, x, y):
        self.top.shapes(self.layer(layer, TEXT)).insert(pya.DText(net, x, y))
        self.box(layer, x - 0.05, y - 0.05, x + 0.05, y + 0.05, PIN)


# ---------------------------------------------------------------------------
# contacts and taps
# ---------------------------------------------------------------------------
def gate_contact(d, finger, side, reach=0.35):
    """Extend a gate finger past the active area and contact it on Metal1."""
    x = finger.center().x
    if side == "top":
        y = finger.top - 0.18 + reach
        d.box("GatPoly", finger.left, finger.top - 0.01, finger.right, y)
    else:
        y = finger.bottom + 0.18 - reach
        d.box("GatPoly", finger.left, y, finger.right, finger.bottom + 0.01)
    d.via(x, y, "GatPoly", "Metal1")
    return x, y


def gate_bar(d, device, side, xs):
    """Join the fingers of a device with a poly bar and contact it at each x."""
    fingers = device.fingers
    if side == "top":
        y0, y1 = fingers[0].top - 0.05, fingers[0].top + 0.40
        y = y1 - 0.20
    else:
        y0, y1 = fingers[0].bottom - 0.40, fingers[0].bottom + 0.05
        y = y0 + 0.20
    d.box("GatPoly", fingers[0].left, y0, fingers[-1].right, y1)
    for x in xs:
        d.via(x, y, "GatPoly", "Metal1")
    return y


def strip_via(d, strip, y, top="Metal2"):
    x = strip.center().x
    d.via(x, y, "Metal1", top)
    return x


# ---------------------------------------------------------------------------
# trim string
# ---------------------------------------------------------------------------
STRING_Y = 0.0
RING_BOTTOM = -4.6


def tap_x(k):
    return SEGMENT_PITCH * k - (0.6 if k % 2 == 0 else 0.4)


def draw_string(d):
    """Segments side by side, dummies at both ends; returns each tap's via."""
    bodies = {}
    for i in range(-1, SEGMENTS + 1):
        bodies[i] = d.place("rppd", SEGMENT_PITCH * i, STRING_Y, w=SEGMENT_W, l=SEGMENT_L)

    taps = {}
    for k in range(SEGMENTS + 1):
        end = 0 if k % 2 == 0 else 1
        heads = [bodies[i].heads[end] for i in (k - 1, k) if 0 <= i < SEGMENTS]
        left = min(h.left for h in heads + [pya.DBox(tap_x(k) - 0.145, 0, tap_x(k) + 0.145, 0)])
        right = max(h.right for h in heads + [pya.DBox(tap_x(k) - 0.145, 0, tap_x(k) + 0.145, 0)])
        head = heads[0]
        d.box("Metal1", left, head.bottom, right, head.top)
        y = head.center().y
        d.via(tap_x(k), y, "Metal1", "Metal2")
        taps[k] = (tap_x(k), y)

    # dummies shorted to the ring
    for i, ring_x in ((-1, -4.0), (SEGMENTS, SEGMENT_PITCH * SEGMENTS + 2.5)):
        low, high = bodies[i].heads
        d.box("Metal1", low.left, low.bottom, low.right, high.top)
        d.box("Metal1", min(ring_x, low.left), low.bottom, max(ring_x, low.right), low.top)

    # substrate ring
    left, right = -4.5, SEGMENT_PITCH * SEGMENTS + 2.0
    width = right - left + 1.0
    d.place("ptap1", left, RING_BOTTOM, w=f"{width:.2f}u", l="1u")
    d.place("ptap1", left, STRING_Y + 3.2, w=f"{width:.2f}u", l="1u")
    side = STRING_Y + 3.2 - 0.4 - (RING_BOTTOM + 1.4)
    for x in (left, right):
        d.place("ptap1", x, RING_BOTTOM + 1.4, w="1u", l=f"{side:.2f}u")
        d.box("Metal1", x + 0.2, RING_BOTTOM + 0.5, x + 0.8, STRING_Y + 3.7)
    return taps


# ---------------------------------------------------------------------------
# tap switch tree
# ---------------------------------------------------------------------------
TREE_Y = 6.5
TREE_PITCH = 4.5
LINE_END = 68.0

# Even taps rise from the lower heads and turn first, so that each tap wire
# can cross another on Metal3 without touching it.
TAP_TURN = (4.6, 5.4)


def level_y(level):
    return TREE_Y + TREE_PITCH * level


def switch_x(level, index):
    return (1 << (level + 2)) * index + (1 << (level + 1)) - 1.5


def draw_tree(d, taps):
    """Each level pairs two switches on one shared source; returns the root's source."""
    previous = {}
    for level in range(LEVELS):
        y = level_y(level)
        low_line, high_line = y - 0.85, y + 2.85
        low_end = high_end = LINE_END
        sources = {}
        for index in range(SEGMENTS >> (level + 1)):
            x = switch_x(level, index)
            switch = d.place("pmos", x - 0.66, y, w=f"{2 * float(SWITCH_W[:-1])}u",
                             l=SWITCH_L, ng=2)
            left, middle, right = switch.strips
            low_finger, high_finger = switch.fingers

            gx, gy = gate_contact(d, low_finger, "bottom")
            d.wire("Metal1", [(gx, gy), (gx, low_line)], 0.2)
            low_end = min(low_end, gx - 0.12)
            gx, gy = gate_contact(d, high_finger, "top")
            d.wire("Metal1", [(gx, gy), (gx, high_line)], 0.2)
            high_end = min(high_end, gx - 0.12)

            via_y = y + 1.0
            drains = [strip_via(d, s, via_y) for s in (left, right)]
            sources[index] = (strip_via(d, middle, via_y), via_y)

            for side, drain_x in enumerate(drains):
                child = 2 * index + side
                if level == 0:
                    tap = child
                    cx, cy = taps[tap]
                    turn = TAP_TURN[tap % 2]
                    d.wire("Metal2", [(cx, cy), (cx, turn)], 0.2)
                    d.via(cx, turn, "Metal2", "Metal3")
                    d.wire("Metal3", [(cx, turn), (drain_x, turn)], 0.2)
                    d.via(drain_x, turn, "Metal2", "Metal3")
                    d.wire("Metal2", [(drain_x, turn), (drain_x, via_y)], 0.2)
                else:
                    cx, cy = previous[child]
                    jog = y - 1.5
                    d.wire("Metal2", [(cx, cy), (cx, jog), (drain_x, jog), (drain_x, via_y)], 0.2)

        d.wire("Metal1", [(low_end, low_line), (LINE_END, low_line)], 0.24)
        d.wire("Metal1", [(high_end, high_line), (LINE_END, high_line)], 0.24)
        previous = sources

    # well ties between the leaves
    for index in range(SEGMENTS // 2 - 1):
        d.place("ntap1", switch_x(0, index) + 1.5, TREE_Y, w="1u", l="2u")
    return previous[0]


# ---------------------------------------------------------------------------
# input pair
# ---------------------------------------------------------------------------
PAIR_Y = 30.5
PAIR_ROW_PITCH = 14.0
PAIR_GAP = 1.2
PAIR_CENTER = switch_x(LEVELS - 1, 0)
TAP0_X = tap_x(0)
TAP32_X = tap_x(SEGMENTS)
TAIL_BAR = 2.2

# The pair's well sits on the tail. Magic extracts no well junction, so each
# instance of the op-amp gets the kit's well diode of this box beside it.
TAIL_WELL = (-2.0, 5.2, 65.0, PAIR_Y + PAIR_ROW_PITCH + 10.0 + TAIL_BAR + 0.8)


def draw_pair(d, root, taps):
    unit_width = 7.44
    dummy_width = 2.68
    row_width = 2 * dummy_width + PAIR_UNITS * unit_width + (PAIR_UNITS + 1) * PAIR_GAP
    x0 = PAIR_CENTER - row_width / 2
    slots = [x0]
    for width in [dummy_width] + [unit_width] * PAIR_UNITS:
        slots.append(slots[-1] + width + PAIR_GAP)

    # row 1 reads A B B A, row 2 B A A B; the right half is mirrored
    rows = [(PAIR_Y, False, "ABBA"), (PAIR_Y + PAIR_ROW_PITCH, True, "BAAB")]
    nets = {"A": ("tap0", "dinn", "inn"), "B": ("tap32", "n1", "inp")}
    x_inn, x_dinn, x_n1, x_inp = slots[0] - 1.3, slots[-1] + 3.8, slots[-1] + 4.6, slots[-1] + 5.4
    channel = PAIR_Y + 10.0
    gate_tracks = {(0, "inn"): channel + 1.2, (0, "inp"): channel + 1.8,
                   (1, "inp"): channel + 2.4, (1, "inn"): channel + 3.0}
    spans = {}

    def reach(key, x):
        low, high = spans.get(key, (x, x))
        spans[key] = (min(low, x), max(high, x))

    for row, (y, flipped, pattern) in enumerate(rows):
        tracks = {"tap0": 2.0, "tap32": 4.0, "dinn": 6.0, "n1": 8.0}
        if flipped:
            tracks = {net: 10.0 - offset for net, offset in tracks.items()}
        for slot, kind in enumerate(pattern, start=1):
            mirror = slot > PAIR_UNITS // 2
            unit = d.place("pmos", slots[slot], y, flip_x=mirror, flip_y=flipped,
                           w=PAIR_W, l=PAIR_L, ng=PAIR_FINGERS)
            source, drain, gate = nets[kind]
            strips = unit.strips
            if mirror:
                strips = strips[::-1]
            for index, strip in enumerate(strips):
                net = source if index % 2 == 0 else drain
                ty = y + tracks[net]
                reach((row, net), strip_via(d, strip, ty))
            xc = unit.active.center().x
            gy = gate_bar(d, unit, "bottom" if flipped else "top", [xc])
            ty = gate_tracks[(row, gate)]
            d.wire("Metal1", [(xc, gy), (xc, ty)], 0.2)
            d.via(xc, ty, "Metal1", "Metal2")
            reach((row, gate), xc)

        # dummies, every terminal on the tail
        for slot in (0, len(slots) - 1):
            dummy = d.place("pmos", slots[slot], y, flip_y=flipped,
                            w=PAIR_DUMMY_W, l=PAIR_L, ng=1)
            side = "top" if flipped else "bottom"
            bar = y + 10.0 + TAIL_BAR - 0.5 if flipped else y - TAIL_BAR + 0.5
            gx, gy = gate_contact(d, dummy.fingers[0], side)
            d.wire("Metal1", [(gx, gy), (gx, bar)], 0.2)
            for strip in dummy.strips:
                d.box("Metal1", strip.left, min(strip.bottom, bar), strip.right, max(strip.top, bar))

        # tail bars
        bar_y = y + 10.0 + TAIL_BAR - 1.0 if flipped else y - TAIL_BAR
        d.place("ntap1", slots[0] - 3.0, bar_y, w=f"{row_width + 6.0:.2f}u", l="1u")

    # drain and source tracks
    for row, (y, flipped, pattern) in enumerate(rows):
        for net, offset in (("tap0", 2.0), ("tap32", 4.0), ("dinn", 6.0), ("n1", 8.0)):
            ty = y + (10.0 - offset if flipped else offset)
            low, high = spans[(row, net)]
            end = {"tap0": TAP0_X, "tap32": TAP32_X, "dinn": x_dinn, "n1": x_n1}[net]
            d.wire("Metal2", [(min(low, end), ty), (max(high, end), ty)], 0.4)
            if net in ("dinn", "n1"):
                d.via(end, ty, "Metal2", "Metal3")
        for net in ("inn", "inp"):
            ty = gate_tracks[(row, net)]
            low, high = spans[(row, net)]
            end = x_inn if net == "inn" else x_inp
            d.wire("Metal2", [(min(low, end), ty), (max(high, end), ty)], 0.3)
            d.via(end, ty, "Metal2", "Metal3")

    def track(row, offset):
        y, flipped, _ = rows[row]
        return y + (10.0 - offset if flipped else offset)

    d.wire("Metal3", [(x_dinn, track(0, 6.0)), (x_dinn, track(1, 6.0))], 0.3)
    d.wire("Metal3", [(x_n1, track(0, 8.0)), (x_n1, track(1, 8.0))], 0.3)
    d.wire("Metal3", [(x_inn, gate_tracks[(0, "inn")]), (x_inn, gate_tracks[(1, "inn")])], 0.3)
    d.wire("Metal3", [(x_inp, gate_tracks[(0, "inp")]), (x_inp, gate_tracks[(1, "inp")])], 0.3)

    # sources to the string ends
    d.wire("Metal2", [taps[0], (TAP0_X, track(1, 2.0))], 0.2)
    d.wire("Metal2", [taps[SEGMENTS], (TAP32_X, track(1, 4.0))], 0.2)

    # both tail bars joined on the left
    d.box("Metal1", slots[0] - 2.7, PAIR_Y - TAIL_BAR + 0.2,
          slots[0] - 2.1, PAIR_Y + PAIR_ROW_PITCH + 10.0 + TAIL_BAR - 0.2)

    # tree root into the lower tail bar
    rx, ry = root
    bar = PAIR_Y - TAIL_BAR + 0.5
    d.wire("Metal2", [(rx, ry), (rx, bar)], 0.2)
    d.via(rx, bar, "Metal1", "Metal2")

    d.label("Metal2", "inn", x_inn + 1.0, gate_tracks[(0, "inn")])
    d.label("Metal2", "inp", x_inp - 1.0, gate_tracks[(0, "inp")])
    return {"dinn": (x_dinn, track(0, 6.0)), "n1": (x_n1, track(0, 8.0)),
            "tail": (PAIR_CENTER, PAIR_Y + PAIR_ROW_PITCH + 10.0 + TAIL_BAR - 0.5)}


# ---------------------------------------------------------------------------
# trim gates
# ---------------------------------------------------------------------------
LOGIC_X = 70.0
LOGIC_Y = RING_BOTTOM
LOGIC_PITCH = 1.5
SLICE_WIDTH = 5 * LOGIC_PITCH
GATE_W = "0.3u"
GATE_L = "0.13u"
ENABLE_PMOS_W = "0.5u"

# heights above the logic's substrate bar
NMOS_Y = 1.6
INPUT_TRACK = 3.0
ENB_TRACK = 3.6
OUTPUT_TRACK = 4.2
TN_LINE = 4.8
PMOS_Y = 6.0
VDDT_TRACK = 6.9
WELL_BAR = 7.5


def logic_column(d, x, nmos, pmos, pad, pmos_w=GATE_W):
    """One gate column; returns the placed devices. pad is the contact height."""
    y0 = LOGIC_Y
    placed = {}
    if nmos:
        placed["n"] = d.place("nmos", x, y0 + NMOS_Y, w=GATE_W, l=GATE_L, ng=1)
    if pmos:
        placed["p"] = d.place("pmos", x, y0 + PMOS_Y, w=pmos_w, l=GATE_L, ng=1)
    finger = (placed.get("n") or placed.get("p")).fingers[0]
    low = y0 + NMOS_Y + 0.3 if nmos else y0 + pad - 0.15
    high = y0 + PMOS_Y if pmos else y0 + pad + 0.15
    d.box("GatPoly", finger.left, low, finger.right, high)
    d.box("GatPoly", x - 0.07, y0 + pad - 0.15, finger.right, y0 + pad + 0.15)
    d.via(x + 0.08, y0 + pad, "GatPoly", "Metal1")

    if nmos:
        source = placed["n"].strips[0]
        d.box("Metal1", source.left, y0 + 0.9, source.right, source.top)
    if nmos and pmos:
        drain = placed["p"].strips[1]
        d.box("Metal1", drain.left, y0 + NMOS_Y, drain.right, drain.top)
    return placed


def pmos_source(d, x, net):
    top = LOGIC_Y + (WELL_BAR + 0.1 if net == "vdd" else VDDT_TRACK + 0.1)
    d.box("Metal1", x + 0.07, LOGIC_Y + PMOS_Y, x + 0.23, top)
    if net == "vddt":
        d.via(x + 0.15, LOGIC_Y + VDDT_TRACK, "Metal1", "Metal2")


def draw_logic(d):
    """Enable inverter, shared header, and per bit an inverter and two NOR gates."""
    y0 = LOGIC_Y
    outputs = {}

    # enable inverter and header
    x = LOGIC_X
    logic_column(d, x, True, True, INPUT_TRACK - 0.4, pmos_w=ENABLE_PMOS_W)
    pmos_source(d, x, "vdd")
    d.wire("Metal1", [(x + 0.08, y0 + INPUT_TRACK - 0.4), (x + 0.08, y0 + INPUT_TRACK)], 0.2)
    d.via(x + 0.08, y0 + INPUT_TRACK, "Metal1", "Metal2")
    d.landing("Metal2", x + 0.08, y0 + INPUT_TRACK)
    d.via(x + 0.66, y0 + ENB_TRACK, "Metal1", "Metal2")
    en = (x + 0.08, y0 + INPUT_TRACK)

    x = LOGIC_X + LOGIC_PITCH
    logic_column(d, x, True, True, ENB_TRACK)
    pmos_source(d, x, "vdd")
    d.via(x + 0.08, y0 + ENB_TRACK, "Metal1", "Metal2")
    d.landing("Metal1", x + 0.08, y0 + ENB_TRACK)
    d.box("Metal1", x + 0.58, y0 + PMOS_Y, x + 0.74, y0 + VDDT_TRACK + 0.1)
    d.via(x + 0.66, y0 + VDDT_TRACK, "Metal1", "Metal2")
    vddt_start = x + 0.66

    for bit in range(LEVELS):
        xs = LOGIC_X + 2 * LOGIC_PITCH + SLICE_WIDTH * bit
        c1, c2, c3, c4, c5 = (xs + LOGIC_PITCH * i for i in range(5))

        # inverter on t, NOR of tn and enb to tg, NOR of t and enb to tb
        logic_column(d, c1, True, True, INPUT_TRACK - 0.4)
        pmos_source(d, c1, "vdd")
        logic_column(d, c2, True, True, TN_LINE)
        pmos_source(d, c2, "vddt")
        logic_column(d, c3, True, False, ENB_TRACK)
        logic_column(d, c4, True, False, ENB_TRACK)
        logic_column(d, c5, True, True, INPUT_TRACK - 0.4)
        pmos_source(d, c5, "vddt")

        for c in (c1, c5):
            d.wire("Metal1", [(c + 0.08, y0 + INPUT_TRACK - 0.4), (c + 0.08, y0 + INPUT_TRACK)], 0.2)
            d.via(c + 0.08, y0 + INPUT_TRACK, "Metal1", "Metal2")
        d.wire("Metal2", [(c1 + 0.08, y0 + INPUT_TRACK), (c5 + 0.08, y0 + INPUT_TRACK)], 0.24)
        d.label("Metal2", f"t{bit}", (c1 + c5) / 2, y0 + INPUT_TRACK)

        d.wire("Metal1", [(c1 + 0.66, y0 + TN_LINE), (c2 + 0.08, y0 + TN_LINE)], 0.2)

        for c in (c3, c4):
            d.via(c + 0.08, y0 + ENB_TRACK, "Metal1", "Metal2")
            d.landing("Metal1", c + 0.08, y0 + ENB_TRACK)
            d.box("Metal1", c + 0.58, y0 + NMOS_Y, c + 0.74, y0 + OUTPUT_TRACK + 0.1)
        for c in (c2, c3, c4, c5):
            d.via(c + 0.66, y0 + OUTPUT_TRACK, "Metal1", "Metal2")
        d.wire("Metal2", [(c2 + 0.66, y0 + OUTPUT_TRACK), (c3 + 0.66, y0 + OUTPUT_TRACK)], 0.24)
        d.wire("Metal2", [(c4 + 0.66, y0 + OUTPUT_TRACK), (c5 + 0.66, y0 + OUTPUT_TRACK)], 0.24)
        outputs[f"tg{bit}"] = ((c2 + c3) / 2 + 0.66, y0 + OUTPUT_TRACK)
        outputs[f"tb{bit}"] = ((c4 + c5) / 2 + 0.66, y0 + OUTPUT_TRACK)
        last = c5

    d.wire("Metal2", [(vddt_start, y0 + VDDT_TRACK), (last + 0.15, y0 + VDDT_TRACK)], 0.24)
    enb_end = last - LOGIC_PITCH + 0.08
    d.wire("Metal2", [(LOGIC_X + 0.66, y0 + ENB_TRACK), (enb_end, y0 + ENB_TRACK)], 0.24)

    # substrate bar, well bar and well
    width = last + 1.5 - (LOGIC_X - 0.8)
    d.place("ptap1", LOGIC_X - 0.8, y0, w=f"{width:.2f}u", l="1u")
    d.place("ntap1", LOGIC_X - 0.8, y0 + WELL_BAR, w=f"{width:.2f}u", l="1u")
    d.box("NWell", LOGIC_X - 1.3, y0 + PMOS_Y - 0.8, last + 1.2, y0 + WELL_BAR + 1.5)
    d.box("Metal1", SEGMENT_PITCH * SEGMENTS + 2.5, y0 + 0.2, LOGIC_X, y0 + 0.8)
    d.label("Metal1", "vdd", LOGIC_X, y0 + WELL_BAR + 0.5)
    return outputs, en, (LOGIC_X + 0.66, y0 + ENB_TRACK)


def draw_tree_links(d, outputs):
    """Carry each gate line from the tree to its NOR gate on Metal3."""
    for level in range(LEVELS):
        for net, line in ((f"tg{level}", level_y(level) - 0.85), (f"tb{level}", level_y(level) + 2.85)):
            x, y = outputs[net]
            d.wire("Metal1", [(LINE_END, line), (x, line)], 0.24)
            d.via(x, line, "Metal1", "Metal3")
            d.via(x, y, "Metal2", "Metal3")
            d.wire("Metal3", [(x, y), (x, line)], 0.3)


def draw_tap_switch(d, taps, enb):
    """Power-down switch from the centre tap to the substrate, under the string."""
    tx, ty = taps[SEGMENTS // 2]
    x = tx - 0.66
    y = RING_BOTTOM + 2.0
    switch = d.place("nmos", x, y, w=GATE_W, l=GATE_L, ng=1)
    source, drain = switch.strips
    d.box("Metal1", drain.left, drain.bottom, drain.right, STRING_Y - 0.2)
    d.box("Metal1", source.left, RING_BOTTOM + 0.9, source.right, source.top)
    finger = switch.fingers[0]
    pad = enb[1] - 0.6
    d.box("GatPoly", finger.left, finger.top - 0.01, finger.right, pad + 0.15)
    d.box("GatPoly", x - 0.07, pad - 0.15, finger.right, pad + 0.15)
    d.via(x + 0.08, pad, "GatPoly", "Metal1")
    d.wire("Metal1", [(x + 0.08, pad), (x + 0.08, enb[1])], 0.2)
    d.via(x + 0.08, enb[1], "Metal1", "Metal2")
    d.wire("Metal2", [(x + 0.08, enb[1]), enb], 0.24)


# ---------------------------------------------------------------------------
# PMOS mirrors and power-down switches
# ---------------------------------------------------------------------------
MIRROR_W       = "4u"
MIRROR_L       = "4u"
SWITCH_PD_W    = "0.3u"
SERIES_W       = "1u"

# L load, T tail, B bias diode, X dummy; the bias diode sits at the centre
MIRROR_ROWS    = ("LLLTBTLLL", "LLLTXTLLL")
MIRROR_PITCH   = 5.4
MIRROR_BAR     = 60.0
MIRROR_Y       = (62.0, 68.0)
IBIAS_LINE     = 67.0
MIRROR_TOP_BAR = 73.0
PD_LINE        = 61.65
TAIL_LINK      = 58.0

# track heights above the active area of the lower row
TRACKS         = {"T": 1.0, "L": 2.0, "ibias": 3.0}


def draw_mirrors(d):
    width = 4.68
    x0 = PAIR_CENTER - ((len(MIRROR_ROWS[0]) - 1) * MIRROR_PITCH + width) / 2
    spans = {}

    def reach(key, x):
        low, high = spans.get(key, (x, x))
        spans[key] = (min(low, x), max(high, x))

    for row, pattern in enumerate(MIRROR_ROWS):
        y = MIRROR_Y[row]
        flipped = row == 1
        for column, kind in enumerate(pattern):
            x = x0 + MIRROR_PITCH * column
            device = d.place("pmos", x, y, flip_y=flipped, w=MIRROR_W, l=MIRROR_L, ng=1)
            source, drain = device.strips
            finger = device.fingers[0]
            rail = MIRROR_TOP_BAR + 0.1 if flipped else MIRROR_BAR + 0.9
            d.box("Metal1", source.left, min(source.bottom, rail), source.right, max(source.top, rail))
            if kind == "X":
                gx, gy = gate_contact(d, finger, "top")
                d.wire("Metal1", [(gx, gy), (gx, rail)], 0.2)
                d.box("Metal1", drain.left, drain.bottom, drain.right, rail)
                continue
            gx, gy = gate_contact(d, finger, "bottom" if flipped else "top")
            d.wire("Metal1", [(gx, gy), (gx, IBIAS_LINE)], 0.2)
            reach("gates", gx)
            if kind == "B":
                d.box("Metal1", drain.left, drain.bottom, drain.right, IBIAS_LINE)
                ty = y + TRACKS["ibias"]
                strip_via(d, drain, ty)
                reach((row, "ibias"), drain.center().x)
                continue
            offset = TRACKS[kind]
            ty = y + (4.0 - offset if flipped else offset)
            reach((row, kind), strip_via(d, drain, ty))

    low, high = spans["gates"]
    d.wire("Metal1", [(low, IBIAS_LINE), (high, IBIAS_LINE)], 0.3)
    d.label("Metal1", "ibias", (low + high) / 2, IBIAS_LINE)

    # power-down switches to VDD on EN, series switches on ENB
    right = x0 + (len(MIRROR_ROWS[0]) - 1) * MIRROR_PITCH + width
    y = MIRROR_Y[0]
    switches = [("ibias", SWITCH_PD_W), ("T", SWITCH_PD_W), ("L", SWITCH_PD_W),
                ("tail", SERIES_W), ("out", SERIES_W)]
    pads = {}
    for index, (net, w) in enumerate(switches):
        x = right + 1.5 + 1.5 * index
        switch = d.place("pmos", x, y, w=w, l=GATE_L, ng=1)
        source, drain = switch.strips
        finger = switch.fingers[0]
        d.box("GatPoly", finger.left, PD_LINE - 0.15, finger.right, finger.bottom + 0.01)
        if net in ("tail", "out"):
            d.via(finger.center().x, PD_LINE, "GatPoly", "Metal1")
            pads.setdefault("enb", []).append(finger.center().x)
            d.via(finger.center().x, PD_LINE, "Metal1", "Metal2")
            d.landing("Metal1", finger.center().x, PD_LINE)
            # series switch: source on the mirror's track
            kind = "T" if net == "tail" else "L"
            ty = y + TRACKS[kind]
            d.box("Metal1", source.left, source.bottom, source.right, ty + 0.1)
            reach((0, kind), strip_via(d, source, ty))
            continue
        d.box("GatPoly", finger.left, PD_LINE - 0.15, drain.center().x + 0.15, PD_LINE + 0.15)
        d.via(drain.center().x, PD_LINE, "GatPoly", "Metal1")
        d.via(drain.center().x, PD_LINE, "Metal1", "Metal2")
        d.landing("Metal1", drain.center().x, PD_LINE)
        pads.setdefault("en", []).append(drain.center().x)
        d.box("Metal1", source.left, MIRROR_BAR + 0.9, source.right, source.top)
        ty = y + TRACKS[net]
        d.box("Metal1", drain.left, drain.bottom, drain.right, ty + 0.1)
        reach((0, net), strip_via(d, drain, ty))

    tail_switch, out_switch = (right + 1.5 + 1.5 * index for index in (3, 4))
    tail_x = tail_switch + 0.66
    d.box("Metal1", tail_x - 0.08, y + 1.0, tail_x + 0.08, 66.5)
    d.via(tail_x, 66.5, "Metal1", "Metal3")
    out_x = out_switch + 0.66
    d.box("Metal1", out_x - 0.08, y + 1.0, out_x + 0.08, 66.0)
    d.via(out_x, 66.0, "Metal1", "Metal5")

    # tracks and their joins
    joins = {"T": right + 0.6, "L": right + 1.2}
    for key, (low, high) in spans.items():
        if key == "gates":
            continue
        row, kind = key
        y = MIRROR_Y[row]
        offset = TRACKS[kind]
        ty = y + (4.0 - offset if row == 1 else offset)
        end = joins.get(kind, high)
        d.wire("Metal2", [(low, ty), (max(high, end), ty)], 0.3)
    for kind, x in joins.items():
        low = MIRROR_Y[0] + TRACKS[kind]
        high = MIRROR_Y[1] + 4.0 - TRACKS[kind]
        d.via(x, low, "Metal2", "Metal3")
        d.via(x, high, "Metal2", "Metal3")
        d.wire("Metal3", [(x, low), (x, high)], 0.3)

    for net, xs in pads.items():
        d.wire("Metal2", [(min(xs), PD_LINE), (max(xs), PD_LINE)], 0.24)

    # supply bars, joined at the left end
    bar_left, bar_right = x0 - 1.2, right + 10.0
    for bar_y in (MIRROR_BAR, MIRROR_TOP_BAR):
        d.place("ntap1", bar_left, bar_y, w=f"{bar_right - bar_left:.2f}u", l="1u")
    d.box("Metal1", bar_left + 0.1, MIRROR_BAR + 0.5, bar_left + 0.7, MIRROR_TOP_BAR + 0.5)
    d.box("NWell", bar_left - 0.5, MIRROR_BAR - 0.5, bar_right + 0.5, MIRROR_TOP_BAR + 1.5)

    # the tail reaches the pair's upper tail bar
    bar = PAIR_Y + PAIR_ROW_PITCH + 10.0 + TAIL_BAR - 0.5
    d.box("Metal1", PAIR_CENTER, bar - 0.3, tail_x + 0.3, bar + 0.3)
    d.via(tail_x, bar, "Metal1", "Metal3")
    d.wire("Metal3", [(tail_x, bar), (tail_x, 66.5)], 0.3)
    d.via(tail_x, TAIL_LINK, "Metal3", "Metal4")
    return {"en": (max(pads["en"]), PD_LINE), "enb": (max(pads["enb"]), PD_LINE),
            "tail": (tail_x, TAIL_LINK), "out": (out_x, 66.0), "vdd": (bar_right - 0.5, MIRROR_TOP_BAR + 0.5)}


# ---------------------------------------------------------------------------
# NMOS load, second stage and power-down switches
# ---------------------------------------------------------------------------
CASCODE_W      = "8u"
CASCODE_L      = "1u"
MIRROR_N_W     = "1u"
MIRROR_N_L     = "10u"
STAGE_W        = "4.5u"
STAGE_L        = "10u"

LOAD_X         = 75.0
LOAD_RING      = (73.3, 45.0, 111.3, 63.5)
BOTTOM_Y       = 48.0
CASCODE_Y      = 51.0
DGATE_LINE     = 49.5
DINN_LINE      = 59.5
N1_TRACK       = 55.0
SWITCH_ROW     = 61.0
SWITCH_DRAIN   = 60.5


def draw_load(d):
    """Cascoded NMOS mirror, second stage, power-down switches to VSS."""
    left, bottom, right, top = LOAD_RING

    # bottom devices mirrored so that both sources meet in the middle
    m3 = d.place("nmos", LOAD_X, BOTTOM_Y, flip_x=True, w=MIRROR_N_W, l=MIRROR_N_L, ng=1)
    m4 = d.place("nmos", LOAD_X + 11.5, BOTTOM_Y, w=MIRROR_N_W, l=MIRROR_N_L, ng=1)
    m3_drain, m3_source = m3.strips
    m4_source, m4_drain = m4.strips
    for strip in (m3_source, m4_source):
        d.box("Metal1", strip.left, bottom + 0.9, strip.right, strip.top)
    gates = [gate_contact(d, device.fingers[0], "top") for device in (m3, m4)]

    m3c = d.place("nmos", m3_drain.left - 0.07, CASCODE_Y, w=CASCODE_W, l=CASCODE_L, ng=1)
    m4c = d.place("nmos", m4_drain.right + 0.07 - 1.68, CASCODE_Y, flip_x=True,
                  w=CASCODE_W, l=CASCODE_L, ng=1)
    m3c_source, m3c_drain = m3c.strips
    m4c_drain, m4c_source = m4c.strips
    d.box("Metal1", m3_drain.left, m3_drain.bottom, m3_drain.right, m3c_source.bottom + 0.1)
    d.box("Metal1", m4_drain.left, m4_drain.bottom, m4_drain.right, m4c_source.bottom + 0.1)

    # dgate: cascode drain to both bottom gates
    d.box("Metal1", m3c_drain.left, DGATE_LINE, m3c_drain.right, m3c_drain.bottom + 0.1)
    d.wire("Metal1", [(m3c_drain.center().x, DGATE_LINE), (gates[1][0], DGATE_LINE)], 0.24)
    for gx, gy in gates:
        d.wire("Metal1", [(gx, gy), (gx, DGATE_LINE)], 0.2)

    # dinn: both cascode gates
    cascode_gates = [gate_contact(d, device.fingers[0], "top") for device in (m3c, m4c)]
    for gx, gy in cascode_gates:
        d.wire("Metal1", [(gx, gy), (gx, DINN_LINE)], 0.2)
    d.wire("Metal1", [(cascode_gates[0][0], DINN_LINE), (cascode_gates[1][0], DINN_LINE)], 0.24)

    # n1: cascode drain, second-stage gate, Rz
    n1_x = m4c_drain.center().x
    strip_via(d, m4c_drain, N1_TRACK)
    stage = d.place("nmos", m4c.active.right + 1.3, BOTTOM_Y, w=STAGE_W, l=STAGE_L, ng=1)
    stage_source, stage_drain = stage.strips
    d.box("Metal1", stage_source.left, bottom + 0.9, stage_source.right, stage_source.top)
    gx, gy = gate_contact(d, stage.fingers[0], "top")
    d.wire("Metal1", [(gx, gy), (gx, N1_TRACK)], 0.2)
    d.via(gx, N1_TRACK, "Metal1", "Metal2")
    out_x = stage_drain.center().x
    out_y = stage_drain.center().y
    d.via(out_x, out_y, "Metal1", "Metal5")
    d.label("Metal1", "out", out_x, stage_drain.bottom + 0.5)

    # power-down switches on ENB
    switch_nets = ("dinn", "dgate", "n1", "tail")
    drains = {}
    for index, net in enumerate(switch_nets):
        x = LOAD_X + 3.0 + 2.0 * index
        switch = d.place("nmos", x, SWITCH_ROW, w=SWITCH_PD_W, l=GATE_L, ng=1)
        source, drain = switch.strips
        finger = switch.fingers[0]
        d.box("Metal1", source.left, source.bottom, source.right, top - 0.9)
        d.box("GatPoly", finger.left, finger.top - 0.01, finger.right, PD_LINE + 0.15)
        d.box("GatPoly", finger.left, PD_LINE - 0.15, drain.center().x + 0.15, PD_LINE + 0.15)
        d.via(drain.center().x, PD_LINE, "GatPoly", "Metal1")
        d.via(drain.center().x, PD_LINE, "Metal1", "Metal2")
        d.landing("Metal1", drain.center().x, PD_LINE)
        if net == "dinn":
            d.box("Metal1", drain.left, DINN_LINE, drain.right, drain.top)
        else:
            d.box("Metal1", drain.left, SWITCH_DRAIN - 0.1, drain.right, drain.top)
            d.via(drain.center().x, SWITCH_DRAIN, "Metal1", "Metal2")
        drains[net] = drain.center().x
    enb_end = max(drains.values())
    d.wire("Metal2", [(left - 1.1, PD_LINE), (enb_end, PD_LINE)], 0.24)

    x = drains["dgate"]
    d.wire("Metal2", [(x, SWITCH_DRAIN), (x, DGATE_LINE)], 0.2)
    d.via(x, DGATE_LINE, "Metal1", "Metal2")
    x = drains["n1"]
    d.wire("Metal2", [(x, SWITCH_DRAIN), (x, N1_TRACK), (right + 2.0, N1_TRACK)], 0.2)
    x = drains["tail"]
    d.wire("Metal2", [(x, SWITCH_DRAIN), (x, TAIL_LINK)], 0.2)
    d.via(x, TAIL_LINK, "Metal2", "Metal4")

    # substrate ring
    width = right - left
    d.place("ptap1", left, bottom, w=f"{width:.2f}u", l="1u")
    d.place("ptap1", left, top - 1.0, w=f"{width:.2f}u", l="1u")
    height = top - bottom - 2.8
    for x in (left, right - 1.0):
        d.place("ptap1", x, bottom + 1.4, w="1u", l=f"{height:.2f}u")
        d.box("Metal1", x + 0.2, bottom + 0.5, x + 0.8, top - 0.5)

    return {"dgate": (m3c_drain.center().x + 0.6, DGATE_LINE),
            "dinn": (cascode_gates[0][0], DINN_LINE),
            "n1": (right + 2.0, N1_TRACK), "out": (out_x, out_y), "n1_switch": drains["n1"],
            "tail": (drains["tail"], TAIL_LINK), "enb": (left - 1.1, PD_LINE),
            "vss": (right - 0.5, bottom + 0.5)}


# ---------------------------------------------------------------------------
# cascode bias resistor, nulling resistor and Miller capacitor
# ---------------------------------------------------------------------------
RC_SEGMENTS    = 3
RC_W           = "0.5u"
RC_L           = "50u"
RZ_SEGMENTS    = 5
RZ_W           = "0.5u"
RZ_L           = "46u"
CC_SIDE        = "36.5u"

RESISTOR_PITCH = 1.5
RC_ORIGIN      = (66.6, 28.5)
RZ_ORIGIN      = (112.5, 1.6)
CC_ORIGIN      = (73.2, 6.6)


def draw_chain(d, origin, count, w, l):
    """Straight segments side by side, joined alternately at the top and bottom."""
    x0, y0 = origin
    segments = [d.place("rppd", x0 + RESISTOR_PITCH * i, y0, w=w, l=l) for i in range(count)]
    for i in range(count - 1):
        end = 0 if i % 2 == 0 else 1
        a, b = segments[i].heads[end], segments[i + 1].heads[end]
        d.box("Metal1", a.left, a.bottom, b.right, b.top)
    first = segments[0].heads[1].center()
    last = segments[-1].heads[1 if count % 2 == 0 else 0].center()
    return (first.x, first.y), (last.x, last.y)


def draw_passives(d, load):
    dinn, dgate = draw_chain(d, RC_ORIGIN, RC_SEGMENTS, RC_W, RC_L)
    n1, zc = draw_chain(d, RZ_ORIGIN, RZ_SEGMENTS, RZ_W, RZ_L)

    # Cc top plate (zc) on TopMetal1, bottom plate (out) on Metal5
    d.place("cmim", *CC_ORIGIN, w=CC_SIDE, l=CC_SIDE)
    x0, y0 = CC_ORIGIN
    side = float(CC_SIDE[:-1])
    zx, zy = zc
    d.box("TopMetal1", x0 + side - 2.0, y0, zx + 1.8, y0 + 2.0)
    d.box("TopMetal1", zx - 1.0, zy - 1.0, zx + 1.8, y0 + 2.0)
    d.via(zx, zy, "Metal1", "TopMetal1")

    ox, oy = load["out"]
    d.wire("Metal5", [(ox, oy), (ox, y0 + side)], 0.6)

    nx, ny = n1
    tx, ty = load["n1"]
    d.wire("Metal2", [(tx, ty), (nx, ty), (nx, ny)], 0.2)
    d.via(nx, ny, "Metal1", "Metal2")
    return {"dinn": dinn, "dgate": dgate}


# ---------------------------------------------------------------------------
# links between the groups
# ---------------------------------------------------------------------------
VDD_X    = 70.6
EN_X     = 71.4
ENB_X    = 72.2
VSS_X    = 110.8
EN_LINK  = 60.4
VDD_LINK = 73.5


def draw_links(d, pair, logic, mirrors, load, passives):
    en, enb = logic["en"], logic["enb"]

    # EN up the corridor to the power-down switches
    d.wire("Metal2", [en, (EN_X, en[1])], 0.24)
    d.via(EN_X, en[1], "Metal2", "Metal3")
    d.wire("Metal3", [(EN_X, en[1]), (EN_X, EN_LINK)], 0.3)
    d.via(EN_X, EN_LINK, "Metal3", "Metal4")
    mx, my = mirrors["en"]
    d.wire("Metal2", [(mx, my), (mx, EN_LINK)], 0.2)
    d.via(mx, EN_LINK, "Metal2", "Metal4")
    d.wire("Metal4", [(mx, EN_LINK), (EN_X, EN_LINK)], 0.3)

    # ENB up the corridor to both switch rows
    d.via(ENB_X, enb[1], "Metal2", "Metal3")
    top = load["enb"][1]
    d.wire("Metal3", [(ENB_X, enb[1]), (ENB_X, top)], 0.3)
    d.via(ENB_X, top, "Metal2", "Metal4")
    mx, my = mirrors["enb"]
    d.via(mx, my, "Metal2", "Metal4")
    d.wire("Metal4", [(mx, my), (ENB_X, top)], 0.3)

    # supplies
    d.via(VDD_X, logic["vdd"][1], "Metal1", "Metal3")
    d.wire("Metal3", [(VDD_X, logic["vdd"][1]), (VDD_X, VDD_LINK)], 0.3)
    d.via(VDD_X, VDD_LINK, "Metal3", "Metal4")
    vx, vy = mirrors["vdd"]
    d.via(vx, VDD_LINK, "Metal1", "Metal4")
    d.wire("Metal4", [(vx, VDD_LINK), (VDD_X, VDD_LINK)], 0.3)

    sx, sy = logic["vss"]
    d.box("Metal1", sx, sy - 0.3, VSS_X + 0.3, sy + 0.3)
    d.via(VSS_X, sy, "Metal1", "Metal3")
    ly = load["vss"][1]
    d.wire("Metal3", [(VSS_X, sy), (VSS_X, ly)], 0.3)
    d.via(VSS_X, ly, "Metal1", "Metal3")

    # dinn: pair drains, Rc and the cascode gates
    px, py = pair["dinn"]
    rx, ry = passives["dinn"]
    d.via(px, py, "Metal3", "Metal4")
    d.wire("Metal4", [(px, py), (rx, py)], 0.3)
    d.via(rx, py, "Metal3", "Metal4")
    d.via(rx, ry, "Metal1", "Metal3")
    d.wire("Metal3", [(rx, py), (rx, ry)], 0.3)
    lx, ly = load["dinn"]
    d.via(rx, ly, "Metal2", "Metal3")
    d.wire("Metal2", [(rx, ly), (lx, ly)], 0.24)
    d.via(lx, ly, "Metal1", "Metal2")

    # dgate: Rc to the mirror gates
    rx, ry = passives["dgate"]
    lx, ly = load["dgate"]
    d.via(rx, ry, "Metal1", "Metal3")
    d.wire("Metal3", [(rx, ry), (rx, ly)], 0.3)
    d.via(rx, ly, "Metal2", "Metal3")
    d.wire("Metal2", [(rx, ly), (lx, ly)], 0.24)
    d.via(lx, ly, "Metal1", "Metal2")

    # n1: pair drains to the second-stage gate
    px, py = pair["n1"]
    lx = load["n1_switch"]
    d.via(px, py, "Metal3", "Metal4")
    d.wire("Metal4", [(px, py), (lx, py)], 0.3)
    d.via(lx, py, "Metal2", "Metal4")
    d.wire("Metal2", [(lx, py), (lx, N1_TRACK)], 0.2)

    # tail and out
    tx, ty = mirrors["tail"]
    lx, ly = load["tail"]
    d.wire("Metal4", [(tx, ty), (lx, ly)], 0.3)
    mx, my = mirrors["out"]
    ox, oy = load["out"]
    d.wire("Metal5", [(mx, my), (ox, my), (ox, oy)], 0.6)


# ---------------------------------------------------------------------------
# picture
# ---------------------------------------------------------------------------
PICTURE_WIDTH = 1000
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def tag_png(path, words):
    """Add a tEXt chunk after the header chunk of a PNG file."""
    data = open(path, "rb").read()
    end = 8 + 4 + 4 + 13 + 4
    body = b"Software\0" + words.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    open(path, "wb").write(data[:end] + chunk + data[end:])


def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    view.load_layer_props(LYP)
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(PICTURE_WIDTH * box.height() / box.width())
    view.resize(PICTURE_WIDTH, height)
    view.zoom_box(box)
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, PICTURE_WIDTH, height)
    tag_png(png, "layout/opamp.py from the kit's SG13_dev PCells")


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(gds, png):
    d = Drawing("opamp")
    taps = draw_string(d)
    root = draw_tree(d, taps)
    pair = draw_pair(d, root, taps)
    outputs, en, enb = draw_logic(d)
    draw_tree_links(d, outputs)
    draw_tap_switch(d, taps, enb)
    mirrors = draw_mirrors(d)
    load = draw_load(d)
    passives = draw_passives(d, load)
    logic = {"en": en, "enb": enb, "vdd": (LOGIC_X, LOGIC_Y + WELL_BAR + 0.5),
             "vss": (LOGIC_X + 40.0, LOGIC_Y + 0.5)}
    draw_links(d, pair, logic, mirrors, load, passives)
    d.box("NWell", *TAIL_WELL)
    d.label("Metal1", "vss", -4.0, RING_BOTTOM + 0.5)
    d.label("Metal1", "tail", *pair["tail"])
    d.label("Metal2", "en", en[0], en[1])

    left, bottom, right, top = TAIL_WELL
    print(f"tail well: area {(right - left) * (top - bottom):.1f} um2, "
          f"perimeter {2 * (right - left + top - bottom):.1f} um")

    os.makedirs(os.path.dirname(gds), exist_ok=True)
    d.layout.write(gds)
    if png:
        picture(gds, png)


main(globals().get("gds", "build/layout/opamp.gds"), globals().get("png", ""))
