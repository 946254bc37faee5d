"""All-pass core layout"""

import klayout.db as db

import kit
from kit import snap

# Metal5 beyond a MIM (MIM.c), gaps between MIM footprints and the channel beside C3
MARGIN = 0.6
GAP = 1.0
CHANNEL = 2.0
# coil pads: TopMetal2 square and its via counts
PAD = 3.86
PAD_VIAS = {"vt1_columns": 3, "vt1_rows": 3, "vt2_columns": 2, "vt2_rows": 2}
# half the TopMetal1 square of a via stack
LANDING = 0.82

core = kit.Cell("apcore")
devices = core.devices
size, metal, shape, via = core.size, core.metal, core.shape, core.via


def mim(name, left, bottom):
    """Place a cmim by its Metal5 footprint; return footprint and TopMetal1 plate."""
    width, length = size(name, "w"), size(name, "l")
    instance = core.place("cmim", {"w": width * 1e-6, "l": length * 1e-6},
                          snap(left + MARGIN), snap(bottom + MARGIN))
    footprint = db.DBox(snap(left), snap(bottom), snap(left) + width + 2 * MARGIN,
                        snap(bottom) + length + 2 * MARGIN)
    return footprint, core.shapes(instance, "TopMetal1")[0]


def resistor(name, x, y, rotation=0):
    """Place an rppd; return its two Metal1 heads, bottom or left first."""
    parameters = {"w": size(name, "w") * 1e-6, "l": size(name, "l") * 1e-6}
    instance = core.place("rppd", parameters, snap(x), snap(y), rotation)
    heads = core.shapes(instance, "Metal1", kit.PIN)
    if rotation:
        heads.sort(key=lambda box: box.center().x)
    return heads


def npn(name, x, y):
    """Place an npn13G2; return its collector, base and emitter pins and its outline."""
    instance = core.place("npn13G2", {"Nx": int(devices[name][1]["Nx"])}, snap(x), snap(y))
    base, collector = core.shapes(instance, "Metal1", kit.PIN)
    emitter = core.shapes(instance, "Metal2", kit.PIN)[0]
    return collector, base, emitter, instance.dbbox()


# place the large MIMs
# C3 takes the lower left corner. The right column holds Cc1, the core strip
# and Ctop, and the bias devices go above C3.
c3, c3_plate = mim("XC3", 0, 0)
column = c3.right + CHANNEL
column_width = max(size("XCtop", "w"), size("XCc1", "w")) + 2 * MARGIN
cc1, cc1_plate = mim("XCc1", column + column_width - size("XCc1", "w") - 2 * MARGIN, 0)
strip = cc1.top + GAP

# place Qrep and Q1 side by side, bases towards Cc1
# An npn13G2 grows to the right with Nx, so Q1 reaches as far left of its
# origin as Qrep does.
row = strip + 4.8
qrep_x = column + 9.9
qrep_collector, qrep_base, qrep_emitter, qrep_outline = npn("XQrep", qrep_x, row)
q1_x = qrep_outline.right + 0.4 + (qrep_x - qrep_outline.left)
q1_collector, q1_base, q1_emitter, q1_outline = npn("XQ1", q1_x, row)

# place R2 over Q1, then R1 and Rrep beside it
# SalBlock reaches 0.2 um past each body and neighbours need 0.42 um (Sal.b).
resistor_y = q1_outline.top + 0.92
r2_left = q1_collector.center().x - size("XR2", "w") / 2
r2_out, r2_top = resistor("XR2", r2_left, resistor_y)
r1_left = r2_left - size("XR1", "w") - 1.0
r1_emit, r1_vss = resistor("XR1", r1_left, resistor_y)
rrep_left = r1_left - size("XRrep", "w") - 1.0
rrep_emit, rrep_vss = resistor("XRrep", rrep_left, resistor_y)

# place Ctop above the resistor row and C1
la_top = strip + 2.9
c1_top = la_top + 1.6 + size("XC1", "l") + 2 * MARGIN
top_via_y = r2_top.top + 0.9
ctop_bottom = max(max(r1_vss.top, rrep_vss.top) + 2.6, top_via_y + 1.2, c1_top + 1.0)
ctop, ctop_plate = mim("XCtop", column, ctop_bottom)

# join la: Cc1 bottom plate, Q1 base, Rbase and the coil pad
rbase_rep, rbase_la = resistor("XRbase", qrep_base.center().x + 1.7, strip + 0.3, 90)
base_via = db.DPoint(q1_base.center().x, q1_base.bottom - 1.05)
via("Metal1", "Metal5", base_via.x, base_via.y)
metal("Metal1", base_via.x - 0.35, base_via.y, base_via.x + 0.35, q1_base.top)
metal("Metal5", base_via.x - 0.6, cc1.top - 0.1, base_via.x + 0.6, base_via.y + 0.305)
rbase_via = db.DPoint(rbase_la.center().x + 0.15, rbase_la.center().y)
via("Metal1", "Metal5", rbase_via.x, rbase_via.y)
metal("Metal5", rbase_via.x - 0.6, cc1.top - 0.1, rbase_via.x + 0.6, rbase_via.y + 0.305)
pad_x = column + column_width - PAD / 2
la_pad = db.DPoint(pad_x, snap(cc1_plate.top + 1.7 + PAD / 2))
via("Metal5", "TopMetal2", la_pad.x, la_pad.y, **PAD_VIAS)
metal("Metal5", la_pad.x - 1.15, cc1.top - 0.1, la_pad.x + 1.15, la_pad.y)

# join rep: Qrep collector and base, Rbase
strap_x = qrep_base.left - 1.3
metal("Metal1", strap_x, qrep_base.bottom, strap_x + 0.3, qrep_collector.top)
metal("Metal1", strap_x, qrep_base.bottom, qrep_base.left + 0.1, qrep_base.top)
metal("Metal1", strap_x, qrep_collector.bottom, qrep_collector.left + 0.1, qrep_collector.top)
metal("Metal1", rbase_rep.left, rbase_rep.bottom, rbase_rep.right, qrep_base.top)

# join Qrep emitter to Rrep
metal("Metal2", rrep_emit.left - 0.15, qrep_emitter.bottom + 0.4, qrep_emitter.left + 0.5,
      qrep_emitter.top - 0.4)
metal("Metal2", rrep_emit.left - 0.15, qrep_emitter.bottom + 0.4, rrep_emit.right + 0.2,
      rrep_emit.top + 0.08)
via("Metal1", "Metal2", rrep_emit.center().x, rrep_emit.center().y, vn_columns=1, vn_rows=1)

# join emit: Q1 emitter, R1 and C2 over Metal3
# C2 sits under Ctop and shares its bottom plate. Its MIM stops 1.75 um short
# of Ctop's TopMetal1, because the PCell's plate can overhang the MIM a little
# and the plates need 1.64 um (TM1.b).
c2_bottom = ctop_plate.bottom - 1.75 - size("XC2", "l") - MARGIN
c2, c2_plate = mim("XC2", r1_left + 4.8, c2_bottom)
metal("Metal5", c2.left, c2.top - 0.2, c2.right, ctop.bottom + 0.1)
emit_via = db.DPoint(q1_emitter.left + 0.5, q1_emitter.center().y)
via("Metal2", "Metal3", emit_via.x, emit_via.y)
r1_via = db.DPoint(r1_emit.right - 0.4, r1_emit.center().y)
via("Metal1", "Metal3", r1_via.x, r1_via.y)
c2_via = db.DPoint(c2_plate.center().x, c2.bottom - 0.6)
via("Metal3", "TopMetal1", c2_via.x, c2_via.y)
metal("Metal3", emit_via.x - 0.3, emit_via.y, emit_via.x + 0.3, r1_via.y + 0.3)
metal("Metal3", c2_via.x - 0.3, r1_via.y - 0.3, emit_via.x + 0.3, r1_via.y + 0.3)
metal("Metal3", c2_via.x - 0.3, r1_via.y - 0.3, c2_via.x + 0.3, c2_via.y)
# widen C2's plate, which is narrower than TopMetal1 may be (TM1.a)
metal("TopMetal1", c2_plate.center().x - LANDING, c2_via.y - LANDING,
      c2_plate.center().x + LANDING, c2_plate.top)

# join out: Q1 collector, R2 and C1 top plate
c1, c1_plate = mim("XC1", q1_outline.right + 0.4, la_top + 1.6)
metal("Metal1", q1_collector.center().x - 1.4, q1_collector.bottom, q1_collector.center().x + 1.4,
      r2_out.top)
out_via = db.DPoint(c1.left - 1.3, q1_collector.center().y)
metal("Metal1", q1_collector.right - 0.1, q1_collector.bottom, out_via.x, q1_collector.top)
via("Metal1", "TopMetal1", out_via.x, out_via.y)
metal("TopMetal1", out_via.x - LANDING, out_via.y - LANDING, c1_plate.left + 1.64,
      max(out_via.y + LANDING, c1_plate.bottom + 1.64))

# join lb: C1 bottom plate to the coil pad
lb_pad = db.DPoint(pad_x, snap(la_pad.y + PAD + 2.1))
via("Metal5", "TopMetal2", lb_pad.x, lb_pad.y, **PAD_VIAS)
metal("Metal5", c1.right - 0.1, lb_pad.y - 1.1, lb_pad.x, lb_pad.y + 1.05)

# join top: R2 to Ctop top plate
top_vias = [r2_top.left + 1.6, r2_top.center().x, r2_top.right - 1.6]
for x in top_vias:
    via("Metal1", "TopMetal1", x, top_via_y)
metal("Metal1", r2_top.left, r2_top.bottom, r2_top.right, top_via_y + 0.31)
metal("TopMetal1", top_vias[0] - LANDING, top_via_y - LANDING, top_vias[-1] + LANDING,
      ctop_plate.bottom + 0.8)

# tie R1, Rrep and a substrate tap to Ctop bottom plate
vss_top = max(r1_vss.top, rrep_vss.top)
metal("Metal5", rrep_vss.left - 0.6, min(c2.bottom, vss_top), c2.left + 0.1, ctop.bottom + 0.1)
r1_vss_via = db.DPoint(r1_vss.left + 2.0, r1_vss.top + 0.6)
via("Metal1", "Metal5", r1_vss_via.x, r1_vss_via.y)
rrep_vss_via = db.DPoint(rrep_vss.center().x, rrep_vss.top + 0.3)
via("Metal1", "Metal5", rrep_vss_via.x, rrep_vss_via.y)
strip_tap = db.DPoint(r1_vss.left + 0.05, vss_top + 0.7)
core.place("ptap1", {}, snap(strip_tap.x), snap(strip_tap.y))
metal("Metal1", rrep_vss_via.x - 0.35, strip_tap.y + 0.05, r1_vss_via.x + 0.35, strip_tap.y + 0.45)
for head, link in ((rrep_vss, rrep_vss_via), (r1_vss, r1_vss_via)):
    metal("Metal1", link.x - 0.35, head.bottom, link.x + 0.35, strip_tap.y + 0.45)

# place R3 on C3 bottom plate, its vss head on Ctap's
band = c3.top + GAP
r3_rail, r3_vss = resistor("XR3", 1.0, band + 0.6)
metal("Metal5", r3_rail.left, c3.top - 0.2, r3_rail.right, r3_rail.center().y + 0.3)
ctap, ctap_plate = mim("XCtap", 1.0, r3_vss.top + 0.6)
metal("Metal5", r3_vss.left, r3_vss.center().y + 0.25, r3_vss.right, ctap.bottom + 0.1)
x = r3_rail.left + 1.0
while x < r3_rail.right - 0.5:
    via("Metal1", "Metal5", x, r3_rail.center().y)
    via("Metal1", "Metal5", x, r3_vss.center().y + 0.3)
    metal("Metal1", x - 0.35, r3_vss.bottom, x + 0.35, r3_vss.center().y + 0.6)
    x += 2.5

# place Rtop between its feed pad and Ctop top plate
# The two heads are 1 um apart, less than TopMetal1 spacing, so the top head
# is carried up on Metal1 before it climbs. The feed head's landing keeps
# 1.7 um from C3's plate, and runs left to a pad clear of the top bar.
rtop_feed, rtop_top = resistor("XRtop", c3.right - 4.2 - size("XRtop", "w"), band + 1.2)
top_bar_y = rtop_top.top + 2.3
metal("Metal1", rtop_top.left, rtop_top.bottom, rtop_top.right, top_bar_y + 0.31)
x = rtop_feed.left + 1.0
while x < rtop_feed.right - 0.5:
    via("Metal1", "TopMetal1", x, rtop_feed.center().y)
    via("Metal1", "TopMetal1", x, top_bar_y)
    x += 3.0
feed_landing = db.DBox(rtop_feed.left - 10.0, rtop_feed.center().y - LANDING, rtop_feed.right,
                       rtop_feed.center().y + LANDING)
metal("TopMetal1", feed_landing.left, feed_landing.bottom, feed_landing.right, feed_landing.top)
feed_pad = db.DBox(feed_landing.left, feed_landing.bottom, feed_landing.left + 5.0,
                   feed_landing.bottom + 5.0)
metal("TopMetal1", feed_pad.left, feed_pad.bottom, feed_pad.right, feed_pad.top)
metal("TopMetal1", rtop_top.left + 0.2, top_bar_y - LANDING, ctop_plate.left + 1.0,
      top_bar_y + LANDING)

# place Mp1 and Mp2 side by side in one n-well
# The PCell leaves its gates bare, so a poly strap with contacts joins them.
mirror_x, mirror_y = ctap.right + 10.0, band + 5.3
fingers = int(devices["XMp1"][1]["ng"])
finger = size("XMp1", "w") / fingers
pitch = size("XMp1", "l") + 0.38
spread = fingers * pitch + 1.5
for index, name in enumerate(("XMp1", "XMp2")):
    parameters = {"w": size(name, "w") * 1e-6, "l": size(name, "l") * 1e-6,
                  "ng": int(devices[name][1]["ng"])}
    core.place("pmos", parameters, snap(mirror_x + index * spread), snap(mirror_y))
well_tap = mirror_x + 2 * spread
core.place("ntap1", {"w": 1e-6, "l": 1e-6}, snap(well_tap), snap(mirror_y))
shape(31, 0, mirror_x - 0.6, mirror_y - 0.6, well_tap + 1.6, mirror_y + finger + 1.7)

# strap sources and the well tap to vdd, drains above
source_bottom = mirror_y - 0.5
drain_bottom = mirror_y + finger + 0.25
metal("Metal1", mirror_x + 0.07, source_bottom, well_tap + 0.92, source_bottom + 0.25)
metal("Metal1", well_tap + 0.08, source_bottom, well_tap + 0.92, mirror_y + 0.5)
drains = []
for device in range(2):
    left = mirror_x + device * spread
    for stripe in range(fingers + 1):
        x = left + 0.07 + stripe * pitch
        if stripe % 2:
            metal("Metal1", x, mirror_y + finger, x + 0.16, drain_bottom)
        else:
            metal("Metal1", x, source_bottom, x + 0.16, mirror_y)
    drains.append((left + 0.07 + pitch, left + 0.23 + (fingers - 1) * pitch))
for left, right in drains:
    metal("Metal1", left, drain_bottom, right, drain_bottom + 0.25)
vdd_via = db.DPoint(mirror_x + spread - 0.6, c3.top + 1.7)
via("Metal1", "TopMetal1", vdd_via.x, vdd_via.y)
metal("Metal1", vdd_via.x - 0.35, vdd_via.y, vdd_via.x + 0.35, source_bottom + 0.25)
metal("TopMetal1", vdd_via.x - LANDING, c3_plate.top - 0.4, vdd_via.x + LANDING,
      vdd_via.y + LANDING)

# strap the gates and tie Mp1 as the diode
gate_left = mirror_x + 0.34
gate_right = mirror_x + spread + (fingers - 1) * pitch + 0.34 + size("XMp2", "l")
shape(5, 0, gate_left, mirror_y + finger + 0.18, gate_right, mirror_y + finger + 1.4)
contact_y = mirror_y + finger + 1.05
x = gate_left + 0.2
while x + 0.16 < gate_right - 0.2:
    shape(6, 0, x, contact_y, x + 0.16, contact_y + 0.16)
    x += 0.5
gate_bar = (contact_y - 0.05, contact_y + 0.21)
metal("Metal1", gate_left, gate_bar[0], gate_right, gate_bar[1])
link_x = mirror_x + fingers * pitch + 0.25
metal("Metal1", drains[0][0], drain_bottom, link_x + 0.25, drain_bottom + 0.25)
metal("Metal1", link_x, drain_bottom, link_x + 0.25, gate_bar[1])

# place Qsink between Ctap and the mirror, collector on the gate line
qsink_collector, qsink_base, qsink_emitter, _ = npn("XQsink", ctap.right + 4.0, band + 8.8)
metal("Metal1", qsink_collector.right - 0.5, qsink_collector.bottom, qsink_collector.right,
      gate_bar[1])
metal("Metal1", qsink_collector.right - 0.5, gate_bar[0], gate_left + 0.2, gate_bar[1])

# join tap: Rtap, Ctap top plate and Qsink base
rtap_tap, rtap_vt = resistor("XRtap", size("XRtap", "l") + 2.6, band + 20.4, 90)
tap_via = db.DPoint(ctap.right + 0.7, qsink_base.center().y)
via("Metal1", "TopMetal1", tap_via.x, tap_via.y)
metal("TopMetal1", ctap_plate.right - 1.0, tap_via.y - LANDING, tap_via.x + LANDING,
      tap_via.y + LANDING)
metal("Metal1", tap_via.x, qsink_base.bottom, qsink_base.left + 0.1, qsink_base.top)
feed_via = db.DPoint(rtap_tap.center().x + 0.2, ctap.top + 1.5)
via("Metal1", "TopMetal1", feed_via.x, feed_via.y)
metal("TopMetal1", feed_via.x - LANDING, ctap_plate.top - 1.0, feed_via.x + LANDING,
      feed_via.y + LANDING)
metal("Metal1", feed_via.x - 0.35, feed_via.y, feed_via.x + 0.35, rtap_tap.top)
metal("Metal1", rtap_tap.left, rtap_tap.bottom, feed_via.x + 0.35, rtap_tap.top)

# tie Qsink emitter, a substrate tap and Ctap over Metal3 to Ctop bottom plate
bias_tap = db.DPoint(qsink_emitter.center().x - 0.39, qsink_collector.top + 3.2)
core.place("ptap1", {}, snap(bias_tap.x), snap(bias_tap.y))
vss_line = bias_tap.y + 3.0
metal("Metal2", qsink_emitter.center().x - 0.35, qsink_emitter.bottom,
      qsink_emitter.center().x + 0.35, vss_line)
via("Metal1", "Metal2", bias_tap.x + 0.39, bias_tap.y + 0.39)
via("Metal2", "Metal3", qsink_emitter.center().x, vss_line)
ctap_vss = db.DPoint(ctap.right - 0.2, ctap.top - 0.2)
via("Metal3", "Metal5", ctap_vss.x, ctap_vss.y)
metal("Metal3", ctap_vss.x - 0.35, ctap_vss.y, ctap_vss.x + 0.35, vss_line + 0.4)
ctop_vss = db.DPoint(column - 0.4, vss_line)
via("Metal3", "Metal5", ctop_vss.x, ctop_vss.y)
metal("Metal5", ctop_vss.x - 0.35, ctop_vss.y - 0.4, column + 0.1, ctop_vss.y + 0.4)
metal("Metal3", ctap_vss.x - 0.35, vss_line - 0.4, ctop_vss.x + 0.35, vss_line + 0.4)

# run rep from Mp2 drain down the channel to Rbase
rep_start = db.DPoint(drains[1][0] + 0.5, drain_bottom + 0.125)
via("Metal1", "Metal2", rep_start.x, rep_start.y, vn_columns=1, vn_rows=1)
channel_x = c3.right + CHANNEL / 2
rep_y = rbase_rep.center().y
metal("Metal2", rep_start.x - 0.2, rep_start.y - 0.175, channel_x + 0.35, rep_start.y + 0.175)
metal("Metal2", channel_x - 0.35, rep_y - 0.25, channel_x + 0.35, rep_start.y + 0.175)
metal("Metal2", channel_x - 0.35, rep_y - 0.25, rbase_rep.right, rep_y + 0.25)
via("Metal1", "Metal2", rbase_rep.center().x, rep_y, vn_columns=1, vn_rows=1)

# label the ports
core.label("TopMetal1", "vdd", c3.center().x - 2, c3.center().y - 2, c3.center().x + 2,
           c3.center().y + 2)
core.label("TopMetal1", "feed", feed_pad.left + 0.5, feed_pad.bottom + 0.5, feed_pad.right - 0.5,
           feed_pad.top - 0.5)
core.label("TopMetal1", "in", cc1.center().x - 2, cc1.center().y - 2, cc1.center().x + 2,
           cc1.center().y + 2)
core.label("TopMetal1", "out", c1_plate.left + 0.5, c1_plate.bottom + 0.5, c1_plate.right - 0.5,
           c1_plate.top - 0.5)
for name, pad in (("la", la_pad), ("lb", lb_pad)):
    core.label("TopMetal2", name, pad.x - 1.5, pad.y - 1.5, pad.x + 1.5, pad.y + 1.5)
core.label("Metal1", "vss", bias_tap.x + 0.14, bias_tap.y + 0.14, bias_tap.x + 0.64,
           bias_tap.y + 0.64)
core.label("Metal1", "vt", rtap_vt.left, rtap_vt.bottom, rtap_vt.right, rtap_vt.top)

core.write()
