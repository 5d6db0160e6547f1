import os

import klayout.db as db

# LAYERS
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
LABEL = {METAL2: (10, 25), METAL3: (30, 25)}

# CAPACITOR ARRAY
UNIT = 14.14                # cap_cmim side, 0.3 pF
PLATE_MARGIN = 0.6          # Metal5 lower plate past the MIM
PITCH_X = 15.95             # Metal5 lower plates 15.34 um wide, 0.61 um apart (Mn.f: 0.6 um)
PITCH_Y = 21.4              # every channel track clear of the plates of the row below
ROWS = 8
COLUMNS = 8
TOP_TAP_X = 4.0             # from the unit's left edge, mirrored on the n half
BOTTOM_TAP_X = 10.0
TRACK_Y = -0.85             # first channel track below a unit
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.25
GLOBAL_Y = -4.5
GLOBAL_PITCH = 2.0
STUB_WIDTH = 0.2
TAP_VIA_Y = -1.655          # Via4 of both taps, below the unit

# SWITCH COLUMN
DEVICE_X = 1.0
BUS_X = 3.0
BUS_PITCH = 0.6
BUS_WIDTH = 0.3
BUS_CLEARANCE = 1.0
SLOT_PITCH = 4.0
SLOT_Y = 1.2                # first device above the channel tracks of its row
LINE_WIDTH = 0.3
VIA = 0.19

# Common-centroid plan, row 0 at the bottom. p and n C1 units form a checkerboard, so each
# side's set is symmetric about the array centre, and the four Cs sit in the middle with
# each side's pair on one diagonal.
PLAN = [
    "DDDDDDDD",
    "DPNPNPND",
    "DNPNPNPD",
    "DPNabPND",
    "DNPcdNPD",
    "DPNPNPND",
    "DNPNPNPD",
    "DDDDDDDD",
]
PLAN = PLAN[::-1]
UNIT_NETS = {
    "D": ("vss", "vss"),
    "P": ("outp", "vss"),
    "N": ("outn", "vss"),
    "a": ("sap_t", "sap_b"),
    "b": ("san_t", "san_b"),
    "c": ("sbn_t", "sbn_b"),
    "d": ("sbp_t", "sbp_b"),
}
# Track positions in a channel, top down. Every fF on a Cs net outside its own unit lowers the
# stacking gain, and a fF from a Cs plate to an output acts as a second DAC, so the Cs tracks
# keep a 1 um gap to everything but their own unit's other plate.
TRACK_OF = {"sbp_t": 0, "sbp_b": 1, "sap_t": 0, "sap_b": 1,
            "outp": 4, "vss": 5, "outn": 6,
            "sbn_b": 9, "sbn_t": 10, "san_b": 9, "san_t": 10}

# Buses of the p half from the switch column towards the array. The n half mirrors them.
# ph1 and ph2 keep an empty position on each side, since every fF on them loads a doubler.
# san_b is the n half's a plate, which precharges k_p.
BUSES = ["ph1", None, "inp", "refn", "dacnp", "vcm", None, "ph2", None, "refp", "dacpp", "vdd",
         "vss", "outp", None, None, "sbp_t", "sbp_b", "sap_t", "sap_b", "san_b"]
# The a plates cross to the other half below the array, one position away from ph2 and far
# from ph1. ph1 falls while the plates float after ph1e, so its kick would be sampled.
GLOBAL_LINES = ["vdd", "refn", "ph1", "vcm", "refp", "ph2", None, "sap_b", "san_b"]
ARRAY_X = BUS_X + (len(BUSES) - 1) * BUS_PITCH + BUS_WIDTH / 2 + BUS_CLEARANCE + PLATE_MARGIN

# Switches of the p half as (row band, slot, kind, width, left, gate, right).
# The phase switches sit lowest, so the ph1 and ph2 buses stay short. The tap of the lowest
# band goes below its first slot to make room for the two k_p switches.
SWITCHES = [
    (0, 0, "nmos", "0.5u", "vcm", "ph2", "sap_b"),
    (0, 1, "nmos", "0.5u", "sbp_b", "ph2", "sap_t"),
    (0, 2, "nmos", "0.5u", "outp", "ph2", "sbp_t"),
    (0, 3, "nmos", "0.15u", "san_b", "ph1", "k_p"),
    (0, 4, "nmos", "0.15u", "outp", "ph2", "k_p"),
    (0, -1, "ptap1", None, "vss", None, None),
    (1, 0, "nmos", "0.6u", "inp", "ph1", "sap_t"),
    (1, 1, "nmos", "0.6u", "inp", "ph1", "sbp_t"),
    (1, 2, "ptap1", None, "vss", None, None),
    (2, 0, "nmos", "0.3u", "refn", "dacnp", "sap_b"),
    (2, 1, "nmos", "0.3u", "refn", "dacnp", "sbp_b"),
    (2, 2, "ptap1", None, "vss", None, None),
    (3, 0, "pmos", "0.5u", "refp", "dacpp", "sap_b"),
    (3, 1, "pmos", "0.5u", "refp", "dacpp", "sbp_b"),
    (3, 2, "ntap1", None, "vdd", None, None),
]
WELL_BAND = 3

P_NAMES = {"inn": "inp", "dacnn": "dacnp", "dacpn": "dacpp", "outn": "outp",
           "san_t": "sap_t", "san_b": "sap_b", "sbn_t": "sbp_t", "sbn_b": "sbp_b", "k_n": "k_p"}
N_NAMES = {p: n for n, p in P_NAMES.items()}
OTHER = {**P_NAMES, **N_NAMES}

# REFERENCE CHARGE
# Cr lies in the channel under the dummy next to its switches, so k_p stays a few um long: a
# route to the array centre carried more than Cr itself and lifted the common mode. k_p runs in
# Metal4, over a sap_b strip inside the array. Beside Cr, on the same lower plate, a ballast
# ties the a plate to vss.
REFERENCE_SIDE = 2.63       # Cr, 10.8 fF with the kit's perimeter term
REFERENCE_X = 6.5           # MIM left edge from the array's left edge
REFERENCE_Y = PITCH_Y - 5.7
TAP_X = 4.9                 # k_p tap from the array's left edge
TAP_Y = PITCH_Y - 4.9       # 1.64 um of TopMetal1 space to the dummy below
STRIP_HALF = 0.45
K_RISER_X = 0.3             # k_p's Metal4 between its two switches, outside the switch column
TRUNK_Y = PITCH_Y - 5.7     # k_p's Metal4 towards Cr, clear of the channel tracks of the row above
BALLAST_SIDE = 2.5          # 9.8 fF from the a plate to vss
BALLAST_X = 11.15
BALLAST_TAP_X = 15.2


def on_side(net, side):
    return OTHER.get(net, net) if side == "n" else net


def side_of(net):
    if net in N_NAMES:
        return "p"
    if net in P_NAMES:
        return "n"
    return None


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("integrator1")
        self.width = 2 * ARRAY_X + (COLUMNS - 1) * PITCH_X + UNIT
        self.pins = {}
        self.k_pads = {}

    def box(self, layer, x1, y1, x2, y2):
        shapes = self.top.shapes(self.layout.layer(*layer))
        shapes.insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(net, x, y))

    def pcell(self, name, params, x, y, mirror=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DCplxTrans(1, 180, True, x, y) if mirror else db.DCplxTrans(1, 0, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def here(self, x, side):
        return x if side == "p" else self.width - x

    def bus(self, net, side):
        return self.here(BUS_X + BUSES.index(on_side(net, side)) * BUS_PITCH, side)

    def line(self, side, net, x, y):
        # Metal3 from a terminal to its bus, with the via at the bus
        end = self.bus(net, side)
        self.box(METAL3, min(x, end) - 0.145, y - LINE_WIDTH / 2, max(x, end) + 0.145, y + LINE_WIDTH / 2)
        self.square(VIA2, end, y, VIA)
        self.pins.setdefault((side, net), []).append(y)


def channel_y(row, net):
    return row * PITCH_Y + TRACK_Y - TRACK_OF[net] * TRACK_PITCH


def draw_units(drawing):
    taps = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            top_net, bottom_net = UNIT_NETS[PLAN[row][column]]
            x = ARRAY_X + column * PITCH_X
            y = row * PITCH_Y
            drawing.pcell("cmim", {"w": "14.14u", "l": "14.14u"}, x, y)

            right_half = column >= COLUMNS // 2
            top_tap = x + (UNIT - TOP_TAP_X if right_half else TOP_TAP_X)
            bottom_tap = x + (UNIT - BOTTOM_TAP_X if right_half else BOTTOM_TAP_X)

            # Top plate down to Metal5
            drawing.box(TOPMETAL1, top_tap - 0.82, y + 0.6, top_tap + 0.82, y - 1.8)
            drawing.square(TOPVIA1, top_tap, y - 1.16, 0.42)
            drawing.box(METAL5, top_tap - 0.31, y - 0.83, top_tap + 0.31, y - 1.95)

            # Lower plate tab
            drawing.box(METAL5, bottom_tap - 0.31, y - 0.6, bottom_tap + 0.31, y - 1.95)

            # Both taps down to their channel tracks
            for tap, net in ((top_tap, top_net), (bottom_tap, bottom_net)):
                track = channel_y(row, net)
                drawing.square(VIA4, tap, y + TAP_VIA_Y, VIA)
                low, high = sorted((y + TAP_VIA_Y, track))
                drawing.box(METAL4, tap - STUB_WIDTH / 2, low - 0.145, tap + STUB_WIDTH / 2, max(high + 0.145, low + 0.6))
                drawing.square(VIA3, tap, track, VIA)
                taps.append((row, net, tap))
    return taps


def draw_tracks(drawing, taps):
    reach = {}
    for row, net, tap in taps:
        reach.setdefault((channel_y(row, net), net), []).append(tap)
    for (y, net), xs in reach.items():
        sides = [side_of(net)] if side_of(net) else ["p", "n"]
        ends = [drawing.bus(net, side) for side in sides] + xs
        drawing.box(METAL3, min(ends) - 0.15, y - TRACK_WIDTH / 2, max(ends) + 0.15, y + TRACK_WIDTH / 2)
        for side in sides:
            drawing.square(VIA2, drawing.bus(net, side), y, VIA)
            drawing.pins.setdefault((side, net), []).append(y)


def via_stack(drawing, x, y):
    for layer, size in ((METAL1, 0.3), (VIA1, VIA), (METAL2, 0.42), (VIA2, VIA), (METAL3, 0.42)):
        drawing.square(layer, x, y, size)


def draw_switches(drawing, side):
    here = lambda x: drawing.here(x, side)
    flip = side == "n"
    for band, slot, kind, width, left, gate, right in SWITCHES:
        y0 = band * PITCH_Y + SLOT_Y + slot * SLOT_PITCH
        if kind in ("ptap1", "ntap1"):
            size = 0.78 if kind == "ptap1" else 1.0
            drawing.pcell(kind, {"w": "1u", "l": f"{size}u"}, here(DEVICE_X), y0, mirror=flip)
            via_stack(drawing, here(DEVICE_X + 0.5), y0 + size / 2)
            drawing.line(side, on_side(left, side), here(DEVICE_X + 0.5), y0 + size / 2)
            continue

        w = float(width[:-1])
        drawing.pcell(kind, {"w": width, "l": "0.13u", "ng": "1"}, here(DEVICE_X), y0, mirror=flip)

        # The PCell widens a finger under 0.3 um to 0.3 um at its contacts, which moves the gate
        # and the drain right by 0.03 um and 0.06 um, and its gate contact must clear the pads.
        narrow = w < 0.3
        gate_x, drain_x = (0.435, 0.72) if narrow else (0.405, 0.66)
        contact_y = y0 + (0.65 if narrow else w + 0.4)

        # Source and drain pads below the channel
        for offset, net, drop in ((0.15, left, -0.9), (drain_x, right, -1.5)):
            x = here(DEVICE_X + offset)
            drawing.box(METAL1, x - 0.15, y0 + 0.1, x + 0.15, y0 - 0.4)
            drawing.square(VIA1, x, y0 - 0.2, VIA)
            if net == "k_p":
                # k_p leaves in Metal4 straight from its pad. A Metal2 drop beside the ph1 bus
                # coupled it to ph1, whose fall then pulled the floating a plates below ground.
                pad_y = y0 - 0.27
                left_x, right_x = here(DEVICE_X + offset - 0.15), here(DEVICE_X + offset + 0.35)
                drawing.box(METAL2, left_x, pad_y - 0.15, right_x, y0 - 0.05)
                drawing.box(METAL3, left_x, pad_y - 0.15, right_x, pad_y + 0.15)
                drawing.square(VIA2, here(DEVICE_X + offset + 0.2), pad_y, VIA)
                drawing.square(VIA3, x, pad_y, VIA)
                drawing.k_pads.setdefault(side, []).append((x, pad_y))
                continue
            drawing.box(METAL2, x - 0.1, y0 - 0.055, x + 0.1, y0 + drop - 0.145)
            drawing.square(VIA2, x, y0 + drop, VIA)
            drawing.line(side, on_side(net, side), x, y0 + drop)

        # Gate contact above the channel
        x = here(DEVICE_X + gate_x)
        drawing.box(GATPOLY, x - 0.065, contact_y - 0.3, x + 0.065, contact_y - 0.1)
        drawing.square(GATPOLY, x, contact_y, 0.3)
        drawing.square(CONT, x, contact_y, 0.16)
        drawing.square(METAL1, x, contact_y, 0.3)
        drawing.square(VIA1, x, contact_y, VIA)
        drawing.box(METAL2, x - 0.1, contact_y - 0.145, x + 0.1, contact_y + 0.745)
        drawing.square(VIA2, x, contact_y + 0.6, VIA)
        drawing.line(side, on_side(gate, side), x, contact_y + 0.6)

    # Shared well of the refp switches and their tap
    band = WELL_BAND * PITCH_Y + SLOT_Y
    drawing.box(NWELL, here(DEVICE_X - 0.45), band - 0.45, here(DEVICE_X + 1.4), band + 2 * SLOT_PITCH + 1.3)


def draw_reference_charge(drawing, side):
    here = lambda x: drawing.here(x, side)

    # Cr and the a-plate ballast on one lower plate
    x0 = ARRAY_X + REFERENCE_X
    x1 = ARRAY_X + BALLAST_X
    for x, side_length in ((x0, REFERENCE_SIDE), (x1, BALLAST_SIDE)):
        size = f"{side_length}u"
        drawing.pcell("cmim", {"w": size, "l": size}, min(here(x), here(x + side_length)), REFERENCE_Y)
    drawing.box(METAL5, here(x0 - PLATE_MARGIN), REFERENCE_Y - PLATE_MARGIN,
                here(x1 + BALLAST_SIDE + PLATE_MARGIN), REFERENCE_Y + REFERENCE_SIDE + PLATE_MARGIN)

    # Ballast top plate down to the vss track of the channel
    ballast_x = here(ARRAY_X + BALLAST_TAP_X)
    vss_y = PITCH_Y + TRACK_Y - TRACK_OF["vss"] * TRACK_PITCH
    drawing.box(TOPMETAL1, here(x1 + 0.2), TAP_Y - 0.82, here(ARRAY_X + BALLAST_TAP_X + 0.82), TAP_Y + 0.82)
    drawing.square(TOPVIA1, ballast_x, TAP_Y, 0.42)
    drawing.box(METAL5, ballast_x - 0.31, TAP_Y - 0.79, ballast_x + 0.31, TAP_Y + 0.33)
    drawing.square(VIA4, ballast_x, TAP_Y - 0.495, VIA)
    drawing.box(METAL4, ballast_x - STUB_WIDTH / 2, TAP_Y - 0.64, ballast_x + STUB_WIDTH / 2, vss_y + 0.145)
    drawing.square(VIA3, ballast_x, vss_y, VIA)

    # Top plate down to Metal4, as in a unit's top tap
    tap_x = here(ARRAY_X + TAP_X)
    drawing.box(TOPMETAL1, here(ARRAY_X + TAP_X - 0.82), TAP_Y - 0.82, here(x0 + REFERENCE_SIDE - 0.2), TAP_Y + 0.82)
    drawing.square(TOPVIA1, tap_x, TAP_Y, 0.42)
    drawing.box(METAL5, tap_x - 0.31, TAP_Y - 0.79, tap_x + 0.31, TAP_Y + 0.33)
    drawing.square(VIA4, tap_x, TAP_Y - 0.495, VIA)

    # k_p in Metal4 from both switches to the tap, with the riser between them left of the
    # column, away from the ph1 bus and the gate contacts
    riser = here(K_RISER_X)
    ys = [y for _, y in drawing.k_pads[side]] + [TRUNK_Y]
    drawing.box(METAL4, riser - 0.15, min(ys) - 0.15, riser + 0.15, max(ys) + 0.15)
    for x, y in drawing.k_pads[side]:
        drawing.box(METAL4, riser, y - 0.15, x + (0.15 if side == "p" else -0.15), y + 0.15)
    drawing.box(METAL4, riser, TRUNK_Y - 0.15, tap_x, TRUNK_Y + 0.15)
    drawing.box(METAL4, tap_x - 0.15, TRUNK_Y - 0.15, tap_x + 0.15, TAP_Y - 0.35)

    # sap_b strip under k_p inside the array, up to the plate
    plate = on_side("sap_b", side)
    bus = drawing.bus(plate, side)
    contact = here(x0 - 0.2)
    drawing.box(METAL3, here(BUS_X + BUSES.index("sap_b") * BUS_PITCH - 0.15), TRUNK_Y - STRIP_HALF,
                here(x0 - 0.05), TRUNK_Y + STRIP_HALF)
    drawing.square(VIA2, bus, TRUNK_Y, VIA)
    drawing.pins.setdefault((side, plate), []).append(TRUNK_Y)
    drawing.square(VIA3, contact, TRUNK_Y, VIA)
    drawing.square(METAL4, contact, TRUNK_Y, 0.4)
    drawing.square(VIA4, contact, TRUNK_Y, VIA)


def draw_global_lines(drawing):
    for index, net in enumerate(GLOBAL_LINES):
        if net is None:
            continue
        y = GLOBAL_Y - index * GLOBAL_PITCH
        left, right = drawing.bus(net, "p"), drawing.bus(net, "n")
        drawing.box(METAL3, left - 0.15, y - TRACK_WIDTH / 2, right + 0.15, y + TRACK_WIDTH / 2)
        for side in ("p", "n"):
            drawing.square(VIA2, drawing.bus(net, side), y, VIA)
            drawing.pins.setdefault((side, net), []).append(y)
        drawing.label(METAL3, net, drawing.width / 2, y)


def draw_buses(drawing):
    for (side, net), ys in sorted(drawing.pins.items()):
        x = drawing.bus(net, side)
        drawing.box(METAL2, x - BUS_WIDTH / 2, min(ys) - 0.15, x + BUS_WIDTH / 2, max(ys) + 0.15)
        if net not in GLOBAL_LINES:
            drawing.label(METAL2, net, x, (min(ys) + max(ys)) / 2)


def main():
    drawing = Drawing()
    taps = draw_units(drawing)
    draw_tracks(drawing, taps)
    for side in ("p", "n"):
        draw_switches(drawing, side)
        draw_reference_charge(drawing, side)
    draw_global_lines(drawing)
    draw_buses(drawing)

    os.makedirs("build/layout", exist_ok=True)
    drawing.layout.write("build/layout/integrator1.gds")


main()
