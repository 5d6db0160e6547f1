import os

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

# SIZES AND PITCHES (um)
GRID = 0.005
DEVICE_GAP = 0.3             # Activ to Activ between neighbours in a row
CONT_SIZE = 0.16
VIA_SIZE = 0.19
WIRE = 0.2                   # Metal2 stubs, Metal3 tracks, Metal4 columns
VIA_REACH = 0.15             # wire end past a via centre, 0.05 endcap
TRACK_PITCH = 0.42
TRACK_END_GAP = 0.3          # two nets on one track
PACKED_STRIDE = 2            # packed nets on every other track, which halves their coupling
CHANNEL_GAP = 0.63           # between two channels, where stubs from both sides end at one x
WELL_TAP_GAP = 2.4           # between the lowest PMOS row's gate channel and the NMOS row's channel
AXIS_GAP = 0.6               # between the two devices next to the axis, where twins share a track
COLUMN_PITCH = 0.5
GATE_CONT_Y = -0.40          # below Activ, so that Cont on GatPoly clears it by 0.14
GATE_POLY_TOP = -0.18        # where the PCell's gate ends
GATE_POLY_BOTTOM = -0.55
GATE_PAD = (0.30, 0.36)      # Metal1 over the gate contact, above the 0.09 um2 minimum
STRIP_PAD = (0.21, 0.44)     # Metal1 widened under a Via1 on a source or drain strip, 0.09 um2 at least
STRIP_VIA_DEPTH = 0.145      # Via1 centre below the top of Activ
CHANNEL_MARGIN = 0.55        # from a row's gate pads or Activ to its first track
TAP_HEIGHT = 0.4
TAP_CONT_PITCH = 0.5
WELL_MARGIN = 0.6

# DEVICES
# name: (kind, w, l, ng, drain, gate, source), as in the schematic
DEVICES = {
    "xmckp": ("pmos", 2.0, 0.13, 1, "clkb", "clk", "vdd"),
    "xmckn": ("nmos", 1.0, 0.13, 1, "clkb", "clk", "vss"),
    "xmtail2": ("pmos", 4.0, 0.13, 10, "tail2", "clkb", "vdd"),
    "xmtail1": ("pmos", 0.8, 0.13, 2, "tail1", "clkb", "vdd"),
    "xmrstap": ("nmos", 0.5, 0.13, 1, "ap", "clkb", "vss"),
    "xmrstan": ("nmos", 0.5, 0.13, 1, "an", "clkb", "vss"),
    "xmlatn": ("nmos", 2.0, 0.25, 1, "xs", "an", "vss"),
    "xmlatp": ("nmos", 2.0, 0.25, 1, "xr", "ap", "vss"),
    "xmcrns": ("nmos", 1.0, 0.25, 1, "setb", "resetb", "xs"),
    "xmcrnr": ("nmos", 1.0, 0.25, 1, "resetb", "setb", "xr"),
    "xmcrps": ("pmos", 1.0, 0.25, 1, "setb", "resetb", "vdd"),
    "xmcrpr": ("pmos", 1.0, 0.25, 1, "resetb", "setb", "vdd"),
    "xmrsts": ("pmos", 0.5, 0.13, 1, "setb", "clk", "vdd"),
    "xmrstr": ("pmos", 0.5, 0.13, 1, "resetb", "clk", "vdd"),
    "xmrstxs": ("pmos", 0.5, 0.13, 1, "xs", "clk", "vdd"),
    "xmrstxr": ("pmos", 0.5, 0.13, 1, "xr", "clk", "vdd"),
    "xmdsp": ("pmos", 0.3, 0.13, 1, "set", "setb", "vdd"),
    "xmdsn": ("nmos", 1.0, 0.13, 1, "set", "setb", "vss"),
    "xmdrp": ("pmos", 0.3, 0.13, 1, "reset", "resetb", "vdd"),
    "xmdrn": ("nmos", 1.0, 0.13, 1, "reset", "resetb", "vss"),
    "xmqp1": ("pmos", 1.0, 0.13, 1, "q1", "reset", "vdd"),
    "xmqp2": ("pmos", 1.0, 0.13, 1, "q", "qb", "q1"),
    "xmqn1": ("nmos", 0.5, 0.13, 1, "q", "reset", "vss"),
    "xmqn2": ("nmos", 0.5, 0.13, 1, "q", "qb", "vss"),
    "xmqbp1": ("pmos", 1.0, 0.13, 1, "qb1", "set", "vdd"),
    "xmqbp2": ("pmos", 1.0, 0.13, 1, "qb", "q", "qb1"),
    "xmqbn1": ("nmos", 0.5, 0.13, 1, "qb", "set", "vss"),
    "xmqbn2": ("nmos", 0.5, 0.13, 1, "qb", "q", "vss"),
    "xmvsp": ("pmos", 0.5, 0.13, 1, "vs", "set", "vdd"),
    "xmvsq": ("pmos", 0.5, 0.13, 1, "vs", "q", "vdd"),
    "xmvsn1": ("nmos", 0.5, 0.13, 1, "vs", "set", "vs1"),
    "xmvsn2": ("nmos", 0.5, 0.13, 1, "vs1", "q", "vss"),
    "xmvrp": ("pmos", 0.5, 0.13, 1, "vr", "reset", "vdd"),
    "xmvrq": ("pmos", 0.5, 0.13, 1, "vr", "qb", "vdd"),
    "xmvrn1": ("nmos", 0.5, 0.13, 1, "vr", "reset", "vr1"),
    "xmvrn2": ("nmos", 0.5, 0.13, 1, "vr1", "qb", "vss"),
    "xmvap": ("pmos", 1.0, 0.13, 1, "valid", "vs", "vdd"),
    "xmvbp": ("pmos", 1.0, 0.13, 1, "valid", "vr", "vdd"),
    "xmvan": ("nmos", 1.0, 0.13, 1, "valid", "vs", "va1"),
    "xmvbn": ("nmos", 1.0, 0.13, 1, "va1", "vr", "vss"),
}

# INPUT FINGERS
# One finger of 0.4 um by 0.5 um each. A and B are the v2 pair's p and n sides, C and D the v1
# pair's. The upper row holds FINGER_ROW, mirrored about the axis with every finger swapped for
# its twin, and the lower row holds the same with the twins exchanged, so each device has its
# centroid at the array's centre and the p side is the n side's mirror image.
FINGERS = {
    "A": ("pmos", 0.4, 0.5, 1, "ap", "in2p", "tail2"),
    "B": ("pmos", 0.4, 0.5, 1, "an", "in2n", "tail2"),
    "C": ("pmos", 0.4, 0.5, 1, "ap", "in1p", "tail1"),
    "D": ("pmos", 0.4, 0.5, 1, "an", "in1n", "tail1"),
    "dummy": ("pmos", 0.4, 0.5, 1, "vdd", "vdd", "vdd"),
}
FINGER_ROW = ["A", "B", "A", "B", "A", "C"]   # left half of the upper row, axis side last
TWIN = {"A": "B", "B": "A", "C": "D", "D": "C"}


def finger_pairs(half):
    pairs = [(FINGERS[f], FINGERS[TWIN[f]]) for f in reversed(half)]
    return pairs + [(FINGERS["dummy"], FINGERS["dummy"])]


# ROWS
# Each row is a centre device (or none), pairs mirrored about the axis from the centre
# outwards, and unpaired devices beyond them on the left and on the right. The gates that set
# drives (qb's NOR and vs) sit on set's side of the axis and those that reset drives on the
# other, so that the weak detector outputs stay short. They are mirrored pairs as well, and the
# clock inverter and tail1 stand at the row ends, because the detectors' gates must face twin
# gates. xmtail1's clkb gate beside setb's and xmqn1's reset gate beside resetb's gave half of
# the extracted comparator's 1.1 mV offset at fast.
ROWS = [
    {"name": "input_upper", "centre": None, "pairs": finger_pairs(FINGER_ROW), "left": [], "right": []},
    {"name": "input_lower", "centre": None, "pairs": finger_pairs([TWIN[f] for f in FINGER_ROW]), "left": [], "right": []},
    {
        "name": "pmos",
        "centre": DEVICES["xmtail2"],
        "pairs": [(DEVICES[a], DEVICES[b]) for a, b in [
            ("xmcrps", "xmcrpr"), ("xmrsts", "xmrstr"), ("xmrstxs", "xmrstxr"), ("xmdsp", "xmdrp"),
            ("xmqbp1", "xmqp1"), ("xmqbp2", "xmqp2"), ("xmvsp", "xmvrp"), ("xmvsq", "xmvrq"), ("xmvap", "xmvbp")]],
        "left": [DEVICES["xmtail1"]],
        "right": [DEVICES["xmckp"]],
    },
    {
        "name": "nmos",
        "centre": None,
        "pairs": [(DEVICES[a], DEVICES[b]) for a, b in [
            ("xmlatn", "xmlatp"), ("xmcrns", "xmcrnr"), ("xmrstan", "xmrstap"), ("xmdsn", "xmdrn"),
            ("xmqbn1", "xmqn1"), ("xmqbn2", "xmqn2"), ("xmvsn1", "xmvrn1"), ("xmvsn2", "xmvrn2"), ("xmvan", "xmvbn")]],
        "left": [DEVICES["xmckn"]],
        "right": [],
    },
]

# FIXED TRACKS AND COLUMNS
# Each net of the preamplifier and the latch sees the same neighbours as its twin, summed over
# the channels it runs in: the two input rows' channels hold the same order with the twins
# exchanged, twins that stay on their own side of the axis share a track ("xs", "xr"), and the
# cross-coupled gates take two tracks side by side between two supply tracks, so that neither
# lies next to the clocked gates of its row. An empty track (None) keeps the packed nets off each
# group. The columns of twins sit mirrored about the axis with free slots between them, since
# clkb one slot from xs alone gave 1.1 mV of offset.
TRACK_ORDER = {
    ("sd", 0): ["tail2", None, "ap", None, "an", None, "tail1", None],
    ("gate", 0): ["vdd", "in2p", "in2n", "in1p", "in1n"],
    ("sd", 1): ["tail2", None, "an", None, "ap", None, "tail1", None],
    ("gate", 1): ["vdd", "in2n", "in2p", "in1n", "in1p"],
    ("sd", 2): [("setb", "resetb"), None, ("xs", "xr"), None],
    ("gate", 2): ["vdd", "setb", "resetb", "vdd"],
    ("sd", 3): [("xs", "xr"), None, ("setb", "resetb"), None, ("an", "ap"), None],
    ("gate", 3): [("an", "ap"), None, "vss", "resetb", "setb", "vss"],
}
COLUMNS = {
    "tail2": [0.0], "an": [-1.0], "ap": [1.0], "setb": [-2.0], "resetb": [2.0], "xs": [-3.0], "xr": [3.0],
    "qb": [-4.5], "q": [4.5], "set": [-5.5], "reset": [5.5], "vs": [-6.5], "vr": [6.5],
    "clkb": [-7.5, 7.5], "clk": [-8.0, 8.0],   # both sides, as the clock edges kick their neighbours
    "in2p": [-9.0], "in2n": [9.0], "in1p": [-9.5], "in1n": [9.5],
}
EQUAL_STUBS = {"setb": "resetb", "resetb": "setb"}
RESERVED = [0.5, -0.5, 1.5, -1.5, 2.5, -2.5, 3.5, -3.5, 4.0, -4.0, 5.0, -5.0, 6.0, -6.0, 7.0, -7.0]

PORTS = ["in2p", "in2n", "in1p", "in1n", "clk", "q", "qb", "valid", "vdd", "vss"]
PROBED = ["ap", "an", "setb", "resetb"]   # benches reach these by hierarchical name


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, spec, x1, y1, x2, y2):
        layer = self.layout.layer(*spec)
        self.cell.shapes(layer).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Row(Drawing):
    """One row of devices in a cell of its own, with its contacts and its stubs' start points."""

    def __init__(self, layout, spec, variants):
        super().__init__(layout, layout.create_cell(f"comparator_{spec['name']}"))
        self.spec = spec
        self.variants = variants
        self.stubs = []   # (side, net, x, y), side "sd" rises and side "gate" drops
        self.place_all()

    def variant(self, kind, w, l, ng):
        key = (kind, w, l, ng)
        if key not in self.variants:
            cell = self.layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
            activ = cell.dbbox_per_layer(self.layout.layer(*ACTIV))
            metal1 = [s.shape().dbbox() for s in cell.begin_shapes_rec(self.layout.layer(*METAL1))]
            poly = [s.shape().dbbox() for s in cell.begin_shapes_rec(self.layout.layer(*GATPOLY))]
            strips = sorted({round(b.center().x, 3) for b in metal1})
            self.variants[key] = (cell, activ, strips, poly)
        return self.variants[key]

    def width(self, device):
        return self.variant(*device[:4])[1].width()

    # DEVICE WITH ITS CONTACTS
    def place(self, device, x, mirrored):
        kind, w, l, ng, drain, gate, source = device
        cell, activ, strips, poly = self.variant(kind, w, l, ng)
        width = activ.width()
        finger = activ.height()
        if mirrored:
            trans = db.DTrans(db.DTrans.M90, db.DVector(x + width, 0))
            to_x = lambda u: x + width - u
        else:
            trans = db.DTrans(db.DVector(x, 0))
            to_x = lambda u: x + u
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

        # source and drain strips
        for index, u in enumerate(strips):
            net = source if index % 2 == 0 else drain
            xs = to_x(u)
            via_y = finger - STRIP_VIA_DEPTH
            bottom = via_y - STRIP_VIA_DEPTH
            self.box(METAL1, xs - STRIP_PAD[0] / 2, bottom, xs + STRIP_PAD[0] / 2, bottom + STRIP_PAD[1])
            self.square(VIA1, xs, via_y, VIA_SIZE)
            self.stubs.append(("sd", net, xs, via_y))

        # gate bar and contact
        left = min(min(to_x(b.left), to_x(b.right)) for b in poly)
        right = max(max(to_x(b.left), to_x(b.right)) for b in poly)
        xg = snap((left + right) / 2)
        self.box(GATPOLY, min(left, xg - 0.15), GATE_POLY_BOTTOM, max(right, xg + 0.15), GATE_POLY_TOP)
        self.square(CONT, xg, GATE_CONT_Y, CONT_SIZE)
        self.box(METAL1, xg - GATE_PAD[0] / 2, GATE_CONT_Y - GATE_PAD[1] / 2, xg + GATE_PAD[0] / 2, GATE_CONT_Y + GATE_PAD[1] / 2)
        self.square(VIA1, xg, GATE_CONT_Y, VIA_SIZE)
        self.stubs.append(("gate", gate, xg, GATE_CONT_Y))

    # PLACEMENT ABOUT THE AXIS AT X = 0
    def place_all(self):
        spec = self.spec
        if spec["centre"]:
            half = snap(self.width(spec["centre"]) / 2)
            self.place(spec["centre"], -half, False)
            start = -half - DEVICE_GAP
        else:
            start = -AXIS_GAP / 2
        for left, right in spec["pairs"]:
            width = self.width(left)
            self.place(left, snap(start - width), False)
            self.place(right, snap(-start), True)
            start = snap(start - width - DEVICE_GAP)
        end = -start
        for device in spec["left"]:
            width = self.width(device)
            self.place(device, snap(start - width), False)
            start = snap(start - width - DEVICE_GAP)
        for device in spec["right"]:
            self.place(device, snap(end), False)
            end = snap(end + self.width(device) + DEVICE_GAP)
        self.left = start + DEVICE_GAP
        self.right = end - DEVICE_GAP
        devices = ([spec["centre"]] if spec["centre"] else []) + [d for pair in spec["pairs"] for d in pair]
        self.height = max(self.variant(*d[:4])[1].height() for d in devices + spec["left"] + spec["right"])
        self.pmos = devices[0][0] == "pmos"
        if self.pmos:
            # one implant over the whole row, so that no gap between two devices' pSD stays under 0.31 um
            self.box(PSD, self.left - 0.18, GATE_POLY_BOTTOM - 0.1, self.right + 0.18, self.height + 0.3)


def pack(intervals, order=()):
    # left-edge assignment of (net, left, right) to every other track, after the fixed ones
    assignment = {}
    for index, entry in enumerate(order):
        for net in (entry if isinstance(entry, tuple) else (entry,) if entry else ()):
            assignment.setdefault(net, []).append(index)
    tracks = []
    for net, left, right in sorted(intervals, key=lambda item: item[1]):
        if net in assignment:
            continue
        for index, last in enumerate(tracks):
            if left >= last + TRACK_END_GAP:
                tracks[index] = right
                break
        else:
            tracks.append(right)
            index = len(tracks) - 1
        assignment[net] = [len(order) + PACKED_STRIDE * index]
    return assignment, len(order) + max(0, PACKED_STRIDE * (len(tracks) - 1) + 1)


def build():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = Drawing(layout, layout.create_cell("comparator"))
    variants = {}
    rows = [Row(layout, spec, variants) for spec in ROWS]
    left = min(row.left for row in rows) - 0.5
    right = max(row.right for row in rows) + 0.5

    # CHANNELS
    # Row k's sources and drains rise to channel ("sd", k) above it and its gates drop to
    # channel ("gate", k) below it, so the stubs of one channel all come from one side.
    pins = {}
    for k, row in enumerate(rows):
        for side, net, x, y in row.stubs:
            pins.setdefault((side, k), {}).setdefault(net, []).append(x)
    channels_of = {}
    for channel, nets in pins.items():
        for net in nets:
            channels_of.setdefault(net, []).append(channel)

    # METAL4 COLUMNS
    # A net in more than one channel, or on a tap rail, gets a column that joins its tracks.
    supplies = {"vdd", "vss"}   # on tap rails
    columns = dict(COLUMNS)
    fixed = [x for xs in COLUMNS.values() for x in xs]
    used = {round(x / COLUMN_PITCH) for x in fixed + RESERVED}
    for net in sorted(channels_of, key=lambda n: -len(channels_of[n])):
        if net in columns or (len(channels_of[net]) < 2 and net not in supplies):
            continue
        xs = [x for channel in channels_of[net] for x in pins[channel][net]]
        slot = round(sum(xs) / len(xs) / COLUMN_PITCH)
        nearest = sorted(range(slot - 400, slot + 401), key=lambda c: (abs(c - slot), -c))
        candidate = next(c for c in nearest if c not in used and left + 0.5 < c * COLUMN_PITCH < right - 0.5)
        used.add(candidate)
        columns[net] = [candidate * COLUMN_PITCH]

    # TRACKS
    tracks = {}
    counts = {}
    for channel, nets in pins.items():
        intervals = []
        for net, xs in nets.items():
            span = xs + columns.get(net, [])
            low, high = min(span) - 0.2, max(span) + 0.2
            if high - low < 0.8:
                low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
            intervals.append((net, snap(low), snap(high)))
        order = TRACK_ORDER.get(channel, ())
        for entry in order:
            # a shield with no stub in this channel spans the block
            if isinstance(entry, str) and entry not in nets and entry not in [i[0] for i in intervals]:
                intervals.append((entry, snap(left), snap(right)))
        assignment, counts[channel] = pack(intervals, order)
        for net, low, high in intervals:
            tracks[(channel, net)] = (assignment[net], low, high)

    # ROW HEIGHTS, BOTTOM UP
    # Track 0 of a channel lies next to its row.
    offsets = [0.0] * len(rows)
    track_y = {}
    y = 0.0
    well_rail = None
    for k in reversed(range(len(rows))):
        row = rows[k]
        gate_tracks = counts.get(("gate", k), 0)
        if k == len(rows) - 1:
            base = CHANNEL_MARGIN - GATE_CONT_Y + GATE_PAD[1] / 2 + (gate_tracks - 1) * TRACK_PITCH
        elif row.pmos and not rows[k + 1].pmos:
            well_rail = snap(y + WELL_TAP_GAP / 2)
            base = y + WELL_TAP_GAP + CHANNEL_MARGIN - GATE_CONT_Y + GATE_PAD[1] / 2 + (gate_tracks - 1) * TRACK_PITCH
        else:
            base = y + CHANNEL_GAP + CHANNEL_MARGIN - GATE_CONT_Y + GATE_PAD[1] / 2 + (gate_tracks - 1) * TRACK_PITCH
        base = snap(base)
        offsets[k] = base
        first_gate = base + GATE_CONT_Y - GATE_PAD[1] / 2 - CHANNEL_MARGIN
        for index in range(gate_tracks):
            track_y[(("gate", k), index)] = snap(first_gate - index * TRACK_PITCH)
        first_sd = base + row.height + CHANNEL_MARGIN
        sd_tracks = counts.get(("sd", k), 0)
        for index in range(sd_tracks):
            track_y[(("sd", k), index)] = snap(first_sd + index * TRACK_PITCH)
        y = first_sd + (sd_tracks - 1) * TRACK_PITCH
    top_rail = snap(y + 1.0)
    bottom_rail = snap(min(v for v in track_y.values()) - 1.0)

    for k, row in enumerate(rows):
        top.cell.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(db.DVector(0, offsets[k]))))

    # STUBS
    # Where two twins hold different tracks of one channel, the stubs of both run to the farther
    # track, so that each twin's stubs have the same length beside the clock stubs of their row.
    for k, row in enumerate(rows):
        for side, net, x, y in row.stubs:
            channel = (side, k)
            index = tracks[(channel, net)][0][0]
            ty = track_y[(channel, index)]
            end = ty
            if net in EQUAL_STUBS and (channel, EQUAL_STUBS[net]) in tracks:
                twin_y = track_y[(channel, tracks[(channel, EQUAL_STUBS[net])][0][0])]
                end = max(ty, twin_y) if side == "sd" else min(ty, twin_y)
            y0 = offsets[k] + y
            if side == "sd":
                top.box(METAL2, x - WIRE / 2, y0 - VIA_REACH, x + WIRE / 2, end + VIA_REACH)
            else:
                top.box(METAL2, x - WIRE / 2, y0 + VIA_REACH, x + WIRE / 2, end - VIA_REACH)
            top.square(VIA2, x, ty, VIA_SIZE)

    # TRACKS AND COLUMNS
    reach = {}
    for (channel, net), (indices, low, high) in tracks.items():
        for index in indices:
            ty = track_y[(channel, index)]
            top.box(METAL3, low, ty - WIRE / 2, high, ty + WIRE / 2)
            if net in columns:
                for x in columns[net]:
                    top.square(VIA3, x, ty, VIA_SIZE)
                reach.setdefault(net, []).append(ty)
    taps = [("vdd", top_rail), ("vdd", well_rail), ("vss", bottom_rail)]
    for net, ry in taps:
        reach[net].append(ry)
    for net, xs in columns.items():
        for x in xs:
            top.box(METAL4, x - WIRE / 2, min(reach[net]) - VIA_REACH, x + WIRE / 2, max(reach[net]) + VIA_REACH)

    # TAP RAILS
    # Two n-tap rails, on top and under the lowest PMOS row, tie the one n-well of the PMOS rows
    # within the 20 um of LU.a, and the p-tap rail below the NMOS row ties the substrate. Each
    # reaches its column through a stack of vias.
    for net, ry in taps:
        top.box(ACTIV, left, ry - TAP_HEIGHT / 2, right, ry + TAP_HEIGHT / 2)
        top.box(METAL1, left, ry - TAP_HEIGHT / 2, right, ry + TAP_HEIGHT / 2)
        x = left + 0.2
        while x + 0.2 < right:
            top.square(CONT, x + CONT_SIZE / 2, ry, CONT_SIZE)
            x += TAP_CONT_PITCH
        if net == "vss":
            top.box(PSD, left - 0.1, ry - TAP_HEIGHT / 2 - 0.1, right + 0.1, ry + TAP_HEIGHT / 2 + 0.1)
        cx = columns[net][0]
        top.square(VIA1, cx, ry, VIA_SIZE)
        top.square(METAL2, cx, ry, 0.4)
        top.square(VIA2, cx, ry, VIA_SIZE)
        top.square(METAL3, cx, ry, 0.4)
        top.square(VIA3, cx, ry, VIA_SIZE)

    # N-WELL
    well_bottom = well_rail - TAP_HEIGHT / 2 - WELL_MARGIN
    top.box(NWELL, left - WELL_MARGIN, well_bottom, right + WELL_MARGIN, top_rail + TAP_HEIGHT / 2 + WELL_MARGIN)

    # LABELS
    for net in PORTS + PROBED:
        channel = sorted(channels_of[net])[0]
        indices, low, high = tracks[(channel, net)]
        ty = track_y[(channel, indices[0])]
        x = snap((low + high) / 2)
        if net in PORTS:
            top.box(METAL3_PIN, x - 0.1, ty - WIRE / 2, x + 0.1, ty + WIRE / 2)
        top.cell.shapes(layout.layer(*METAL3_TEXT)).insert(db.DText(net, db.DTrans(db.DVector(x, ty))))

    return layout, top.cell


if __name__ == "__main__":
    layout, cell = build()
    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/comparator.gds")
    extent = cell.dbbox()
    print(f"comparator {extent.width():.2f} um by {extent.height():.2f} um, {extent.width() * extent.height():.0f} um2")
