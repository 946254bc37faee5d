"""Equalizing amplifier layout"""

import math

import klayout.db as db

import kit
from kit import snap

# outline height, rails and signal pins, as the macro has them
HEIGHT = 173.49
VDD_RAIL = (0.0, 6.0)
VSS_RAIL = (7.64, 13.64)
IO_Y = 160.56
# clearance to the outline, Metal5 rim of a cmim, margin inside a rim, and the
# gap between two rims, which M5.f asks of wide Metal5 beside wide Metal5
EDGE = 0.6
RIM = 0.6
GAP = 0.3
ROW_GAP = 0.6
# spacing between nets on TopMetal1 (TM1.b) and on TopMetal2 (TM2.b)
TOP_SPACE = 1.64
PAD_SPACE = 2.1
# rppd stripes: pitch with merged implants, pitch between stripes of different
# length, outline beyond the body, and head centre inside the outline
PITCH = 0.86
APART = 1.4
OUTLINE = 0.61
HEAD = 0.33
# riser that takes the far heads of a split resistor down to its switch
RISER = 1.6
# width of the vss strap, under the 5 um beyond which TM2.bR asks for 5 um of space
STRAP = 5.0

# gain branches, left to right: MIM, split resistor under it, switch that feeds its top plate
BRANCHES = (("XCb", "XRbr", "XMb"), ("XCc", "XRcc", "XMd"), ("XCa", "XRa", "XMa"))

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut, pitch across and along the rows, and metal margin of the array above each
# metal; Via1 to Via4 rows keep the wider array spacing (Vn.b1), which one
# direction of a large array needs, and the cuts along a row the plain one
ARRAYS = {"Metal1": ("Via1", 0.19, 0.41, 0.48, 0.06), "Metal2": ("Via2", 0.19, 0.41, 0.48, 0.06),
          "Metal3": ("Via3", 0.19, 0.41, 0.48, 0.06), "Metal4": ("Via4", 0.19, 0.41, 0.48, 0.06),
          "Metal5": ("TopVia1", 0.42, 0.84, 0.84, 0.45), "TopMetal1": ("TopVia2", 0.9, 1.96, 1.96, 0.5)}
GATPOLY, CONT, ACTIV = 5, 6, 1

cell = kit.Cell("eqamp")
devices = cell.devices
metal = cell.metal


def um(name, key):
    """A device size in um on the 5 nm grid, which every drawn edge must keep."""
    return snap(cell.size(name, key))


def metres(value):
    return round(value * 1e-6, 12)


def box(left, bottom, right, top):
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


def rect(layer, area):
    metal(layer, area.left, area.bottom, area.right, area.top)


def array(lower, area):
    """Cuts from one metal to the next, centred in an area; return the count."""
    name, width, across, along, margin = ARRAYS[lower]
    inner = area.enlarged(-margin, -margin)
    if min(inner.width(), inner.height()) < width:
        raise ValueError(f"no room for {name} in {area}")
    return cell.cuts(name, inner, width, across, row_pitch=along)


def stack(area, bottom, top):
    """Every metal from bottom to top over an area, joined by full arrays; return the cuts a level."""
    first, last = METALS.index(bottom), METALS.index(top)
    for layer in METALS[first:last + 1]:
        rect(layer, area)
    return [array(layer, area) for layer in METALS[first:last]]


def strip(area, bottom, top, keep_out=()):
    """Plates from bottom to top over an area, with arrays only beside the keep_out boxes.

    A box in keep_out takes its own stack, so that no two arrays overlap.
    """
    first, last = METALS.index(bottom), METALS.index(top)
    for layer in METALS[first:last + 1]:
        rect(layer, area)
    edges = [area.left]
    for other in sorted(keep_out, key=lambda other: other.left):
        edges += [other.left - 0.2, other.right + 0.2]
    edges.append(area.right)
    for left, right in zip(edges[0::2], edges[1::2]):
        if right - left > 0.5:
            for layer in METALS[first:last]:
                array(layer, box(left, area.bottom, right, area.top))


def via(bottom, top, x, y):
    """The kit's smallest via stack centred on (x, y)."""
    cell.via(bottom, top, x, y, vn_columns=1, vn_rows=1)
    # pad every metal to its minimum area, which the PCell leaves short
    for layer in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        if layer in METALS[:5]:
            metal(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def wire(layer, x0, y0, x1, y1, width=0.3):
    """Straight horizontal or vertical wire between two points."""
    half = width / 2
    metal(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def footprint_size(name):
    """Metal5 footprint of a cmim, the MIM and its rim."""
    return um(name, "w") + 2 * RIM, um(name, "l") + 2 * RIM


def mim(name, left, bottom):
    """Place a cmim by its Metal5 footprint; return footprint and TopMetal1 plate."""
    width, length = um(name, "w"), um(name, "l")
    instance = cell.place("cmim", {"w": metres(width), "l": metres(length)}, snap(left + RIM),
                          snap(bottom + RIM))
    footprint = box(left, bottom, left + width + 2 * RIM, bottom + length + 2 * RIM)
    return footprint, cell.shapes(instance, "TopMetal1")[0]


def resistor(name, x, y, width=None, rotation=0):
    """Place an rppd by its origin, w from the schematic unless given; return its Metal1 heads."""
    width = width or um(name, "w")
    parameters = {"w": metres(width), "l": metres(um(name, "l"))}
    instance = cell.place("rppd", parameters, snap(x), snap(y), rotation)
    heads = cell.shapes(instance, "Metal1", kit.PIN)
    return sorted(heads, key=lambda head: (head.center().y, head.center().x))


def span(name):
    """Outline length of an rppd along its body."""
    return um(name, "l") + 2 * OUTLINE


def npn_outline(name):
    return cell.layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(devices[name][1]["Nx"])}).dbbox()


def npn(name, x, y, mirror=False):
    """Place an npn13G2; return its base and collector bars, emitter and outline."""
    instance = cell.place("npn13G2", {"Nx": int(devices[name][1]["Nx"])}, snap(x), snap(y), 0, mirror)
    lower, upper = cell.shapes(instance, "Metal1", kit.PIN)
    base, collector = (upper, lower) if mirror else (lower, upper)
    return base, collector, cell.shapes(instance, "Metal2")[0], instance.dbbox()


def switch_width(name):
    """Active width of a fingered nmos."""
    return int(devices[name][1]["ng"]) * (um(name, "l") + 0.38) + 0.3


def finger(name):
    return snap(cell.size(name, "w") / int(devices[name][1]["ng"]))


def nmos(name, x, top, source_top="Metal5", strap_right=None, clear=0.0):
    """Place a fingered nmos by its left edge and the top of its drain plate.

    The drains are strapped above the fingers, over a poly strap that joins the
    gates, and the sources below. Metal3 and up stop clear short of the right
    end. The strap ends in a contact unless strap_right is given. Return the
    Metal2 to Metal4 drain plate, the source stack and the gate pad.
    """
    fingers, length = int(devices[name][1]["ng"]), um(name, "l")
    y = snap(top - 1.3 - finger(name))
    instance = cell.place("nmos", {"w": metres(cell.size(name, "w")), "l": metres(length), "ng": fingers},
                          snap(x), y)
    active = instance.dbbox_per_layer(cell.layout.layer(ACTIV, 0))
    height, pitch = active.height(), length + 0.38
    stripes = [x + 0.07 + stripe * pitch for stripe in range(fingers + 1)]
    drains, sources = stripes[1::2], stripes[0::2]

    drain_bar = box(drains[0], y + height + 0.3, drains[-1] + 0.16, y + height + 1.25)
    source_bar = box(sources[0], y - 2.25, sources[-1] + 0.16, y - 0.25)
    for left in drains:
        metal("Metal1", left, y + height, left + 0.16, drain_bar.top)
    for left in sources:
        metal("Metal1", left, source_bar.bottom, left + 0.16, y)
    rect("Metal1", drain_bar)
    drain_plate = box(drain_bar.left, drain_bar.bottom, drain_bar.right, y + height + 1.3)
    rect("Metal2", drain_plate)
    drain_cuts = array("Metal1", drain_bar)
    upper_plate = box(drain_plate.left, drain_plate.bottom, drain_plate.right - clear, drain_plate.top)
    stack(upper_plate, "Metal2", "Metal4")
    source_cuts = stack(source_bar, "Metal1", "Metal2")[0]
    print(f"eqamp: {name} {drain_cuts} Via1 cuts on its drains, {source_cuts} on its sources", flush=True)
    if source_top != "Metal2":
        upper_bar = box(source_bar.left, source_bar.bottom, source_bar.right - clear, source_bar.top)
        stack(upper_bar, "Metal2", source_top)

    pad_x = snap(active.right + 0.65)
    strap = (y + height + 0.18, y + height + 0.68)
    cell.shape(GATPOLY, 0, x + 0.34, strap[0], strap_right or pad_x + 0.35, strap[1])
    gate = None
    if strap_right is None:
        cell.shape(CONT, 0, pad_x - 0.08, strap[0] + 0.17, pad_x + 0.08, strap[0] + 0.33)
        gate = box(pad_x - 0.2, strap[0] + 0.1, pad_x + 0.6, strap[0] + 0.4)
        rect("Metal1", gate)
    return drain_plate, source_bar, gate


def split(name, footprint, top):
    """Draw a wide rppd as equal pieces stacked end to end under its MIM.

    Neighbouring pieces share a Metal1 band at the heads where they touch, and
    the bands alternate between the MIM side and the far side of the resistor.
    Return the bands, top first, and the riser beside them.
    """
    total, length = um(name, "w"), um(name, "l")
    room = footprint.width() - 2 * GAP - RISER - 0.48
    count = math.ceil(total / room - 1e-9)
    width = snap(total / count)
    if abs(width * count - total) > 0.005 * total:
        raise ValueError(f"{name}: {count} pieces of {width} um miss w = {total} um")
    pitch = length + 2 * OUTLINE
    left = footprint.left + GAP + 0.2
    first = top - OUTLINE - length
    bands = []
    for piece in range(count):
        y = first - piece * pitch
        resistor(name, left, y, width)
        bands.append(box(left + 0.02, y + length + 0.13, left + width - 0.02, y + length + 1.09))
    last = first - (count - 1) * pitch
    bands.append(box(left + 0.02, last - 1.09, left + width - 0.02, last - 0.13))
    riser = box(footprint.right - GAP - RISER, bands[-1].bottom, footprint.right - GAP, bands[1].top)
    print(f"eqamp: {name} drawn as {count} pieces of w = {width} um in parallel", flush=True)
    return bands, riser


def join_bands(bands, riser, plate_side, drain):
    """Lift the MIM side bands to Metal5 and take the far bands over the riser to the drain plate.

    The riser's Metal2 to Metal4 join the drain plate's own, level by level,
    and widen to the whole resistor below the last band. Return the riser and
    the cuts a level on the MIM side and on the far side.
    """
    near, far = 0, 0
    for index, band in enumerate(bands):
        if index % 2 == 0:
            near += stack(band, "Metal1", "Metal5")[0]
        else:
            far += stack(box(band.left, band.bottom, riser.right, band.top), "Metal1", "Metal4")[0]
    rect("Metal5", plate_side)
    column = box(riser.left, drain.top - 0.5, riser.right, riser.top)
    foot = box(bands[-1].left, drain.top - 0.5, riser.right, bands[-1].bottom - 0.3)
    for layer in ("Metal2", "Metal3", "Metal4"):
        rect(layer, column)
        if foot.height() > 0:
            rect(layer, foot)
    return column, near, far


# floorplan
# XCin takes the top left corner, under the in pin, and Q1 sits below it,
# turned over so that its base faces XCin. XR0 is left of Q1, and the load
# and the output stack are right of it. The switches lie in two rows under Q1,
# on an emitter plate that also holds XC0, and the gain MIMs in one row under
# them, each with its resistor under it. A vss band under the resistors takes
# the branch returns. Cdec spans the width under the band, and the replica
# fills the foot beside the thin resistors that stand under Cdec.
_, cin_h = footprint_size("XCin")
dec_w, dec_h = footprint_size("XCdec")
row_w = sum(footprint_size(cap)[0] for cap, _, _ in BRANCHES) + ROW_GAP * (len(BRANCHES) - 1)
# iref, g0 and g1 run down the right edge on Metal3, and ta, the gates and the
# Rs feed between them and XCa's riser
switch_row = EDGE + 0.2 + sum(switch_width(name) + 0.8 for name in ("XMb", "XMc", "XMa")) + 0.45
width = snap(max(dec_w + 2 * EDGE, EDGE + row_w + 2.45, switch_row + EDGE))
if width * HEIGHT > 6000:
    raise ValueError(f"the gain MIMs and switches need a width of {width:.2f} um, over 6000 um2")
dec_left, dec_right = EDGE, snap(width - EDGE)
lines = {"iref": width - 1.64, "g0": width - 1.02, "g1": width - 0.4}

# place XCin and drop the in pin onto its plate
cin, cin_plate = mim("XCin", EDGE, HEIGHT - EDGE - cin_h)
in_pad = box(cin_plate.left + 0.1, IO_Y - 3.5, cin_plate.left + 7.1, IO_Y + 3.5)
metal("TopMetal2", 0, IO_Y - 1.0, in_pad.right, IO_Y + 1.0)
in_cuts = stack(in_pad, "TopMetal1", "TopMetal2")
cell.label("TopMetal2", "in", 0, IO_Y - 1.0, 2.0, IO_Y + 1.0)

# place Q1 under XCin, mirrored so that its base bar is on top, with room for XR0 on its left
q_box = npn_outline("XQ1")
q_y = snap(cin.bottom - 0.5 + q_box.bottom)
q_x = snap(EDGE + 0.2 + um("XR0", "w") + 0.55 - q_box.left)
base, collector, emitter, q1 = npn("XQ1", q_x, q_y, mirror=True)

# lift the emitter to TopMetal1 over every level
# Metal2 to TopMetal1 cover the emitter and both bars, so that the arrays run
# 4.6 um deep; the base and the collector leave beyond the emitter's ends.
emit = box(emitter.left, q_y - 2.3, emitter.right, q_y + 2.3)
emit_cuts = stack(emit, "Metal2", "TopMetal1")

# widen the base bar and stack it into XCin's bottom plate at both ends
# The right stack reaches to XRc, the left one to XR0's stacks.
base_strip = box(emitter.left - 1.875, base.bottom, emitter.right + 1.875, base.top + 1.15)
rect("Metal1", base_strip)
base_ends = (box(base_strip.left, base.bottom, base_strip.left + 1.6, cin.bottom + 0.3),
             box(base_strip.right - 1.6, base.bottom, q1.right + 0.3, cin.bottom + 0.3))
base_cuts = [stack(end, "Metal1", "Metal5") for end in base_ends]

# place XRb under XCin, turned, between the base and the iref line
rb_base, rb_iref = sorted(resistor("XRb", cin.right - 1.6, cin.bottom + 0.7, rotation=90),
                          key=lambda head: head.center().x)
metal("Metal1", rb_base.left - 0.45, rb_base.bottom, rb_base.right, rb_base.top)
metal("Metal1", rb_iref.left, rb_iref.bottom, rb_iref.right + 0.45, rb_iref.top)
via("Metal1", "Metal5", rb_base.left - 0.2, rb_base.center().y)
via("Metal1", "Metal3", rb_iref.right + 0.2, rb_iref.center().y)

# widen the collector bar and run it right to XRc and the output stack
stack_top = snap(cin_plate.bottom - TOP_SPACE - 0.05)
rc_x = q1.right + 0.6
out_stack = box(rc_x + um("XRc", "w") + 0.22, collector.bottom - 1.2, lines["iref"] - 0.45, stack_top)
rect("Metal1", box(emitter.left, collector.bottom - 1.1, out_stack.right, collector.top))

# place XRc right of Q1 on the collector strip, and stack its top head to TopMetal2
# The head leaves under 2 um below XCin, so Metal5 and up reach down over XRc,
# where the upper arrays have room.
rc_low, rc_high = resistor("XRc", rc_x, collector.top + 0.13)
top_stack = box(rc_high.left, rc_high.bottom, rc_high.right, stack_top)
if top_stack.height() < 1.0:
    raise ValueError(f"XRc leaves {top_stack.height():.2f} um for its stack under XCin")
top_cuts = stack(top_stack, "Metal1", "Metal5")
top_plate = box(rc_high.left, out_stack.bottom, out_stack.left - TOP_SPACE - 0.05, stack_top)
top_pad = box(rc_high.left, out_stack.bottom, out_stack.left - 2.1, stack_top)
rect("Metal5", box(rc_high.left, out_stack.bottom, out_stack.left - 0.3, stack_top))
rect("TopMetal1", top_plate)
rect("TopMetal2", top_pad)
top_cuts += [array("Metal5", top_plate), array("TopMetal1", top_pad)]

# bring out up the right edge, its upper plates over the pin lines
out_plate = box(out_stack.left, out_stack.bottom, dec_right, stack_top)
out_cuts = stack(out_stack, "Metal1", "Metal5") + stack(out_plate, "Metal5", "TopMetal2")
metal("TopMetal2", out_stack.left, out_stack.bottom, width, out_stack.top)
metal("TopMetal2", width - 2.0, out_stack.bottom, width, IO_Y + 1.0)
cell.label("TopMetal2", "out", width - 2.0, IO_Y - 1.0, width, IO_Y + 1.0)

# set the top of the switch region under Q1
row_top = snap(min(q1.bottom - 0.3, out_stack.bottom - TOP_SPACE - 0.05))

# place XR0 left of Q1, emitter head down onto the bar and vss head up to the strap
# Both heads carry the whole bias current, so each takes a stack as long as the head.
r0_stack_right = snap(base_strip.left - 0.3)
r0_emit_stack = box(EDGE + 0.2, row_top + ROW_GAP + 0.05, r0_stack_right, row_top + 2.3)
r0_emit, r0_vss = resistor("XR0", EDGE + 0.2, r0_emit_stack.top + 0.13)
r0_vss_stack = box(EDGE + 0.2, r0_vss.bottom, r0_stack_right, cin.bottom - ROW_GAP - 0.05)
vss_top = box(EDGE + 0.2, r0_emit_stack.top + TOP_SPACE + 0.05, r0_stack_right,
              cin_plate.bottom - TOP_SPACE - 0.05)
r0_cuts = [stack(r0_emit_stack, "Metal1", "TopMetal1"), stack(r0_vss_stack, "Metal1", "Metal5")]
rect("TopMetal1", box(r0_emit_stack.left, row_top, r0_emit_stack.right, r0_emit_stack.top))
rect("TopMetal1", vss_top)
rect("TopMetal2", box(EDGE, vss_top.bottom, r0_stack_right, vss_top.top))
r0_cuts[1] += [array("Metal5", vss_top), array("TopMetal1", vss_top)]

# join XR0 to Q1's emitter on Metal5 as well, below the base stack
rect("Metal5", box(r0_emit_stack.right - 0.5, r0_emit_stack.bottom, emit.left + 0.5, emit.bottom + 1.0))

# place a substrate tap under XR0's vss stack, next to Q1
cell.place("ptap1", {"w": 2e-6, "l": 2e-6}, snap(EDGE + 0.6), snap(r0_vss.top + 0.7))

# place the switches in two rows under Q1
# XMc and XMa share the gate0 strap in the upper row, their drains up on the
# emitter plate. XMb and XMd share the gate1 strap below, with XMd under XMc so
# that tm drops straight from XMc's sources onto XMd's drains. XMb's drains
# reach the plate through the room left of the upper row.
upper = snap(min(row_top - 0.3, collector.bottom - 1.6))
x_a = snap(dec_right - switch_width("XMa") - 1.25)
x_c = snap(x_a - 0.8 - switch_width("XMc"))
x_b = EDGE + 0.2
x_d = snap(max(x_c, x_b + switch_width("XMb") + 0.8))
drain_a, source_a, gate_a = nmos("XMa", x_a, upper, clear=1.0)
drain_c, source_c, _ = nmos("XMc", x_c, upper, "Metal2", x_a + 0.5)
lower = snap(min(source_a.bottom, source_c.bottom))
drain_d, source_d, gate_d = nmos("XMd", x_d, lower)
drain_b, source_b, _ = nmos("XMb", x_b, lower, strap_right=x_d + 0.5)
gate0_x = snap(gate_a.right - 0.15)
gate1_x = snap(gate0_x - 0.6)
if drain_b.right + 0.3 > source_c.left:
    raise ValueError(f"XMb's drains run {drain_b.right + 0.3 - source_c.left:.2f} um into XMc's sources")
if gate_d.right + 0.5 > gate1_x:
    raise ValueError(f"XMd's gate pad leaves no room for the gate1 line, {gate_d.right:.2f} against {gate1_x:.2f} um")
tm = box(max(source_c.left, drain_d.left), lower - 0.3, min(source_c.right, drain_d.right), source_c.top)
if tm.width() < 1.0:
    raise ValueError(f"XMc's sources overlap XMd's drains by {tm.width():.2f} um only")
rect("Metal1", tm)
rect("Metal2", tm)

# draw the emitter plate over the upper row and left of it
# Only Metal2 to Metal4 run under XC0 and its vss pad. The rest of the plate
# takes every level up to TopMetal1, and over the upper row it reaches down
# past the drains, where the TopVia1 array has room.
c0_w, c0_h = footprint_size("XC0")
island = box(EDGE, lower, EDGE + 2.3, row_top - TOP_SPACE - 0.05)
c0, c0_plate = mim("XC0", island.right + TOP_SPACE + 0.05 - RIM, row_top - c0_h)
emit_low = box(x_b, drain_b.top - 0.3, x_c - 0.25, upper)
emit_high = box(x_b, upper, drain_a.right - 1.0, row_top)
emit_upper = [box(c0.right + ROW_GAP, lower, x_c - 0.25, upper - 1.6),
              box(c0.right + ROW_GAP, upper - 1.6, drain_a.right - 1.0, row_top)]
if emit_upper[0].width() < 2.0:
    raise ValueError(f"XC0 leaves {emit_upper[0].width():.2f} um of the emitter plate beside the upper row")
for plate in (emit_low, emit_high):
    for layer in METALS[1:4]:
        rect(layer, plate)
for layer in METALS[1:3]:
    array(layer, box(emit_low.left + 0.15, drain_b.top + 0.15, emit_low.right - 0.15, emit_low.top - 0.15))
for plate in emit_upper:
    for layer in METALS[3:6]:
        rect(layer, plate)
emit_cuts_upper = [sum(array(layer, plate.enlarged(-0.15, -0.15)) for plate in emit_upper)
                   for layer in METALS[3:5]]

# tie XC0's plate into the emitter plate and its rim to the vss strap
rect("TopMetal1", box(c0_plate.left, c0_plate.bottom, emit_upper[1].left + 1.0, row_top))
c0_cuts = stack(island, "Metal5", "TopMetal2")
rect("Metal5", box(island.left, max(island.bottom, c0.bottom), c0.left + 0.5, island.top))

# place the gain MIMs in a row under the lower switches
mim_top = snap(min(source_b.bottom, source_d.bottom) - ROW_GAP)
left = EDGE
mims = {}
for cap, _, _ in BRANCHES:
    mims[cap] = mim(cap, left, mim_top - footprint_size(cap)[1])
    left = mims[cap][0].right + ROW_GAP

# drop each switch's sources onto its MIM's top plate on TopMetal1
drops = []
drop_cuts = []
for (cap, _, name), source in zip(BRANCHES, (source_b, source_d, source_a)):
    plate = mims[cap][1]
    right = source.right - (1.0 if name == "XMa" else 0.0)
    drop = box(max(source.left, plate.left), plate.top - 1.5, min(right, plate.right), source.top)
    if drop.width() < 2.0:
        raise ValueError(f"{name}'s sources meet {cap}'s plate over {drop.width():.2f} um only")
    rect("TopMetal1", drop)
    drop_cuts.append(array("Metal5", box(drop.left, source.bottom, drop.right, source.top)))
    drops.append(drop)
for one, other in zip(drops, drops[1:]):
    if other.left - one.right < TOP_SPACE:
        raise ValueError(f"two source drops on TopMetal1 stand {other.left - one.right:.2f} um apart")

# split each branch resistor under its MIM
pieces = {}
for cap, res, _ in BRANCHES:
    footprint, _ = mims[cap]
    pieces[cap] = split(res, footprint, mim_top - 0.8)
lowest = {cap: min(band.bottom for band in bands) for cap, (bands, _) in pieces.items()}

# draw the vss band under the resistors, with a pad onto the strap
band_top = snap(min(lowest.values()) - 0.8)
band_bottom = snap(band_top - 3.0)
band = box(dec_left, band_bottom, dec_right, band_top)
rect("Metal5", band)
band_pad = box(EDGE + 0.2, band_bottom, EDGE + STRAP - 0.2, band_top)
band_cuts = stack(band_pad, "Metal5", "TopMetal2")

# join each branch: MIM side bands up, far bands over the riser down onto the band
risers = {}
for cap, res, _ in BRANCHES:
    footprint, _ = mims[cap]
    bands, riser = pieces[cap]
    side = box(footprint.left, min(footprint.bottom, lowest[cap] - 0.2), footprint.right, footprint.top)
    risers[cap], near, far = join_bands(bands, riser, side, band)
    foot = stack(box(bands[-1].left, band_bottom, riser.right, band_top), "Metal2", "Metal5")
    print(f"eqamp: {cap} to {res} {near} cuts a level, {res} to the riser {far} Via1 cuts, "
          f"{foot} cuts a level onto the band", flush=True)

# place a substrate tap on XCb's foot, whose Metal2 is on the band already
tap = cell.place("ptap1", {"w": 2e-6, "l": 2e-6}, snap(EDGE + STRAP + 0.4), snap(band_bottom + 0.4))
stack(cell.shapes(tap, "Metal1", kit.PIN)[0], "Metal1", "Metal2")

# route the branch tops and the gates down past the band
# tb and tc come down between the MIMs, ta and both gates past XCa's riser.
# gate1 turns above gate0, whose line lies outside it.
# Each ends on the top head of its resistor in the thin column.
node_high = snap(band_bottom - 0.5)
node_low = snap(node_high - 0.6)
gate_high = snap(node_low - 0.6)
gate_low = snap(gate_high - 0.6)
head_y = snap(gate_low - 1.0)
slots = {"XRrb": lines["iref"]}
for offset, name in enumerate(("XRg0", "XRsa", "XRsc", "XRsb", "XRg1")):
    slots[name] = snap(slots["XRrb"] - APART - offset * PITCH)
slots["XRp1"] = snap(slots["XRg1"] - APART)
slots["XRp0"] = snap(slots["XRp1"] - PITCH)

tb_x = snap((mims["XCb"][0].right + mims["XCc"][0].left) / 2)
tc_x = snap((mims["XCc"][0].right + mims["XCa"][0].left) / 2)
ta_x = snap(lines["iref"] - 0.66)
for name, x, source, limit in (("tb", tb_x, source_b, source_d.left - 0.6), ("tc", tc_x, source_d, ta_x - 1.0)):
    if not source.left - 1.0 <= x <= limit:
        raise ValueError(f"the {name} line at x = {x:.2f} um misses its switch's sources")
    start = min(max(x, source.left + 0.3), source.right - 0.3)
    wire("Metal3", start, source.center().y, x, source.center().y)
if min(ta_x, gate1_x) - 0.36 < risers["XCa"].right:
    raise ValueError(f"XCa's riser reaches {risers['XCa'].right:.2f} um, into the ta and gate lines")
wire("Metal3", tb_x, source_b.center().y, tb_x, node_low)
wire("Metal3", tb_x, node_low, slots["XRsb"], node_low)
wire("Metal3", tc_x, source_d.center().y, tc_x, node_high)
wire("Metal3", tc_x, node_high, slots["XRsc"], node_high)
metal("Metal3", source_a.right - 1.2, source_a.bottom + 0.5, ta_x + 0.15, source_a.top - 0.5)
wire("Metal3", ta_x, source_a.center().y, ta_x, node_low)
wire("Metal3", ta_x, node_low, slots["XRsa"], node_low)

via("Metal1", "Metal2", gate0_x, gate_a.center().y)
wire("Metal2", gate0_x, gate_a.center().y, gate0_x, gate_low)
wire("Metal2", gate0_x, gate_low, slots["XRg0"], gate_low)
via("Metal1", "Metal2", gate_d.right - 0.15, gate_d.center().y)
wire("Metal2", gate_d.right - 0.15, gate_d.center().y, gate1_x, gate_d.center().y)
wire("Metal2", gate1_x, gate_d.center().y, gate1_x, gate_high)
wire("Metal2", gate1_x, gate_high, slots["XRg1"], gate_high)

# place the thin column under Cdec, every top head level
column_top = head_y + HEAD
thin = {}
for name in ("XRp0", "XRp1", "XRg1", "XRsb", "XRsc", "XRsa", "XRg0"):
    thin[name] = resistor(name, slots[name] - 0.25, column_top - span(name) + OUTLINE)
for name, y, top in (("XRg1", gate_high, "Metal2"), ("XRsb", node_low, "Metal3"), ("XRsc", node_high, "Metal3"),
                     ("XRsa", node_low, "Metal3"), ("XRg0", gate_low, "Metal2")):
    high = thin[name][1]
    metal("Metal1", high.left, high.bottom, high.right, y + 0.15)
    via("Metal1", top, slots[name], y)
rp_top = box(thin["XRp0"][1].left, thin["XRp0"][1].bottom - 0.3, thin["XRp1"][1].right,
             thin["XRp0"][1].top + 0.3)
stack(rp_top, "Metal1", "Metal5")

# tie the Rs foot heads together below the g jogs and feed them from XMa's drains on Metal4
# The feed runs up the right edge, under Cdec's bottom plate and past XCa's riser.
rs_foot = box(thin["XRsb"][0].left, thin["XRsa"][0].bottom - 2.4, thin["XRsa"][0].right,
              thin["XRsa"][0].top)
for name in ("XRsb", "XRsc", "XRsa"):
    rect("Metal1", box(thin[name][0].left, rs_foot.bottom, thin[name][0].right, rs_foot.top))
stack(box(rs_foot.left, rs_foot.bottom, rs_foot.right, rs_foot.bottom + 1.0), "Metal1", "Metal4")
feed_x = snap(lines["g0"])
wire("Metal4", rs_foot.right - 0.5, rs_foot.bottom + 0.5, feed_x, rs_foot.bottom + 0.5, 0.4)
wire("Metal4", feed_x, rs_foot.bottom + 0.5, feed_x, drain_a.center().y, 0.4)
metal("Metal4", drain_a.right - 1.3, drain_a.bottom, feed_x + 0.2, drain_a.top)

# keep Cdec clear of XCref below it
cref_top = VSS_RAIL[1] + TOP_SPACE + 0.05 - RIM + footprint_size("XCref")[1]
dec_floor = cref_top + ROW_GAP + dec_h

# place XRdec under the band, vdd head up
rdec_y = snap(gate_low - 0.5 - um("XRdec", "l") - 1.09)
rdec_top, rdec_vdd = resistor("XRdec", EDGE + 0.4, rdec_y)
vdd_band = box(rdec_vdd.left, rdec_vdd.bottom, rdec_vdd.right, rdec_vdd.bottom + 0.96)
top_band = box(rdec_top.left, rdec_top.top - 0.96, rdec_top.right, rdec_top.top)
strap = box(EDGE, VSS_RAIL[0], EDGE + STRAP, vss_top.top)
vdd_strap = box(strap.right + PAD_SPACE, VDD_RAIL[0], strap.right + PAD_SPACE + STRAP, vdd_band.bottom + 2.0)
vdd_drop = box(vdd_strap.left, vdd_band.bottom, source_b.right - 0.31, vdd_strap.top)
top_drop = box(vdd_drop.right + TOP_SPACE + 0.05, top_band.top - 2.6, rdec_top.right, top_band.top)
strip(vdd_band, "Metal1", "Metal4", [vdd_drop])
strip(top_band, "Metal1", "Metal4", [top_drop])
vdd_cuts = stack(vdd_drop, "Metal1", "TopMetal2")
top_drop_cuts = stack(top_drop, "Metal1", "TopMetal1")

# place Cdec under XRdec and join its bottom plate to the band on both sides
dec_top = top_drop.bottom - 0.3
if dec_top < dec_floor:
    raise ValueError(f"XCdec and XCref overlap by {dec_floor - dec_top:.2f} um")
dec, dec_plate = mim("XCdec", EDGE, snap(dec_top - dec_h))
rect("TopMetal1", box(top_drop.left, dec_plate.top - 1.0, top_drop.right, top_drop.bottom))
rect("Metal5", box(dec_left, dec.top - 0.1, vdd_strap.left - 0.5, band_bottom + 0.1))
rect("Metal5", box(top_drop.right + 0.5, dec.top - 0.1, dec_right, band_bottom + 0.1))

# run top down from XRc to Cdec's plate on TopMetal2
top_line = box(top_pad.left - 0.5, dec_plate.top - 7.0, top_pad.right + 1.5, row_top - 1.0)
rect("TopMetal2", top_line)
rect("TopMetal2", box(top_pad.left, top_line.top - 0.1, top_pad.right, top_pad.top))
top_line_cuts = array("TopMetal1", top_line & dec_plate)

# place XCref on the vss rail and tie its bottom plate to the rail
cref, cref_plate = mim("XCref", EDGE, snap(VSS_RAIL[1] + TOP_SPACE + 0.05 - RIM))
cref_tie = box(cref.left, VSS_RAIL[0] + 0.3, cref.right, cref.bottom + 0.1)
rect("Metal5", cref_tie)
rail_cuts = array("Metal5", box(cref_tie.left, VSS_RAIL[0], cref_tie.right, VSS_RAIL[1]))

# tie Cdec's bottom plate down to XCref's, so the band also reaches the rail over Metal5
rect("Metal5", box(cref.left, cref.top - 0.1, cref.right, dec.bottom + 0.1))

# place Qr beside XCref, and Rr over it with its emitter head down
qr_box = npn_outline("XQr")
qr_base, qr_collector, qr_emitter, qr = npn("XQr", cref.right + 0.6 - qr_box.left,
                                            cref.bottom - qr_box.bottom)
rr_low, rr_high = resistor("XRr", qr_emitter.center().x - 0.25, qr.top + 0.6 + OUTLINE)
rect("Metal2", box(rr_low.center().x - 0.23, qr_emitter.top - 0.1, rr_low.center().x + 0.23, rr_low.top))
via("Metal1", "Metal2", rr_low.center().x, rr_low.center().y)

# tie Rr's vss head and a substrate tap to XCref's bottom plate
rr_vss = box(cref.right - 0.6, rr_high.bottom - 0.1, rr_high.right, rr_high.top + 0.1)
rect("Metal1", rr_vss)
stack(box(cref.right - 0.6, rr_vss.bottom - 0.3, cref.right + 0.4, rr_vss.top + 0.3), "Metal1", "Metal5")
qr_tap = cell.place("ptap1", {}, snap(cref.right + 1.2), snap(rr_low.bottom - 0.3))
qr_tap_pin = cell.shapes(qr_tap, "Metal1", kit.PIN)[0]
rect("Metal1", box(qr_tap_pin.left, qr_tap_pin.bottom, qr_tap_pin.right, rr_vss.bottom + 0.1))

# join iref at Qr: collector, XCref's plate and the pin line
iref_y = snap(rr_high.top + 1.4)
riser_x = snap(qr.right + 0.2)
metal("Metal1", qr_collector.right - 0.1, qr_collector.bottom, riser_x + 0.2, qr_collector.top)
metal("Metal1", riser_x - 0.2, qr_collector.bottom, riser_x + 0.2, iref_y + 0.2)
via("Metal1", "Metal3", riser_x, iref_y)
cref_via = snap(cref.right + 0.9)
via("Metal3", "TopMetal1", cref_via, iref_y)
rect("TopMetal1", box(cref_plate.right - 1.0, iref_y - 0.82, cref_via, iref_y + 0.82))
wire("Metal3", cref_via, iref_y, riser_x, iref_y)

# place Rrb under the iref line, its foot head level with Qr's base
base_y = qr_base.center().y
rrb_low, rrb_high = resistor("XRrb", slots["XRrb"] - 0.25, base_y + 0.28)
metal("Metal1", qr_base.right - 0.1, qr_base.bottom, riser_x + 0.2, qr_base.top)
via("Metal1", "Metal2", riser_x, base_y)
wire("Metal2", riser_x, base_y, slots["XRrb"], base_y)
via("Metal1", "Metal2", slots["XRrb"], base_y)
via("Metal1", "Metal3", slots["XRrb"], rrb_high.center().y)

# bring iref, g0 and g1 to the top edge on Metal3
# Each jog on Metal2 runs under the other lines and rises to its own at the end.
jogs = {"iref": [(rb_iref.right + 0.2, rb_iref.center().y, "Metal3"), (riser_x, iref_y, "Metal3"),
                 (slots["XRrb"], rrb_high.center().y, "Metal3")],
        "g0": [(slots["XRg0"], thin["XRg0"][0].center().y, "Metal2"),
               (slots["XRp0"], thin["XRp0"][0].center().y - 0.8, "Metal2")],
        "g1": [(slots["XRg1"], thin["XRg1"][0].center().y - 0.8, "Metal2"),
               (slots["XRp1"], thin["XRp1"][0].center().y, "Metal2")]}
for name in ("XRg1", "XRp0"):
    low = thin[name][0]
    metal("Metal1", low.left, low.bottom - 0.95, low.right, low.top)
for name, x in lines.items():
    bottom = min(y for _, y, _ in jogs[name])
    metal("Metal3", x - 0.2, bottom - 0.15, x + 0.2, HEIGHT)
    cell.label("Metal3", name, x - 0.2, HEIGHT - 1.0, x + 0.2, HEIGHT)
    for jog_x, jog_y, layer in jogs[name]:
        wire(layer, jog_x, jog_y, x, jog_y)
        if layer == "Metal2":
            via("Metal1", "Metal2", jog_x, jog_y)
            via("Metal2", "Metal3", x, jog_y)

# feed the straps from the rails
rect("TopMetal2", strap)
rect("TopMetal2", vdd_strap)
strap_cuts = array("TopMetal1", box(strap.left, VSS_RAIL[0], strap.right, VSS_RAIL[1]))
vdd_rail_cuts = array("TopMetal1", box(vdd_strap.left, VDD_RAIL[0], vdd_strap.right, VDD_RAIL[1]))

# draw the rails along the bottom edge and label them over their length
for name, (bottom, top) in (("vdd", VDD_RAIL), ("vss", VSS_RAIL)):
    metal("TopMetal1", 0, bottom, width, top)
    cell.label("TopMetal1", name, 0, bottom, width, top)

# report the cuts on the main current paths
print(f"eqamp: cuts a level of the in pad {in_cuts}, the base stacks {base_cuts}, "
      f"the emitter stack {emit_cuts} and plate {emit_cuts_upper}, the output stack {out_cuts}, XRc's top stack {top_cuts}", flush=True)
print(f"eqamp: cuts a level of XR0's stacks {r0_cuts}, the source drops {drop_cuts}, XC0's vss pad {c0_cuts}, the band's pad "
      f"{band_cuts}, XRdec's stacks {vdd_cuts} and {top_drop_cuts}", flush=True)
print(f"eqamp: TopVia2 cuts of top on Cdec {top_line_cuts}, of the straps on the rails {strap_cuts} and "
      f"{vdd_rail_cuts}, TopVia1 cuts of XCref on the rail {rail_cuts}", flush=True)
cell.write()
