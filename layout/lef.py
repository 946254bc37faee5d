"""LEF abstract of a drawn block"""

import sys

import klayout.db as db

from kit import DRAWING, LAYERS, PIN, ROOT, TEXT

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}

# find the layout
if len(sys.argv) != 2:
    sys.exit("usage: lef.py CELL")
name = sys.argv[1]
source = ROOT / "build" / "gds" / f"{name}.gds"
target = ROOT / "build" / "lef" / f"{name}.lef"
if not source.exists():
    sys.exit(f"lef: {source.relative_to(ROOT)} is missing, run make layout first")

# read the top cell
layout = db.Layout()
layout.read(str(source))
top = layout.cell(name)
if top is None:
    sys.exit(f"lef: {source.relative_to(ROOT)} has no cell {name}")
outline = top.bbox()


def um(value):
    return f"{value * layout.dbu:.3f}"


def rect(box):
    return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


# match each label text to the pin box it sits in
pins = {}
for metal in METALS:
    boxes = [shape.bbox() for shape in top.shapes(layout.layer(LAYERS[metal], PIN)).each()]
    for shape in top.shapes(layout.layer(LAYERS[metal], TEXT)).each(db.Shapes.STexts):
        point = db.Point() + shape.text.trans.disp
        found = [box for box in boxes if box.contains(point)]
        if not found:
            sys.exit(f"lef: label {shape.text.string} on {metal} has no pin box")
        pins.setdefault(shape.text.string, []).extend((metal, box) for box in found)
pins = {pin: boxes for pin, boxes in sorted(pins.items()) if boxes}
if not pins:
    sys.exit(f"lef: {source.relative_to(ROOT)} has no port labels")

# write the header and outline
# Keep the layout's own coordinates in the geometry. ORIGIN moves the outline's lower left to 0 0 for
# OpenROAD, and KLayout places the GDS by the FOREIGN offset alone, so both must be given.
lines = [
    "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
    f"UNITS\n  DATABASE MICRONS {round(1 / layout.dbu)} ;\nEND UNITS", "",
    f"MACRO {name}", "  CLASS BLOCK ;",
    f"  ORIGIN {um(-outline.left)} {um(-outline.bottom)} ;", f"  FOREIGN {name} {um(outline.left)} {um(outline.bottom)} ;",
    f"  SIZE {um(outline.width())} BY {um(outline.height())} ;", "  SYMMETRY X Y ;",
]

# write one PIN per label name
for pin, boxes in pins.items():
    lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {SUPPLIES.get(pin.lower(), 'SIGNAL')} ;"]
    for metal, box in boxes:
        lines += ["    PORT", f"      LAYER {metal} ;", f"        {rect(box)}", "    END"]
    lines.append(f"  END {pin}")

# cover the rest of the metal, hierarchy included
# Pin boxes are cut out of the obstruction so that a router can still land on them.
lines.append("  OBS")
count = 0
for metal in METALS:
    drawn = db.Region(top.begin_shapes_rec(layout.layer(LAYERS[metal], DRAWING)))
    drawn -= db.Region([box for pin_boxes in pins.values() for layer, box in pin_boxes if layer == metal])
    pieces = [piece.bbox() for piece in drawn.merged().decompose_trapezoids_to_region().each()]
    if pieces:
        lines += [f"    LAYER {metal} ;"] + [f"      {rect(box)}" for box in sorted(pieces)]
        count += len(pieces)
lines += ["  END", f"END {name}", "", "END LIBRARY", ""]

# save the abstract
target.parent.mkdir(parents=True, exist_ok=True)
target.write_text("\n".join(lines))
print(f"lef: wrote {target.relative_to(ROOT)}, {len(pins)} pins, {count} obstruction rectangles")
