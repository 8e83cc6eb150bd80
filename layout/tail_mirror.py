# Tail mirror layout

import argparse
import sys

import gdstk

from layout.drawing import BUILD, Sheet, boxes, generate, mim_parts, write

FOLDER = BUILD / "tail_mirror"

# Magic generator calls, one cell each
DEVICES = {
    "tail_row": "sky130_fd_pr__nfet_01v8 w 4 l 1 nf 54 m 1 guard 0",
    "tail_segment": "sky130_fd_pr__nfet_01v8 w 4 l 1 nf 22 m 1 guard 0",
    "tail_reference": "sky130_fd_pr__nfet_01v8 w 4 l 1 nf 5 m 1 guard 0",
    "tail_cascode32": "sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 32 m 1 guard 0",
    "tail_cascode31": "sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 31 m 1 guard 0",
    "tail_reference_cascode": "sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 5 m 1 guard 0",
    "tail_feed": "sky130_fd_pr__cap_mim_m3_1 w 27 l 27",
    "tail_filter": "sky130_fd_pr__cap_mim_m3_1 w 30 l 30",
}

DRAIN = {"A": "sinkp", "B": "sinkn", "R": "dref"}
GATE = {"A": "vtail_gate", "B": "vtail_gate", "R": "vtail_ref", "cas": "vcas", "dummy": "vss"}
SWAP = {"A": "B", "B": "A"}

# array of the 4/1 unit
# Rows above the centre hold these pairs, centre outward on the left, and the
# right half mirrors them with the sides swapped. Rows below the centre are the
# rows above with the sides swapped, so that both sinks share one centroid.
ROW_PITCH = 5.2
PAIRS_ABOVE = {1: "ABABABABABABA", 2: "BABABABABABAB"}
# Centre row, left segment: pairs inner end outward, after a lone A finger
CENTRE_PAIRS = "BABABABABA"
SEGMENT_GAP = 2
SLOTS = (-1.5, -0.5, 0.5, 1.5)
STRAP_HALF = 0.25

# cascode rows, bottom first: finger count of each side's device
CASCODE_Y = 17.5
CASCODE_PITCH = 3.25
CASCODE_FINGERS = (31, 32, 31, 31)
CASCODE_GAP = 2
CASCODE_SLOTS = (-0.5, 0.5)
CASCODE_STRAP_HALF = 0.22

# bars that carry a cut grow this far away from their row
BAR_GROWTH = 0.35

# vertical lines through the centre, on met3
LINE_HALF = 0.3
DREF_X = -1.6
REF_X = 0.0
VCAS_X = 1.6

# left side, mirrored on the right: spines on met3, a substrate tap strip
SINK_SPINE = (-36.8, -36.0)
OUTER_SPINE = (-38.2, -37.4)
TAP_STRIP = (-39.6, -39.1)
FILTER_EDGE = -40.3
FILTER_GAP = 1.0
FEED_GAP = 1.2
RING_MARGIN = 1.5

# Substrate tap strips run below and above the array and above the cascodes,
# this far from the gate bars, so that no diffusion lies 15 um from a tap.
TAP_CLEARANCE = 0.9
TAP_WIDTH = 0.5


def unit_lists(items):
    """Gate of each finger and net of each stripe for a row of units, left to right.

    Items are "dummy", a pair letter (two fingers around one drain), or
    "lone X" (one finger whose drain ends the diffusion). Sources are vss.
    """
    gates, nets = [], ["vss"]
    for item in items:
        if item == "dummy":
            gates.append("dummy")
            nets.append("vss")
        elif item.startswith("lone "):
            letter = item.split()[1]
            if nets[-1] != "vss":
                raise ValueError("a lone finger must follow a source")
            gates.append(letter)
            nets.append(DRAIN[letter])
        else:
            gates += [item, item]
            nets += [DRAIN[item], "vss"]
    return gates, nets


def reversed_swapped(gates, nets):
    """The same row read right to left with the sinks swapped."""
    swap_net = {"sinkp": "sinkn", "sinkn": "sinkp"}
    return [SWAP.get(g, g) for g in reversed(gates)], [swap_net.get(n, n) for n in reversed(nets)]


def row_items(level):
    """Units of an outer row, left to right."""
    above = PAIRS_ABOVE[abs(level)]
    left = above if level > 0 else "".join(SWAP[c] for c in above)
    right = "".join(SWAP[c] for c in left)
    return ["dummy", *reversed(left), *right, "dummy"]


def finger_geometry(placed):
    """Stripes and gate pads of a placed multi-finger device, left to right."""
    met1 = placed.boxes("met1")
    tall = max(b[3] - b[1] for b in met1)
    stripes = sorted((b for b in met1 if b[3] - b[1] > tall / 2), key=lambda b: b[0])
    pads = [b for b in met1 if b[3] - b[1] < 0.3]
    top = sorted((b for b in pads if b[1] > placed.y), key=lambda b: b[0])
    bottom = sorted((b for b in pads if b[3] < placed.y), key=lambda b: b[0])
    return stripes, top, bottom


def wire_fingers(sheet, placed, gates, nets, slots, strap_half):
    """Tie dummies to their outer source and put each stripe's cut on its net's slot.

    Return the stripe x of each net, and the top and bottom pads with their gate nets.
    """
    stripes, top, bottom = finger_geometry(placed)
    if len(stripes) != len(nets) or len(top) != len(gates) or len(bottom) != len(gates):
        raise ValueError(f"{placed.cell.name}: {len(stripes)} stripes and {len(top)} fingers drawn, {len(nets)} and {len(gates)} meant")
    centre = {}
    for stripe, net in zip(stripes, nets):
        x = (stripe[0] + stripe[2]) / 2
        centre.setdefault(net, []).append(x)
        if net in slots:
            y = placed.y + slots[net]
            sheet.cuts("via1", x - 0.16, y - strap_half + 0.03, x + 0.16, y + strap_half - 0.03, margin=0.085)

    # dummy gates to the outer stripe
    for k, gate in enumerate(gates):
        if gate != "dummy":
            continue
        outer = stripes[0] if k == 0 else stripes[-1]
        for pad in (top[k], bottom[k]):
            x0, x1 = min(outer[0], pad[0]), max(outer[2], pad[2])
            sheet.rect("met1", x0, pad[1], x1, pad[3])
            sheet.rect("met1", outer[0], min(outer[1], pad[1]), outer[2], max(outer[3], pad[3]))
    lines = {
        "top": [(p, GATE[g]) for p, g in zip(top, gates) if g != "dummy"],
        "bottom": [(p, GATE[g]) for p, g in zip(bottom, gates) if g != "dummy"],
    }
    return centre, lines


def runs(line):
    """Consecutive pads of one net on a line as (x0, y0, x1, y1, net)."""
    found = []
    for pad, net in sorted(line, key=lambda item: item[0][0]):
        if found and found[-1][4] == net:
            x0, y0, x1, y1, _ = found[-1]
            found[-1] = (x0, min(y0, pad[1]), max(x1, pad[2]), max(y1, pad[3]), net)
        else:
            found.append((pad[0], pad[1], pad[2], pad[3], net))
    return found


def channel(sheet, lower, upper):
    """Join the gate pads of a channel between two rows, or beyond the last row.

    Each run of one net becomes a bar, and runs of one net facing each other
    are filled between. A line with no partner grows away from its row, so
    that a cut fits. Return the filled regions and bars by net.
    """
    lower_runs, upper_runs = runs(lower), runs(upper)
    regions = []
    for run in lower_runs:
        x0, y0, x1, y1, net = run
        if not upper:
            y1 += BAR_GROWTH
        sheet.rect("met1", x0, y0, x1, y1)
        regions.append((x0, y0, x1, y1, net))
    for run in upper_runs:
        x0, y0, x1, y1, net = run
        if not lower:
            y0 -= BAR_GROWTH
        sheet.rect("met1", x0, y0, x1, y1)
        regions.append((x0, y0, x1, y1, net))
    for a in lower_runs:
        for b in upper_runs:
            x0, x1 = max(a[0], b[0]), min(a[2], b[2])
            if a[4] == b[4] and x1 > x0:
                sheet.rect("met1", x0, a[1], x1, b[3])
                regions.append((x0, a[1], x1, b[3], a[4]))
    return regions


def array(sheet, devices):
    """Draw the 4/1 array with its straps and gate channels.

    Return the strap rows, the gate channels and the drain stripe x by row.
    """
    straps = []
    lines = {}
    stripe_x = {}
    for level in (-2, -1, 0, 1, 2):
        y = level * ROW_PITCH
        if level:
            gates, nets = unit_lists(row_items(level))
            placed = sheet.place(devices["tail_row"], 0.0, y)
            slots = {"vss": SLOTS[0], "sinkp": SLOTS[1], "sinkn": SLOTS[2]}
            centre, row_lines = wire_fingers(sheet, placed, gates, nets, slots, STRAP_HALF)

            # second vss strap on the top slot
            for x in centre["vss"]:
                sheet.cuts("via1", x - 0.16, y + SLOTS[3] - STRAP_HALF + 0.03, x + 0.16, y + SLOTS[3] + STRAP_HALF - 0.03, margin=0.085)
            straps.append((y + SLOTS[3], "vss", min(centre["vss"]), max(centre["vss"]), STRAP_HALF))
        else:
            row_lines = {"top": [], "bottom": []}
            centre = {}

            # reference in the middle, segments beside it with their lone fingers inward
            reference = sheet.place(devices["tail_reference"], 0.0, y)
            ref_stripes, _, _ = finger_geometry(reference)
            pitch = ref_stripes[1][0] - ref_stripes[0][0]
            ref_gates, ref_nets = unit_lists(["R", "R", "lone R"])
            slots = {"vss": SLOTS[0], "dref": SLOTS[3]}
            parts = [(reference, ref_gates, ref_nets)]

            left_gates, left_nets = unit_lists(["dummy", *reversed(CENTRE_PAIRS), "lone A"])
            segment_stripes = len(left_nets)
            half_span = (segment_stripes - 1) * pitch / 2
            inner = (ref_stripes[0][0] + ref_stripes[0][2]) / 2 - SEGMENT_GAP * pitch
            left = sheet.place(devices["tail_segment"], inner - half_span, y)
            right = sheet.place(devices["tail_segment"], -(inner - half_span), y)
            right_gates, right_nets = reversed_swapped(left_gates, left_nets)
            parts += [(left, left_gates, left_nets), (right, right_gates, right_nets)]
            slots.update({"sinkp": SLOTS[1], "sinkn": SLOTS[2]})
            for placed, gates, nets in parts:
                found, part_lines = wire_fingers(sheet, placed, gates, nets, slots, STRAP_HALF)
                for net, xs in found.items():
                    centre.setdefault(net, []).extend(xs)
                for side in ("top", "bottom"):
                    row_lines[side] += part_lines[side]
            straps.append((y + SLOTS[3], "dref", min(centre["dref"]), max(centre["dref"]), STRAP_HALF))
        straps.append((y + SLOTS[0], "vss", min(centre["vss"]), max(centre["vss"]), STRAP_HALF))
        straps.append((y + SLOTS[1], "sinkp", min(centre["sinkp"]), max(centre["sinkp"]), STRAP_HALF))
        straps.append((y + SLOTS[2], "sinkn", min(centre["sinkn"]), max(centre["sinkn"]), STRAP_HALF))
        lines[level] = row_lines
        stripe_x[level] = centre

    # gate channels, bottom edge first
    channels = []
    levels = sorted(lines)
    channels.append(channel(sheet, [], lines[levels[0]]["bottom"]))
    for below, above in zip(levels, levels[1:]):
        channels.append(channel(sheet, lines[below]["top"], lines[above]["bottom"]))
    channels.append(channel(sheet, lines[levels[-1]]["top"], []))
    return {"straps": straps, "channels": channels, "stripes": stripe_x}


def cascodes(sheet, devices):
    """Draw the cascode rows, each side's device mirrored, the reference cascode in the bottom row.

    Return the strap rows and the gate channels.
    """
    straps = []
    lines = []
    for index, fingers in enumerate(CASCODE_FINGERS):
        y = CASCODE_Y + index * CASCODE_PITCH
        row_lines = {"top": [], "bottom": []}
        if index == 0:
            reference = sheet.place(devices["tail_reference_cascode"], 0.0, y)
            ref_stripes, _, _ = finger_geometry(reference)
            pitch = ref_stripes[1][0] - ref_stripes[0][0]
            nets = ["dref" if k % 2 == 0 else "vtail_ref" for k in range(len(ref_stripes))]
            found, part_lines = wire_fingers(sheet, reference, ["cas"] * (len(nets) - 1), nets, {"dref": CASCODE_SLOTS[0], "vtail_ref": CASCODE_SLOTS[1]}, CASCODE_STRAP_HALF)
            for side in ("top", "bottom"):
                row_lines[side] += part_lines[side]
            straps.append((y + CASCODE_SLOTS[0], "dref", min(found["dref"]), max(found["dref"]), CASCODE_STRAP_HALF))
            straps.append((y + CASCODE_SLOTS[1], "vtail_ref", min(found["vtail_ref"]), max(found["vtail_ref"]), CASCODE_STRAP_HALF))
            inner = (ref_stripes[-1][0] + ref_stripes[-1][2]) / 2 + CASCODE_GAP * pitch
        device = devices[f"tail_cascode{fingers}"]
        span = fingers * pitch
        for sign, source, drain in ((-1, "sinkp", "srcp"), (1, "sinkn", "srcn")):
            placed = sheet.place(device, sign * (inner + span / 2), y)
            nets = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
            if sign < 0:
                nets.reverse()
            found, part_lines = wire_fingers(sheet, placed, ["cas"] * fingers, nets, {source: CASCODE_SLOTS[0], drain: CASCODE_SLOTS[1]}, CASCODE_STRAP_HALF)
            for side in ("top", "bottom"):
                row_lines[side] += part_lines[side]
            straps.append((y + CASCODE_SLOTS[0], source, min(found[source]), max(found[source]), CASCODE_STRAP_HALF))
            straps.append((y + CASCODE_SLOTS[1], drain, min(found[drain]), max(found[drain]), CASCODE_STRAP_HALF))
        lines.append(row_lines)
    channels = [channel(sheet, [], lines[0]["bottom"])]
    for below, above in zip(lines, lines[1:]):
        channels.append(channel(sheet, below["top"], above["bottom"]))
    channels.append(channel(sheet, lines[-1]["top"], []))
    return {"straps": straps, "channels": channels}


def straps(sheet, rows):
    """Draw each strap on met2 out to its spine or tap strip, with the cuts at its ends."""
    for y, net, x0, x1, half in rows:
        spans = {
            "sinkp": (SINK_SPINE[0], x1),
            "sinkn": (x0, -SINK_SPINE[0]),
            "srcp": (OUTER_SPINE[0], x1),
            "srcn": (x0, -OUTER_SPINE[0]),
            "vss": (TAP_STRIP[0], -TAP_STRIP[0]),
        }
        left, right = spans.get(net, (x0, x1))
        sheet.rect("met2", min(left, x0), y - half, max(right, x1), y + half)
        ends = {
            "sinkp": [SINK_SPINE],
            "sinkn": [(-SINK_SPINE[1], -SINK_SPINE[0])],
            "srcp": [OUTER_SPINE],
            "srcn": [(-OUTER_SPINE[1], -OUTER_SPINE[0])],
            "dref": [(DREF_X - LINE_HALF, DREF_X + LINE_HALF)],
        }
        for a, b in ends.get(net, []):
            sheet.cuts("via2", a, y - half, b, y + half)
        if net == "vss":
            for a, b in (TAP_STRIP, (-TAP_STRIP[1], -TAP_STRIP[0])):
                sheet.cuts("via1", a + 0.04, y - half, b - 0.04, y + half)
        if net == "vtail_ref":
            sheet.cuts("via2", REF_X - LINE_HALF, y - half, REF_X + LINE_HALF, y + half)


def gate_taps(sheet, channels):
    """Take every vtail_gate channel out on met2 to the outer spines. Return their top."""
    top = None
    for regions in channels:
        found = [r for r in regions if r[4] == "vtail_gate" and r[3] - r[1] > 0.5]
        if not found:
            raise ValueError("a gate channel has no region wide enough for a cut")
        for region, sign in ((min(found, key=lambda r: r[0]), -1), (max(found, key=lambda r: r[2]), 1)):
            x0, y0, x1, y1, _ = region
            inner = x0 + 0.55 if sign < 0 else x1 - 0.55
            edge = x0 + 0.05 if sign < 0 else x1 - 0.05
            sheet.cuts("via1", min(inner, edge), y0 + 0.02, max(inner, edge), y1 - 0.02, margin=0.085)
            far = OUTER_SPINE[0] if sign < 0 else -OUTER_SPINE[0]
            sheet.rect("met2", min(far, inner), y0 + 0.02, max(far, inner), y1 - 0.02)
            a, b = OUTER_SPINE if sign < 0 else (-OUTER_SPINE[1], -OUTER_SPINE[0])
            sheet.cuts("via2", a, y0 + 0.02, b, y1 - 0.02)
            top = max(top or y1, y1)
    return top


def centre_lines(sheet, grid, stack, bottom):
    """Run dref, vtail_ref and vcas on met3 through the centre, the last two down to the bottom edge."""
    dref = [y for y, net, *_ in grid["straps"] if net == "dref"][0]
    ref_dref = [y for y, net, *_ in stack["straps"] if net == "dref"][0]
    ref_drain = [y for y, net, *_ in stack["straps"] if net == "vtail_ref"][0]
    sheet.rect("met3", DREF_X - LINE_HALF, dref - STRAP_HALF, DREF_X + LINE_HALF, ref_dref + CASCODE_STRAP_HALF)
    sheet.rect("met3", REF_X - LINE_HALF, bottom, REF_X + LINE_HALF, ref_drain + CASCODE_STRAP_HALF)

    # reference gate bar above the centre row up to the vtail_ref line
    bars = [r for regions in grid["channels"] for r in regions if r[4] == "vtail_ref" and r[1] > 0]
    bar = min(bars, key=lambda r: r[1])
    sheet.stack("met1", "met3", REF_X - LINE_HALF, bar[1], REF_X + LINE_HALF, bar[1] + 0.4)

    # cascode gates from the bar below the bottom cascode row
    bars = [r for r in stack["channels"][0] if r[4] == "vcas" and r[0] < VCAS_X - LINE_HALF and r[2] > VCAS_X + LINE_HALF]
    if not bars:
        raise ValueError("no cascode gate bar under the vcas line")
    x0, y0, x1, y1, _ = bars[0]
    sheet.stack("met1", "met3", VCAS_X - LINE_HALF, y0 + 0.04, VCAS_X + LINE_HALF, y1 - 0.04)
    sheet.rect("met3", VCAS_X - LINE_HALF, bottom, VCAS_X + LINE_HALF, y1 - 0.04)


def plate_box(device):
    """The bottom plate of a generated MIM, in its own frame."""
    return boxes(device, "met3")


def feed(frame, device, bottom):
    """Place one supply-ripple feed MIM above the cascodes and tie its top plate to the sink spine.

    Return the height of the tie.
    """
    half = max(b[2] for b in plate_box(device))
    half_y = max(b[3] for b in plate_box(device))
    y = bottom + half_y
    parts = mim_parts(frame.place(device, -(half + FEED_GAP / 2), y))
    top = parts["top"]
    frame.rect("met4", SINK_SPINE[0], y - 3.0, top[0] + 0.5, y + 3.0)
    frame.cuts("via3", SINK_SPINE[0], y - 3.0, SINK_SPINE[1], y + 3.0, metals=False, margin=0.09)
    return y


def filters(frame, device, ring_x):
    """Place two gate filter MIMs beside the array, tops to the outer spine, plates to the ring."""
    half = max(b[2] for b in plate_box(device))
    half_y = max(b[3] for b in plate_box(device))
    x = FILTER_EDGE - half
    rows = (0.0, 2 * half_y + FILTER_GAP)
    tops = [mim_parts(frame.place(device, x, y, flip_x=True))["top"] for y in rows]
    frame.rect("met3", x - half, rows[0] - half_y, x + half, rows[1] + half_y)
    frame.rect("met4", tops[0][0], tops[0][3] - 0.5, tops[0][2], tops[1][1] + 0.5)
    frame.rect("met4", tops[0][2] - 0.5, -6.0, OUTER_SPINE[1], 6.0)
    frame.cuts("via3", OUTER_SPINE[0], -6.0, OUTER_SPINE[1], 6.0, metals=False, margin=0.09)
    frame.rect("met3", ring_x + 0.04, -8.0, x - half, 8.0)
    frame.stack("met1", "met3", ring_x + 0.04, -8.0, ring_x + 0.46, 8.0)


def draw(devices, mims=True):
    """Draw the tail mirror, or with mims False its transistors alone."""
    cell = gdstk.Cell("tail_mirror" if mims else "tail_fingers")
    sheet = Sheet(cell)
    grid = array(sheet, devices)
    stack = cascodes(sheet, devices)
    straps(sheet, grid["straps"] + stack["straps"])
    gate_top = gate_taps(sheet, grid["channels"])
    cascode_top = max(r[3] for r in stack["channels"][-1])
    array_bottom = min(r[1] for r in grid["channels"][0])
    array_top = max(r[3] for r in grid["channels"][-1])
    taps = [
        array_bottom - TAP_CLEARANCE - TAP_WIDTH,
        array_top + TAP_CLEARANCE,
        cascode_top + TAP_CLEARANCE,
    ]

    # outline
    filter_half = max(b[2] for b in plate_box(devices["tail_filter"]))
    filter_half_y = max(b[3] for b in plate_box(devices["tail_filter"]))
    feed_half_y = max(b[3] for b in plate_box(devices["tail_feed"]))
    feed_bottom = taps[-1] + TAP_WIDTH + 1.0
    if mims:
        ring_x = FILTER_EDGE - 2 * filter_half - RING_MARGIN - 0.5
        ring = (ring_x, -filter_half_y - RING_MARGIN - 0.5, -ring_x, feed_bottom + 2 * feed_half_y + RING_MARGIN + 0.5)
    else:
        ring_x = TAP_STRIP[0] - RING_MARGIN - 0.5
        ring = (ring_x, -filter_half_y - RING_MARGIN - 0.5, -ring_x, taps[-1] + TAP_WIDTH + RING_MARGIN + 0.5)
    sheet.tap_ring("p", *ring)
    bottom = ring[1] + 1.0
    top = ring[3] - 1.0

    # centre lines, spines and tap strips
    centre_lines(sheet, grid, stack, bottom)
    sink_bottom = min(y for y, net, *_ in grid["straps"] if net == "sinkp") - STRAP_HALF
    source_bottom = min(y for y, net, *_ in stack["straps"] if net == "srcp") - CASCODE_STRAP_HALF
    sink_top = max(y for y, net, *_ in stack["straps"] if net == "sinkp") + CASCODE_STRAP_HALF
    strip_bottom = ring[1] + 1.3
    strip_end = TAP_STRIP[1] + 0.4
    for y in taps:
        sheet.tap_strip("p", strip_end, y, -strip_end, y + TAP_WIDTH)
    for frame in (sheet, sheet.moved(mirror=True)):
        spine_top = sink_top
        if mims:
            feed_y = feed(frame, devices["tail_feed"], feed_bottom)
            spine_top = feed_y + 3.0
            filters(frame, devices["tail_filter"], ring_x)
        frame.rect("met3", SINK_SPINE[0], sink_bottom, SINK_SPINE[1], spine_top)
        frame.rect("met3", OUTER_SPINE[0], bottom, OUTER_SPINE[1], gate_top)
        frame.rect("met3", OUTER_SPINE[0], source_bottom, OUTER_SPINE[1], top)
        frame.tap_strip("p", TAP_STRIP[0], strip_bottom, TAP_STRIP[1], taps[-1] + TAP_WIDTH)
        for y in taps:
            frame.rect("met1", TAP_STRIP[0] + 0.04, y + 0.04, strip_end + 0.1, y + TAP_WIDTH - 0.04)
            frame.rect("psdm", TAP_STRIP[1], y - 0.125, strip_end, y + TAP_WIDTH + 0.125)
        frame.rect("met1", TAP_STRIP[0] + 0.04, ring[1] + 0.04, TAP_STRIP[1] - 0.04, strip_bottom + 0.2)
    if mims:
        sheet.rect("met3", -FEED_GAP / 2 - 0.01, feed_bottom, FEED_GAP / 2 + 0.01, feed_bottom + 2 * feed_half_y)
        sheet.label("met3", "vdd", 0.0, feed_bottom + feed_half_y)

    # ports
    sheet.label("met3", "srcp", sum(OUTER_SPINE) / 2, top - 0.5)
    sheet.label("met3", "srcn", -sum(OUTER_SPINE) / 2, top - 0.5)
    sheet.label("met3", "vtail_gate", sum(OUTER_SPINE) / 2, bottom + 0.5)
    sheet.label("met3", "vtail_ref", REF_X, bottom + 0.5)
    sheet.label("met3", "vcas", VCAS_X, bottom + 0.5)
    sheet.label("met1", "vss", ring[0] + 0.25, 0.0)
    return cell, grid


def report(cell, grid):
    """Print the block's size and each device's drain centroid in the array."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"layout: {cell.name} {x1 - x0:.2f} x {y1 - y0:.2f} um")
    for net in ("sinkp", "sinkn", "dref"):
        xs, ys = [], []
        for level, found in grid["stripes"].items():
            xs += found.get(net, [])
            ys += [level * ROW_PITCH] * len(found.get(net, []))
        print(f"layout: {net} drains, {len(xs)} stripes, centroid x = {sum(xs) / len(xs):+.3f} um, y = {sum(ys) / len(ys):+.3f} um")


def main():
    parser = argparse.ArgumentParser(description="Draw the tail mirror.")
    parser.add_argument("--fingers", action="store_true", help="draw the transistors alone, without the MIMs")
    arguments = parser.parse_args()

    devices = generate(DEVICES, FOLDER)
    cell, grid = draw(devices, mims=not arguments.fingers)
    report(cell, grid)
    write(cell, devices, BUILD / f"{cell.name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
