# VCO core layout

import argparse
import sys

import gdstk

from colpitts import netlist
from layout.drawing import BUILD, ROOT, TOP_VIA4_MARGIN, Sheet, boxes, fill_pads, generate, mim_parts, write

# Magic generator calls, one cell each
DEVICES = {
    "varactor": "sky130_fd_pr__cap_var_lvt w 2 l 0.18 nf 1 m 1 guard 0 gshield 0",
    "island": "sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 22 m 1 guard 1",
    "c1": "sky130_fd_pr__cap_mim_m3_1 w 20.7 l 20.7 bconnect 0",
    "c2": "sky130_fd_pr__cap_mim_m3_1 w 12.9 l 12.9 bconnect 0",
    "coupling": "sky130_fd_pr__cap_mim_m3_1 w 18.3 l 18.3 bconnect 0",
    "gate_resistor": "sky130_fd_pr__res_high_po_0p35 l 20 guard 0",
    "varactor_mim": "sky130_fd_pr__cap_mim_m3_1 w 19 l 19",
    "decoupling": "sky130_fd_pr__cap_mim_m3_1 w 24.91 l 24.91",
    "bank_mim0": "sky130_fd_pr__cap_mim_m3_1 w 4.75 l 4.75",
    "bank_mim1": "sky130_fd_pr__cap_mim_m3_1 w 9.5 l 4.75",
    "bank_mim2": "sky130_fd_pr__cap_mim_m3_1 w 9.5 l 9.5",
    "bank_mim3": "sky130_fd_pr__cap_mim_m3_1 w 19 l 9.5",
    "switch0": "sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 m 1 guard 1",
    "switch1": "sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 4 m 1 guard 1",
    "switch2": "sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 8 m 1 guard 1",
    "switch3": "sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 16 m 1 guard 1",
    "inverter_n": "sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 m 1 guard 1",
    "inverter_p": "sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 m 1 guard 1",
    "return_resistor": "sky130_fd_pr__res_high_po_0p35 l 50 guard 0",
}

# varactor unit pitch
# Rows sit so that the poly contacts of neighbouring rows keep 0.21 um apart
# and their implant gap is 0.84 um, columns so that the diffusions keep 0.27 um.
UNIT_PITCH_X = 1.5
UNIT_PITCH_Y = 3.09
HALF_COLUMNS = 17
HALF_ROWS = 10


def varactor_half(sheet, unit, columns=HALF_COLUMNS, rows=HALF_ROWS):
    """Draw one varactor half with its unit (0, 0) at the sheet's origin.

    Gates join on met2 lines between the rows and wells on met2 lines through
    them, which end in a gate spine on the left and a well spine on the right.
    Return the two spines and the n-well outline.
    """
    right = (columns - 1) * UNIT_PITCH_X
    top = (rows - 1) * UNIT_PITCH_Y
    half_pitch = UNIT_PITCH_Y / 2

    # units
    for c in range(columns):
        for r in range(rows):
            sheet.place(unit, c * UNIT_PITCH_X, r * UNIT_PITCH_Y)

    # merged well and implant
    sheet.rect("nwell", -0.755, -1.955, right + 0.755, top + 1.955)
    for r in range(rows):
        sheet.rect("nsdm", -0.7, r * UNIT_PITCH_Y - 1.125, right + 0.7, r * UNIT_PITCH_Y + 1.125)

    # gate contacts onto met2 lines between rows
    gate_spine = (-UNIT_PITCH_X / 2 - 2.0, -half_pitch - 0.16, -UNIT_PITCH_X / 2 - 0.6, top + half_pitch + 0.16)
    for b in range(rows + 1):
        y = b * UNIT_PITCH_Y - half_pitch
        for c in range(columns):
            x = c * UNIT_PITCH_X
            sheet.rect("npc", x - 0.185, y - 0.455, x + 0.185, y + 0.455)
            sheet.rect("met1", x - 0.145, y - 0.385, x + 0.145, y + 0.385)
            sheet.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        sheet.rect("met2", gate_spine[0], y - 0.16, right + 0.3, y + 0.16)

    # well contacts onto met2 lines through the rows
    well_spine = (right + UNIT_PITCH_X / 2 + 0.6, -0.8, right + UNIT_PITCH_X / 2 + 2.0, top + 0.8)
    for r in range(rows):
        y = r * UNIT_PITCH_Y
        for c in range(columns):
            x = c * UNIT_PITCH_X
            for side in (-0.43, 0.43):
                sheet.rect("met1", x + side - 0.145, y - 0.94, x + side + 0.145, y + 0.94)
                for dy in (-0.64, -0.32, 0.0, 0.32, 0.64):
                    sheet.rect("via1", x + side - 0.075, y + dy - 0.075, x + side + 0.075, y + dy + 0.075)
        sheet.rect("met2", -0.6, y - 0.8, well_spine[2], y + 0.8)

    sheet.rect("met2", *gate_spine)
    sheet.rect("met2", *well_spine)
    return {
        "gate": gate_spine,
        "well": well_spine,
        "nwell": (-0.755, -1.955, right + 0.755, top + 1.955),
    }


# pair quad
# Islands sit on the diagonals, P at top left and bottom right. Each row has
# one strap a net on met2 and met3, and each column collects its own side's
# source on a met4 plate and drain through met4 pads to met5 fingers. The top
# row's islands sit under their own plates, so its straps stay in their own
# column. Straps are few, narrow and 2.5 um apart, because every strap that
# crosses a finger or runs beside a strap of the other net loads the tank.
ISLAND_X = 7.5
ISLAND_Y = 8.3
HOLE = 6.3
WELL_RING = 3.0
STRAP_EDGE = 13.6
STRAP_HALF = 0.3
STRAPS_TOP = ("Dp", "Sp", "Dn", "Sn")
STRAP_PITCH = 2.5
PLATE_INNER = 1.9
FINGER_HALF = 0.8
FINGER_OVERLAP = 0.5
GATE_LINE = (0.3, 1.2)
RISER = 1.4


def strap_rows():
    """Every strap of the quad as (y, net), bottom row first."""
    rows = []
    for centre, pattern in ((-ISLAND_Y, tuple(reversed(STRAPS_TOP))), (ISLAND_Y, STRAPS_TOP)):
        for k, net in enumerate(pattern):
            rows.append((centre + STRAP_PITCH * (k - (len(pattern) - 1) / 2), net))
    return rows


def strap_span(y, net):
    """The x range of one strap, across both islands only in the bottom row."""
    if y < 0:
        return -STRAP_EDGE, STRAP_EDGE
    return (-STRAP_EDGE, -PLATE_INNER) if net[1] == "p" else (PLATE_INNER, STRAP_EDGE)


def island(sheet, device, cx, cy, side, gate_rows):
    """Place one island and wire its fingers, dummies, body and gate bars.

    gate_rows gives, for the top and bottom bars, the y range of the met2 row
    that the bar's met1 plate reaches and the x range of that row.
    """
    placed = sheet.place(device, cx, cy)
    stripes = sorted((b for b in placed.boxes("met1") if b[3] - b[1] > 5), key=lambda b: b[0])
    pads = [b for b in placed.boxes("met1") if b[3] - b[1] < 0.3]
    top_pads = sorted((b for b in pads if b[1] > cy), key=lambda b: b[0])
    bottom_pads = sorted((b for b in pads if b[3] < cy), key=lambda b: b[0])
    ring = placed.boxes("li")

    # dummies at both ends tied to the outer source stripes
    first, last = stripes[0], stripes[-1]
    sheet.rect("met1", first[0], bottom_pads[0][1], stripes[1][2], first[1])
    sheet.rect("met1", stripes[-2][0], last[3], last[2], top_pads[-1][3])

    # body ring tied to the outer source stripes
    ring_left = min(b[0] for b in ring)
    ring_right = max(b[2] for b in ring)
    for dy in (-3.0, 0.0, 3.0):
        sheet.rect("li", ring_left + 0.035, cy + dy - 0.25, first[2] - 0.05, cy + dy + 0.25)
        sheet.rect("li", last[0] + 0.05, cy + dy - 0.25, ring_right - 0.035, cy + dy + 0.25)

    # source and drain stripes onto their straps
    sources = [(b[0] + b[2]) / 2 for b in stripes[1:-1:2]]
    drains = [(b[0] + b[2]) / 2 for b in stripes[2:-1:2]]
    for y, net in strap_rows():
        if abs(y - cy) > 5 or net[1] != side:
            continue
        for x in sources if net[0] == "S" else drains:
            sheet.rect("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
            sheet.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # gate bars and risers out to the channel rows
    # Risers stay narrower than 3 um, so that the wide-metal spacing does not
    # apply against the stripe ends 0.16 um away.
    bars = {"top": top_pads[:-1], "bottom": bottom_pads[1:]}
    for name, bar in bars.items():
        x0, x1 = bar[0][0], bar[-1][2]
        y0, y1 = min(b[1] for b in bar), max(b[3] for b in bar)
        (row_y0, row_y1), (row_x0, row_x1) = gate_rows[name]
        sheet.rect("met1", x0, y0, x1, y1)
        count = 5
        step = (x1 - x0 - RISER) / (count - 1)
        for i in range(count):
            left = x0 + i * step
            sheet.rect("met1", left, min(y0, row_y0), left + RISER, max(y1, row_y1))
            sheet.cuts("via1", left, row_y0, left + RISER, row_y1)
        sheet.rect("met2", row_x0, row_y0, row_x1, row_y1)
        sheet.cuts("via2", row_x0 + 0.3, row_y0, row_x1 - 0.3, row_y1)
        sheet.rect("met3", row_x0, row_y0, row_x1, row_y1)


def pair_quad(sheet, device):
    """Draw the cross-quad with its straps, plates, gate lines and wells.

    Return the regions that the rest of the core connects to.
    """
    edge_x = ISLAND_X + HOLE + WELL_RING
    edge_y = ISLAND_Y + HOLE + WELL_RING
    inner = -GATE_LINE[1], -GATE_LINE[0]

    # gate rows in the channels, as (y range, x range)
    top_left = (14.8, 15.6), (-12.2, inner[1])
    top_right = (14.8, 15.6), (GATE_LINE[0], 12.2)
    upper_left = (1.5, 2.3), (-12.2, inner[1])
    upper_right = (1.5, 2.3), (GATE_LINE[0], 12.2)
    middle_left = (-1.1, -0.3), (-12.2, GATE_LINE[1])
    lower_right = (-2.3, -1.5), (inner[0], 12.2)
    bottom_left = (-15.6, -14.8), (-12.2, GATE_LINE[1])
    bottom_right = (-16.7, -15.9), (inner[0], 12.2)
    island(sheet, device, -ISLAND_X, ISLAND_Y, "p", {"top": top_left, "bottom": upper_left})
    island(sheet, device, ISLAND_X, ISLAND_Y, "n", {"top": top_right, "bottom": upper_right})
    island(sheet, device, -ISLAND_X, -ISLAND_Y, "n", {"top": middle_left, "bottom": bottom_left})
    island(sheet, device, ISLAND_X, -ISLAND_Y, "p", {"top": lower_right, "bottom": bottom_right})

    # straps on met2 and met3
    for y, net in strap_rows():
        x0, x1 = strap_span(y, net)
        sheet.cuts("via2", x0, y - STRAP_HALF, x1, y + STRAP_HALF)

    # source plates on met4 with drain pads up to met5
    plates = {}
    for sign, side in ((-1, "p"), (1, "n")):
        outer, near = sign * STRAP_EDGE, sign * PLATE_INNER
        x0, x1 = min(outer, near), max(outer, near)
        plate = gdstk.rectangle((x0, -edge_y + WELL_RING + 1.0), (x1, edge_y - WELL_RING - 1.0))
        holes = []
        for y, net in strap_rows():
            if net == "D" + side:
                holes.append((x0 + 0.6, y - 1.0, x1 - 0.6, y + 1.0))
                pad = (x0 + 1.0, y - 0.6, x1 - 1.0, y + 0.6)
                sheet.rect("met4", *pad)
                sheet.cuts("via3", pad[0], y - STRAP_HALF, pad[2], y + STRAP_HALF, metals=False, margin=0.09)
                sheet.cuts("via4", *pad, metals=False, margin=0.19)
        cut = gdstk.boolean(plate, [gdstk.rectangle(h[:2], h[2:]) for h in holes], "not")
        for shape in cut:
            sheet.polygon("met4", shape)
        for y, net in strap_rows():
            if net == "S" + side:
                sheet.cuts("via3", x0, y - STRAP_HALF, x1, y + STRAP_HALF, metals=False, margin=0.09, avoid=holes)
        plates["src" + side] = (x0, -edge_y + WELL_RING + 1.0, x1, edge_y - WELL_RING - 1.0)

        # drain fingers on met5 from the outer edge over the pad rows only
        for y, net in strap_rows():
            if net == "D" + side:
                sheet.rect("met5", outer + sign * FINGER_OVERLAP, y - FINGER_HALF, near + sign * 0.6, y + FINGER_HALF)

    # gate lines on met4 down the centre, gatep left of gaten
    bottom = -edge_y - 1.0
    lines = {"gatep": (inner[0], inner[1]), "gaten": GATE_LINE}
    joins = {
        "gatep": (top_left, upper_left, lower_right, bottom_right),
        "gaten": (top_right, upper_right, middle_left, bottom_left),
    }
    for name, (x0, x1) in lines.items():
        sheet.rect("met4", x0, bottom, x1, 15.6)
        for (y0, y1), _ in joins[name]:
            sheet.cuts("via3", x0, y0, x1, y1, margin=0.1)

    # wells
    outline = gdstk.rectangle((-edge_x, -edge_y), (edge_x, edge_y))
    holes = [
        gdstk.rectangle((cx - HOLE, cy - HOLE), (cx + HOLE, cy + HOLE))
        for cx in (-ISLAND_X, ISLAND_X)
        for cy in (-ISLAND_Y, ISLAND_Y)
    ]
    for shape in gdstk.boolean(outline, holes, "not"):
        sheet.polygon("nwell", shape)
    sheet.rect("dnwell", -edge_x + 1.0, -edge_y + 1.0, edge_x - 1.0, edge_y - 1.0)

    # deep n-well taps at vdd, joined below the quad
    tap = ISLAND_X + HOLE + 0.8
    for sign in (-1, 1):
        x0, x1 = sorted((sign * tap, sign * (tap + 0.5)))
        sheet.tap_strip("n", x0, -12.0, x1, 12.0)
        sheet.rect("met1", x0 + 0.04, bottom - 1.4, x1 - 0.04, -11.0)
        sheet.cuts("via1", x0 + 0.04, bottom - 1.4, x1 - 0.04, bottom - 0.6)
    sheet.rect("met2", -tap - 0.5, bottom - 1.4, tap + 0.5, bottom - 0.6)

    return {
        "srcp": plates["srcp"],
        "srcn": plates["srcn"],
        "gatep": (inner[0], bottom, inner[1], bottom + 0.8),
        "gaten": (GATE_LINE[0], bottom, GATE_LINE[1], bottom + 0.8),
        "vdd": (-tap - 0.5, bottom - 1.4, tap + 0.5, bottom - 0.6),
        "edge": (edge_x, edge_y),
    }


# pair side, drawn on the left and mirrored
C1_CENTRE = (-31.0, 12.3)
COUPLING_CENTRE = (-31.0, -11.9)
C2_COLUMNS = (-77.0, -57.6)
C2_ROWS = (2.135, 22.465)
GATE_RESISTOR_CENTRE = (-17.0, -25.5)
TAB = 3.0


def pair_side(sheet, devices):
    """Draw one side's C1, C2, gate coupling MIM and gate resistor with their joins.

    Return the regions that the core joins further.
    """
    regions = {}

    # C1 with its strip toward the quad and a tab toward C2
    c1 = mim_parts(sheet.place(devices["c1"], *C1_CENTRE))
    px0, py0, px1, py1 = c1["plate"]
    sheet.rect("met3", px0 - TAB, py0, px0, py1)
    sx0, sy0, sx1, sy1 = c1["strip"]
    sheet.rect("met4", sx0, 0.2, -STRAP_EDGE, ISLAND_Y + HOLE - 1.0)

    # C2 as two columns of two, plates merged at vss
    tops = []
    strips = []
    for column, flip in zip(C2_COLUMNS, (True, False)):
        for row in C2_ROWS:
            parts = mim_parts(sheet.place(devices["c2"], column, row, flip_x=flip))
            tops.append(parts["top"])
            strips.append((flip, parts["strip"]))
    left = min(t[0] for t in tops)
    right = max(t[2] for t in tops)
    bottom = min(t[1] for t in tops)
    top = max(t[3] for t in tops)
    plate_x = max(b[2] for b in boxes(devices["c2"], "met3"))
    plate_y = max(b[3] for b in boxes(devices["c2"], "met3"))
    top_plate = max(boxes(devices["c2"], "met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    sheet.rect("met3", min(C2_COLUMNS) - plate_x, min(C2_ROWS) - plate_y, max(C2_COLUMNS) + plate_x, max(C2_ROWS) + plate_y)
    lower_top = C2_ROWS[0] + top_plate[3] - 0.2
    upper_bottom = C2_ROWS[1] - top_plate[3] + 0.2
    middle_left = C2_COLUMNS[0] - top_plate[0] - 0.2
    middle_right = C2_COLUMNS[1] + top_plate[0] + 0.2
    sheet.rect("met4", left, lower_top, right, upper_bottom)
    sheet.rect("met4", middle_left, bottom, middle_right, top)

    # bridge from the C2 tops to the C1 tab
    inner_strips = [b for flip, b in strips if not flip]
    gap_bottom = min(b[3] for b in inner_strips) + 0.4
    gap_top = max(b[1] for b in inner_strips) - 0.4
    sheet.rect("met4", right - 1.0, gap_bottom, c1["top"][0] - 0.45, gap_top)
    sheet.cuts("via3", px0 - TAB, gap_bottom, c1["top"][0] - 0.45, gap_top, metals=False, margin=0.1)

    # vss bus beyond the outer strips
    outer_strips = [b for flip, b in strips if flip]
    bus = (min(b[0] for b in outer_strips) - 3.0, min(C2_ROWS) - plate_y, min(b[0] for b in outer_strips) - 1.0, max(C2_ROWS) + plate_y)
    sheet.rect("met4", *bus)
    for b in outer_strips:
        sheet.rect("met4", bus[2], b[1], b[2], b[3])
    regions["vss"] = bus

    # gate coupling MIM with its strip outward onto tank met5
    coupling = mim_parts(sheet.place(devices["coupling"], *COUPLING_CENTRE, flip_x=True))
    cx0, cy0, cx1, cy1 = coupling["strip"]
    pad = (cx0 - 2.0, cy0, cx1, cy1)
    sheet.rect("met4", *pad)
    sheet.cuts("via4", *pad, metals=False, margin=0.19)
    regions["coupling_top"] = coupling["top"]

    # tank met5 over C1, the coupling strip and the top of the quad column
    # Keep it off the quad's source plates, which the drain fingers cross, and
    # 1.5 um clear of the coupling MIM's top, which is the far gate, except on
    # the strip's side. The plate's hole runs 0.25 um past the plate, so that
    # the outer fingers keep met5 spacing to the hub.
    hub = (c1["top"][0], -ISLAND_Y - HOLE + 1.0, -PLATE_INNER, c1["top"][3] + 0.4)
    hole_y = ISLAND_Y + HOLE - 1.0 + 0.25
    gx0, gy0, gx1, gy1 = coupling["top"]
    holes = [(-STRAP_EDGE, -hole_y, -PLATE_INNER, hole_y), (gx0 - 0.5, gy0 - 1.5, gx1 + 1.5, gy1 + 1.5)]
    sheet.area("met5", hub, holes)
    regions["holes"] = holes
    sheet.rect("met5", pad[0] - 0.4, cy0, pad[2] + 0.6, max(hub[1], cy1))
    tx0, ty0, tx1, ty1 = c1["top"]
    sheet.cuts("via4", tx0, ty0, tx1, ty1, metals=False, margin=TOP_VIA4_MARGIN)
    regions["hub"] = hub
    regions["spine"] = (pad[0] - 0.4, cy0, pad[2] + 0.6, max(hub[1], cy1))

    # gate resistor turned under the coupling MIM
    resistor = sheet.place(devices["gate_resistor"], *GATE_RESISTOR_CENTRE, turn=True)
    ends = sorted(resistor.boxes("met1"), key=lambda b: b[0])
    regions["resistor_outer"] = ends[0]
    regions["resistor_inner"] = ends[1]
    return regions


def pair(sheet, devices):
    """Draw the whole pair: quad, both sides, gate lines and gate resistors."""
    quad = pair_quad(sheet, devices["island"])
    sides = {"p": pair_side(sheet, devices), "n": pair_side(sheet.moved(mirror=True), devices)}

    # gaten down and left to the coupling MIM on the tankp side
    gaten = (sides["p"]["coupling_top"][2] - 0.4, -20.4, GATE_LINE[1], -19.6)
    sheet.rect("met4", GATE_LINE[0], gaten[1], GATE_LINE[1], quad["gaten"][3])
    sheet.rect("met4", *gaten)

    # gatep down on met3 under gaten and right to the other coupling MIM
    y0, y1 = quad["gatep"][1], quad["gatep"][1] + 0.8
    sheet.cuts("via3", -GATE_LINE[1], y0, -GATE_LINE[0], y1, margin=0.1)
    sheet.rect("met3", -GATE_LINE[1], y0, 18.0, y1)
    sheet.cuts("via3", 17.2, y0, 18.0, y1, margin=0.1)
    sheet.rect("met4", 17.2, y0, -sides["n"]["coupling_top"][2] + 0.4, y1)

    # gate resistors, inner ends to the gate lines and outer ends to vdd
    vdd = quad["vdd"]
    for side, target in (("p", gaten[3]), ("n", y1)):
        frame = sheet if side == "p" else sheet.moved(mirror=True)
        x0, _, x1, _ = sides[side]["resistor_inner"]
        riser = (x0, GATE_RESISTOR_CENTRE[1] - 0.3, x1, GATE_RESISTOR_CENTRE[1] + 0.3)
        frame.rect("met1", *riser)
        frame.stack("met1", "met4", *riser)
        frame.rect("met4", x0, riser[1], x1, target)
        if side == "n":
            frame.cuts("via3", x0, y0, x1, y1, margin=0.1)
        x0, _, x1, _ = sides[side]["resistor_outer"]
        pad = (x0, GATE_RESISTOR_CENTRE[1] - 0.3, x1, GATE_RESISTOR_CENTRE[1] + 0.3)
        frame.rect("met1", *pad)
        frame.cuts("via1", *pad)
        frame.rect("met2", x0, pad[1], x1, -22.2)
        frame.rect("met2", x0, -23.0, vdd[0] + 0.8, -22.2)
        frame.rect("met2", vdd[0], -23.0, vdd[0] + 0.8, vdd[3])
    return {"quad": quad, "sides": sides}


def draw_pair(devices):
    """Draw the pair alone, with a vss ring, to check it against its schematic."""
    cell = gdstk.Cell("colpitts_pair")
    sheet = Sheet(cell)
    regions = pair(sheet, devices)
    ring = (-89.0, -28.0, 89.0, 33.0)
    sheet.tap_ring("p", *ring)
    for side in ("p", "n"):
        frame = sheet if side == "p" else sheet.moved(mirror=True)
        x0, y0, x1, y1 = regions["sides"][side]["vss"]
        frame.rect("met4", ring[0], y0, x1, y1)
        frame.stack("met1", "met4", ring[0] + 0.04, y0, ring[0] + 0.46, y1)
        hub = regions["sides"][side]["hub"]
        frame.label("met5", "tank" + side, (hub[0] + hub[2]) / 2, 20.0)
        src = regions["quad"]["src" + side]
        sheet.label("met4", "src" + side, (src[0] + src[2]) / 2, 0.0)
    vdd = regions["quad"]["vdd"]
    sheet.label("met2", "vdd", 0.0, (vdd[1] + vdd[3]) / 2)
    sheet.label("met1", "vss", -88.75, 0.0)
    return cell


# varactor row, drawn on the left and mirrored
# Half A sits next to the centre with its well on vtune, shared with the other
# side's half A, and half B sits outside it in its own n-well.
ROW_Y = -84.0
HALF_A_X = -27.25
HALF_B_X = -62.755
VARACTOR_MIM_Y = -40.3
HALF_A_MIM_X = -15.25
HALF_B_MIM_X = -50.76
BIAS_RESISTOR_X = {"A": -31.6, "B": -34.7}
BIAS_RESISTOR_Y = -70.1
VTUNE_BUS = (-89.8, -88.6)
VVAR_BUS = (-92.6, -91.4)
VVAR_BUS_END = -74.0


def offset(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def varactor_side(sheet, devices):
    """Draw one side's two halves, their MIMs and bias resistors, and drop them to the buses."""
    regions = {}
    halves = {
        "A": {k: offset(v, HALF_A_X, ROW_Y) for k, v in varactor_half(sheet.moved(HALF_A_X, ROW_Y), devices["varactor"]).items()},
        "B": {k: offset(v, HALF_B_X, ROW_Y) for k, v in varactor_half(sheet.moved(HALF_B_X, ROW_Y), devices["varactor"]).items()},
    }

    # MIMs above the halves, each with a tab down to its spine
    tops = []
    for name, x, flip, spine in (("A", HALF_A_MIM_X, True, "gate"), ("B", HALF_B_MIM_X, False, "well")):
        parts = mim_parts(sheet.place(devices["varactor_mim"], x, VARACTOR_MIM_Y, flip_x=flip))
        tops.append(parts["top"])
        sx0, _, sx1, sy1 = halves[name][spine]
        plate = parts["plate"]
        tab_x = (sx0, plate[0] + 1.2) if flip else (plate[2] - 1.2, sx1)
        sheet.rect("met3", tab_x[0], plate[1] - 2.5, tab_x[1], plate[1])
        sheet.rect("met2", sx0, sy1, sx1, plate[1] - 1.5)
        sheet.cuts("via2", sx0, plate[1] - 2.5, sx1, plate[1] - 1.5)
        regions["plate" + name] = plate

    # tank met5 over both MIM tops
    bar = (regions["plateB"][0], regions["plateB"][1], regions["plateA"][2], regions["plateA"][3])
    sheet.rect("met5", *bar)
    for top in tops:
        sheet.cuts("via4", *top, metals=False, margin=TOP_VIA4_MARGIN)
    regions["bar"] = bar

    # bias resistors between the halves
    resistors = {}
    for name, x in BIAS_RESISTOR_X.items():
        ends = sorted(sheet.place(devices["gate_resistor"], x, BIAS_RESISTOR_Y).boxes("met1"), key=lambda b: b[1])
        resistors[name] = ends
        for end in ends:
            pad = (x - 0.3, end[1], x + 0.3, end[3])
            sheet.rect("met1", *pad)
            sheet.cuts("via1", *pad)
    sheet.tap_strip("p", -33.4, ROW_Y - 1.0, -32.9, ROW_Y + 28.0)

    # resistor tops to the half A gate and the half B well
    for name, spine in (("A", halves["A"]["gate"]), ("B", halves["B"]["well"])):
        x = BIAS_RESISTOR_X[name]
        top = resistors[name][1]
        x0, x1 = (x - 0.3, spine[2]) if name == "A" else (spine[0], x + 0.3)
        sheet.rect("met2", x0, top[1], x1, top[3])

    # resistor bottoms and spines down to the buses
    drops = (
        (BIAS_RESISTOR_X["A"] - 0.3, resistors["A"][0][3], BIAS_RESISTOR_X["A"] + 0.3, VVAR_BUS),
        (BIAS_RESISTOR_X["B"] - 0.3, resistors["B"][0][3], BIAS_RESISTOR_X["B"] + 0.3, VTUNE_BUS),
        (halves["A"]["well"][0], halves["A"]["well"][1], halves["A"]["well"][2], VTUNE_BUS),
        (halves["B"]["gate"][0], halves["B"]["gate"][1], halves["B"]["gate"][2], VVAR_BUS),
    )
    for x0, y1, x1, bus in drops:
        sheet.rect("met2", x0, bus[0], x1, y1)
        sheet.cuts("via2", x0, bus[0], x1, bus[1])

    # substrate taps around half B
    nwell = halves["B"]["nwell"]
    sheet.tap_strip("p", nwell[0] - 5.0, nwell[1] - 0.5, nwell[0] - 4.5, nwell[3])
    regions["wellp"] = halves["B"]["well"]
    regions["halves"] = halves
    return regions


def varactor_row(sheet, devices):
    """Draw both sides of the varactor row with the shared A well and the bias buses."""
    sides = {"p": varactor_side(sheet, devices), "n": varactor_side(sheet.moved(mirror=True), devices)}
    nwell = sides["p"]["halves"]["A"]["nwell"]
    sheet.rect("nwell", nwell[2], nwell[1], -nwell[2], nwell[3])
    outer = sides["p"]["halves"]["B"]["gate"][0]
    sheet.rect("met3", BIAS_RESISTOR_X["B"] - 0.3, VTUNE_BUS[0], -BIAS_RESISTOR_X["B"] + 0.3, VTUNE_BUS[1])
    sheet.rect("met3", VVAR_BUS_END, VVAR_BUS[0], -VVAR_BUS_END, VVAR_BUS[1])
    sheet.tap_strip("p", outer - 3.0, VTUNE_BUS[1] + 0.9, -outer + 3.0, VTUNE_BUS[1] + 1.4)
    return sides


def draw_varactors(devices):
    """Draw the varactor row alone, with a vss ring, to check it against its part of the schematic."""
    cell = gdstk.Cell("varactor_row")
    sheet = Sheet(cell)
    sides = varactor_row(sheet, devices)
    sheet.tap_ring("p", -75.0, -95.0, 75.0, -26.0)
    for side in ("p", "n"):
        frame = sheet if side == "p" else sheet.moved(mirror=True)
        bar = sides[side]["bar"]
        frame.label("met5", "tank" + side, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
        well = sides[side]["wellp"]
        frame.label("met2", "well" + side, (well[0] + well[2]) / 2, (well[1] + well[3]) / 2)
    sheet.label("met3", "vtune", 0.0, sum(VTUNE_BUS) / 2)
    sheet.label("met3", "vvar", 0.0, sum(VVAR_BUS) / 2)
    sheet.label("met1", "vss", -74.75, -60.0)
    return cell


# bank bits, switches on the centre line and inverters in a row below them
BIT_Y = {3: -104.0, 2: -117.0, 1: -130.0, 0: -143.0}
BIT_LINE_X = {3: -1.5, 2: -0.5, 1: 0.5, 0: 1.5}
RETURN_RESISTOR_X = {3: -31.0, 2: -33.5, 1: -36.0, 0: -38.5}
RETURN_RESISTOR_Y = -125.0
INVERTER_X = {3: -6.0, 2: -2.0, 1: 2.0, 0: 6.0}
INVERTER_Y = -155.0
INVERTER_P_Y = -151.7
COMPLEMENT_Y = {3: -158.0, 2: -159.2, 1: -160.4, 0: -161.6}
BANK_PORT_Y = -164.0
BANK_MIM_EDGE = 5.5
STRAP_P = (0.8, 2.0)
STRAP_N = (-2.0, -0.8)
DECOUPLING_COLUMNS = (-86.6, -57.6)
DECOUPLING_ROWS = (-140.0, -112.0)
TANK_LINK = (-37.5, -28.5)
VSS_LINE_END = -106.0


def bank_switch(sheet, device, bit):
    """Place one switch on the centre line and join its fingers, gate and straps."""
    y = BIT_Y[bit]
    placed = sheet.place(device, 0.0, y)
    fill_pads(sheet, placed)
    stripes = sorted((b for b in placed.boxes("met1") if b[3] - b[1] > 4), key=lambda b: b[0])
    pads = [b for b in placed.boxes("met1") if b[3] - b[1] < 0.3]
    ring = max(b[2] for b in placed.boxes("tap"))

    # straps, bit_p above the centre to the left and bit_n below it to the right
    for group, (y0, y1) in ((stripes[0::2], (y + STRAP_P[0], y + STRAP_P[1])), (stripes[1::2], (y + STRAP_N[0], y + STRAP_N[1]))):
        if y0 > y:
            sheet.rect("met2", -1.2, y0, max(b[2] for b in group) + 0.1, y1)
        else:
            sheet.rect("met2", min(b[0] for b in group) - 0.1, y0, 1.2, y1)
        for b in group:
            x = (b[0] + b[2]) / 2
            sheet.rect("met1", x - 0.145, (y0 + y1) / 2 - 0.16, x + 0.145, (y0 + y1) / 2 + 0.16)
            sheet.rect("via1", x - 0.075, (y0 + y1) / 2 - 0.075, x + 0.075, (y0 + y1) / 2 + 0.075)

    # gate bars, joined beside the ring when the fingers alternate
    line = BIT_LINE_X[bit]
    join = ring + 0.3
    top = [b for b in pads if b[1] > y]
    bottom = [b for b in pads if b[3] < y]
    top_y = (top[0][1], top[0][3])
    sheet.rect("met1", min(line - 0.25, top[0][0]), top_y[0], max(join + 0.3, max(b[2] for b in top)), top_y[1])
    if bottom and any(b not in top for b in bottom) and len(stripes) > 2:
        bottom_y = (bottom[0][1], bottom[0][3])
        sheet.rect("met1", min(b[0] for b in bottom), bottom_y[0], join + 0.3, bottom_y[1])
        sheet.rect("met1", join, bottom_y[0], join + 0.3, top_y[1])

    # gate up to its bit line
    tap = (line - 0.25, y + 4.0, line + 0.25, y + 4.6)
    sheet.rect("met1", line - 0.25, top_y[0], line + 0.25, tap[3])
    sheet.cuts("via1", *tap, margin=0.085)
    sheet.cuts("via2", *tap, margin=0.085)
    return stripes


def bank_side(sheet, devices, strap):
    """Draw one side's bank MIMs and return resistors, and join them to the straps.

    strap gives the y range of this side's straps about each switch centre.
    """
    tabs = []
    for bit, y in BIT_Y.items():
        device = devices[f"bank_mim{bit}"]
        half_width = max(b[2] for b in boxes(device, "met3"))
        parts = mim_parts(sheet.place(device, -BANK_MIM_EDGE - half_width, y))
        plate = parts["plate"]

        # top plate out to a tab beside the plate, since Magic splits the
        # plate's own contacts where via4 lands over these small MIMs
        top = parts["top"]
        tab = (plate[0] - 2.4, top[1], top[0] + 0.5, top[3])
        sheet.rect("met4", *tab)
        sheet.cuts("via4", tab[0], tab[1], plate[0] - 0.3, tab[3], metals=False, margin=0.31)
        tabs.append(tab)

        # bit strap under the plate out to its return resistor
        x = RETURN_RESISTOR_X[bit]
        y0, y1 = y + strap[0], y + strap[1]
        sheet.rect("met2", x - 0.3, y0, -1.0, y1)
        sheet.cuts("via2", plate[2] - 1.3, y0, plate[2] - 0.1, y1, metals=False, margin=0.085)
        sheet.rect("met3", plate[2] - 1.3, y0, plate[2], y1)

        # return resistor, top to the strap and bottom to its complement line
        ends = sorted(sheet.place(devices["return_resistor"], x, RETURN_RESISTOR_Y).boxes("met1"), key=lambda b: b[1])
        for end in ends:
            pad = (x - 0.3, end[1], x + 0.3, end[3])
            sheet.rect("met1", *pad)
        sheet.cuts("via1", x - 0.3, ends[1][1], x + 0.3, ends[1][3])
        sheet.rect("met2", x - 0.3, y0, x + 0.3, ends[1][3])
        line = COMPLEMENT_Y[bit]
        sheet.rect("met1", x - 0.3, line - 0.3, x + 0.3, ends[0][3])
        sheet.cuts("via1", x - 0.3, line - 0.3, x + 0.3, line + 0.3)

    # tank met5 over the bank MIM tabs
    bar = (min(t[0] for t in tabs), min(t[1] for t in tabs), max(t[2] for t in tabs), max(t[3] for t in tabs))
    sheet.rect("met5", *bar)

    # vvar decoupling as two columns of two, plates merged at vss
    tops = []
    strips = []
    half = max(b[2] for b in boxes(devices["decoupling"], "met3"))
    half_y = max(b[3] for b in boxes(devices["decoupling"], "met3"))
    for column, flip in zip(DECOUPLING_COLUMNS, (True, False)):
        for row in DECOUPLING_ROWS:
            parts = mim_parts(sheet.place(devices["decoupling"], column, row, flip_x=flip))
            tops.append(parts["top"])
            strips.append((flip, parts["strip"]))
    sheet.rect("met3", min(DECOUPLING_COLUMNS) - half, min(DECOUPLING_ROWS) - half_y, max(DECOUPLING_COLUMNS) + half, max(DECOUPLING_ROWS) + half_y)
    left = min(t[0] for t in tops)
    right = max(t[2] for t in tops)
    lower_top = max(t[3] for t in tops if t[3] < sum(DECOUPLING_ROWS) / 2)
    upper_bottom = min(t[1] for t in tops if t[1] > sum(DECOUPLING_ROWS) / 2)
    inner_left = max(t[2] for t in tops if t[2] < sum(DECOUPLING_COLUMNS) / 2)
    inner_right = min(t[0] for t in tops if t[0] > sum(DECOUPLING_COLUMNS) / 2)
    sheet.rect("met4", left, lower_top, right, upper_bottom)
    sheet.rect("met4", inner_left, min(t[1] for t in tops), inner_right, max(t[3] for t in tops))

    # decoupling tops up to the vvar bus
    link = (inner_left, max(t[3] for t in tops), inner_right, VVAR_BUS[1])
    sheet.rect("met4", *link)
    sheet.cuts("via3", link[0], VVAR_BUS[0], link[2], VVAR_BUS[1], margin=0.1)
    outer = [b for flip, b in strips if flip]
    bus = (min(b[0] for b in outer) - 3.0, min(b[1] for b in outer), min(b[0] for b in outer) - 1.0, max(b[3] for b in outer))
    sheet.rect("met4", *bus)
    for b in outer:
        sheet.rect("met4", bus[2], b[1], b[2], b[3])
    return {"bar": bar, "vss": bus, "vvar_end": link[0]}


def bank(sheet, devices):
    """Draw the whole bank: switches, inverters, both sides and the bit and complement lines."""
    sides = {"p": bank_side(sheet, devices, STRAP_P), "n": bank_side(sheet.moved(mirror=True), devices, STRAP_N)}
    for bit in BIT_Y:
        bank_switch(sheet, devices[f"switch{bit}"], bit)

    # bit lines on met3 from the bottom edge to each switch gate
    for bit, x in BIT_LINE_X.items():
        sheet.rect("met3", x - 0.25, BANK_PORT_Y, x + 0.25, BIT_Y[bit] + 4.6)

    # complement lines on met2 between the return resistors
    for bit, y in COMPLEMENT_Y.items():
        x = RETURN_RESISTOR_X[bit]
        sheet.rect("met2", x - 0.3, y - 0.3, -x + 0.3, y + 0.3)

    # inverters, nfet below pfet, from vraw
    for bit, x in INVERTER_X.items():
        n = sheet.place(devices["inverter_n"], x, INVERTER_Y)
        p = sheet.place(devices["inverter_p"], x, INVERTER_P_Y)
        fill_pads(sheet, n)
        fill_pads(sheet, p)
        for placed in (n, p):
            stripes = sorted((b for b in placed.boxes("met1") if b[3] - b[1] > 0.4), key=lambda b: b[0])
            ring = placed.boxes("li")
            ring_left = min(b[0] for b in ring)
            source = stripes[0]
            sheet.rect("li", ring_left + 0.035, (source[1] + source[3]) / 2 - 0.09, source[2] - 0.1, (source[1] + source[3]) / 2 + 0.09)
        n_stripes = sorted((b for b in n.boxes("met1") if b[3] - b[1] > 0.4), key=lambda b: b[0])
        p_stripes = sorted((b for b in p.boxes("met1") if b[3] - b[1] > 0.4), key=lambda b: b[0])
        n_pad = max((b for b in n.boxes("met1") if b[3] - b[1] < 0.3), key=lambda b: b[1])
        p_pad = min((b for b in p.boxes("met1") if b[3] - b[1] < 0.3), key=lambda b: b[1])

        # gate, from the nfet's top contact to the pfet's bottom one
        sheet.rect("met1", n_pad[0], n_pad[1], n_pad[2], p_pad[3])
        stub_y = INVERTER_Y + (0.9 if abs(x) > 4 else 1.9)
        sheet.cuts("via1", x - 0.145, stub_y - 0.3, x + 0.145, stub_y + 0.3, margin=0.085)
        line = BIT_LINE_X[bit]
        sheet.rect("met2", min(x, line) - 0.25, stub_y - 0.3, max(x, line) + 0.25, stub_y + 0.3)
        sheet.cuts("via2", line - 0.25, stub_y - 0.3, line + 0.25, stub_y + 0.3, margin=0.085)

        # drains joined on the right and down to the complement line
        drain_x = x + 0.55
        nd, pd = n_stripes[-1], p_stripes[-1]
        sheet.rect("met1", nd[0], nd[1], drain_x + 0.3, nd[3])
        sheet.rect("met1", pd[0], pd[1], drain_x + 0.3, pd[3])
        line_y = COMPLEMENT_Y[bit]
        sheet.rect("met1", drain_x, line_y - 0.3, drain_x + 0.3, pd[3])
        sheet.cuts("via1", drain_x, line_y - 0.3, drain_x + 0.3, line_y + 0.3, margin=0.085)

        # pfet ring to the vraw line and nfet ring to the vss line
        top_ring = max(p.boxes("li"), key=lambda b: b[3])
        sheet.cuts("mcon", top_ring[0] + 0.2, top_ring[1], top_ring[2] - 0.2, top_ring[3], metals=False, margin=0.0)
    vraw = (INVERTER_X[3] - 0.9, INVERTER_P_Y + 1.185, INVERTER_X[0] + 0.9, INVERTER_P_Y + 1.475)
    sheet.rect("met1", *vraw)

    # nfet rings to vss on li, since the drains cross the line on met1
    ground = (INVERTER_X[3] - 2.0, INVERTER_Y - 1.18, INVERTER_X[0] + 0.9, INVERTER_Y - 0.89)
    sheet.rect("li", *ground)
    pad = (ground[0], ground[1] - 0.2, ground[0] + 0.6, ground[3])
    sheet.cuts("mcon", pad[0], ground[1], pad[2], ground[3], metals=False, margin=0.0)
    sheet.rect("met1", *pad)
    sheet.cuts("via1", *pad, margin=0.085)
    sheet.rect("met2", VSS_LINE_END, pad[1], pad[2], pad[3])
    return {"sides": sides, "vraw": vraw, "ground": (VSS_LINE_END, pad[1], pad[2], pad[3])}


def varactor_bank(sheet, devices):
    """Draw the varactor row and the bank, with the bank's tank met5 joined to the row's."""
    row = varactor_row(sheet, devices)
    bits = bank(sheet, devices)
    for side in ("p", "n"):
        frame = sheet if side == "p" else sheet.moved(mirror=True)
        upper = row[side]["bar"]
        lower = bits["sides"][side]["bar"]
        frame.rect("met5", TANK_LINK[0], lower[3] - 4.0, TANK_LINK[1], upper[1] + 1.0)
        frame.rect("met5", TANK_LINK[0], lower[3] - 4.0, lower[0] + 2.0, lower[3])
    return {"row": row, "bits": bits}


def draw_bank(devices):
    """Draw the varactor row and bank alone, with a vss ring, to check them against their schematic."""
    cell = gdstk.Cell("varactor_bank")
    sheet = Sheet(cell)
    regions = varactor_bank(sheet, devices)
    ring = (-106.0, -166.0, 106.0, -26.0)
    sheet.tap_ring("p", *ring)
    for side in ("p", "n"):
        frame = sheet if side == "p" else sheet.moved(mirror=True)
        bar = regions["row"][side]["bar"]
        frame.label("met5", "tank" + side, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
        well = regions["row"][side]["wellp"]
        frame.label("met2", "well" + side, (well[0] + well[2]) / 2, (well[1] + well[3]) / 2)
        x0, y0, x1, y1 = regions["bits"]["sides"][side]["vss"]
        frame.rect("met4", ring[0], y0, x1, y1)
        frame.stack("met1", "met4", ring[0] + 0.04, y0, ring[0] + 0.46, y1)
    sheet.label("met3", "vtune", 0.0, sum(VTUNE_BUS) / 2)
    sheet.label("met3", "vvar", 0.0, sum(VVAR_BUS) / 2)
    for bit, x in BIT_LINE_X.items():
        sheet.label("met3", f"bank{bit}", x, BANK_PORT_Y + 0.3)
    vraw = regions["bits"]["vraw"]
    sheet.label("met1", "vraw", 0.0, (vraw[1] + vraw[3]) / 2)
    ground = regions["bits"]["ground"]
    sheet.cuts("via1", ring[0] + 0.04, ground[1], ring[0] + 0.46, ground[3], margin=0.085)
    sheet.label("met1", "vss", ring[0] + 0.25, -60.0)
    return cell


def draw_half(devices):
    """Draw one varactor half alone, with a vss ring, to time its extraction."""
    cell = gdstk.Cell("varactor_half")
    sheet = Sheet(cell)
    half = varactor_half(sheet, devices["varactor"])
    x0, y0, x1, y1 = half["nwell"]
    sheet.tap_ring("p", x0 - 3.5, y0 - 1.5, x1 + 3.5, y1 + 1.5)
    for name in ("gate", "well"):
        bx0, by0, bx1, by1 = half[name]
        sheet.label("met2", name, (bx0 + bx1) / 2, (by0 + by1) / 2)
    sheet.label("met1", "vss", x0 - 3.25, (y0 + y1) / 2)
    return cell


def draw_quad(devices):
    """Draw the pair quad alone, with a vss ring, to check it against two devices."""
    cell = gdstk.Cell("pair_quad")
    sheet = Sheet(cell)
    regions = pair_quad(sheet, devices["island"])
    edge_x, edge_y = regions["edge"]
    sheet.tap_ring("p", -edge_x - 3.0, -edge_y - 4.5, edge_x + 3.0, edge_y + 2.0)
    for name in ("srcp", "srcn"):
        x0, y0, x1, y1 = regions[name]
        sheet.label("met4", name, (x0 + x1) / 2, 0.0)

        # join the drain fingers beyond the plate, as the hub does in the core
        side = name[-1]
        frame = sheet if side == "p" else sheet.moved(mirror=True)
        fingers = [y for y, net in strap_rows() if net == "D" + side]
        outer = -STRAP_EDGE - FINGER_OVERLAP
        frame.rect("met5", outer - 1.6, min(fingers) - FINGER_HALF, outer + 0.2, max(fingers) + FINGER_HALF)
        sheet.label("met5", "tank" + side, (x0 + x1) / 2, fingers[0])
    for name in ("gatep", "gaten", "vdd"):
        x0, y0, x1, y1 = regions[name]
        sheet.label("met4" if name != "vdd" else "met2", name, (x0 + x1) / 2, (y0 + y1) / 2)
    sheet.label("met1", "vss", -edge_x - 2.75, 0.0)
    return cell


# core outline and tank tracks
CORE_RING = (-106.0, -166.0, 106.0, 33.5)
TRACK_END = 36.0


def draw_core(devices):
    """Draw the whole core with its tank tracks, vss ring and port labels.

    Return the cell and the drawn geometry that the tank level needs.
    """
    cell = gdstk.Cell("vco_core")
    sheet = Sheet(cell)
    pair_regions = pair(sheet, devices)
    bank_regions = varactor_bank(sheet, devices)
    ring = CORE_RING
    sheet.tap_ring("p", *ring)

    tracks = {}
    for side in ("p", "n"):
        frame = sheet if side == "p" else sheet.moved(mirror=True)
        sides = pair_regions["sides"][side]

        # tank met5 from the hub down to the varactor MIMs, as wide as the hub
        spine = sides["spine"]
        hub = sides["hub"]
        bar = bank_regions["row"][side]["bar"]
        frame.area("met5", (spine[0], bar[3] - 1.0, hub[2], hub[1] + 0.5), sides["holes"])

        # tank track from the hub out through the top edge
        track = (hub[0], hub[3] - 0.5, hub[2], TRACK_END)
        frame.rect("met5", *track)
        tracks["tank" + side] = (hub[2] - hub[0], TRACK_END - hub[3])
        frame.label("met5", "tank" + side, (hub[0] + hub[2]) / 2, TRACK_END - 1.0)

        # pair and bank vss buses out to the ring
        for x0, y0, x1, y1 in (sides["vss"], bank_regions["bits"]["sides"][side]["vss"]):
            frame.rect("met4", ring[0], y0, x1, y1)
            frame.stack("met1", "met4", ring[0] + 0.04, y0, ring[0] + 0.46, y1)

        src = pair_regions["quad"]["src" + side]
        sheet.label("met4", "src" + side, (src[0] + src[2]) / 2, 0.0)
        well = bank_regions["row"][side]["wellp"]
        frame.label("met2", "well" + side, (well[0] + well[2]) / 2, (well[1] + well[3]) / 2)

    # ports on the bias lines and bits
    vdd = pair_regions["quad"]["vdd"]
    sheet.label("met2", "vdd", 0.0, (vdd[1] + vdd[3]) / 2)
    sheet.label("met3", "vtune", 0.0, sum(VTUNE_BUS) / 2)
    sheet.label("met3", "vvar", 0.0, sum(VVAR_BUS) / 2)
    for bit, x in BIT_LINE_X.items():
        sheet.label("met3", f"bank{bit}", x, BANK_PORT_Y + 0.3)
    vraw = bank_regions["bits"]["vraw"]
    sheet.label("met1", "vraw", 0.0, (vraw[1] + vraw[3]) / 2)
    ground = bank_regions["bits"]["ground"]
    sheet.cuts("via1", ring[0] + 0.04, ground[1], ring[0] + 0.46, ground[3], margin=0.085)
    sheet.label("met1", "vss", ring[0] + 0.25, -60.0)
    return cell, {"tracks": tracks, "junctions": junctions(bank_regions)}


def junctions(bank_regions):
    """Drawn area in um2 and perimeter in um of each junction that Magic leaves out."""
    island = 2 * HOLE
    edge_x = ISLAND_X + HOLE + WELL_RING - 1.0
    edge_y = ISLAND_Y + HOLE + WELL_RING - 1.0
    found = {
        "srcp": (2 * island * island, 2 * 4 * island),
        "srcn": (2 * island * island, 2 * 4 * island),
        "deep": (4 * edge_x * edge_y, 4 * (edge_x + edge_y)),
    }
    for side in ("p", "n"):
        x0, y0, x1, y1 = bank_regions["row"][side]["halves"]["B"]["nwell"]
        found["well" + side] = ((x1 - x0) * (y1 - y0), 2 * ((x1 - x0) + (y1 - y0)))
    return found


def report(geometry):
    """Print the tank tracks and the junctions for the tank level."""
    for name, (width, length) in geometry["tracks"].items():
        print(f"layout: {name} track on met5, w = {width:.2f} um, l = {length:.2f} um, {length / width:.3f} squares")
    for name, (area, perimeter) in geometry["junctions"].items():
        print(f"layout: {name} junction, area={area:.2f} perim={perimeter:.2f} (um2 and um)")


def check_tank_level(geometry):
    """Return the tank tracks whose width or length in cells/tank.sp differs from the drawing."""
    written = {}
    _, cards = netlist.subcircuits((ROOT / "cells" / "tank.sp").read_text())["tank"]
    for words in cards:
        if words[0].lower().startswith("rtrack"):
            size = dict(word.lower().split("=") for word in words if "=" in word)
            written["tank" + words[0][-1].lower()] = (float(size["w"]), float(size["l"]))
    wrong = []
    for name, (width, length) in geometry["tracks"].items():
        if name not in written:
            wrong.append(f"{name} has no track in cells/tank.sp")
        elif written[name] != (round(width, 2), round(length, 2)):
            wrong.append(f"{name} is drawn w = {width:.2f} l = {length:.2f}, written w = {written[name][0]} l = {written[name][1]}")
    return wrong


def main():
    parser = argparse.ArgumentParser(description="Draw the VCO core.")
    parser.add_argument("--half", action="store_true", help="draw one varactor half alone")
    parser.add_argument("--quad", action="store_true", help="draw the pair quad alone")
    parser.add_argument("--pair", action="store_true", help="draw the pair alone")
    parser.add_argument("--varactors", action="store_true", help="draw the varactor row alone")
    parser.add_argument("--bank", action="store_true", help="draw the varactor row and bank alone")
    arguments = parser.parse_args()

    devices = generate(DEVICES, BUILD)
    if not any(vars(arguments).values()):
        cell, geometry = draw_core(devices)
        report(geometry)

        # stop before writing where the tank level no longer matches the drawing
        wrong = check_tank_level(geometry)
        for line in wrong:
            print(f"layout: cells/tank.sp out of date, {line}")
        if wrong:
            return 1
        write(cell, devices, BUILD / "vco_core.gds")
    if arguments.half:
        write(draw_half(devices), devices, BUILD / "varactor_half.gds")
    if arguments.quad:
        write(draw_quad(devices), devices, BUILD / "pair_quad.gds")
    if arguments.pair:
        write(draw_pair(devices), devices, BUILD / "colpitts_pair.gds")
    if arguments.varactors:
        write(draw_varactors(devices), devices, BUILD / "varactor_row.gds")
    if arguments.bank:
        write(draw_bank(devices), devices, BUILD / "varactor_bank.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
