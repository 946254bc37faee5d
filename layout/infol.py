"""Input follower layout"""

import kit
from kit import snap

# Metal5 rim that the cmim PCell draws around its MIM, and the gap between MIMs
MARGIN = 0.6
GAP = 1.0
SPACE = 1.5
# half the TopMetal1 square of a via stack
LANDING = 0.82
# Via2 to Via4 cuts and their pitch, TopVia1 cuts and theirs
CUT, PITCH = 0.19, 0.41
TOP_CUT, TOP_PITCH = 0.42, 0.84

cell = kit.Cell("infol")
devices = cell.devices
size, metal, via = cell.size, cell.metal, cell.via


def metres(name, key):
    """A device parameter in metres, without float residue (19.0u reads 1.8999999999999998e-05)."""
    return round(kit.metres(devices[name][1][key]), 12)


def mim(name, left, bottom):
    """Place a cmim by its Metal5 footprint; return footprint and TopMetal1 plate."""
    width, length = size(name, "w"), size(name, "l")
    instance = cell.place("cmim", {"w": metres(name, "w"), "l": metres(name, "l")},
                          snap(left + MARGIN), snap(bottom + MARGIN))
    footprint = kit.db.DBox(snap(left), snap(bottom), snap(left) + width + 2 * MARGIN,
                            snap(bottom) + length + 2 * MARGIN)
    return footprint, cell.shapes(instance, "TopMetal1")[0]


def resistor(name, x, y):
    """Place an rppd by its origin; return its two Metal1 heads, bottom first, and outline."""
    parameters = {"w": metres(name, "w"), "l": metres(name, "l")}
    instance = cell.place("rppd", parameters, snap(x), snap(y))
    bottom, top = cell.shapes(instance, "Metal1", kit.PIN)
    return bottom, top, instance.dbbox()


def head_centre(name):
    """Height of an rppd's top head centre over its origin."""
    return size(name, "l") + 0.28


def npn(name, x, y):
    """Place an npn13G2 unturned; return its base, collector and emitter bars and outline."""
    instance = cell.place("npn13G2", {"Nx": int(devices[name][1]["Nx"])}, snap(x), snap(y))
    base, collector = cell.shapes(instance, "Metal1", kit.PIN)
    emitter = cell.shapes(instance, "Metal2")[0]
    return base, collector, emitter, instance.dbbox()


def npn_variant(name):
    return cell.layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(devices[name][1]["Nx"])})


def cuts(layer, left, bottom, right, top, width, pitch):
    """An array of square cuts centred in a box, at most three rows; return the count."""
    # a fourth row would need the wider array spacing (V2.b1)
    return cell.cuts(layer, kit.db.DBox(left, bottom, right, top), width, pitch, rows=3)


# place the MIMs in a row, Ccol tallest at the right
# Ctap and Ccol both have their bottom plate on vss, so they sit side by side
# and their Metal5 joins across the gap.
cin, cin_plate = mim("XCin", 0, 0)
ctap, ctap_plate = mim("XCtap", cin.right + GAP, 0)
ccol, ccol_plate = mim("XCcol", ctap.right + GAP, 0)
metal("Metal5", ctap.right - 0.1, ctap.bottom, ccol.left + 0.1, ctap.top)

# place the sinks as a matched pair above Cin and Ctap
# Both are unturned, as Qr is in the bias cell, with 1 um between outlines.
sink_box = npn_variant("XQs1").dbbox()
sink_y = ctap.top + GAP - sink_box.bottom
base1, collector1, emitter1, outline1 = npn("XQs1", 4.0 - sink_box.left, sink_y)
base2, collector2, emitter2, outline2 = npn("XQs2", outline1.right + GAP - sink_box.left, sink_y)
centre = snap((emitter1.right + emitter2.left) / 2)

# place the follower above the pair, its emitter over the gap
follower = npn_variant("XQf")
follower_box = follower.dbbox()
follower_x = centre - cell.shapes(follower, "Metal2")[0].center().x
base, collector, emitter, outline = npn("XQf", follower_x,
                                        outline1.top + SPACE - follower_box.bottom)

# join out: sink collectors, follower emitter
# The collector bars are widened upwards into one Metal1 bus, so each sink's
# 2 mA does not run along a 0.44 um bar, and the Metal2 drop lands on it
# through a Via1 array.
bus_top = collector1.top + 1.1
metal("Metal1", collector1.left, collector1.bottom, collector2.right, bus_top)
drop_left, drop_right = centre - 1.05, centre + 1.05
metal("Metal2", drop_left, emitter1.top + 0.25, drop_right, emitter.top)
cuts("Via1", drop_left + 0.05, collector1.bottom + 0.3, drop_right - 0.05, bus_top - 0.05, CUT, PITCH)
cell.label("Metal2", "out", drop_left, emitter.bottom, drop_right, emitter.top)

# tie the sink emitters to vss over Via2 to TopVia1 arrays
# The vss drop from each sink emitter to the TopMetal1 vss pin over the gap is
# a hand figure, as the extraction holds no resistance. Each 18.5 um emitter bar
# carries 3 x 45 cuts of Via2, Via3 and Via4 (9 ohm / 135, 0.067 ohm a level,
# 0.20 ohm) and 2 x 22 TopVia1 cuts (2.2 ohm / 44, 0.05 ohm). The 2.2 um
# TopMetal1 band collects the current evenly along the bar and carries it 2.9 um
# past the bar's inner end to the pin, an effective 6.2 + 2.9 um or 4.1 squares
# at 18 mohm (0.075 ohm). The cuts of every level are spread along the bar, so
# Metal2 to Metal5 carry almost no current sideways. That is 0.33 ohm, or
# 0.65 mV at each sink's 2 mA, the same for both sinks.
for bar in (emitter1, emitter2):
    metal("Metal3", bar.left, bar.bottom, bar.right, bar.top)
    metal("Metal4", bar.left, bar.bottom, bar.right, bar.top)
    metal("Metal5", bar.left, bar.bottom, bar.right, bar.top)
    for layer in ("Via2", "Via3", "Via4"):
        count = cuts(layer, bar.left + 0.06, bar.bottom + 0.06, bar.right - 0.06, bar.top - 0.06,
                     CUT, PITCH)
    top_count = cuts("TopVia1", bar.left + 0.1, bar.bottom + 0.1, bar.right - 0.1, bar.top - 0.1,
                     TOP_CUT, TOP_PITCH)
    print(f"infol: {count} cuts a via level and {top_count} TopVia1 cuts on a sink emitter",
          flush=True)
band = kit.db.DBox(emitter1.left - 0.4, emitter1.bottom - 0.32, emitter2.right + 0.4, emitter1.top + 0.32)
metal("TopMetal1", band.left, band.bottom, band.right, band.top)
cell.label("TopMetal1", "vss", centre - 1.0, band.bottom + 0.2, centre + 1.0, band.top - 0.2)

# tie Ctap and Ccol bottom plates to the sink emitters on Metal5
for bar in (emitter1, emitter2):
    for x in (bar.left + 3.0, bar.right - 3.0):
        if ctap.left < x < ctap.right:
            metal("Metal5", x - 1.0, ctap.top - 0.1, x + 1.0, bar.bottom + 0.1)

# place a substrate tap beside the second sink, on the vss Metal5
tap_corner = kit.db.DPoint(outline2.right + 0.6, emitter2.center().y - 0.39)
substrate = cell.place("ptap1", {}, snap(tap_corner.x), snap(tap_corner.y))
contact = cell.shapes(substrate, "Metal1", kit.PIN)[0]
via("Metal1", "Metal5", contact.center().x, contact.center().y)
metal("Metal5", emitter2.right - 0.5, emitter2.bottom, contact.center().x + 0.35, emitter2.top)
cell.label("Metal1", "vss", contact.left, contact.bottom, contact.right, contact.top)

# join tap: sink bases, Rtap and Ctap top plate
metal("Metal1", base1.left, base1.bottom, base2.right, base1.top)
tap_via = kit.db.DPoint(snap(ctap_plate.right - LANDING), snap(ctap.top + 1.0))
via("Metal1", "TopMetal1", tap_via.x, tap_via.y)
metal("TopMetal1", tap_via.x - LANDING, ctap_plate.top - 1.0, tap_via.x + LANDING, tap_via.y)
link_x = tap_via.x + 0.35
metal("Metal1", base2.right - 0.1, base2.bottom, link_x, base2.top)
metal("Metal1", link_x - 0.6, tap_via.y - 0.31, link_x, base2.top)
rtap_tap, rtap_vt, rtap = resistor("XRtap", link_x + 0.6, tap_via.y + 0.28)
metal("Metal1", link_x - 0.6, rtap_tap.bottom, rtap_tap.right, rtap_tap.top)
metal("Metal1", rtap_vt.left, rtap_vt.bottom, rtap_vt.right, rtap_vt.top + 1.5)
cell.label("Metal1", "vt", rtap_vt.left, rtap_vt.top + 0.5, rtap_vt.right, rtap_vt.top + 1.5)

# place the stopper left of the follower, its top head level with the base bar
rstop_x = outline.left - 1.2 - size("XRstop", "w")
rstop_base, rstop_qbase, rstop = resistor("XRstop", rstop_x, base.center().y - head_centre("XRstop"))
metal("Metal1", rstop_qbase.right - 0.1, base.bottom, base.left + 0.1, base.top)

# place the base bias resistor upright at the left edge, above Cin
rbias_base, rbias_vdd, rbias = resistor("XRbias", 0.8, cin.top + 1.0)

# join base: Cin bottom plate, Rbias and Rstop over Metal3
cin_via = rbias_base.center()
via("Metal1", "Metal5", cin_via.x, cin_via.y)
metal("Metal5", cin_via.x - 0.35, cin.top - 0.1, cin_via.x + 0.35, cin_via.y)
rstop_via = rstop_base.center()
via("Metal1", "Metal3", rstop_via.x, rstop_via.y)
riser = outline1.left - 1.3
metal("Metal3", cin_via.x - 0.35, cin_via.y - 0.3, riser + 0.3, cin_via.y + 0.3)
metal("Metal3", riser - 0.3, cin_via.y - 0.3, riser + 0.3, rstop_via.y + 0.3)
metal("Metal3", riser - 0.3, rstop_via.y - 0.3, rstop_via.x + 0.35, rstop_via.y + 0.3)

# place Rcol right of the follower, its collector head at the bottom
rcol_collector, rcol_vdd, rcol = resistor("XRcol", outline.right + 1.2, collector.top + 0.43)

# join collector: follower collector bar, Rcol and Ccol top plate
metal("Metal1", collector.left, collector.bottom, collector.right, rcol_collector.top)
# The stack stands over the Ccol plate, past the end of the vdd rail, so the
# TopMetal1 drop onto the plate has no narrow flange.
strap_bottom = emitter.top + 0.35
collector_via = kit.db.DPoint(snap(ccol_plate.left + LANDING), snap(strap_bottom + 0.31))
metal("Metal1", collector.right - 0.4, strap_bottom, collector_via.x + 0.35, rcol_collector.top)
via("Metal1", "TopMetal1", collector_via.x, collector_via.y)
metal("TopMetal1", ccol_plate.left, ccol_plate.top - 0.5, ccol_plate.left + 2 * LANDING,
      collector_via.y + LANDING)

# join vdd: Rcol and Rbias to a TopMetal1 rail along the top edge
rail_y = snap(max(rbias_vdd.top, rcol_vdd.top) + 0.5)
metal("Metal1", rcol_vdd.left, rcol_vdd.bottom, rcol_vdd.right, rail_y + 0.31)
metal("Metal1", rbias_vdd.left, rbias_vdd.bottom, rbias_vdd.right, rail_y + 0.31)
via("Metal1", "TopMetal1", rbias_vdd.center().x, rail_y)
x = rcol_vdd.left + 1.0
while x < rcol_vdd.right - 0.5:
    via("Metal1", "TopMetal1", x, rail_y)
    x += 3.0
metal("TopMetal1", rbias_vdd.center().x - LANDING, rail_y - LANDING, rcol_vdd.right,
      rail_y + LANDING)
middle = rcol_vdd.center().x
cell.label("TopMetal1", "vdd", middle - 1.0, rail_y - 0.6, middle + 1.0, rail_y + 0.6)

# label in on the Cin top plate
middle = cin_plate.center()
cell.label("TopMetal1", "in", middle.x - 2.0, middle.y - 2.0, middle.x + 2.0, middle.y + 2.0)

cell.write()
