"""Bias reference layout"""

import klayout.db as db

import kit
from kit import snap

# half the TopMetal1 square of a via stack
LANDING = 0.82
# gap between device outlines
SPACE = 1.5

bias = kit.Cell("bias")
devices = bias.devices
size, metal, shape, via = bias.size, bias.metal, bias.shape, bias.via


def resistor(name, x, y):
    """Place an upright rppd; return its bottom and top Metal1 heads."""
    parameters = {"w": size(name, "w") * 1e-6, "l": size(name, "l") * 1e-6}
    instance = bias.place("rppd", parameters, snap(x), snap(y))
    return bias.shapes(instance, "Metal1", kit.PIN)


# place Ccomp in the lower left corner, its Metal5 footprint from the origin
# The cmim PCell draws Metal5 0.6 um beyond its MIM on every side.
ccomp = bias.place("cmim", {"w": size("XCcomp", "w") * 1e-6, "l": size("XCcomp", "l") * 1e-6},
                   0.6, 0.6)
ccomp_bottom = bias.shapes(ccomp, "Metal5")[0]
ccomp_top = bias.shapes(ccomp, "TopMetal1")[0]

# place Qr unrotated beside Ccomp, as the sinks are placed
column = ccomp_bottom.right + 1.3
qr_x, qr_y = column + 6.0, 3.35
qr = bias.place("npn13G2", {"Nx": int(devices["XQr"][1]["Nx"])}, qr_x, qr_y)
qr_base, qr_collector = bias.shapes(qr, "Metal1", kit.PIN)
qr_emitter = bias.shapes(qr, "Metal2", kit.PIN)[0]
qr_outline = qr.dbbox()

# place Rbase upright between Ccomp and Qr, its lower head level with the base
rbase_x = column + 0.2
rbase_y = qr_base.center().y + 0.28
rbase_qbase, rbase_vt = resistor("XRbase", rbase_x, rbase_y)
metal("Metal1", rbase_qbase.left, qr_base.bottom, qr_base.left + 0.1, qr_base.top)

# place the substrate tie right of Qr
# The tie's Metal1 is the vss pin, so the emitter current reaches it through
# one Metal2 strap and one Via1 array, and no other current shares them.
tie_size = 2.0
tie_x = qr_outline.right + 0.65
tie_y = snap(qr_emitter.center().y - tie_size / 2)
tie = bias.place("ptap1", {"w": tie_size * 1e-6, "l": tie_size * 1e-6}, tie_x, tie_y)
tie_metal = bias.shapes(tie, "Metal1", kit.PIN)[0]

# tie Qr emitter to the substrate tie over a Via1 array
# vss drop from Qr emitter to the vss pin, at 0.2 mA:
#   Metal2 strap, 3.4 um long and 1.56 um wide, 2.2 squares at 88 mohm: 0.19 ohm
#   Via1 array, 12 cuts at 9 ohm in parallel: 0.75 ohm
#   0.94 ohm in all, 0.19 mV
array = tie_metal.center()
via("Metal1", "Metal2", array.x, array.y, vn_columns=4, vn_rows=3)
metal("Metal2", qr_emitter.right - 0.2, qr_emitter.bottom, array.x, qr_emitter.top)

# place XMh above Qr with its gate strap below the fingers
fingers = int(devices["XMh"][1]["ng"])
finger = size("XMh", "w") / fingers
length = size("XMh", "l")
pitch = length + 0.38
helper_x = column + 3.0
helper_y = snap(qr_outline.top + 2.5)
bias.place("pmos", {"w": size("XMh", "w") * 1e-6, "l": length * 1e-6, "ng": fingers},
           helper_x, helper_y)

# place the n-well tap beside XMh and draw one n-well over both
# The rules grow nBuLay into every n-well 1 um inside its edge, so the well
# reaches 1 um past the tap's own nBuLay and the two merge without a neck.
well_x = snap(helper_x + fingers * pitch + 0.38 + 1.3)
well_y = snap(helper_y + finger / 2 - 0.5)
bias.place("ntap1", {"w": 1e-6, "l": 1e-6}, well_x, well_y)
shape(31, 0, helper_x - 0.31, helper_y - 0.31, well_x + 2.3, helper_y + finger + 0.31)

# strap the gates under the fingers
gate_left = helper_x + 0.34
gate_right = helper_x + (fingers - 1) * pitch + 0.34 + length
shape(5, 0, gate_left, helper_y - 1.4, gate_right, helper_y - 0.18)
contact_y = helper_y - 1.21
x = gate_left + 0.2
while x + 0.16 < gate_right - 0.2:
    shape(6, 0, x, contact_y, x + 0.16, contact_y + 0.16)
    x += 0.5
gate_bar = (contact_y - 0.05, contact_y + 0.21)

# strap the drains below the fingers and the sources above
drain_bar = (helper_y - 0.5, helper_y - 0.25)
source_bar = (helper_y + finger + 0.25, helper_y + finger + 0.5)
for stripe in range(fingers + 1):
    x = helper_x + 0.07 + stripe * pitch
    if stripe % 2:
        metal("Metal1", x, drain_bar[0], x + 0.16, helper_y)
    else:
        metal("Metal1", x, helper_y + finger, x + 0.16, source_bar[1])
drain_right = helper_x + 0.23 + (fingers - 1) * pitch
metal("Metal1", column + 1.6, drain_bar[0], drain_right, drain_bar[1])
metal("Metal1", helper_x + 0.07, source_bar[0], well_x + 0.92, source_bar[1])
metal("Metal1", well_x + 0.08, well_y + 0.03, well_x + 0.92, source_bar[1])

# join iref: Qr collector, XMh gates and Ccomp top plate
iref_x = qr_outline.right + 0.4
metal("Metal1", gate_left, gate_bar[0], iref_x + 0.35, gate_bar[1])
metal("Metal1", qr_collector.center().x - 0.3, qr_collector.bottom, qr_collector.center().x + 0.3,
      gate_bar[1])
iref_y = (gate_bar[0] + gate_bar[1]) / 2
via("Metal1", "TopMetal1", iref_x, iref_y)
metal("TopMetal1", ccomp_top.right - 1.0, iref_y - LANDING, iref_x + LANDING, iref_y + LANDING)

# tie XMh drains through Metal5 to Ccomp bottom plate
drain_via = db.DPoint(column + 2.0, (drain_bar[0] + drain_bar[1]) / 2)
via("Metal1", "Metal5", drain_via.x, drain_via.y)
metal("Metal5", ccomp_bottom.right - 0.4, drain_via.y - 0.4, drain_via.x + 0.35, drain_via.y + 0.4)

# tie Ccomp bottom plate to the substrate tie along the lower edge
plate_via = db.DPoint(array.x, tie_metal.bottom - 1.2)
metal("Metal1", array.x - 0.35, plate_via.y, array.x + 0.35, tie_metal.bottom + 0.1)
via("Metal1", "Metal5", plate_via.x, plate_via.y)
metal("Metal5", ccomp_bottom.right - 0.4, plate_via.y - 0.4, plate_via.x + 0.35, plate_via.y + 0.4)

# place Rpull above XMh, its lower head on the source strap
rpull_vt, rpull_vdd = resistor("XRpull", helper_x + 1.0, source_bar[1] + 1.5)
metal("Metal1", rpull_vt.left, source_bar[0], rpull_vt.right, rpull_vt.top)

# run vt from the top of Rbase down to the source strap
vt_x = column + 2.0
metal("Metal1", rbase_vt.left, rbase_vt.bottom, vt_x + 0.4, rbase_vt.top)
metal("Metal1", vt_x, source_bar[0], vt_x + 0.4, rbase_vt.top)
metal("Metal1", vt_x, source_bar[0], helper_x + 0.23, source_bar[1])

# label the ports
centre = ccomp_top.center()
bias.label("TopMetal1", "iref", centre.x - 2.0, centre.y - 2.0, centre.x + 2.0, centre.y + 2.0)
bias.label("Metal1", "vss", tie_metal.left, tie_metal.bottom, tie_metal.right, tie_metal.top)
middle = (rbase_vt.top + source_bar[1]) / 2
bias.label("Metal1", "vt", vt_x, middle - 0.5, vt_x + 0.4, middle + 0.5)
metal("Metal1", rpull_vdd.left, rpull_vdd.bottom, rpull_vdd.right, rpull_vdd.top + 1.0)
bias.label("Metal1", "vdd", rpull_vdd.left, rpull_vdd.top, rpull_vdd.right, rpull_vdd.top + 1.0)

bias.write()
