# VCO core layout

import argparse
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
GRID = 0.005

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
}

# cut size, cut spacing, enclosure below, enclosure above
CUT = {
    "mcon": ("li", "met1", 0.17, 0.19, 0.0, 0.06),
    "via1": ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085, 0.065),
    "via3": ("met3", "met4", 0.20, 0.20, 0.09, 0.065),
    "via4": ("met4", "met5", 0.80, 0.80, 0.19, 0.31),
}

# Magic generator calls, one cell each
DEVICES = {
    "varactor": "sky130_fd_pr__cap_var_lvt w 2 l 0.18 nf 1 m 1 guard 0 gshield 0",
}

# varactor unit pitch
# Rows sit so that the poly contacts of neighbouring rows keep 0.21 um apart
# and their implant gap is 0.84 um, columns so that the diffusions keep 0.27 um.
UNIT_PITCH_X = 1.5
UNIT_PITCH_Y = 3.09
HALF_COLUMNS = 17
HALF_ROWS = 10


def snap(value):
    return round(round(value / GRID) * GRID, 3)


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

    def place(self, device, x, y, flip=False):
        """Place a generated device centred at (x, y), flipped upside down if asked."""
        px, py = self.point(x, y)
        if self.mirror:
            self.cell.add(gdstk.Reference(device, (px, py), rotation=0 if flip else 3.141592653589793, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(device, (px, py), rotation=3.141592653589793 if flip else 0, x_reflection=flip))

    def label(self, layer, text, x, y):
        layer_number, _ = LAYER[layer]
        self.cell.add(gdstk.Label(text, self.point(x, y), layer=layer_number, texttype=5))

    def cuts(self, kind, x0, y0, x1, y1, metals=True):
        """Fill a region with cuts of one kind, and cover it with both metals."""
        below, above, size, space, enclose_below, enclose_above = CUT[kind]
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        margin = max(enclose_below, enclose_above)
        pitch = size + space
        columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1)
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                cx, cy = snap(left + i * pitch), snap(bottom + j * pitch)
                self.rect(kind, cx, cy, cx + size, cy + size)
        if metals:
            self.rect(below, x0, y0, x1, y1)
            self.rect(above, x0, y0, x1, y1)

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


def generate(devices, folder):
    """Write every device through Magic's generators and return its cells by name."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for index, (name, call) in enumerate(devices.items()):
        generator, parameters = call.split(" ", 1)
        lines += [
            "load devices",
            f"box {index * 200}um 0um {index * 200}um 0um",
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
    sheet.rect("nwell", -0.755, -1.455, right + 0.755, top + 1.455)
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
        "nwell": (-0.755, -1.455, right + 0.755, top + 1.455),
    }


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


def write(cell, devices, path):
    library = gdstk.Library("vco_core", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"layout: wrote {path.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="Draw the VCO core.")
    parser.add_argument("--half", action="store_true", help="draw one varactor half alone")
    arguments = parser.parse_args()

    devices = generate(DEVICES, BUILD)
    if arguments.half:
        write(draw_half(devices), devices, BUILD / "varactor_half.gds")
        return 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
