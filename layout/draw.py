"""Draws the macro's analog core blocks into build/gds/CELL.gds."""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import gdstk

# LAYERS
LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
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
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "substrate_cut": (81, 53),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# VIA RULES
# cut layer, lower metal, upper metal, cut size, cut spacing, lower enclosure, upper enclosure
# The enclosures are the larger of each rule's two values, on every side.
VIAS = [
    ("mcon", "li", "met1", 0.17, 0.19, 0.0, 0.06),
    ("via1", "met1", "met2", 0.15, 0.17, 0.085, 0.085),
    ("via2", "met2", "met3", 0.20, 0.20, 0.085, 0.065),
    ("via3", "met3", "met4", 0.20, 0.20, 0.09, 0.065),
    ("via4", "met4", "met5", 0.80, 0.80, 0.19, 0.31),
]
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
GRID = 0.005

MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Devices:
    """Kit devices from Magic's generators, one GDS cell for each distinct size."""

    def __init__(self, library, workdir):
        self.library = library
        self.workdir = pathlib.Path(workdir)
        self.cache = {}

    def get(self, device, name, **params):
        """A device from the generator's own PCell entry, which validates the sizes."""
        key = (device, tuple(sorted(params.items())))
        if key in self.cache:
            return self.cache[key]
        cells = self._magic(device, name, params, f"magic::gencell sky130::sky130_fd_pr__{device} device {{*}}$p")

        # The wrapper holds one reference; keep the generated cell under our own name.
        wrapper = cells[name]
        if len(wrapper.references) != 1:
            sys.exit(f"unexpected generator output for {name}")
        cell = wrapper.references[0].cell
        cell.name = name
        self.library.add(cell)
        self.cache[key] = cell
        return cell

    def drawn(self, device, name, **params):
        """A device from the generator's draw step alone, which keeps sizes that the PCell entry
        would reset (res_high_po of a width other than the five listed ones)."""
        key = ("drawn", device, tuple(sorted(params.items())))
        if key in self.cache:
            return self.cache[key]
        cell = self._magic(device, name, params, f"sky130::sky130_fd_pr__{device}_draw $p")[name]
        self.library.add(cell)
        self.cache[key] = cell
        return cell

    def _magic(self, device, name, params, command):
        """Runs one generator command in cell name with the device's defaults and params set."""
        settings = "\n".join(f"dict set p {k} {v}" for k, v in params.items())
        script = f"""load {name}
box 0um 0um 0um 0um
set p [sky130::sky130_fd_pr__{device}_defaults]
{settings}
{command}
gds write {name}.gds
quit -noprompt
"""
        tcl = self.workdir / f"{name}.tcl"
        tcl.write_text(script)
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), tcl.name],
            cwd=self.workdir, capture_output=True, text=True, timeout=300,
        )
        gds = self.workdir / f"{name}.gds"
        if run.returncode != 0 or not gds.exists():
            sys.exit(f"magic could not generate {device} {params}:\n{run.stdout}\n{run.stderr}")
        return {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}


def shapes(cell, layer):
    """Bounding boxes of a cell's own polygons on one layer, left to right, bottom to top."""
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYER[layer]]
    boxes = [((snap(a[0]), snap(a[1])), (snap(b[0]), snap(b[1]))) for a, b in boxes]
    return sorted(boxes, key=lambda box: (box[0][0], box[0][1]))


class Block:
    """One drawn block: placed devices, hand-drawn wires and labelled ports."""

    def __init__(self, library, name):
        self.cell = gdstk.Cell(name)
        library.add(self.cell)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def place(self, cell, x, y, rotation=0, mirror_x=False):
        """Places a device centred on (x, y); rotation in degrees, mirror_x flips about the x axis first."""
        import math
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.radians(rotation),
                                      x_reflection=mirror_x))

    def via(self, x0, y0, x1, y1, lower, upper):
        """Fills the rectangle with cuts from metal lower up to metal upper, with their pads."""
        bottom, top = METALS.index(lower), METALS.index(upper)
        for cut, low, high, size, space, low_enclosure, high_enclosure in VIAS:
            if not bottom <= METALS.index(low) < top:
                continue
            enclosure = max(low_enclosure, high_enclosure)
            inner_x0, inner_x1 = x0 + enclosure, x1 - enclosure
            inner_y0, inner_y1 = y0 + enclosure, y1 - enclosure
            count_x = max(1, int((inner_x1 - inner_x0 + space) // (size + space)))
            count_y = max(1, int((inner_y1 - inner_y0 + space) // (size + space)))
            span_x = count_x * size + (count_x - 1) * space
            span_y = count_y * size + (count_y - 1) * space
            start_x = snap((x0 + x1 - span_x) / 2)
            start_y = snap((y0 + y1 - span_y) / 2)
            for i in range(count_x):
                for j in range(count_y):
                    cx = start_x + i * (size + space)
                    cy = start_y + j * (size + space)
                    self.rect(cut, cx, cy, cx + size, cy + size)
            pad_x0 = min(x0, start_x - enclosure)
            pad_x1 = max(x1, start_x + span_x + enclosure)
            pad_y0 = min(y0, start_y - enclosure)
            pad_y1 = max(y1, start_y + span_y + enclosure)
            for metal in (low, high):
                self.rect(metal, pad_x0, pad_y0, pad_x1, pad_y1)

    def tap(self, x0, y0, x1, y1, well=False):
        """A substrate (or, with well, an n-well) tap strip up to met1; at least 0.41 um on each side."""
        self.rect("tap", x0, y0, x1, y1)
        self.rect("nsdm" if well else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if well:
            self.rect("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
        # licon row with 0.12 of tap around it
        size, space = 0.17, 0.17
        for horizontal in (x1 - x0 >= y1 - y0,):
            length = (x1 - x0) if horizontal else (y1 - y0)
            count = max(1, int((length - 0.24 + space) // (size + space)))
            span = count * size + (count - 1) * space
            start = ((x0 + x1) if horizontal else (y0 + y1)) / 2 - span / 2
            centre = ((y0 + y1) if horizontal else (x0 + x1)) / 2
            for i in range(count):
                a = snap(start + i * (size + space))
                b = snap(centre - size / 2)
                if horizontal:
                    self.rect("licon", a, b, a + size, b + size)
                else:
                    self.rect("licon", b, a, b + size, a + size)
        self.rect("li", x0, y0, x1, y1)
        self.via(x0, y0, x1, y1, "li", "met1")

    def label(self, text, layer, x, y):
        """A port label on metal; the metal under it must be drawn."""
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# BLOCKS
def blocks():
    here = pathlib.Path(__file__).resolve().parent
    sys.path.insert(0, str(here))
    found = {}
    for path in sorted(here.glob("*.py")):
        if path.stem != "draw":
            found[path.stem] = __import__(path.stem).draw
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    drawers = blocks()
    names = args.cells or list(drawers)
    for name in names:
        if name not in drawers:
            sys.exit(f"no drawing for {name}")
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        with tempfile.TemporaryDirectory() as workdir:
            devices = Devices(library, workdir)
            block = Block(library, name)
            drawers[name](block, devices)
        library.write_gds(str(out / f"{name}.gds"))
        print(f"{name}: {out / (name + '.gds')}")


if __name__ == "__main__":
    main()
