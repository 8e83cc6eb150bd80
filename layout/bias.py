# Bias block layout

import sys

import gdstk

from layout.drawing import BUILD, TOP_VIA4_MARGIN, Sheet, boxes, generate, mim_parts, write

FOLDER = BUILD / "bias"

# Magic generator calls, one cell each
# Every matched unit is drawn as two half-width fingers around its own drain,
# so that units of different branches can sit side by side on one diffusion
# with their sources shared. Gates are contacted on top only.
DEVICES = {
    "mirror": "sky130_fd_pr__pfet_01v8_lvt w 10 l 1 nf 144 m 1 guard 0 botc 0",
    "cascode61": "sky130_fd_pr__pfet_01v8_lvt w 10 l 1 nf 61 m 1 guard 0 botc 0",
    "cascode5": "sky130_fd_pr__pfet_01v8_lvt w 10 l 1 nf 5 m 1 guard 0 botc 0",
    "cascode2": "sky130_fd_pr__pfet_01v8_lvt w 10 l 1 nf 2 m 1 guard 0 botc 0",
    "reference": "sky130_fd_pr__nfet_01v8 w 8 l 4 nf 16 m 1 guard 0 botc 0",
    "diode": "sky130_fd_pr__nfet_01v8 w 4 l 1 nf 63 m 1 guard 0 botc 0",
    "p_small": "sky130_fd_pr__pfet_01v8 w 2 l 0.5 nf 1 m 1 guard 0 botc 0",
    "enable": "sky130_fd_pr__pfet_01v8_lvt w 8 l 1 nf 1 m 1 guard 0 botc 0",
    "tail_p": "sky130_fd_pr__pfet_01v8_lvt w 10 l 0.35 nf 1 m 1 guard 0 botc 0",
    "var_p": "sky130_fd_pr__pfet_01v8_lvt w 12 l 0.35 nf 8 m 1 guard 0 botc 0",
    "filt_p": "sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 1 m 1 guard 0 botc 0",
    "n_small": "sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 m 1 guard 0 botc 0",
    "tail_n": "sky130_fd_pr__nfet_01v8_lvt w 2 l 0.35 nf 1 m 1 guard 0 botc 0",
    "var_n": "sky130_fd_pr__nfet_01v8_lvt w 12 l 0.35 nf 2 m 1 guard 0 botc 0",
    "filt_n": "sky130_fd_pr__nfet_01v8_lvt w 1 l 0.35 nf 1 m 1 guard 0 botc 0",
    "ref_cascode": "sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 2 m 1 guard 0 botc 0",
    "sink_cascode": "sky130_fd_pr__nfet_01v8 w 2 l 1 nf 5 m 1 guard 0 botc 0",
    "filter_cap": "sky130_fd_pr__nfet_01v8 w 20 l 10 nf 14 m 1 guard 0",
    "filter": "sky130_fd_pr__res_high_po_0p35 l 60 nx 68 guard 0",
    "filter_dummy": "sky130_fd_pr__res_high_po_0p35 l 60 nx 1 guard 0",
    "tail_resistor": "sky130_fd_pr__res_high_po_0p35 l 53.5 nx 4 guard 0",
    "tail_dummy": "sky130_fd_pr__res_high_po_0p35 l 53.5 nx 1 guard 0",
    "cascode_resistor": "sky130_fd_pr__res_high_po_1p41 l 70.4 guard 0",
    "pcascode_resistor": "sky130_fd_pr__res_high_po_5p73 l 104.8 guard 0",
    "trim_resistor": "sky130_fd_pr__res_high_po_5p73 l 7.08 guard 0",
    "tuning": "sky130_fd_pr__cap_mim_m3_1 w 25 l 25",
}

# spine field on met3, left to right
# Inputs leave at the top edge and outputs at the bottom edge. The rails sit
# next to the devices, and vss last, where the MIM plates join it.
INPUTS = ("ibias", "bias_en", "fast")
OUTPUTS = ("vcas", "vtail_ref", "vtail_gate", "vbuf", "vraw", "vvar")
INNER = ("bias_en_b", "fast_b", "vp", "vpc", "nbias", "nref", "psink", "vdiode", "vfilt")
SPINE_PITCH = 1.0
SPINE_HALF = 0.25
RAIL_HALF = 1.0
FIELD_GAP = 3.0

# lines on met2
TRACK_PITCH = 0.9
TRACK_HALF = 0.25
STRAP_HALF = 0.25
MET_SPACE = 0.14

# PMOS rows: units left to right, R pref, T ptail, B pbuf, V pvar
# pref and ptail share the centre with pbuf, each set's centroid on the middle unit.
MIRROR_CENTRE = "RTTRT" + "B" + "RRTRT"
MIRROR_UNITS = 71
CASCODE_GROUPS = (("V", 60, "left"), ("R", 5, ""), ("T", 5, ""), ("B", 2, ""), ("T", 5, ""), ("R", 5, ""), ("V", 60, "right"))
UNIT_NET = {"R": "pref", "T": "ptail", "B": "pbuf", "V": "pvar"}
CASCODE_DRAIN = {"R": "vp", "T": "vtail_ref", "B": "vbuf", "V": "vraw"}
SLOTS = (-4.2, -3.0, -1.8, -0.6, 0.6, 1.8, 3.0, 4.2)
MIRROR_SLOTS = {"vdd": SLOTS[0:2] + SLOTS[6:8], "pref": (SLOTS[2],), "ptail": (SLOTS[3],), "pbuf": (SLOTS[4],), "pvar": (SLOTS[5],)}
CASCODE_SLOTS = {net: (SLOTS[k],) for k, net in enumerate(("pref", "ptail", "pbuf", "pvar", "vp", "vtail_ref", "vbuf", "vraw"))}
GROUP_GAP = 1.5
ROW_GAP = 2.6
LINK_HALF = 0.3

# NMOS rows: the reference units, P psink and R nref, and the diodes
REFERENCE_UNITS = "PPRPRPP"
REFERENCE_DRAIN = {"P": "psink", "R": "nref"}
REFERENCE_SLOTS = {"vss": (-2.4, 2.4), "psink": (-3.6,), "nref": (3.6,)}
DIODE_SLOTS = {"vss": (-1.2,), "vbuf": (0.0,), "vdiode": (1.2,)}
NMOS_GAP = 4.0

# small devices: name, cell, stripe nets left to right, gate net
SMALL_P = (
    ("xoffvp", "p_small", ("vp", "vdd"), "bias_en"),
    ("xoffvpc", "p_small", ("vpc", "vdd"), "bias_en"),
    ("xenp", "p_small", ("bias_en_b", "vdd"), "bias_en"),
    ("xfastp", "p_small", ("fast_b", "vdd"), "fast"),
    ("xenable", "enable", ("vcas", "ibias"), "bias_en_b"),
    ("xtailp", "tail_p", ("vtail_ref", "vtail_gate"), "fast_b"),
    ("xfiltp", "filt_p", ("vraw", "vfilt"), "fast_b"),
    ("xvarp", "var_p", ("vraw", "vvar") * 4 + ("vraw",), "fast_b"),
)
SMALL_N = (
    ("xoffvar", "n_small", ("vvar", "vss"), "bias_en_b"),
    ("xoffbuf", "n_small", ("vbuf", "vss"), "bias_en_b"),
    ("xoffgate", "n_small", ("vtail_gate", "vss"), "bias_en_b"),
    ("xoffref", "n_small", ("vtail_ref", "vss"), "bias_en_b"),
    ("xoffcas", "n_small", ("vcas", "vss"), "bias_en_b"),
    ("xenn", "n_small", ("bias_en_b", "vss"), "bias_en"),
    ("xfastn", "n_small", ("fast_b", "vss"), "fast"),
    ("xtailn", "tail_n", ("vtail_ref", "vtail_gate"), "fast"),
    ("xfiltn", "filt_n", ("vraw", "vfilt"), "fast"),
    ("xvarn", "var_n", ("vraw", "vvar", "vraw"), "fast"),
    ("xrefcas", "ref_cascode", ("nref", "nbias", "nref"), "vcas"),
    ("xpsinkcas", "sink_cascode", ("psink", "vpc") * 3, "vcas"),
)
SMALL_GAP = 1.6
GATE_CLEARANCE = 1.0

# filter capacitor rows and the resistors
CAP_ROWS = 3
CAP_ROW_PITCH = 22.6
COMB_HALF = 0.4
STRIP_PITCH = 0.83
BANK_GAP = 3.0
RESISTOR_GAP = 3.0

# MIM array over the lower bands
MIM_PITCH_X = 27.7
MIM_PITCH_Y = 26.3
MIM_COLUMNS = 8
MIM_ROWS = 7

TAP_HALF = 0.25


class Board:
    """A sheet that keeps each wire's net and the y extent of each spine."""

    def __init__(self, sheet, left):
        self.sheet = sheet
        self.wires = {"met1": [], "met2": [], "met3": []}
        self.reach = {}
        self.spine = {}
        x = left
        for net in INPUTS + INNER + OUTPUTS:
            self.spine[net] = (x, SPINE_HALF)
            x += SPINE_PITCH
        x += RAIL_HALF - SPINE_HALF
        for net in ("vdd", "vss"):
            self.spine[net] = (x, RAIL_HALF)
            x += 2 * RAIL_HALF + 0.6
        self.field_right = x - 0.6 - RAIL_HALF

    def rect(self, layer, net, x0, y0, x1, y1):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.sheet.rect(layer, *box)
        if layer in self.wires:
            self.wires[layer].append((net, box))
        return box

    def cuts(self, kind, net, x0, y0, x1, y1):
        """Cuts over a region with both metals, each kept under its net."""
        below, above = {"via1": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}[kind]
        placed = self.sheet.cuts(kind, x0, y0, x1, y1, metals=False)
        if not placed:
            raise ValueError(f"no {kind} fits in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} for {net}")
        self.rect(below, net, x0, y0, x1, y1)
        self.rect(above, net, x0, y0, x1, y1)

    def line(self, net, x, y, half=TRACK_HALF):
        """A met2 line at y from x left to the net's spine, cut down onto it."""
        centre, width = self.spine[net]
        self.rect("met2", net, centre - width, y - half, x, y + half)
        self.sheet.cuts("via2", centre - width, y - half, centre + width, y + half, metals=False)
        self.sheet.rect("met3", centre - width, y - half, centre + width, y + half)
        low, high = self.reach.get(net, (y - half, y + half))
        self.reach[net] = (min(low, y - half), max(high, y + half))

    def spines(self, bottom, top):
        """Draw every spine over its reach, outputs down to the bottom edge and inputs up to the top."""
        for net, (centre, width) in self.spine.items():
            if net not in self.reach:
                raise ValueError(f"the spine of {net} joins nothing")
            low, high = self.reach[net]
            if net in OUTPUTS:
                low = bottom
            if net in INPUTS:
                high = top
            self.rect("met3", net, centre - width, low, centre + width, high)

    def check(self):
        """Refuse wires of different nets that touch or come closer than the metal spacing."""
        found = []
        for layer, wires in self.wires.items():
            wires = sorted(wires, key=lambda item: item[1][0])
            for i, (net, a) in enumerate(wires):
                for other, b in wires[i + 1:]:
                    if b[0] > a[2] + MET_SPACE:
                        break
                    if other != net and b[1] < a[3] + MET_SPACE and a[1] < b[3] + MET_SPACE:
                        found.append(f"{layer}: {net} {a} and {other} {b}")
        if found:
            raise ValueError("nets too close:\n" + "\n".join(found[:20]))


def fingers(placed):
    """Stripes and top gate pads of a placed multi-finger device, left to right."""
    return split_met1(placed.boxes("met1"))


def split_met1(met1):
    """Tall stripes and small gate pads among a device's met1 boxes, left to right."""
    tall = max(b[3] - b[1] for b in met1)
    stripes = sorted((b for b in met1 if b[3] - b[1] > tall / 2), key=lambda b: b[0])
    pads = sorted((b for b in met1 if b[3] - b[1] < 0.3), key=lambda b: b[0])
    return stripes, pads


def centre_x(box):
    return (box[0] + box[2]) / 2


def tie_dummy(board, net, stripe, pad):
    """Join a dummy finger's gate pad to its outer stripe."""
    board.rect("met1", net, min(stripe[0], pad[0]), pad[1], max(stripe[2], pad[2]), pad[3])
    board.rect("met1", net, stripe[0], stripe[3], stripe[2], pad[3])


def strap_stripes(board, stripes, nets, y0, slots):
    """Cut each stripe onto the straps of its net, and return each net's x range."""
    span = {}
    for stripe, net in zip(stripes, nets):
        x = centre_x(stripe)
        for slot in slots.get(net, ()):
            y = y0 + slot
            board.cuts("via1", net, x - 0.16, y - STRAP_HALF + 0.03, x + 0.16, y + STRAP_HALF - 0.03)
        low, high = span.get(net, (x, x))
        span[net] = (min(low, x - 0.16), max(high, x + 0.16))
    return span


def straps(board, span, y0, slots, right=None):
    """Run each net's straps from its stripes left to its spine."""
    for net, (low, high) in span.items():
        for slot in slots.get(net, ()):
            y = y0 + slot
            board.line(net, right if right is not None else high, y, STRAP_HALF)


def gate_bar(board, net, pads, grow):
    """Join gate pads with a met1 bar grown away from the row, and take it left on met2."""
    x0, x1 = pads[0][0], pads[-1][2]
    y0, y1 = pads[0][1], pads[0][3] + grow
    board.rect("met1", net, x0, y0, x1, y1)
    board.cuts("via1", net, x0, y0, x0 + 0.5, y1)
    board.line(net, x0 + 0.5, (y0 + y1) / 2, (y1 - y0) / 2)
    return (x0, y0, x1, y1)


def tap(board, kind, net, x0, y0, x1):
    """A tap strip with its left end taken to its rail."""
    y1 = y0 + 2 * TAP_HALF
    board.sheet.tap_strip(kind, x0, y0, x1, y1)
    board.rect("met1", net, x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    board.cuts("via1", net, x0 + 0.04, y0 + 0.04, x0 + 1.2, y1 - 0.04)
    board.line(net, x0 + 1.2, (y0 + y1) / 2, TAP_HALF - 0.04)


def extent(cell):
    """The y range of a generated cell's stripes and its x range."""
    stripes, _ = split_met1(boxes(cell, "met1"))
    (x0, _), (x1, _) = cell.bounding_box()
    return stripes[0][1], stripes[0][3], x0, x1


# PMOS rows

def mirror_units():
    """Each mirror unit's branch letter, left to right."""
    side = (MIRROR_UNITS - len(MIRROR_CENTRE)) // 2
    return "V" * side + MIRROR_CENTRE + "V" * side


def cascode_row(board, devices, x0, bottom):
    """Place the cascode groups left to right with their stripes' bottom at bottom."""
    stripes_all, nets_all, pads_all, gates_all = [], [], [], []
    x = x0
    for letter, count, dummy in CASCODE_GROUPS:
        cell = devices[{61: "cascode61", 5: "cascode5", 2: "cascode2"}[count + (1 if dummy else 0)]]
        low, _, left, right = extent(cell)
        placed = board.sheet.place(cell, x - left, bottom - low)
        stripes, pads = fingers(placed)
        source, drain = UNIT_NET[letter], CASCODE_DRAIN[letter]
        nets = [source if k % 2 == 0 else drain for k in range(count + 1)]
        gates = ["vpc"] * count
        if dummy == "left":
            nets, gates = [source] + nets, [source] + gates
        elif dummy == "right":
            nets, gates = nets + [source], gates + [source]
        if len(stripes) != len(nets) or len(pads) != len(gates):
            raise ValueError(f"cascode group {letter}: {len(stripes)} stripes and {len(pads)} pads drawn")
        stripes_all += stripes
        nets_all += nets
        pads_all += pads
        gates_all += gates
        x += right - left + GROUP_GAP
    return stripes_all, nets_all, pads_all, gates_all, x - GROUP_GAP


def pmos_rows(board, devices, x0, y0):
    """Draw the cascode row above y0 and the mirror row above it, with taps. Return the band's box."""
    sheet = board.sheet

    # cascode row
    bottom = y0 + 2 * TAP_HALF + 1.2
    stripes, nets, pads, gates, right = cascode_row(board, devices, x0, bottom)
    centre = (x0 + right) / 2
    cascode_mid = (stripes[0][1] + stripes[0][3]) / 2
    tie_dummy(board, gates[0], stripes[0], pads[0])
    tie_dummy(board, gates[-1], stripes[-1], pads[-1])
    cascode_span = strap_stripes(board, stripes, nets, cascode_mid, CASCODE_SLOTS)
    bar = gate_bar(board, "vpc", pads[1:-1], 0.17)
    tap(board, "n", "vdd", x0, y0, right)

    # mirror row, centred on the cascode row
    low, high, left, right_local = extent(devices["mirror"])
    placed = sheet.place(devices["mirror"], centre - (left + right_local) / 2, bar[3] + ROW_GAP - low)
    stripes, pads = fingers(placed)
    nets = ["vdd", "vdd"]
    for letter in mirror_units():
        nets += [UNIT_NET[letter], "vdd"]
    nets += ["vdd"]
    if len(stripes) != len(nets):
        raise ValueError(f"mirror row: {len(stripes)} stripes drawn, {len(nets)} meant")
    mirror_mid = (stripes[0][1] + stripes[0][3]) / 2
    tie_dummy(board, "vdd", stripes[0], pads[0])
    tie_dummy(board, "vdd", stripes[-1], pads[-1])
    mirror_span = strap_stripes(board, stripes, nets, mirror_mid, MIRROR_SLOTS)
    mirror_bar = gate_bar(board, "vp", pads[1:-1], 0.17)

    # vdd straps doubled on met3, since the mirror's sources carry 0.7 mA
    low_x, high_x = mirror_span["vdd"]
    for first, last in ((0, 1), (6, 7)):
        y_low = mirror_mid + SLOTS[first] - STRAP_HALF
        y_high = mirror_mid + SLOTS[last] + STRAP_HALF
        board.rect("met2", "vdd", low_x, y_low, high_x, y_high)
        board.line("vdd", low_x, (y_low + y_high) / 2, (y_high - y_low) / 2)
        sheet.cuts("via2", low_x, y_low, high_x, y_high)

    # cascode drains out to their spines
    straps(board, {n: s for n, s in cascode_span.items() if n in CASCODE_DRAIN.values()}, cascode_mid, CASCODE_SLOTS)

    # branch straps of both rows, joined by met4 links
    rows = ((mirror_span, mirror_mid, MIRROR_SLOTS), (cascode_span, cascode_mid, CASCODE_SLOTS))
    for net in UNIT_NET.values():
        for span, mid, slots in rows:
            y = mid + slots[net][0]
            board.rect("met2", net, span[net][0], y - STRAP_HALF, span[net][1], y + STRAP_HALF)
    links = {"pref": [centre - 9.0, centre + 9.0], "ptail": [centre - 6.0, centre + 6.0], "pbuf": [centre]}
    links["pvar"] = [centre + 25.0 * k - 3.4 for k in range(-3, 4)]
    for net, xs in links.items():
        ys = [mid + slots[net][0] for _, mid, slots in rows]
        for x in xs:
            for y in ys:
                board.rect("met2", net, x - LINK_HALF, y - STRAP_HALF, x + LINK_HALF, y + STRAP_HALF)
                sheet.cuts("via2", x - LINK_HALF, y - STRAP_HALF, x + LINK_HALF, y + STRAP_HALF)
                board.rect("met3", net, x - LINK_HALF, y - STRAP_HALF, x + LINK_HALF, y + STRAP_HALF)
                sheet.cuts("via3", x - LINK_HALF, y - STRAP_HALF, x + LINK_HALF, y + STRAP_HALF)
            sheet.rect("met4", x - LINK_HALF, min(ys) - STRAP_HALF, x + LINK_HALF, max(ys) + STRAP_HALF)

    top = mirror_bar[3] + 1.0
    tap(board, "n", "vdd", x0, top, right)
    return (x0, y0, right, top + 2 * TAP_HALF)


# NMOS rows

def nmos_rows(board, devices, x0, y0):
    """Draw the reference units and the diodes side by side with taps below and above. Return the band's box."""
    sheet = board.sheet
    low, high, left, right = extent(devices["reference"])
    bottom = y0 + 2 * TAP_HALF + 1.2
    mid = bottom + (high - low) / 2

    # reference units, each two fingers around its drain
    placed = sheet.place(devices["reference"], x0 - left, bottom - low)
    stripes, pads = fingers(placed)
    nets = ["vss", "vss"]
    for letter in REFERENCE_UNITS:
        nets += [REFERENCE_DRAIN[letter], "vss"]
    nets += ["vss"]
    if len(stripes) != len(nets):
        raise ValueError(f"reference row: {len(stripes)} stripes drawn, {len(nets)} meant")
    tie_dummy(board, "vss", stripes[0], pads[0])
    tie_dummy(board, "vss", stripes[-1], pads[-1])
    span = strap_stripes(board, stripes, nets, mid, REFERENCE_SLOTS)
    straps(board, span, mid, REFERENCE_SLOTS)
    reference_bar = gate_bar(board, "nbias", pads[1:-1], 0.17)
    x = x0 + right - left + NMOS_GAP

    # diodes, centred on the reference row, xbuf's finger last before the right dummy
    d_low, d_high, d_left, d_right = extent(devices["diode"])
    placed = sheet.place(devices["diode"], x - d_left, mid - (d_low + d_high) / 2)
    stripes, pads = fingers(placed)
    nets = ["vss"] + ["vss" if k % 2 else "vdiode" for k in range(1, 62)] + ["vbuf", "vbuf"]
    if len(stripes) != len(nets) or len(pads) != len(nets) - 1:
        raise ValueError(f"diode row: {len(stripes)} stripes drawn, {len(nets)} meant")
    tie_dummy(board, "vss", stripes[0], pads[0])
    span = strap_stripes(board, stripes, nets, mid, DIODE_SLOTS)
    straps(board, span, mid, DIODE_SLOTS)

    # xbuf's gate and the right dummy on vbuf
    board.rect("met1", "vbuf", pads[-2][0], pads[-2][1], stripes[-1][2], pads[-2][3])
    for stripe in stripes[-2:]:
        board.rect("met1", "vbuf", stripe[0], stripe[3], stripe[2], pads[-2][3])

    # diode gates down to the vdiode strap on met2
    bar = pads[1:-2]
    x_bar0, x_bar1 = bar[0][0], bar[-1][2]
    board.rect("met1", "vdiode", x_bar0, bar[0][1], x_bar1, bar[0][3] + 0.17)
    y_strap = mid + DIODE_SLOTS["vdiode"][0]
    for k in range(0, len(bar), 10):
        xc = centre_x(bar[k])
        board.cuts("via1", "vdiode", xc - 0.16, bar[0][1], xc + 0.16, bar[0][3] + 0.17)
        board.rect("met2", "vdiode", xc - 0.16, y_strap, xc + 0.16, bar[0][3] + 0.17)
    right_edge = placed.box((d_left, 0, d_right, 0))[2]

    top = max(reference_bar[3], bar[0][3] + 0.17) + 1.0
    tap(board, "p", "vss", x0, y0, right_edge)
    tap(board, "p", "vss", x0, top, right_edge)
    return (x0, y0, right_edge, top + 2 * TAP_HALF)


# small devices

def column_tap(board, kind, rail, x, y0, y1, y_track):
    """A vertical tap strip at x from y0 to y1, its met1 down to the rail's track. Return the x after it."""
    board.sheet.tap_strip(kind, x, y0, x + 2 * TAP_HALF, y1)
    board.rect("met1", rail, x + 0.04, y_track - TRACK_HALF, x + 2 * TAP_HALF - 0.04, y1 - 0.04)
    board.cuts("via1", rail, x + 0.04, y_track - TRACK_HALF, x + 2 * TAP_HALF - 0.04, y_track + TRACK_HALF)
    return x + 2 * TAP_HALF + SMALL_GAP

def small_row(board, devices, specs, x0, y0, kind, tracks, gate_tracks):
    """Place small devices in a row over their drain and source tracks, gates up to tracks above.

    Return the band's box.
    """
    sheet = board.sheet
    track_y = {net: y0 + TRACK_HALF + k * TRACK_PITCH for k, net in enumerate(tracks)}
    bottom = y0 + len(tracks) * TRACK_PITCH + 0.8
    reach = {}
    risers = []
    x = x0
    pad_top = 0.0
    rail = "vdd" if kind == "n" else "vss"
    tallest = max(extent(devices[cell_name])[1] - extent(devices[cell_name])[0] for _, cell_name, _, _ in specs)
    for index, (name, cell_name, nets, gate) in enumerate(specs):
        # a tap strip before every device, since the tap above the gate lines lies too far from the diffusion
        x = column_tap(board, kind, rail, x, bottom, bottom + tallest, track_y[rail])
        reach[rail] = max(reach.get(rail, x), x)
        cell = devices[cell_name]
        low, _, left, right = extent(cell)
        placed = sheet.place(cell, x - left, bottom - low)
        stripes, pads = fingers(placed)
        if len(stripes) != len(nets):
            raise ValueError(f"{name}: {len(stripes)} stripes drawn, {len(nets)} meant")

        # drains and sources down to their tracks
        for stripe, net in zip(stripes, nets):
            xc, y = centre_x(stripe), track_y[net]
            board.rect("met1", net, stripe[0], y, stripe[2], stripe[1] + 0.01)
            board.cuts("via1", net, xc - 0.16, y - TRACK_HALF, xc + 0.16, y + TRACK_HALF)
            reach[net] = max(reach.get(net, xc), xc + 0.16)

        # gate pads joined, and a riser from their middle
        board.rect("met1", gate, pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
        risers.append((gate, (pads[0][0] + pads[-1][2]) / 2, pads[0][1]))
        pad_top = max(pad_top, pads[0][3])
        x += right - left + SMALL_GAP

    gate_y = {net: pad_top + GATE_CLEARANCE + TRACK_HALF + k * TRACK_PITCH for k, net in enumerate(gate_tracks)}
    gate_reach = {}
    for gate, xc, y in risers:
        board.rect("met1", gate, xc - 0.16, y, xc + 0.16, gate_y[gate] + TRACK_HALF)
        board.cuts("via1", gate, xc - 0.16, gate_y[gate] - TRACK_HALF, xc + 0.16, gate_y[gate] + TRACK_HALF)
        gate_reach[gate] = max(gate_reach.get(gate, xc), xc + 0.16)
    reach[rail] = max(reach[rail], right)
    for net, xr in reach.items():
        board.line(net, xr, track_y[net])
    for net, xr in gate_reach.items():
        board.line(net, xr, gate_y[net])

    right = column_tap(board, kind, rail, x, bottom, bottom + tallest, track_y[rail]) - SMALL_GAP
    top = max(gate_y.values()) + TRACK_HALF + 1.0
    tap(board, kind, "vdd" if kind == "n" else "vss", x0, top, right)
    return (x0, y0, right, top + 2 * TAP_HALF)


# filter capacitor, resistors

def resistor_pads(placed):
    """Each strip's end pads as (bottom, top), left to right."""
    pads = placed.boxes("met1")
    by_x = {}
    for pad in pads:
        by_x.setdefault(round(centre_x(pad), 3), []).append(pad)
    strips = []
    for x in sorted(by_x):
        ends = sorted(by_x[x], key=lambda b: b[1])
        if len(ends) != 2:
            raise ValueError(f"{placed.cell.name}: a strip at x = {x} has {len(ends)} end pads")
        strips.append(tuple(ends))
    return strips


def drop(board, net, box, y):
    """A met1 line from a pad down to a track at y, cut onto it."""
    xc = centre_x(box)
    board.rect("met1", net, xc - 0.16, y - TRACK_HALF, xc + 0.16, box[3])
    board.cuts("via1", net, xc - 0.16, y - TRACK_HALF, xc + 0.16, y + TRACK_HALF)
    return xc + 0.16


def series(board, strips):
    """Join strips in series by their ends, the tops after even strips, leaving both bottom ends free."""
    if len(strips) % 2:
        raise ValueError(f"{len(strips)} strips in series would end at the top")
    for k in range(len(strips) - 1):
        end = 1 if k % 2 == 0 else 0
        a, b = strips[k][end], strips[k + 1][end]
        board.rect("met1", f"series{id(strips)}_{k}", a[0], a[1], b[2], a[3])


def dummy_strip(board, placed, side, y_track):
    """Tie a dummy strip's two ends to vss beside it and down to the vss track."""
    (bottom, top), = resistor_pads(placed)
    x = bottom[0] - 0.6 if side < 0 else bottom[2] + 0.6
    line = (x - 0.15, y_track - TRACK_HALF, x + 0.15, top[3])
    board.rect("met1", "vss", *line)
    for pad in (bottom, top):
        board.rect("met1", "vss", min(pad[0], line[0]), pad[1], max(pad[2], line[2]), pad[3])
    board.cuts("via1", "vss", x - 0.16, y_track - TRACK_HALF, x + 0.16, y_track + TRACK_HALF)
    return x + 0.16


def implant_cover(sheet, placed):
    """Cover a bank of strips and its dummies with one psdm and one high-resistance implant.

    The generator's implants end 0.26 um apart between neighbouring cells, under their 0.38 um spacing.
    """
    for layer in ((94, 20), (86, 20)):
        found = []
        for item in placed:
            for polygon in item.cell.polygons:
                if (polygon.layer, polygon.datatype) == layer:
                    (a, b), (c, d) = polygon.bounding_box()
                    found.append(item.box((a, b, c, d)))
        box = (min(b[0] for b in found), min(b[1] for b in found), max(b[2] for b in found), max(b[3] for b in found))
        sheet.cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))


def lower_band(board, devices, x0, y0):
    """Draw the filter capacitor, the resistor bank and the bias resistors. Return the band's box and areas."""
    sheet = board.sheet
    tracks = ("vss", "vvar", "vfilt", "vraw", "vtail_ref", "vtail_gate")
    track_y = {net: y0 + TRACK_HALF + k * TRACK_PITCH for k, net in enumerate(tracks)}
    reach = {}
    base = y0 + len(tracks) * TRACK_PITCH + 0.6

    # capacitor rows, their gates on a comb at the left that runs down to the vvar track
    cap = devices["filter_cap"]
    (cx0, cy0), (cx1, cy1) = cap.bounding_box()
    comb = (x0, x0 + 2 * COMB_HALF)
    left = comb[1] + 1.0
    tap(board, "p", "vss", left, base, left + cx1 - cx0)
    first = base + 2 * TAP_HALF + 0.66 - cy0
    cap_boxes = []
    for row in range(CAP_ROWS):
        y = first + row * CAP_ROW_PITCH
        placed = sheet.place(cap, left - cx0, y)
        met1 = placed.boxes("met1")
        stripes = sorted((b for b in met1 if b[3] - b[1] > 5.0), key=lambda b: b[0])
        pads = [b for b in met1 if b[3] - b[1] < 0.3]
        mid = (stripes[0][1] + stripes[0][3]) / 2
        for side in (1, -1):
            row_pads = sorted((p for p in pads if (p[1] - mid) * side > 0), key=lambda b: b[0])
            board.rect("met1", "vvar", comb[0], row_pads[0][1], row_pads[-1][2], row_pads[0][3])
        span = strap_stripes(board, stripes, ["vss"] * len(stripes), mid, {"vss": (-5.0, 5.0)})
        straps(board, span, mid, {"vss": (-5.0, 5.0)})
        tap(board, "p", "vss", left, y + cy1 + 0.66 - 0.02, left + cx1 - cx0)
        cap_boxes.append(placed.box((cx0, cy0, cx1, cy1)))
    comb_top = y + cy1
    board.rect("met1", "vvar", comb[0], track_y["vvar"] - TRACK_HALF, comb[1], comb_top)
    board.cuts("via1", "vvar", comb[0], track_y["vvar"] - TRACK_HALF, comb[1], track_y["vvar"] + TRACK_HALF)
    reach["vvar"] = comb[1]
    cap_right = left + cx1 - cx0

    # filter bank: dummy, 68 strips in series, dummy; vvar at the left end, vfilt in the middle, vraw at the right
    bank = devices["filter"]
    (bx0, by0), (bx1, by1) = bank.bounding_box()
    pad_low = min(b[1] for b in boxes(bank, "met1"))
    bank_x = cap_right + BANK_GAP + 1.2 + STRIP_PITCH - bx0
    bank_y = base + 1.5 - pad_low
    placed = sheet.place(bank, bank_x, bank_y)
    strips = resistor_pads(placed)
    if len(strips) != 68:
        raise ValueError(f"filter bank: {len(strips)} strips drawn")
    strips_box = placed.box((bx0, by0, bx1, by1))
    series(board, strips[:34])
    series(board, strips[34:])
    board.rect("met1", "vfilt", strips[33][0][0], strips[33][0][1], strips[34][0][2], strips[33][0][3])
    reach["vvar"] = max(reach["vvar"], drop(board, "vvar", strips[0][0], track_y["vvar"]))
    reach["vfilt"] = drop(board, "vfilt", (strips[33][0][0], 0, strips[34][0][2], strips[33][0][3]), track_y["vfilt"])
    reach["vraw"] = drop(board, "vraw", strips[-1][0], track_y["vraw"])
    dummy = devices["filter_dummy"]
    cover = [placed]
    for side, strip in ((-1, strips[0]), (1, strips[-1])):
        x = centre_x(strip[0]) + side * STRIP_PITCH
        cover.append(sheet.place(dummy, x, bank_y))
        reach["vss"] = max(reach.get("vss", 0.0), dummy_strip(board, cover[-1], side, track_y["vss"]))
    implant_cover(sheet, cover)
    bank_right = centre_x(strips[-1][0]) + STRIP_PITCH + 1.2

    # tail filter resistor beside the bank, its ends on vtail_ref and vtail_gate
    tail = devices["tail_resistor"]
    pad_low = min(b[1] for b in boxes(tail, "met1"))
    (tx0, _), (tx1, _) = tail.bounding_box()
    tail_x = bank_right + BANK_GAP + 1.2 + STRIP_PITCH - tx0
    placed = sheet.place(tail, tail_x, base + 1.5 - pad_low)
    t_strips = resistor_pads(placed)
    series(board, t_strips)
    reach["vtail_ref"] = drop(board, "vtail_ref", t_strips[0][0], track_y["vtail_ref"])
    reach["vtail_gate"] = drop(board, "vtail_gate", t_strips[-1][0], track_y["vtail_gate"])
    cover = [placed]
    for side, strip in ((-1, t_strips[0]), (1, t_strips[-1])):
        cover.append(sheet.place(devices["tail_dummy"], centre_x(strip[0]) + side * STRIP_PITCH, base + 1.5 - pad_low))
        reach["vss"] = max(reach["vss"], dummy_strip(board, cover[-1], side, track_y["vss"]))
    implant_cover(sheet, cover)
    right = centre_x(t_strips[-1][0]) + STRIP_PITCH + 1.2
    for net, xr in reach.items():
        board.line(net, xr, track_y[net])

    # bias resistors on their side above, each end taken left on met2
    y = max(comb_top, strips_box[3]) + 2.0
    for name, ends in (("pcascode_resistor", ("vp", "vpc")), ("cascode_resistor", ("vcas", "nbias")), ("trim_resistor", ("vraw", "vdiode"))):
        cell = devices[name]
        (rx0, ry0), (rx1, ry1) = cell.bounding_box()
        # a quarter turn puts the strip along x, its bottom end on the right
        width = rx1 - rx0
        placed = sheet.place(cell, x0 + 2.0 + ry1, y + 1.5 + width / 2, turn=True)
        pads = sorted(placed.boxes("met1"), key=lambda b: b[0])
        first, last = pads[0], pads[-1]
        yc = (first[1] + first[3]) / 2
        board.cuts("via1", ends[0], first[0] + 0.2, yc - 0.25, first[2] - 0.2, yc + 0.25)
        board.line(ends[0], first[2] - 0.2, yc)
        above = first[3] + 1.0
        board.rect("met1", ends[1], last[0], last[1], last[2], above + 0.25)
        board.cuts("via1", ends[1], last[0] + 0.2, above - 0.25, last[2] - 0.2, above + 0.25)
        board.line(ends[1], last[2] - 0.2, above)
        right = max(right, last[2])
        y = above + 2.0
    return (x0, y0, right, y), {"filter": strips_box, "capacitor": (cap_boxes[0][0], cap_boxes[0][1], cap_boxes[-1][2], cap_boxes[-1][3])}


# tuning capacitor

def tuning_array(board, devices, x0, y0):
    """Place the MIM array with its plates joined on met3 and its tops on a met5 sheet. Return its box."""
    sheet = board.sheet
    mim = devices["tuning"]
    (mx0, my0), (mx1, my1) = mim.bounding_box()
    tops = []
    for column in range(MIM_COLUMNS):
        for row in range(MIM_ROWS):
            placed = sheet.place(mim, x0 - mx0 + column * MIM_PITCH_X, y0 - my0 + row * MIM_PITCH_Y)
            tops.append(mim_parts(placed)["top"])
    box = (x0, y0, x0 + (MIM_COLUMNS - 1) * MIM_PITCH_X + mx1 - mx0, y0 + (MIM_ROWS - 1) * MIM_PITCH_Y + my1 - my0)
    board.rect("met3", "vss", *box)
    for top in tops:
        m = TOP_VIA4_MARGIN
        sheet.cuts("via4", top[0] + m, top[1] + m, top[2] - m, top[3] - m, metals=False, margin=0.31)
    sheet.rect("met5", *box)
    return box


def draw(devices):
    """Draw the bias block. Return the cell and the figures to report."""
    cell = gdstk.Cell("bias")
    sheet = Sheet(cell)
    board = Board(sheet, 1.0)
    x0 = board.field_right + FIELD_GAP

    lower, areas = lower_band(board, devices, x0, 2.0)
    rows = nmos_rows(board, devices, x0, lower[3] + 1.0)
    small_n = small_row(board, devices, SMALL_N, x0, rows[3] + 1.0, "p",
                        ("vss", "vvar", "vbuf", "vtail_gate", "vtail_ref", "vcas", "bias_en_b", "fast_b", "vfilt", "vraw", "nref", "nbias", "psink", "vpc"),
                        ("bias_en_b", "bias_en", "fast", "vcas"))
    small_p = small_row(board, devices, SMALL_P, x0, small_n[3] + 2.0, "n",
                        ("vdd", "vp", "vpc", "bias_en_b", "fast_b", "vcas", "ibias", "vtail_ref", "vtail_gate", "vfilt", "vraw", "vvar"),
                        ("bias_en", "fast", "bias_en_b", "fast_b"))
    pmos = pmos_rows(board, devices, x0, small_p[3] + 3.5)
    right = max(lower[2], rows[2], small_n[2], small_p[2], pmos[2])

    # n-well over both PMOS bands
    sheet.rect("nwell", x0 - 1.5, small_p[1] - 0.5, right + 1.5, pmos[3] + 1.0)

    # tuning MIMs over the lower bands, clear of the PMOS rows' met3
    mims = tuning_array(board, devices, x0, 0.5)
    print(f"layout: band tops at {lower[3]:.1f}, {rows[3]:.1f}, {small_n[3]:.1f}, {small_p[3]:.1f} and {pmos[3]:.1f} um")
    if mims[3] > pmos[1] + 1.0:
        print(f"layout: the tuning MIMs reach {mims[3]:.1f} um, above the PMOS rows at {pmos[1]:.1f} um")
    vss_x, vss_half = board.spine["vss"]
    board.rect("met3", "vss", vss_x, mims[1], x0, mims[1] + 20.0)
    board.reach["vss"] = (min(board.reach["vss"][0], mims[1]), board.reach["vss"][1])

    # outline and spines
    right = max(right, mims[2]) + 2.0
    top = pmos[3] + 2.0
    board.spines(0.0, top)
    board.check()

    # tuning line down to the bottom edge on met5
    sheet.rect("met5", mims[0], 0.0, mims[0] + 10.0, mims[1])
    sheet.label("met5", "vtune", mims[0] + 5.0, 1.0)

    # ports
    for net in OUTPUTS:
        sheet.label("met3", net, board.spine[net][0], 0.5)
    for net in INPUTS:
        sheet.label("met3", net, board.spine[net][0], top - 0.5)
    sheet.label("met3", "vdd", board.spine["vdd"][0], board.reach["vdd"][0] + 1.0)
    sheet.label("met3", "vss", board.spine["vss"][0], board.reach["vss"][0] + 1.0)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    areas["block"] = (bx0, by0, bx1, by1)
    return cell, areas


def report(areas):
    """Print the block's size and the filter's drawn areas."""
    for name, (x0, y0, x1, y1) in areas.items():
        print(f"layout: {name} {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def main():
    devices = generate(DEVICES, FOLDER)
    cell, areas = draw(devices)
    report(areas)
    write(cell, devices, BUILD / "bias.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
