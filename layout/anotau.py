"""Hard macro layout"""

import klayout.db as db

import kit
from kit import snap

# via cuts and pitches: Via1 to Via4, TopVia1, TopVia2
CUT = 0.19
TOP_CUT, TOP_PITCH = 0.42, 0.84
PAD_CUT, PAD_PITCH = 0.9, 1.96
# rails, from the bottom edge, and the input follower's filtered feed above them
VDD_RAIL = (0.0, 6.0)
VSS_RAIL = (7.64, 13.64)
FEED_BUS = (15.3, 20.3)
# coil pads on the top edge
PAD = 4.0

macro = kit.Cell("anotau")
layout = macro.layout
metal, via, cuts = macro.metal, macro.via, macro.cuts


class Leaf:
    """A drawn leaf read from its GDS and placed by the lower-left corner of its outline."""

    def __init__(self, name, rotation, mirror, left, bottom):
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
        layout.read(str(kit.ROOT / "build" / "gds" / f"{name}.gds"), options)
        self.cell = layout.cell(name)
        if self.cell is None:
            raise ValueError(f"build/gds/{name}.gds holds no cell {name}")
        self.name = name
        self.outline = self.cell.dbbox()
        turn = db.DCplxTrans(1, rotation, mirror, 0, 0)
        turned = self.outline.transformed(turn)
        self.trans = db.DCplxTrans(left - turned.left, bottom - turned.bottom) * turn
        macro.top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        self.box = self.outline.transformed(self.trans)
        print(f"anotau: placed {name} at ({self.box.left:.2f}, {self.box.bottom:.2f}) to "
              f"({self.box.right:.2f}, {self.box.top:.2f})", flush=True)

    def at(self, left, bottom, right, top):
        """A box of the leaf's own coordinates, where the leaf is placed."""
        return db.DBox(left, bottom, right, top).transformed(self.trans)

    def pin(self, name, layer):
        """The placed pin box of one port label."""
        text_layer = layout.find_layer(kit.LAYERS[layer], kit.TEXT)
        pin_layer = layout.find_layer(kit.LAYERS[layer], kit.PIN)
        for text in self.cell.shapes(text_layer).each():
            if text.is_text() and text.text_string == name:
                point = db.DPoint(text.dtext.x, text.dtext.y)
                for shape in self.cell.shapes(pin_layer).each():
                    if shape.dbox.contains(point):
                        return shape.dbox.transformed(self.trans)
        raise ValueError(f"{self.name} has no {name} label on {layer}")


def rect(layer, box):
    metal(layer, box.left, box.bottom, box.right, box.top)


def grow(box, dx, dy=None):
    return box.enlarged(dx, dx if dy is None else dy)


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut, pitch and the metal margin around each array; Via1 to Via4 at the wider
# array pitch (Vn.b1), so the arrays may have any number of rows
VIAS = {"Via1": (CUT, 0.48, 0.06), "Via2": (CUT, 0.48, 0.06), "Via3": (CUT, 0.48, 0.06),
        "Via4": (CUT, 0.48, 0.06), "TopVia1": (TOP_CUT, TOP_PITCH, 0.45),
        "TopVia2": (PAD_CUT, PAD_PITCH, 0.5)}


def stack(box, bottom, top):
    """Plates of every metal from bottom to top over a box, with full via arrays; return cuts a level."""
    first, last = METALS.index(bottom), METALS.index(top)
    counts = []
    for index in range(first, last + 1):
        rect(METALS[index], box)
    for index in range(first, last):
        name = list(VIAS)[index]
        width, pitch, margin = VIAS[name]
        counts.append(cuts(name, grow(box, -margin), width, pitch))
    return counts


def pad_vias(box):
    """TopVia2 cuts in a box of TopMetal1 under TopMetal2, the latter at least 2 um wide; return the count."""
    rect("TopMetal2", grow(box, max(0.0, (2.0 - box.width()) / 2), max(0.0, (2.0 - box.height()) / 2)))
    return stack(box, "TopMetal1", "TopMetal2")[0]


# place the cells
# The left column holds bias under infol, both turned so that their long side
# is vertical. apcore is turned over its diagonal, so its coil pads face the
# top edge. trim and outbuf sit in a band above apcore. The lb lead crosses
# trim's a strip on its way to the top edge, and outbuf sits beside the
# collector's riser. railf takes the column right of apcore, under outbuf.
left_column, core_bottom = 4.0, 22.0
bias = Leaf("bias", 270, False, left_column, core_bottom)
infol = Leaf("infol", 270, False, left_column, bias.box.top + 3.0)
apcore = Leaf("apcore", 90, True, infol.box.right + 3.5, core_bottom)
band = apcore.box.top + 1.6
# The core net rises 11 um right of the lb pad, so that it couples little to lb,
# and trim is turned so that its strips end just short of that riser.
la_pad = apcore.at(114.34, 38.82, 118.2, 42.68)
lb_pad = apcore.at(114.34, 44.78, 118.2, 48.64)
lb_x = lb_pad.center().x
riser = lb_x + 11.0
trim = Leaf("trim", 180, False, riser - 45.22, band)
outbuf = Leaf("outbuf", 180, False, trim.box.right + 1.5, band)
railf = Leaf("railf", 0, False, apcore.box.right + 2.5, core_bottom)
width = snap(max(outbuf.box.right, railf.box.right) + 1.0)
height = snap(outbuf.box.top + 1.0)

# rails along the bottom edge
metal("TopMetal1", 0, VDD_RAIL[0], width, VDD_RAIL[1])
metal("TopMetal1", 0, VSS_RAIL[0], width, VSS_RAIL[1])
# label the whole rails, so that the host ties them along their length
macro.label("TopMetal1", "vdd", 0, VDD_RAIL[0], width, VDD_RAIL[1])
macro.label("TopMetal1", "vss", 0, VSS_RAIL[0], width, VSS_RAIL[1])

# join in: the left edge to infol's input MIM plate, level with out
out_drop = outbuf.at(38.3, 8.3, 38.9, 8.9).center()
io_y = snap(out_drop.y)
cin = infol.at(0.9, 0.9, 26.1, 26.1)
metal("TopMetal2", 0, io_y - 1.0, cin.left + 12.0, io_y + 1.0)
pad_vias(db.DBox(cin.left + 4.0, io_y - 1.0, cin.left + 12.0, io_y + 1.0))
macro.label("TopMetal2", "in", 0, io_y - 1.0, 2.0, io_y + 1.0)

# join out: the follower emitter bar to the right edge
via("Metal2", "TopMetal2", out_drop.x, io_y)
metal("TopMetal2", out_drop.x - 1.0, io_y - 1.0, width, io_y + 1.0)
macro.label("TopMetal2", "out", width - 2.0, io_y - 1.0, width, io_y + 1.0)

# join drive: infol's emitter bar over the gap to Cc1's plate
drive_pin = infol.pin("out", "Metal2")
drive_drop = drive_pin.center()
via("Metal2", "TopMetal2", drive_drop.x, drive_drop.y)
cc1 = apcore.at(81.08, 0.58, 117.62, 37.12)
drive_x = cc1.left + 3.0
metal("TopMetal2", drive_drop.x - 1.0, drive_drop.y - 1.0, drive_x + 1.0, drive_drop.y + 1.0)
metal("TopMetal2", drive_x - 1.0, cc1.top - 3.0, drive_x + 1.0, drive_drop.y + 1.0)
pad_vias(db.DBox(drive_x - 1.0, cc1.top - 3.0, drive_x + 1.0, cc1.top - 1.0))

# carry la and lb to pads on the top edge, 16 um apart
# lb keeps the width of the kit's minimum TopMetal2 line, so that it adds little
# tank capacitance. It crosses trim's a strip and lands on it there.
la_x = lb_x - 16.0
metal("TopMetal2", la_x - PAD / 2, la_pad.bottom, la_pad.right, la_pad.top)
metal("TopMetal2", la_x - PAD / 2, la_pad.bottom, la_x + PAD / 2, height)
metal("TopMetal2", lb_x - 1.0, lb_pad.bottom, lb_x + 1.0, height)
metal("TopMetal2", lb_x - PAD / 2, height - PAD, lb_x + PAD / 2, height)
macro.label("TopMetal2", "la", la_x - PAD / 2, height - PAD, la_x + PAD / 2, height)
macro.label("TopMetal2", "lb", lb_x - PAD / 2, height - PAD, lb_x + PAD / 2, height)
strip_a = trim.at(1.87, 2.06, 25.59, 3.71)
strip_b = trim.at(1.87, -3.71, 25.59, -2.06)
pad_vias(db.DBox(lb_x - 0.95, strip_a.center().y - 0.95, lb_x + 0.95, strip_a.center().y + 0.95))

# join core: C1's plate, trim's b strip and outbuf's Cc2 plate
c1_drop = apcore.pin("out", "TopMetal1").center()
pad_vias(db.DBox(c1_drop.x - 0.95, c1_drop.y - 0.95, c1_drop.x + 0.95, c1_drop.y + 0.95))
metal("TopMetal2", c1_drop.x - 0.95, c1_drop.y - 1.0, riser + 1.0, c1_drop.y + 1.0)
metal("TopMetal2", riser - 1.0, c1_drop.y - 1.0, riser + 1.0, strip_b.center().y + 1.0)
cc2 = outbuf.at(47.93, 6.21, 65.57, 23.85)
metal("TopMetal2", strip_b.right - 2.0, strip_b.center().y - 1.0, cc2.left + 6.0, strip_b.center().y + 1.0)
pad_vias(db.DBox(strip_b.right - 2.0, strip_b.center().y - 0.95, strip_b.right - 0.1, strip_b.center().y + 0.95))
pad_vias(db.DBox(cc2.left + 2.0, strip_b.center().y - 1.0, cc2.left + 6.0, strip_b.center().y + 1.0))


# run vt as one Metal4 trace from bias to the four taps
# It climbs the left column to infol, crosses under apcore to apcore's tap at
# its far edge and rises in the free column to outbuf, away from la, lb and core.
def tap(leaf, x, y):
    """A Metal1 to Metal4 stack on a leaf's vt, given in the leaf's coordinates."""
    point = leaf.at(x, y, x, y).center()
    via("Metal1", "Metal4", point.x, point.y)
    return point


def wire(layer, start, end, half=0.35):
    metal(layer, min(start.x, end.x) - half, min(start.y, end.y) - half,
          max(start.x, end.x) + half, max(start.y, end.y) + half)


bias_vt = tap(bias, 41.2, 30.6)
infol_vt = tap(infol, 54.48, 31.4)
rect("Metal1", apcore.at(40.93, 95.62, 41.23, 98.4))
apcore_vt = tap(apcore, 41.08, 97.95)
outbuf_vt = tap(outbuf, 31.45, 3.0)
crossing = db.DPoint(bias_vt.x, apcore_vt.y)
wire("Metal4", bias_vt, db.DPoint(bias_vt.x, infol_vt.y))
wire("Metal4", db.DPoint(bias_vt.x, infol_vt.y), infol_vt)
above_core = apcore.box.top + 0.8
# dip to Metal3 under apcore's vss plate (below)
under_left = apcore.at(41.08, 37.5, 41.08, 37.5).center()
under_right = apcore.at(41.08, 72.5, 41.08, 72.5).center()
wire("Metal4", crossing, under_left)
wire("Metal3", under_left, under_right)
wire("Metal4", under_right, apcore_vt)
for point in (under_left, under_right):
    via("Metal3", "Metal4", point.x, point.y)
wire("Metal4", apcore_vt, db.DPoint(apcore_vt.x, above_core))
wire("Metal4", db.DPoint(apcore_vt.x, above_core), db.DPoint(outbuf_vt.x, above_core))
wire("Metal4", db.DPoint(outbuf_vt.x, above_core), outbuf_vt)

# bring the trim pins and iref to the top edge on Metal3
# The trim pins fan out to 8 um apart, the jogs above trim's vss bar and each
# above the last one's vertical.
for name, (x, y), pin_x, jog in (("trim0", (34.61, -14.865), la_x - 6.0, height - 2.2),
                                 ("trim1", (37.2, -15.465), la_x - 14.0, height - 1.4),
                                 ("trim2", (41.0, -16.065), la_x - 22.0, height - 3.0)):
    point = trim.at(x, y, x, y).center()
    macro.box("Via2", snap(point.x - CUT / 2), snap(point.y - CUT / 2), snap(point.x + CUT / 2),
              snap(point.y + CUT / 2))
    metal("Metal3", point.x - 0.2, point.y - 0.2, point.x + 0.2, jog + 0.2)
    metal("Metal3", point.x - 0.2, jog - 0.2, pin_x + 0.2, jog + 0.2)
    metal("Metal3", pin_x - 0.2, jog - 0.2, pin_x + 0.2, height)
    macro.label("Metal3", name, pin_x - 0.2, height - 1.0, pin_x + 0.2, height)
iref_plate = bias.at(0.58, 0.58, 49.57, 37.12)
iref_x = 1.6
iref_y = iref_plate.center().y
metal("TopMetal1", iref_x - 0.82, iref_y - 1.0, iref_plate.left + 1.0, iref_y + 1.0)
via("Metal3", "TopMetal1", iref_x, iref_y)
metal("Metal3", iref_x - 0.2, iref_y, iref_x + 0.2, height)
macro.label("Metal3", "iref", iref_x - 0.2, height - 1.0, iref_x + 0.2, height)

# feed railf from the rails
# The vdd strap starts 5 um right of the vss strap, as wide TopMetal2 needs (TM2.bR).
railf_vss = railf.pin("vss", "TopMetal1")
railf_vdd = railf.pin("vdd", "TopMetal1")
railf_vdd = db.DBox(railf_vss.right + 5.0, railf_vdd.bottom, railf_vdd.right, railf_vdd.top)
for pin, rail in ((railf_vdd, VDD_RAIL), (railf_vss, VSS_RAIL)):
    rect("TopMetal2", db.DBox(pin.left, rail[0] + 0.5, pin.right, pin.top))
    pad_vias(db.DBox(pin.left, rail[0] + 0.5, pin.right, rail[1] - 0.5))
    pad_vias(pin)

# feed infol from railf: a TopMetal1 bus above the rails, then over the gap to infol's edge strip
input_feed = railf.pin("input_feed", "TopMetal1")
vdd_strip = infol.at(0.23, 43.21, 55.16, 44.85)
gap_strap = db.DBox(vdd_strip.center().x - 0.95, FEED_BUS[0] + 0.5, apcore.box.left - 2.0,
                    vdd_strip.bottom + 19.0)
rect("TopMetal2", gap_strap)
pad_vias(db.DBox(gap_strap.left, vdd_strip.bottom + 1.0, gap_strap.left + 1.9, gap_strap.top))
metal("TopMetal1", gap_strap.left, FEED_BUS[0], input_feed.right, FEED_BUS[1])
metal("TopMetal1", input_feed.left, FEED_BUS[0], input_feed.right, input_feed.top)
pad_vias(db.DBox(gap_strap.left, FEED_BUS[0] + 0.5, gap_strap.right, FEED_BUS[1] - 0.5))

# feed R2's top from railf on TopMetal1, under the vss return straps
core_feed = railf.pin("core_feed", "TopMetal1")
top_feed = apcore.pin("feed", "TopMetal1")
feed_y = (max(core_feed.bottom, top_feed.bottom) + min(core_feed.top, top_feed.top)) / 2
metal("TopMetal1", top_feed.left, feed_y - 1.5, core_feed.right, feed_y + 1.5)

# feed bias and apcore's C3 plate from the vdd rail
bias_vdd = bias.at(43.25, 37.5, 43.25, 37.5).center()
via("Metal1", "Metal2", bias_vdd.x, bias_vdd.y)
metal("Metal2", bias_vdd.x - 0.3, VDD_RAIL[0] + 1.0, bias_vdd.x + 0.3, bias_vdd.y)
stack(db.DBox(bias_vdd.x - 0.8, VDD_RAIL[0] + 1.0, bias_vdd.x + 0.8, VDD_RAIL[1] - 1.0), "Metal2", "TopMetal1")
c3 = apcore.at(0.56, 0.56, 73.64, 73.64)
for left in range(4, 52, 8):
    finger = db.DBox(c3.left + left, VDD_RAIL[0] + 0.5, c3.left + left + 4.5, c3.bottom + 4.5)
    rect("TopMetal2", finger)
    pad_vias(db.DBox(finger.left, VDD_RAIL[0] + 0.5, finger.right, VDD_RAIL[1] - 0.5))
    pad_vias(db.DBox(finger.left, c3.bottom + 1.0, finger.right, finger.top))

# feed outbuf from railf
output_feed = railf.pin("output_feed", "TopMetal1")
outbuf_vdd = outbuf.at(36.525, 25.68, 36.525, 25.68).center()
via("Metal1", "TopMetal2", outbuf_vdd.x, outbuf_vdd.y)
metal("TopMetal2", outbuf_vdd.x - 1.5, output_feed.bottom, outbuf_vdd.x + 1.5, outbuf_vdd.y)
metal("TopMetal2", outbuf_vdd.x - 1.5, output_feed.bottom, output_feed.right, output_feed.top)
pad_vias(output_feed)

# return vss: infol's sink band on a wide TopMetal2 strap
# The extraction holds no resistance, so the vss drop between each sink emitter
# and Qr's emitter is a hand figure. Sheet resistance in mohm/sq: TopMetal2 11,
# TopMetal1 18, Metal2 to Metal5 88. A cut: Via1 to Via4 9 ohm, TopVia1 2.2 ohm,
# TopVia2 1.1 ohm. The rails are taken as tied to the host's ground along their
# length, as their pins are. J is where Qr's own line meets infol's strap.
#   infol sinks, 2 mA each, to J:
#     inside infol to its vss band, its own figure      0.65 mV
#     22 TopVia2 on the band, 0.05 ohm at 4 mA           0.20 mV
#     band centre to its end, 10.8 sq of TopMetal2 at 3 mA on average   0.36 mV
#     band end to J, 0.25 sq at 4 mA                     0.01 mV   1.22 mV
#   Qr, 0.2 mA of emitter and 0.07 mA of helper drain, to J:
#     inside bias to its vss pin, its own figure         0.19 mV
#     Metal2 to the stack, 3.6 sq, 0.31 ohm              0.08 mV
#     3 x 70 Via2 to Via4, 14 TopVia1, 3 TopVia2, 0.91 ohm   0.25 mV
#     its TopMetal2 line, 61 sq, 0.67 ohm                0.18 mV   0.70 mV
#   infol sink less Qr: 0.52 mV
#   J to the rail: strap 6.3 sq at 4.27 mA 0.29 mV, 16 TopVia2 0.29 mV   0.58 mV
#   outbuf sinks, 1.2 mA each, to the rail:
#     3 x 66 Via2 to Via4 and 26 TopVia1 on each emitter, 0.50 ohm   0.59 mV
#     14 TopVia2 on outbuf's band at 2.4 mA              0.19 mV
#     along the band to the drop, 7 sq at 1.2 mA         0.09 mV
#     the drop, 8.9 sq, and the return strap, 6.3 sq, at 2.4 mA   0.40 mV
#     20 TopVia2 on the rail at 2.4 mA                   0.13 mV   1.40 mV
#   outbuf sink less Qr: 1.40 - (0.58 + 0.70) = 0.12 mV
#   apcore's mirror sink, 0.2 mA and about 3% of Q1's current over its Metal2 strap
#   and stack, 1.66 ohm: 0.45 mV to the rail, so 0.83 mV below Qr
vss_band = infol.at(6.03, 30.23, 49.68, 32.42)
band_vias = pad_vias(db.DBox(vss_band.center().x - 0.95, vss_band.bottom + 0.2, vss_band.center().x + 0.95,
                 vss_band.top - 0.2))
vss_strap = db.DBox(vss_band.center().x - 10.3, VSS_RAIL[0] + 0.5, gap_strap.left - 5.08,
                    vss_band.bottom + 0.7)
rect("TopMetal2", vss_strap)
infol_rail_vias = pad_vias(db.DBox(vss_strap.left, VSS_RAIL[0] + 0.5, vss_strap.right, VSS_RAIL[1] - 0.5))

# return vss: Qr's emitter strap and apcore's sink strap on Metal2
# Qr's emitter strap does not meet the rail. It returns on its own TopMetal2 line to
# the top of infol's strap, so that the strap's drop is common to Qr and the sinks.
qr_strap = bias.at(49.0, 2.56, 51.42, 4.12)
qr_stack = db.DBox(0.3, core_bottom - 0.7, 2.9, core_bottom + 6.04)
metal("Metal2", qr_stack.left, qr_strap.bottom + 0.3, qr_strap.right, qr_strap.bottom + 1.9)
qr_counts = stack(qr_stack, "Metal2", "TopMetal2")
print(f"anotau: {qr_counts} cuts a level from Qr's strap to TopMetal2", flush=True)
qr_line = vss_strap.top - 4.0
metal("TopMetal2", qr_stack.left + 0.6, qr_stack.bottom, qr_stack.right, qr_line)
metal("TopMetal2", qr_stack.left + 0.6, qr_line - 2.0, vss_strap.left + 1.0, qr_line)
core_vss = apcore.at(0.0, 86.5, 17.5, 88.5)
metal("Metal2", core_vss.left, VSS_RAIL[1] - 1.0, core_vss.right, core_vss.top)
stack(db.DBox(core_vss.center().x - 2.0, VSS_RAIL[0] + 0.5, core_vss.center().x + 2.0,
              VSS_RAIL[1] - 0.5), "Metal2", "TopMetal1")

# return Q1's emitter current from Ctop's bottom plate, beside R1, on a Metal4 plate
# under C3, so that it stays off apcore's Metal3 vss line and its mirror sink
neck = apcore.at(74.0, 51.7, 86.0, 54.55)
rect("Metal4", neck)
# two arrays, clear of the cuts of the R1 and Rrep stacks between them
plate_cuts = sum(cuts("Via4", grow(apcore.at(left, 51.7, right, 54.55), -0.06), CUT, 0.48)
                 for left, right in ((80.55, 82.5), (83.85, 85.95)))
print(f"anotau: {plate_cuts} Via4 cuts from Ctop's bottom plate", flush=True)
under_core = apcore.at(-(apcore.box.bottom - VSS_RAIL[0] - 0.5), 40.0, 74.5, 70.0)
rect("Metal4", under_core)
stack(db.DBox(under_core.left, VSS_RAIL[0] + 0.5, under_core.right, VSS_RAIL[1] - 0.5), "Metal4", "TopMetal1")

# return vss: outbuf's sink emitters over via arrays to a TopMetal1 band, then on
# TopMetal2 down between Cc2's plate and the out drop, over apcore, to the rail
bars = [outbuf.at(36.01, -0.79, 46.75, 0.77), outbuf.at(52.96, -0.79, 63.7, 0.77)]
for bar in bars:
    counts = stack(bar, "Metal2", "Metal5")
    print(f"anotau: {counts} cuts from Via2 to Via4 on an outbuf sink emitter", flush=True)
sink_band = db.DBox(bars[1].left - 0.3, bars[0].bottom - 0.35, bars[0].right + 0.3, bars[0].top + 0.35)
rect("TopMetal1", sink_band)
for bar in bars:
    top_count = cuts("TopVia1", grow(bar, -0.1), TOP_CUT, TOP_PITCH)
    print(f"anotau: {top_count} TopVia1 cuts on an outbuf sink emitter", flush=True)
band_cuts = pad_vias(db.DBox(sink_band.left, sink_band.center().y - 0.95, sink_band.right,
                             sink_band.center().y + 0.95))
drop_left = outbuf.at(46.25, 0, 46.25, 0).center().x
drop_right = outbuf_vdd.x - 1.5 - 5.0
metal("TopMetal2", drop_left, VSS_RAIL[0] + 0.5, drop_right, sink_band.center().y)
# wide below the band, 5 um from the core riser and from outbuf's vdd strap (TM2.bR)
return_strap = db.DBox(riser + 6.0, VSS_RAIL[0] + 0.5, drop_right, band - 1.0)
rect("TopMetal2", return_strap)
outbuf_rail_vias = pad_vias(db.DBox(return_strap.left, VSS_RAIL[0] + 0.5, return_strap.right,
                                   VSS_RAIL[1] - 0.5))
print(f"anotau: TopVia2 cuts {band_vias} on infol's band, {infol_rail_vias} and {outbuf_rail_vias} on the rail, "
      f"{band_cuts} on outbuf's band; straps {vss_strap.width():.1f} and {return_strap.width():.1f} um wide, "
      f"Qr's line joins at {qr_line - 1.0:.1f} um", flush=True)

# tie trim's vss ring to apcore's Ctop bottom plate on Metal3
ring = trim.at(43.5, -17.235, 43.5, -17.235).center()
via("Metal1", "Metal3", ring.x, ring.y)
# land on the Metal5 rim below Ctop's MIM, clear of the MIM itself
mims = [mim.bbox().to_dtype(layout.dbu) for mim in db.Region(apcore.cell.begin_shapes_rec(layout.layer(36, 0))).each()]
ctop_rim = next(mim for mim in mims if mim.contains(db.DPoint(117.0, 80.0)))
ctop_tie = apcore.at(117.0, ctop_rim.bottom - 0.3, 117.0, ctop_rim.bottom - 0.3).center()
metal("Metal3", ring.x - 0.3, ctop_tie.y - 0.3, ring.x + 0.3, ring.y)
metal("Metal3", ring.x - 0.3, ctop_tie.y - 0.3, ctop_tie.x + 0.35, ctop_tie.y + 0.3)
via("Metal3", "Metal5", ctop_tie.x, ctop_tie.y)

macro.write()
