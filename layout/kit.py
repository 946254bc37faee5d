"""IHP SG13G2 PCells and cell sizes for the layout scripts"""

import os
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]

# drawing, pin and text datatypes of the metals used here
LAYERS = {
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
    "TopMetal1": 126, "TopMetal2": 134,
    "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133,
}
DRAWING, PIN, TEXT = 0, 2, 25
GRID = 0.005
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut, pitch across and along the rows and metal margin of the via array above each metal;
# the rows keep the wider spacing that large Via1 to Via4 arrays need (Vn.b1)
ARRAYS = {"Metal1": ("Via1", 0.19, 0.41, 0.48, 0.06), "Metal2": ("Via2", 0.19, 0.41, 0.48, 0.06),
          "Metal3": ("Via3", 0.19, 0.41, 0.48, 0.06), "Metal4": ("Via4", 0.19, 0.41, 0.48, 0.06),
          "Metal5": ("TopVia1", 0.42, 0.84, 0.84, 0.45), "TopMetal1": ("TopVia2", 0.9, 1.96, 1.96, 0.5)}


def load_library():
    """Load the kit's PCell library without the KLayout GUI."""
    # the PCell code imports pya, which klayout.db stands in for
    sys.modules["pya"] = db
    python = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return db.Library.library_by_name("SG13_dev")


def read_subckt(cell):
    """Instance name to (nodes, parameters) from circuit/CELL.spice."""
    text = (ROOT / "circuit" / f"{cell}.spice").read_text()
    devices = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (nodes, parameters)
    if not devices:
        raise ValueError(f"no devices found in subcircuit {cell}")
    return devices


def metres(value):
    """SPICE length such as '4.15u' in metres."""
    match = re.fullmatch(r"([0-9.eE+-]+)([munp]?)", value)
    if not match:
        raise ValueError(f"cannot read length {value!r}")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match.group(2)]
    return float(match.group(1)) * scale


def snap(value):
    """Nearest point of the 5 nm drawing grid, in um."""
    return round(value / GRID) * GRID


class Cell:
    """A top cell that places PCells and draws straight metal in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.library = load_library()
        self.top = self.layout.create_cell(name)
        self.name = name
        self.devices = read_subckt(name)

    def layer(self, name, datatype=DRAWING):
        return self.layout.layer(LAYERS[name], datatype)

    def place(self, pcell, parameters, x, y, rotation=0, mirror=False):
        """Place one PCell at (x, y) um and return its instance."""
        cell = self.layout.create_cell(pcell, "SG13_dev", parameters)
        if cell is None:
            raise ValueError(f"the kit has no PCell {pcell}")
        transform = db.DCplxTrans(1, rotation, mirror, x, y)
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        print(f"{self.name}: placed {pcell} {parameters} at ({x:.3f}, {y:.3f})", flush=True)
        return instance

    def shapes(self, placed, layer, datatype=DRAWING):
        """Merged shapes of one layer of a PCell, bottom to top, where it is placed."""
        if isinstance(placed, db.Cell):
            pcell, transform = placed, db.DCplxTrans()
        else:
            pcell, transform = placed.cell, placed.dcplx_trans
        region = db.Region(pcell.begin_shapes_rec(self.layer(layer, datatype))).merged()
        found = [polygon.bbox().to_dtype(self.layout.dbu).transformed(transform) for polygon in region.each()]
        return sorted(found, key=lambda box: (box.center().y, box.center().x))

    def box(self, layer, left, bottom, right, top, datatype=DRAWING):
        self.top.shapes(self.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))

    def size(self, device, key):
        """A parameter of one of the cell's devices in um."""
        return metres(self.devices[device][1][key]) * 1e6

    def metal(self, layer, left, bottom, right, top):
        """A box on the grid, its corners in either order."""
        left, bottom, right, top = map(snap, (left, bottom, right, top))
        self.box(layer, min(left, right), min(bottom, top), max(left, right), max(bottom, top))

    def shape(self, layer, datatype, left, bottom, right, top):
        """A box on a layer that LAYERS does not name."""
        box = db.DBox(*map(snap, (left, bottom, right, top)))
        self.top.shapes(self.layout.layer(layer, datatype)).insert(box)

    def via(self, bottom, top, x, y, **counts):
        """A via stack of the kit centred on (x, y)."""
        return self.place("via_stack", {"b_layer": bottom, "t_layer": top, **counts}, snap(x), snap(y))

    def cuts(self, layer, box, width, pitch, rows=None, row_pitch=None):
        """An array of square cuts centred in a box, at most rows deep if given; return the count.

        Rows are row_pitch apart where it is given, and pitch apart otherwise.
        """
        row_pitch = row_pitch or pitch
        columns = int((box.width() - width) / pitch + 1e-6) + 1
        fit = int((box.height() - width) / row_pitch + 1e-6) + 1
        rows = min(rows, fit) if rows else fit
        x0 = snap(box.center().x - ((columns - 1) * pitch + width) / 2)
        y0 = snap(box.center().y - ((rows - 1) * row_pitch + width) / 2)
        for row in range(rows):
            for column in range(columns):
                x, y = x0 + round(column * pitch, 3), y0 + round(row * row_pitch, 3)
                self.box(layer, x, y, x + width, y + width)
        return columns * rows

    def array(self, lower, box):
        """Cuts from one metal to the next, centred in a box with the metals' margin; return the count."""
        name, width, across, along, margin = ARRAYS[lower]
        inner = box.enlarged(-margin, -margin)
        if min(inner.width(), inner.height()) < width:
            raise ValueError(f"no room for {name} in {box}")
        return self.cuts(name, inner, width, across, row_pitch=along)

    def stack(self, box, bottom, top):
        """Every metal from bottom to top over a box, joined by full arrays; return the cuts a level."""
        layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for layer in layers:
            self.metal(layer, box.left, box.bottom, box.right, box.top)
        return [self.array(layer, box) for layer in layers[:-1]]

    def label(self, layer, name, left, bottom, right, top):
        """Pin box and port text on a metal, in the top cell."""
        self.box(layer, left, bottom, right, top, PIN)
        centre = db.DTrans((left + right) / 2, (bottom + top) / 2)
        self.top.shapes(self.layer(layer, TEXT)).insert(db.DText(name, centre))

    def write(self):
        folder = ROOT / "build" / "gds"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        box = self.top.dbbox()
        print(f"{self.name}: wrote {path.relative_to(ROOT)}, {box.width():.2f} by "
              f"{box.height():.2f} um, {box.width() * box.height():.0f} um2", flush=True)
        return path
