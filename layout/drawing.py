# Layout drawing helpers

import math
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
GRID = 0.005

# Keep via4 this far inside a MIM's top plate. Magic splits the top plate's
# via3 contact where via4 lands over it, and a ring of via3 narrower than
# 0.32 um outside the via4 array fails its MiM contact width.
TOP_VIA4_MARGIN = 0.6

LAYER = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "capm": (89, 44),
}

# cut size, cut spacing, enclosure below, enclosure above
CUT = {
    "mcon": ("li", "met1", 0.17, 0.19, 0.0, 0.06),
    "via1": ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085, 0.065),
    "via3": ("met3", "met4", 0.20, 0.20, 0.09, 0.065),
    "via4": ("met4", "met5", 0.80, 0.80, 0.19, 0.31),
}

def snap(value):
    return round(round(value / GRID) * GRID, 3)


def boxes(cell, layer):
    """Bounding boxes of a generated cell's shapes on one layer."""
    layer_number, datatype = LAYER[layer]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (layer_number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return found


class Placed:
    """A device placed in a sheet, which maps its own boxes into the sheet's frame."""

    def __init__(self, cell, x, y, matrix):
        self.cell = cell
        self.x = x
        self.y = y
        self.matrix = matrix

    def point(self, px, py):
        a, b, c, d = self.matrix
        return (self.x + a * px + b * py, self.y + c * px + d * py)

    def box(self, local):
        x0, y0, x1, y1 = local
        corners = [self.point(x0, y0), self.point(x1, y1)]
        xs = sorted(p[0] for p in corners)
        ys = sorted(p[1] for p in corners)
        return (round(xs[0], 4), round(ys[0], 4), round(xs[1], 4), round(ys[1], 4))

    def boxes(self, layer):
        return [self.box(local) for local in boxes(self.cell, layer)]


def orientation(matrix):
    """The rotation and x reflection that gdstk applies for a matrix of quarter turns and flips."""
    for quarter in range(4):
        cos, sin = round(math.cos(quarter * math.pi / 2)), round(math.sin(quarter * math.pi / 2))
        for reflection in (False, True):
            f = -1 if reflection else 1
            if (cos, -sin * f, sin, cos * f) == tuple(matrix):
                return quarter * math.pi / 2, reflection
    raise ValueError(f"no orientation for {matrix}")


class Sheet:
    """Shapes of one cell, drawn in a frame that may be mirrored about x = 0."""

    def __init__(self, cell, mirror=False, dx=0.0, dy=0.0):
        self.cell = cell
        self.mirror = mirror
        self.dx = dx
        self.dy = dy

    def moved(self, dx=0.0, dy=0.0, mirror=None):
        return Sheet(self.cell, self.mirror if mirror is None else mirror, self.dx + (-dx if self.mirror else dx), self.dy + dy)

    def point(self, x, y):
        return (snap((-x if self.mirror else x) + self.dx), snap(y + self.dy))

    def rect(self, layer, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((min(ax, bx), min(ay, by)), (max(ax, bx), max(ay, by)), layer=layer_number, datatype=datatype))

    def place(self, device, x, y, flip_x=False, flip_y=False, turn=False):
        """Place a generated device with its origin at (x, y).

        A turn rotates it a quarter turn counterclockwise before the flips.
        """
        a, b, c, d = (0, -1, 1, 0) if turn else (1, 0, 0, 1)
        if flip_x:
            a, b = -a, -b
        if flip_y:
            c, d = -c, -d
        px, py = self.point(x, y)
        final = (-a, -b, c, d) if self.mirror else (a, b, c, d)
        rotation, reflection = orientation(final)
        self.cell.add(gdstk.Reference(device, (px, py), rotation=rotation, x_reflection=reflection))
        return Placed(device, x, y, (a, b, c, d))

    def polygon(self, layer, shape):
        """Add a gdstk polygon drawn in the sheet's frame."""
        layer_number, datatype = LAYER[layer]
        points = [self.point(x, y) for x, y in shape.points]
        self.cell.add(gdstk.Polygon(points, layer=layer_number, datatype=datatype))

    def area(self, layer, box, holes):
        """Draw a box on one layer less the holes, all in the sheet's frame."""
        shape = gdstk.rectangle(box[:2], box[2:])
        for part in gdstk.boolean(shape, [gdstk.rectangle(h[:2], h[2:]) for h in holes], "not"):
            self.polygon(layer, part)

    def label(self, layer, text, x, y):
        layer_number, _ = LAYER[layer]
        self.cell.add(gdstk.Label(text, self.point(x, y), layer=layer_number, texttype=5))

    def cuts(self, kind, x0, y0, x1, y1, metals=True, margin=None, avoid=()):
        """Fill a region with cuts of one kind, and cover it with both metals.

        Cuts that would come within the margin of a box in avoid are left out.
        """
        below, above, size, space, enclose_below, enclose_above = CUT[kind]
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        if margin is None:
            margin = max(enclose_below, enclose_above)
        pitch = size + space
        columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        placed = 0
        for i in range(columns):
            for j in range(rows):
                cx, cy = snap(left + i * pitch), snap(bottom + j * pitch)
                if any(cx < bx1 + margin and cx + size > bx0 - margin and cy < by1 + margin and cy + size > by0 - margin for bx0, by0, bx1, by1 in avoid):
                    continue
                self.rect(kind, cx, cy, cx + size, cy + size)
                placed += 1
        if metals:
            self.rect(below, x0, y0, x1, y1)
            self.rect(above, x0, y0, x1, y1)
        return placed

    def stack(self, bottom, top, x0, y0, x1, y1):
        """Join two metals over one region through every cut between them."""
        order = ["met1", "met2", "met3", "met4", "met5"]
        kinds = ["via1", "via2", "via3", "via4"]
        for index in range(order.index(bottom), order.index(top)):
            self.cuts(kinds[index], x0, y0, x1, y1)

    def tap_strip(self, kind, x0, y0, x1, y1):
        """Draw a substrate or well tap strip with contacts up to met1."""
        implant = "psdm" if kind == "p" else "nsdm"
        self.rect("tap", x0, y0, x1, y1)
        self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.rect("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        self.rect("met1", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        long_x = (x1 - x0) >= (y1 - y0)
        length = (x1 - x0) if long_x else (y1 - y0)
        count = max(1, int((length - 0.5) / 0.34) + 1)
        start = ((x0 + x1) if long_x else (y0 + y1)) / 2 - (count - 1) * 0.34 / 2
        centre = ((y0 + y1) if long_x else (x0 + x1)) / 2
        for i in range(count):
            along = start + i * 0.34
            cx, cy = (along, centre) if long_x else (centre, along)
            self.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        count = max(1, int((length - 0.5) / 0.36) + 1)
        start = ((x0 + x1) if long_x else (y0 + y1)) / 2 - (count - 1) * 0.36 / 2
        for i in range(count):
            along = start + i * 0.36
            cx, cy = (along, centre) if long_x else (centre, along)
            self.rect("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)

    def tap_ring(self, kind, x0, y0, x1, y1, width=0.5):
        self.tap_strip(kind, x0, y0, x1, y0 + width)
        self.tap_strip(kind, x0, y1 - width, x1, y1)
        self.tap_strip(kind, x0, y0 + width, x0 + width, y1 - width)
        self.tap_strip(kind, x1 - width, y0 + width, x1, y1 - width)

        # close the contact metals at the corners
        for layer in ("li", "met1"):
            self.rect(layer, x0 + 0.04, y0 + 0.04, x0 + width - 0.04, y1 - 0.04)
            self.rect(layer, x1 - width + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)


def generate(devices, folder):
    """Write every device through Magic's generators and return its cells by name."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for index, (name, call) in enumerate(devices.items()):
        generator, parameters = call.split(" ", 1)
        lines += [
            "load devices",
            f"box {index * 100}um 0um {index * 100}um 0um",
            f"magic::gencell sky130::{generator} {name} {parameters}",
        ]
    lines += ["load devices", "gds write devices.gds", "quit -noprompt"]
    (folder / "devices.tcl").write_text("\n".join(lines) + "\n")
    (folder / "devices.gds").unlink(missing_ok=True)
    print(f"layout: generating {len(devices)} devices with Magic")
    with open(folder / "devices.log", "w") as log:
        subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "devices.tcl"],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True,
        )
    library = gdstk.read_gds(str(folder / "devices.gds"))
    top = next(cell for cell in library.cells if cell.name == "devices")
    cells = {}
    for reference in top.references:
        name = reference.get_gds_property(61).rstrip("\0")
        cells[name] = reference.cell
    missing = sorted(set(devices) - set(cells))
    if missing:
        raise SystemExit(f"layout: Magic wrote no cell for {', '.join(missing)}")
    return cells


def fill_pads(sheet, placed):
    """Grow a placed device's small met1 contact pads to the minimum met1 area."""
    for x0, y0, x1, y1 in placed.boxes("met1"):
        if (x1 - x0) * (y1 - y0) < 0.083:
            cy = (y0 + y1) / 2
            need = snap(0.083 / (x1 - x0) - (y1 - y0) + 0.01)
            grow = need if cy > placed.y else -need
            sheet.rect("met1", x0, min(y0, y0 + grow), x1, max(y1, y1 + grow))


def mim_parts(placed):
    """The plate, top and strip boxes of a placed MIM."""
    plate = placed.boxes("met3")[0]
    met4 = sorted(placed.boxes("met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return {"plate": plate, "strip": met4[0], "top": met4[-1], "capm": placed.boxes("capm")[0]}


def write(cell, devices, path):
    """Write a cell and everything that it references as GDS."""
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"layout: wrote {path.relative_to(ROOT)}")
