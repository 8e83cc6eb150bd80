# Output buffer layout

import sys

import gdstk

from layout.drawing import BUILD, Sheet, generate, write

# Magic generator calls, one cell each
# The sink row carries one dummy finger at each end, and its gates are
# contacted on top only, so that its sources can drop to the vss bus below.
DEVICES = {
    "follower": "sky130_fd_pr__nfet_01v8 w 6 l 0.15 nf 4 m 1 guard 0",
    "sink": "sky130_fd_pr__nfet_01v8 w 4 l 1 nf 32 m 1 guard 1 botc 0",
}

# Place each side on its tank track's axis, as the core's tracks leave its top edge.
AXIS = 21.89
FOLLOWER_Y = 7.2
SINK_Y = 0.0
RING = (-45.0, -4.0, 45.0, 12.0)
VSS_BUS = (-3.6, -2.5)
VBUF_LINE = (2.6, 3.2)
SINK_STRAP = (-1.2, -0.2)
FOLLOWER_VDD = (0.8, 2.2)
FOLLOWER_OUT = (-2.2, -0.8)
GATE_LOOP_X = (-1.9, -1.6)
GATE_STACK = (3.4, 4.1)
SPINE_HALF = 0.5
PAD_HALF = 1.0


def stripes(placed, height):
    """A placed device's diffusion stripes on met1, left to right."""
    return sorted((b for b in placed.boxes("met1") if b[3] - b[1] > height), key=lambda b: b[0])


def via_column(sheet, stripe, y0, y1):
    """Join one met1 stripe to the met2 strap above it over a y range."""
    x = (stripe[0] + stripe[2]) / 2
    sheet.cuts("via1", x - 0.145, y0, x + 0.145, y1)


def sink(sheet, device):
    """Place one sink row and wire its drains, sources, gates and dummies.

    Return the x range of its gate bar.
    """
    placed = sheet.place(device, -AXIS, SINK_Y)
    lines = stripes(placed, 3.0)
    pads = sorted((b for b in placed.boxes("met1") if b[3] - b[1] < 0.3), key=lambda b: b[0])
    ring = min(placed.boxes("li"), key=lambda b: b[1])

    # sources and the dummies' outer stripes down to the vss bus
    for index in [0, len(lines) - 1] + list(range(1, len(lines), 2)):
        x0, y0, x1, _ = lines[index]
        sheet.rect("met1", x0, VSS_BUS[1] - 0.01, x1, y0)

    # guard ring's bottom side onto the vss bus
    sheet.cuts("mcon", ring[0] + 0.3, ring[1], ring[2] - 0.3, ring[3], metals=False, margin=0.0)

    # drains onto the output strap
    drains = lines[2:-1:2]
    for stripe in drains:
        via_column(sheet, stripe, *SINK_STRAP)
    sheet.rect("met2", drains[0][0], SINK_STRAP[0], drains[-1][2], SINK_STRAP[1])

    # dummy gates to their outer stripes
    for pad, stripe in ((pads[0], lines[0]), (pads[-1], lines[-1])):
        sheet.rect("met1", stripe[0], stripe[3], stripe[2], pad[3])
        sheet.rect("met1", min(stripe[0], pad[0]), pad[1], max(stripe[2], pad[2]), pad[3])

    # gate bar over the active fingers up to the vbuf line
    bar = (pads[1][0], pads[1][1], pads[-2][2], VBUF_LINE[1])
    sheet.rect("met1", *bar)
    sheet.cuts("via1", bar[0], VBUF_LINE[0], bar[2], VBUF_LINE[1], metals=False)
    return bar[0], bar[2]


def follower(sheet, device):
    """Place one follower and wire its drains, sources and gate.

    Return its source strap and the gate stack's box.
    """
    placed = sheet.place(device, -AXIS, FOLLOWER_Y)
    lines = stripes(placed, 3.0)
    pads = [b for b in placed.boxes("met1") if b[3] - b[1] < 0.3]
    top = sorted((b for b in pads if b[1] > FOLLOWER_Y), key=lambda b: b[0])
    bottom = sorted((b for b in pads if b[3] < FOLLOWER_Y), key=lambda b: b[0])

    # drains on the outer stripes to vdd, sources on the inner ones to the output
    vdd = tuple(FOLLOWER_Y + y for y in FOLLOWER_VDD)
    out = tuple(FOLLOWER_Y + y for y in FOLLOWER_OUT)
    for index, stripe in enumerate(lines):
        via_column(sheet, stripe, *(vdd if index % 2 == 0 else out))
    left, right = lines[0][0], lines[-1][2]
    sheet.rect("met2", left - 0.1, out[0], right + 0.1, out[1])

    # gate bars joined round the outer side
    loop = (-AXIS + GATE_LOOP_X[0], -AXIS + GATE_LOOP_X[1])
    stack = (top[0][0], FOLLOWER_Y + GATE_STACK[0], top[-1][2], FOLLOWER_Y + GATE_STACK[1])
    sheet.rect("met1", loop[0], top[0][1], top[-1][2], top[0][3])
    sheet.rect("met1", loop[0], bottom[0][1], bottom[-1][2], bottom[0][3])
    sheet.rect("met1", loop[0], bottom[0][1], loop[1], top[0][3])
    sheet.rect("met1", stack[0], top[0][1], stack[2], stack[3])
    sheet.stack("met1", "met4", *stack)

    # body tap beside the follower, up to the ring
    tap = (right + 0.65, FOLLOWER_Y - 3.2, right + 1.15, RING[3] - 0.5)
    sheet.tap_strip("p", *tap)
    for layer in ("li", "met1"):
        sheet.rect(layer, tap[0] + 0.04, tap[3] - 0.2, tap[2] - 0.04, RING[3] - 0.3)
    return {"out": (left - 0.1, out[0], right + 0.1, out[1]), "vdd": (left - 0.1, vdd[0], right + 0.1, vdd[1]), "stack": stack}


def side(sheet, devices):
    """Draw one side's follower and sink with their output spine and tank entry."""
    bar = sink(sheet, devices["sink"])
    regions = follower(sheet, devices["follower"])

    # output spine on met3 from the follower's strap through the sink's to the bottom edge
    spine = (-AXIS - SPINE_HALF, RING[1], -AXIS + SPINE_HALF, regions["out"][3])
    sheet.rect("met3", *spine)
    sheet.cuts("via2", spine[0], regions["out"][1], spine[2], regions["out"][3], metals=False)
    sheet.cuts("via2", spine[0], SINK_STRAP[0], spine[2], SINK_STRAP[1], metals=False)

    # tank entry on met4 up to a met5 pad at the top edge
    stack = regions["stack"]
    sheet.rect("met4", stack[0], stack[1], stack[2], RING[3])
    pad = (-AXIS - PAD_HALF, RING[3] - 2 * PAD_HALF, -AXIS + PAD_HALF, RING[3])
    sheet.rect("met4", *pad)
    sheet.rect("met5", *pad)
    sheet.cuts("via4", *pad, metals=False, margin=0.31)

    # vdd strap to the centre line
    vdd = regions["vdd"]
    sheet.rect("met2", vdd[0], vdd[1], 0.0, vdd[3])
    return {"bar": bar, "spine": spine, "pad": pad, "vdd": vdd}


def draw(devices):
    """Draw the whole buffer with its vss ring and port labels."""
    cell = gdstk.Cell("output_buffer")
    sheet = Sheet(cell)
    sides = {"p": side(sheet, devices), "n": side(sheet.moved(mirror=True), devices)}
    sheet.tap_ring("p", *RING)

    # vbuf line across both gate bars and down the centre to the bottom edge
    sheet.rect("met2", sides["p"]["bar"][0], VBUF_LINE[0], -sides["p"]["bar"][0], VBUF_LINE[1])
    sheet.rect("met2", -0.3, RING[1], 0.3, VBUF_LINE[1])

    # vss bus under both sink rows, joined to the ring's sides
    sheet.rect("met1", RING[0] + 0.04, VSS_BUS[0], RING[2] - 0.04, VSS_BUS[1])

    # ports
    for name, frame in (("p", sheet), ("n", sheet.moved(mirror=True))):
        pad = sides[name]["pad"]
        frame.label("met3", "out" + name, -AXIS, RING[1] + 0.5)
        frame.label("met5", "tank" + name, -AXIS, (pad[1] + pad[3]) / 2)
    vdd = sides["p"]["vdd"]
    sheet.label("met2", "vdd", 0.0, (vdd[1] + vdd[3]) / 2)
    sheet.label("met2", "vbuf", 0.0, RING[1] + 0.5)
    sheet.label("met1", "vss", RING[0] + 0.25, (RING[1] + RING[3]) / 2)
    return cell


def main():
    devices = generate(DEVICES, BUILD / "output_buffer")
    cell = draw(devices)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"layout: output_buffer is {x1 - x0:.2f} x {y1 - y0:.2f} um")
    write(cell, devices, BUILD / "output_buffer.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
