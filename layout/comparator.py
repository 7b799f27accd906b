# Comparator layout

import itertools
import math
import os

import pya

# Device sizes in um, as in the schematic
MIN_LENGTH = 0.13
INPUT_WIDTH = 3.2
INPUT_LENGTH = 1.0
INPUT_FINGERS = 2
TAIL_WIDTH = 2.0
TAIL_FINGERS = 2
LATCH_N_WIDTH = 3.0
LATCH_N_LENGTH = 0.26
LATCH_P_WIDTH = 1.5
LATCH_P_LENGTH = 0.13
LATCH_FINGERS = 2
RESET_WIDTH = 0.6
RESET_TAIL_WIDTH = 0.3
BUFFER_N_WIDTH = 0.3
BUFFER_P_WIDTH = 0.6
ENABLE_N_WIDTH = 0.3
ENABLE_P_WIDTH = 0.6
CLOCK_GATE_WIDTH = 0.6
CLOCK_DRIVER_N_WIDTH = 1.0
CLOCK_DRIVER_P_WIDTH = 2.0
CLOCK_DRIVER_FINGERS = 1
OUTPUT_N_WIDTH = 0.6
OUTPUT_P_WIDTH = 0.4
BIT_DRIVER_WIDTHS = [0.3, 0.3, 0.4, 0.8, 1.6, 3.2]
HALF_DRIVER_N_WIDTH = 0.3
HALF_DRIVER_P_WIDTH = 0.6
TRIM_LENGTH = 0.14
TRIM_UNIT_WIDTH = 0.15

# Draw the bit drivers and trim bits in few wide fingers, because every finger is a device of its
# own in the extracted netlist and the trim bench's cost grows with the device count
DRIVER_FINGER_WIDTH = 3.2

# Make the fingers of four and eight trim units wider than four and eight unit fingers, because
# every finger edge adds gate capacitance
TRIM_QUAD_WIDTH = 0.635
TRIM_OCTAL_WIDTH = 1.28

# Trim bank rows below and above one shared gate bar, each a list of (unit, fingers, finger width)
# placed outward from the axis
TRIM_ROWS = [
    [("bit5", 4, TRIM_OCTAL_WIDTH), ("bit4", 2, TRIM_OCTAL_WIDTH), ("bit3", 2, TRIM_QUAD_WIDTH)],
    [("bit2", 1, TRIM_QUAD_WIDTH), ("bit1", 2, TRIM_UNIT_WIDTH), ("bit0", 1, TRIM_UNIT_WIDTH),
     ("centre", 1, TRIM_UNIT_WIDTH), ("half", 1, TRIM_UNIT_WIDTH)],
]

# Drawing rules in um
CONTACT = 0.16
VIA = 0.19
TRACK = 0.24
TRACK_PITCH = 0.48
DEVICE_GAP = 0.6
TRIM_GAP = 0.3
TAP = 0.3
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}

OUTPUT = "build/layout/comparator.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal5.pin": (67, 2),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
wiring = {}


def rect(name, x0, y0, x1, y1, net=None):
    box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layer[name]).insert(box)
    if net is not None:
        wiring.setdefault((name, net), pya.Region()).insert(box.to_itype(layout.dbu))


# Via landings as (layer, width, height), wide along each metal's routing direction
LANDINGS = {
    1: (("Metal1", 0.21, 0.29), ("Metal2", 0.29, 0.24)),
    2: (("Metal2", 0.29, 0.24), ("Metal3", 0.24, 0.29)),
    3: (("Metal3", 0.24, 0.29), ("Metal4", 0.29, 0.24)),
    4: (("Metal4", 0.24, 0.29), ("Metal5", 0.29, 0.24)),
}


def via(level, x, y, net):
    rect("Via%d" % level, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for name, width, height in LANDINGS[level]:
        rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)


def stack(x, y, net):
    via(1, x, y, net)
    via(2, x, y, net)
    rect("Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16, net)
    rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


def riser(net, x, y0, y1):
    rect("Metal3", x - TRACK / 2, min(y0, y1) - 0.145, x + TRACK / 2, max(y0, y1) + 0.145, net)


def label(name, x, y, net):
    rect(name + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer[name + ".pin"]).insert(pya.DText(net, x, y))


# Kit devices

pcells = {}


def pcell(kind, width, length, fingers):
    key = (kind, round(width, 4), round(length, 4), fingers)
    if key not in pcells:
        parameters = {"w": "%gu" % width, "l": "%gu" % length, "ng": str(fingers)}
        pcells[key] = layout.create_cell(kind, "SG13_dev", parameters)
    return pcells[key]


def local_boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name]))
    boxes = {(b.left, b.bottom, b.right, b.top) for b in (polygon.bbox() for polygon in region.each())}
    return [pya.Box(*b).to_dtype(layout.dbu) for b in sorted(boxes)]


class Device:
    """A kit MOS with its channel side at y, its inner Activ edge at x from the axis, on side -1, 0 or 1.

    Its own frame keeps the routing channel above the Activ and the gate contact on the right,
    so a device facing down or on the left is a mirror image. The gate contact is on the outer
    side, or towards the axis for an inward device, and on both sides for one on the axis."""

    def __init__(self, kind, width, length, fingers, x, y, side, facing, inward=False):
        cell = pcell(kind, width, length, fingers)
        self.activ = pya.Region(cell.begin_shapes_rec(layer["Activ"])).bbox().to_dtype(layout.dbu)
        self.strips = local_boxes(cell, "Metal1")
        self.fingers = local_boxes(cell, "GatPoly")
        self.side = side
        code = {(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M90,
                (False, True): pya.DTrans.M0, (True, True): pya.DTrans.R180}[((side < 0) != inward, facing == "down")]
        turned = pya.DTrans(code, 0, 0) * self.activ
        if side == 0:
            dx = -turned.center().x
        elif side > 0:
            dx = x - turned.left
        else:
            dx = -x - turned.right
        dy = y - turned.top if facing == "up" else y - turned.bottom
        self.transform = pya.DTrans(code, dx, dy)
        self.box = self.transform * self.activ
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(code, dx, dy)))

    def rect(self, name, x0, y0, x1, y1, net=None):
        box = self.transform * pya.DBox(x0, y0, x1, y1)
        rect(name, box.left, box.bottom, box.right, box.top, net)

    def local(self, y):
        return (self.transform.inverted() * pya.DPoint(self.box.center().x, y)).y

    def wire(self, channel, supply, gate, source, drain):

        # Put a source beside the gate contact, so that a gate stub never runs along its own drain
        for index, strip in enumerate(self.strips):
            net = source if (len(self.strips) - 1 - index) % 2 == 0 else drain
            self.stub(channel, supply, strip.left, strip.right, strip.bottom, strip.top, net)
        self.gate(channel, supply, gate)

    def stub(self, channel, supply, x0, x1, bottom, top, key):
        net = net_of(key)
        if net == supply.net:
            self.rect("Metal1", x0, self.local(supply.y), x1, top, net)
            return
        if key in channel.direct:
            channel.direct[key] = self.transform * pya.DPoint((x0 + x1) / 2, (bottom + top) / 2)
            return
        track = self.local(channel.y(key))
        self.rect("Metal1", x0, bottom, x1, track, net)
        centre = self.transform * pya.DPoint((x0 + x1) / 2, track)
        channel.land(key, centre.x)

    def gate(self, channel, supply, net):
        bar_top = min(f.bottom for f in self.fingers) + 0.03
        left = min(f.left for f in self.fingers)
        right = max(f.right for f in self.fingers)
        contacts = [self.activ.right + 0.2]
        if self.side == 0:
            contacts.append(self.activ.left - 0.2 - CONTACT)
        for contact in contacts:
            self.rect("GatPoly", contact - 0.07, bar_top - 0.3, contact + CONTACT + 0.07, bar_top)
            self.rect("Cont", contact, bar_top - 0.23, contact + CONTACT, bar_top - 0.07)
            self.stub(channel, supply, contact, contact + CONTACT, bar_top - 0.28, bar_top - 0.02, net)
            left = min(left, contact - 0.07)
            right = max(right, contact + CONTACT + 0.07)
        self.rect("GatPoly", left, bar_top - 0.2, right, bar_top)


# Channels and supplies

def net_of(key):
    return key.rstrip("+")


class Channel:
    """Horizontal Metal2 tracks, bottom up, with nets that share a track lying apart along it.

    An empty track is a gap. A net on two tracks names its second piece with a trailing plus sign.
    A direct net gets no track, and its terminal is left for a riser to land on."""

    def __init__(self, bottom, tracks, mirrored=(), direct=()):
        self.rows = {}
        self.mirrored = mirrored
        self.direct = dict.fromkeys(direct)
        for index, nets in enumerate(tracks):
            for net in nets.split():
                self.rows[net] = bottom + 0.3 + index * TRACK_PITCH
        self.top = bottom + 0.3 + (len(tracks) - 1) * TRACK_PITCH + 0.3
        self.spans = {}
        self.vias = {}
        channels.append(self)

    def y(self, net):
        return self.rows[net]

    def land(self, key, x):
        near = [v for v in self.vias.get(key, []) if abs(v - x) < 0.5]

        # Bridge a stub to a via of its own net that lies too close for a second one
        if near:
            rect("Metal1", near[0], self.y(key) - 0.145, x, self.y(key) + 0.145, net_of(key))
            return
        self.vias.setdefault(key, []).append(x)
        self.connect(key, x)
        via(1, x, self.y(key), net_of(key))

    def connect(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def reach(self, key, x):
        self.connect(key, x)
        via(2, x, self.y(key), net_of(key))

    def draw(self):

        # Give mirrored nets tracks of mirrored extent
        for a, b in self.mirrored:
            low = min(self.spans[a][0], -self.spans[b][1])
            high = max(self.spans[a][1], -self.spans[b][0])
            self.spans[a] = (low, high)
            self.spans[b] = (-high, -low)
        for key, (low, high) in self.spans.items():
            y = self.y(key)
            middle = (low + high) / 2
            low, high = min(low - 0.145, middle - 0.35), max(high + 0.145, middle + 0.35)
            rect("Metal2", low, y - TRACK / 2, high, y + TRACK / 2, net_of(key))


class Supply:
    def __init__(self, net, y):
        self.net = net
        self.y = y
        taps.append(self)


channels = []
taps = []
wells = []


class Pair:
    """An nmos row facing up and a row facing down across one channel, tapped below and above."""

    def __init__(self, bottom, lower_height, upper_height, tracks, mirrored=(), upper="pmos", direct=()):
        self.lower_tap = Supply("vss", bottom)
        self.lower_top = bottom + 0.9 + lower_height
        self.channel = Channel(self.lower_top + 0.3, tracks, mirrored, direct)
        self.upper_bottom = self.channel.top + 0.3
        self.upper_tap = Supply("vdda" if upper == "pmos" else "vss", self.upper_bottom + upper_height + 0.9)
        self.top = self.upper_tap.y
        self.pmos = []
        wells.append(self)

    def n(self, width, length, fingers, x, side, gate, source, drain, inward=False):
        device = Device("nmos", width, length, fingers, x, self.lower_top, side, "up", inward)
        device.wire(self.channel, self.lower_tap, gate, source, drain)
        return device

    def p(self, width, length, fingers, x, side, gate, source, drain, inward=False):
        device = Device("pmos", width, length, fingers, x, self.upper_bottom, side, "down", inward)
        device.wire(self.channel, self.upper_tap, gate, source, drain)
        self.pmos.append(device)
        return device

    def upper_n(self, width, length, fingers, x, side, gate, source, drain, inward=False):
        device = Device("nmos", width, length, fingers, x, self.upper_bottom, side, "down", inward)
        device.wire(self.channel, self.upper_tap, gate, source, drain)
        return device


def fingers_for(width):
    return math.ceil(round(width / DRIVER_FINGER_WIDTH, 3))


def height(width, fingers):
    return max(width / fingers, 0.3)


# Nets of each side, p on the left and n on the right

LEFT, RIGHT = -1, 1
SIDE = {
    LEFT: {"d": "dip", "x": "xp", "other_x": "xn", "x_b": "xp_b", "set": "set_p", "out": "outp",
           "other_out": "outn", "m1": "latch_outp_m1", "m2": "latch_outp_m2", "enable": "vdda",
           "bit0": "select_p0", "bit1": "select_p1", "bit2": "select_p2", "bit3": "select_p3",
           "bit4": "select_p4", "bit5": "select_p5", "centre": "vdda", "half": "vdda"},
    RIGHT: {"d": "din", "x": "xn", "other_x": "xp", "x_b": "xn_b", "set": "set_n", "out": "outn",
            "other_out": "outp", "m1": "latch_outn_m1", "m2": "latch_outn_m2", "enable": "en_on",
            "bit0": "select_n0", "bit1": "select_n1", "bit2": "select_n2", "bit3": "select_n3",
            "bit4": "select_n4", "bit5": "select_n5", "centre": "vss", "half": "select_half"},
}


# Trim bit drivers

def draw_bit_drivers(bottom):
    print("drawing the trim bit drivers")
    tracks = ["t%d select_n%d" % (k, k) for k in range(6)]
    tracks += ["select_p%d" % k for k in range(6)] + ["half", "select_half"]
    widths = BIT_DRIVER_WIDTHS + [HALF_DRIVER_N_WIDTH, HALF_DRIVER_P_WIDTH]
    row_height = max(height(w, fingers_for(w)) for w in widths)
    pair = Pair(bottom, row_height, row_height, tracks)

    # Place the first stage of each bit on the left and the second alike on the right
    for side in (LEFT, RIGHT):
        x = 0.5
        for k, width in enumerate(BIT_DRIVER_WIDTHS):
            fingers = fingers_for(width)
            gate = "t%d" % k if side == LEFT else "select_p%d" % k
            drain = "select_p%d" % k if side == LEFT else "select_n%d" % k
            device = pair.n(width, MIN_LENGTH, fingers, x, side, gate, "vss", drain)
            pair.p(width, MIN_LENGTH, fingers, x, side, gate, "vdda", drain)
            x += device.box.width() + DEVICE_GAP

    # Add the half-step driver outside the second stages
    pair.n(HALF_DRIVER_N_WIDTH, MIN_LENGTH, 1, x, RIGHT, "half", "vss", "select_half")
    pair.p(HALF_DRIVER_P_WIDTH, MIN_LENGTH, 1, x, RIGHT, "half", "vdda", "select_half")
    return pair


# Trim bank

def draw_trim_bank(bottom, drivers):
    print("drawing the trim bank")
    ptap = Supply("vss", bottom)
    contact = 0.6

    # Leave 0.075 um between the gate bar and each Activ, which the fingers' poly ends bridge
    tallest = max(max(width, 0.3) for _, _, width in TRIM_ROWS[0])
    bar_bottom = bottom + 0.9 + tallest + 0.075
    tops = {}
    for side in (LEFT, RIGHT):
        names = SIDE[side]
        places = {}
        highest = bar_bottom + 0.25
        reach = 0
        for row, groups in enumerate(TRIM_ROWS):
            x = contact + 0.36

            # Join each group's terminals with a bar on the side away from the gates
            for unit, fingers, finger_width in groups:
                activ_height = max(finger_width, 0.3)
                if row == 0:
                    device = Device("nmos", finger_width * fingers, TRIM_LENGTH, fingers, x,
                                    bar_bottom - 0.075 - activ_height, side, "down")
                else:
                    device = Device("nmos", finger_width * fingers, TRIM_LENGTH, fingers, x,
                                    bar_bottom + 0.275 + activ_height, side, "up")
                for strip in device.strips:
                    device.rect("Metal1", strip.left, strip.bottom, strip.right, activ_height + 0.44, names[unit])
                device.rect("Metal1", device.strips[0].left, activ_height + 0.15, device.strips[-1].right,
                            activ_height + 0.44, names[unit])
                bar = device.transform * pya.DBox(0, activ_height + 0.15, 0, activ_height + 0.44)
                inner, outer = sorted((abs(device.box.left), abs(device.box.right)))
                places.setdefault(unit, []).append((inner + 0.2, outer - 0.2, bar.center().y))
                highest = max(highest, bar.top)
                x += device.activ.width() + TRIM_GAP
            reach = max(reach, x - TRIM_GAP - 0.3)

        # Contact the gate bar at its inner end and take the integrating node up from there
        rect("GatPoly", side * (contact - 0.15), bar_bottom, side * reach, bar_bottom + 0.2)
        rect("GatPoly", side * (contact - 0.15), bar_bottom - 0.05, side * (contact + 0.15), bar_bottom + 0.25)
        rect("Cont", side * contact - 0.08, bar_bottom + 0.02, side * contact + 0.08, bar_bottom + 0.18)
        middle = bar_bottom + 0.1
        rect("Metal1", side * contact - 0.08, middle - 0.13, side * contact + 0.08, middle + 0.13, names["d"])
        stack(side * contact, middle, names["d"])
        tops[names["d"]] = (side * contact, middle)

        # Run a Metal2 comb over each unit's bars, placed alike on both sides
        used = []
        for unit, spots in sorted(places.items(), key=lambda item: (min(s[1] - s[0] for s in item[1]), item[0])):
            low = max(s[0] for s in spots)
            high = min(s[1] for s in spots)
            offset = next(v / 100 for v in range(int(low * 100 + 0.999), int(high * 100) + 1)
                          if all(abs(v / 100 - u) >= 0.5 for u in used))
            used.append(offset)
            x = side * offset
            net = names[unit]
            comb_top = max(s[2] for s in spots)
            for spot in spots:
                via(1, x, spot[2], net)
            if net == "vss":
                rect("Metal2", x - TRACK / 2, ptap.y - 0.12, x + TRACK / 2, comb_top + 0.12, net)
                via(1, x, ptap.y, net)
            elif net == "vdda":
                rect("Metal2", x - TRACK / 2, drivers.upper_tap.y - 0.12, x + TRACK / 2, comb_top + 0.12, net)
                via(1, x, drivers.upper_tap.y, net)
            else:
                rect("Metal2", x - TRACK / 2, ptap.y - 0.12, x + TRACK / 2, comb_top + 0.12, net)
                via(2, x, ptap.y, net)
                riser(net, x, drivers.channel.y(net), ptap.y)
                drivers.channel.reach(net, x)
    return tops, highest + 0.6


# Input pair and tail

def cross_over(channel, a, b, near, far, bend, over, start=LEFT):
    """Join a's piece on the start side to its second piece across the axis, and b's the other way.

    a crosses the axis on Metal3 at bend and b on Metal4 at over, a little longer and higher, so b
    carries slightly more capacitance to the substrate than a."""
    low, high = channel.y(a), channel.y(a + "+")
    channel.reach(a, start * near)
    riser(a, start * near, low, bend)
    rect("Metal3", -near - TRACK / 2, bend - TRACK / 2, near + TRACK / 2, bend + TRACK / 2, a)
    riser(a, -start * near, bend, high)
    channel.reach(a + "+", -start * near)
    channel.reach(b, -start * far)
    riser(b, -start * far, low, over)
    riser(b, start * far, over, high)
    for x in (far, -far):
        via(3, x, over, b)
    rect("Metal4", -far - 0.145, over - TRACK / 2, far + 0.145, over + TRACK / 2, b)
    channel.reach(b + "+", start * far)


def draw_inputs(channel):
    """Take each input from its lower gate up on Metal5, across and down to its upper gate.

    inp crosses at its channel row and inn above the upper gates, so the routes never cross."""
    for net in ("inp", "inn"):
        lower, upper = channel.direct[net], channel.direct[net + "+"]
        across = channel.y(net) if net == "inp" else upper.y + 0.2 + SPACING["Metal5"] + TRACK / 2
        for point in (lower, upper):
            stack(point.x, point.y, net)
            for level in (3, 4):
                rect("Metal%d" % level, point.x - 0.2, point.y - 0.2, point.x + 0.2, point.y + 0.2, net)
                via(level, point.x, point.y, net)
            rect("Metal5", point.x - TRACK / 2, point.y, point.x + TRACK / 2, across, net)
        left, right = sorted((lower.x, upper.x))
        rect("Metal5", left - TRACK / 2, across - TRACK / 2, right + TRACK / 2, across + TRACK / 2, net)
        label("Metal5", lower.x, (lower.y + across) / 2, net)


def draw_input_pair(bottom, trim_tops):
    print("drawing the input pair and tail")
    tracks = ["dip din", "", "tail", "", "evaluate", "din+ dip+", "inp", ""]
    quarter = INPUT_WIDTH / 2
    fingers = INPUT_FINGERS // 2
    lower_height = max(quarter / fingers, TAIL_WIDTH / TAIL_FINGERS)
    mirrored = [("dip", "din"), ("din+", "dip+"), ("evaluate", "evaluate")]
    pair = Pair(bottom, lower_height, quarter / fingers, tracks, mirrored, upper="nmos",
                direct=["inp", "inp+", "inn", "inn+"])

    # Tail on the axis in the lower row
    tail = pair.n(TAIL_WIDTH, MIN_LENGTH, TAIL_FINGERS, 0, 0, "evaluate", "vss", "tail")

    # Cross-coupled quad, inp at lower left and upper right, with the upper gates contacted inside
    x = tail.box.width() / 2 + DEVICE_GAP
    for side in (LEFT, RIGHT):
        gate, drain = ("inp", "dip") if side == LEFT else ("inn", "din")
        pair.n(quarter, INPUT_LENGTH, fingers, x, side, gate, "tail", drain)
        gate, drain = ("inn+", "din+") if side == LEFT else ("inp+", "dip+")
        pair.upper_n(quarter, INPUT_LENGTH, fingers, x, side, gate, "tail", drain, inward=True)

    # Bring the integrating nodes up from the trim bank and cross them over at the axis
    for net in ("dip", "din"):
        comb_x, comb_y = trim_tops[net]
        riser(net, comb_x, comb_y, pair.channel.y(net))
        pair.channel.reach(net, comb_x)
    cross_over(pair.channel, "dip", "din", abs(comb_x), abs(comb_x) + 0.5, pair.channel.y("tail"),
               pair.channel.y("evaluate"))
    draw_inputs(pair.channel)
    return pair


# Latch, resets and buffers

def draw_latch(bottom, below):
    print("drawing the latch, resets and buffers")
    tracks = ["dip din", "xp_b xn_b", "set_p set_n", "xp xn", "", "xn+ xp+", "evaluate"]
    n_height = max(LATCH_N_WIDTH / LATCH_FINGERS, BUFFER_N_WIDTH)
    p_height = max(LATCH_P_WIDTH / LATCH_FINGERS, RESET_WIDTH, BUFFER_P_WIDTH)
    mirrored = [("xp", "xn"), ("xn+", "xp+"), ("evaluate", "evaluate")]
    pair = Pair(bottom, n_height, p_height, tracks, mirrored, direct=["tail", "tail+"])
    pair.joins = {}

    for side in (LEFT, RIGHT):
        names = SIDE[side]
        tail = "tail" if side == LEFT else "tail+"

        # Cross-coupled pair on the axis, gates contacted on the inner side
        x = 0.7
        gate = names["other_x"] + "+"
        latch = pair.n(LATCH_N_WIDTH, LATCH_N_LENGTH, LATCH_FINGERS, x, side, gate, names["d"], names["x"], inward=True)
        pair.p(LATCH_P_WIDTH, LATCH_P_LENGTH, LATCH_FINGERS, x, side, gate, "vdda", names["x"], inward=True)
        x += latch.box.width() + DEVICE_GAP
        join = x

        # Resets and buffers outward, clear of the integrating node riser, each buffer's nmos under its pmos
        x += DEVICE_GAP
        row = [(RESET_WIDTH, "evaluate", names["x"]), (BUFFER_P_WIDTH, names["x"], names["x_b"]),
               (RESET_WIDTH, "evaluate", names["d"]), (BUFFER_P_WIDTH, names["x_b"], names["set"]),
               (RESET_TAIL_WIDTH / 2, "evaluate", tail)]
        gaps = []
        for width, gate, drain in row:
            device = pair.p(width, MIN_LENGTH, 1, x, side, gate, "vdda", drain)
            if gate != "evaluate":
                pair.n(BUFFER_N_WIDTH, MIN_LENGTH, 1, x, side, gate, "vss", drain)
            if drain == names["set"]:
                pair.joins[drain] = side * (x + 0.15)
            x += device.box.width() + DEVICE_GAP
            gaps.append(x - DEVICE_GAP / 2)

        # Keep the clock risers in gaps with no latch node beneath, after the first and the second device
        pair.clock_drop, pair.clock_entry = gaps[0], gaps[1]

        # Join the integrating node to the input pair below, and land the tail on its reset's drain
        riser(names["d"], side * join, below.channel.y(names["d"]), pair.channel.y(names["d"]))
        below.channel.reach(names["d"], side * join)
        pair.channel.reach(names["d"], side * join)
        drain = pair.channel.direct[tail]
        riser("tail", drain.x, below.channel.y("tail"), drain.y)
        below.channel.reach("tail", drain.x)
        stack(drain.x, drain.y, "tail")

    # Cross xn on Metal3 and xp on Metal4, the other way round from dip and din below, so that the
    # heavier crossing of each pair pulls the offset in opposite directions
    cross_over(pair.channel, "xn", "xp", 0.6, 1.1, pair.channel.y("xp") + TRACK_PITCH,
               pair.channel.y("xp") + TRACK_PITCH, start=RIGHT)
    return pair


# Output latch, enable buffer and clock gate

def draw_logic(bottom):
    print("drawing the output latch and clock gate")
    tracks = ["latch_outp_m1 latch_outn_m1 gate_mid", "latch_outp_m2 latch_outn_m2 en_b", "set_p set_n", "vdda",
              "outp", "", "outn", "en", "en_on", "clk_cmp", "evaluate_b", "evaluate"]
    n_height = max(OUTPUT_N_WIDTH, CLOCK_DRIVER_N_WIDTH / CLOCK_DRIVER_FINGERS, CLOCK_GATE_WIDTH, ENABLE_N_WIDTH)
    p_height = max(OUTPUT_P_WIDTH, CLOCK_DRIVER_P_WIDTH / CLOCK_DRIVER_FINGERS, CLOCK_GATE_WIDTH, ENABLE_P_WIDTH)
    pair = Pair(bottom, n_height, p_height, tracks)

    # Set-reset latch halves on the axis, cross-coupled gates contacted inside
    for side in (LEFT, RIGHT):
        names = SIDE[side]
        x = 0.7
        series = [(names["other_out"], names["m2"], names["m1"]),
                  (names["enable"], names["m1"], names["out"]),
                  (names["set"], "vss", names["m2"])]
        for index, (gate, n_source, n_drain) in enumerate(series):
            inward = index == 0
            device = pair.n(OUTPUT_N_WIDTH, MIN_LENGTH, 1, x, side, gate, n_source, n_drain, inward)
            pair.p(OUTPUT_P_WIDTH, MIN_LENGTH, 1, x, side, gate, "vdda", names["out"], inward)
            x += device.box.width() + DEVICE_GAP
        end = x

    # Clock driver and clock gate outward on the right, enable buffer on the left
    stages = {
        RIGHT: [(CLOCK_DRIVER_N_WIDTH, CLOCK_DRIVER_P_WIDTH, CLOCK_DRIVER_FINGERS, "evaluate_b", "vss", "evaluate",
                 "evaluate"),
                (CLOCK_GATE_WIDTH, CLOCK_GATE_WIDTH, 1, "en_on", "vss", "gate_mid", "evaluate_b"),
                (CLOCK_GATE_WIDTH, CLOCK_GATE_WIDTH, 1, "clk_cmp", "gate_mid", "evaluate_b", "evaluate_b")],
        LEFT: [(ENABLE_N_WIDTH, ENABLE_P_WIDTH, 1, "en_b", "vss", "en_on", "en_on"),
               (ENABLE_N_WIDTH, ENABLE_P_WIDTH, 1, "en", "vss", "en_b", "en_b")],
    }
    for side in (LEFT, RIGHT):
        x = end + DEVICE_GAP
        for n_width, p_width, fingers, gate, n_source, n_drain, p_drain in stages[side]:
            device = pair.n(n_width, MIN_LENGTH, fingers, x, side, gate, n_source, n_drain)
            pair.p(p_width, MIN_LENGTH, fingers, x, side, gate, "vdda", p_drain)
            x += device.box.width() + DEVICE_GAP
    return pair


# Supplies, wells and taps

def draw_supplies():
    print("drawing supplies, wells and taps")
    extent = max(abs(x) for x in (top.dbbox().left, top.dbbox().right))
    rails = {"vdda": extent + 0.5, "vss": extent + 1.0}
    low = min(t.y for t in taps)
    high = max(t.y for t in taps)
    for side in (LEFT, RIGHT):
        for net, x in rails.items():
            riser(net, side * x, low, high)
    for supply in taps:
        reach = rails[supply.net] + 0.2
        rect("Activ", -reach, supply.y - TAP / 2, reach, supply.y + TAP / 2)
        rect("Metal1", -reach, supply.y - TAP / 2, reach, supply.y + TAP / 2, supply.net)
        steps = int(2 * reach / 0.5)
        for i in range(steps):
            x = -reach + (2 * reach - (steps - 1) * 0.5) / 2 + i * 0.5
            rect("Cont", x - CONTACT / 2, supply.y - CONTACT / 2, x + CONTACT / 2, supply.y + CONTACT / 2)
        if supply.net == "vss":
            rect("pSD", -reach - 0.1, supply.y - TAP / 2 - 0.1, reach + 0.1, supply.y + TAP / 2 + 0.1)
        for side in (LEFT, RIGHT):
            stack(side * rails[supply.net], supply.y, supply.net)
    for channel in channels:
        for net in ("vdda", "vss"):
            if net in channel.spans:
                for side in (LEFT, RIGHT):
                    channel.reach(net, side * rails[net])
    for pair in (w for w in wells if w.pmos):
        boxes = [d.box for d in pair.pmos]
        rect("pSD", min(b.left for b in boxes) - 0.6, pair.upper_bottom - 0.3,
             max(b.right for b in boxes) + 0.6, max(b.top for b in boxes) + 0.45)
        top_edge = pair.upper_tap.y + TAP / 2 + 0.5
        rect("NWell", -rails["vss"] - 0.6, pair.channel.top - 0.1, rails["vss"] + 0.6, top_edge)
    return rails


def check_spacing():
    problems = []
    for name, space in SPACING.items():
        nets = {net: region.merged() for (kind, net), region in wiring.items() if kind == name}
        for a, b in itertools.combinations(sorted(nets), 2):
            close = nets[a].separation_check(nets[b], int(round(space / layout.dbu)))
            if not close.is_empty() or not (nets[a] & nets[b]).is_empty():
                where = (nets[a] & nets[b].sized(300)).bbox().to_dtype(layout.dbu)
                problems.append("%s: %s and %s at %s" % (name, a, b, where))
    return problems


def draw_picture(path):
    print("drawing %s from %s" % (path, OUTPUT))
    view = pya.LayoutView()
    view.load_layout(OUTPUT, "sg13g2", False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(path, 640, 1000, 0, 0, 0, pya.DBox(), False)
    print("wrote %s" % path)


# Draw only the picture when run with -rd picture=PATH
if "picture" in globals():
    draw_picture(picture)
    raise SystemExit(0)


# Build

drivers = draw_bit_drivers(0.0)
trim_tops, trim_top = draw_trim_bank(drivers.top + 1.2, drivers)
inputs = draw_input_pair(trim_top, trim_tops)
latch = draw_latch(inputs.top + 1.2, inputs)
logic = draw_logic(latch.top + 1.2)

print("joining the blocks")
joins = [("set_p", latch.joins["set_p"], (latch, logic)), ("set_n", latch.joins["set_n"], (latch, logic)),
         ("evaluate", latch.clock_entry, (latch, logic))]

# Take the clock down to the input pair on both sides alike, so that it couples equally into dip and din
joins += [("evaluate", side * latch.clock_drop, (inputs, latch)) for side in (LEFT, RIGHT)]
for net, x, pairs in joins:
    riser(net, x, pairs[0].channel.y(net), pairs[-1].channel.y(net))
    for pair in pairs:
        pair.channel.reach(net, x)
rails = draw_supplies()
for channel in channels:
    channel.draw()

print("labelling the ports")
for net in ["t%d" % k for k in range(6)] + ["half"]:
    label("Metal2", drivers.channel.spans[net][0], drivers.channel.y(net), net)
for net in ("outp", "outn", "en", "clk_cmp"):
    label("Metal2", logic.channel.spans[net][0], logic.channel.y(net), net)
for net in ("vdda", "vss"):
    label("Metal3", rails[net], logic.top, net)

# Refuse the wiring if two nets come too close, because a size change can push a stub onto a foreign track
problems = check_spacing()
for problem in problems:
    print("too close on " + problem)
if problems:
    raise SystemExit("the wiring has %d spacing faults" % len(problems))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print("wrote %s, %.2f um x %.2f um" % (OUTPUT, box.width(), box.height()))
