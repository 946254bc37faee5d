"""Equalizing amplifier layout"""

import math

import klayout.db as db

import kit
from kit import snap

# outline, rails and pins, as the macro has them
HEIGHT, WIDTH_LIMIT = 173.49, 34.58
VDD_RAIL, VSS_RAIL = (0.0, 6.0), (7.64, 13.64)
IO_Y, PAD = 160.56, 4.0
# clearance to the outline, Metal5 rim of a cmim, and the gap between Metal5 of two nets (M5.f)
EDGE, RIM, GAP = 0.6, 0.6, 0.6
# TopMetal1 and TopMetal2 spacing with a margin (TM1.b, TM2.b), and the side of a stack up to them
TM1_SPACE, TM2_SPACE, STACK = 1.7, 2.05, 2.0
# Metal3 lines along the left edge, and the gap between pins on the top edge
LINES, LINE, PIN_GAP = ("iref", "gate0", "gate1", "gate2"), 0.8, 2.0
# rppd: stripe pitch with merged implants, pitch between resistors, Metal1 band beyond a head, kit minimum
PITCH, APART, BAND, RPPD_MIN = 0.86, 1.4, 0.96, 0.5
GATPOLY, CONT, NWELL = 5, 6, 31

cell = kit.Cell("eqamp")
devices, array, stack = cell.devices, cell.array, cell.stack


def um(name, key):
    return snap(cell.size(name, key))


def metres(value):
    return round(value * 1e-6, 12)


def box(left, bottom, right, top):
    return db.DBox(*map(snap, (left, bottom, right, top)))


def rect(layer, area):
    cell.metal(layer, area.left, area.bottom, area.right, area.top)


def via(bottom, top, x, y):
    """The kit's smallest via stack, its metals padded to their minimum area."""
    cell.via(bottom, top, x, y, vn_columns=1, vn_rows=1)
    for layer in kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]:
        rect(layer, box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))


def wire(layer, points, width=0.4):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(layer, box(min(x0, x1) - width / 2, min(y0, y1) - width / 2, max(x0, x1) + width / 2,
                        max(y0, y1) + width / 2))


def link(start, end):
    """A Metal2 jog from a Metal1 point to a Metal3 one."""
    via("Metal1", "Metal2", *start)
    wire("Metal2", [start, end])
    via("Metal2", "Metal3", *end)


def mim_size(name):
    """PCell parameters, Metal5 footprint and TopMetal1 plate (from the footprint's corner) of a cmim."""
    parameters = {"w": metres(um(name, "w")), "l": metres(um(name, "l"))}
    plate = cell.shapes(cell.layout.create_cell("cmim", "SG13_dev", parameters), "TopMetal1")[0]
    return parameters, um(name, "w") + 2 * RIM, um(name, "l") + 2 * RIM, plate.moved(RIM, RIM)


def mim(name, left, bottom):
    """Place a cmim by its Metal5 footprint; return footprint and top plate, its first node in the netlist."""
    parameters, width, height, plate = mim_size(name)
    cell.place("cmim", parameters, snap(left + RIM), snap(bottom + RIM))
    return box(left, bottom, left + width, bottom + height), plate.moved(snap(left), snap(bottom))


def resistor(name, x, y, rotation=0, width=None, segments=1):
    """Place an rppd of l / segments serial segments, which LVS adds up; return its free heads and outline."""
    width, length = width or um(name, "w"), snap(um(name, "l") / segments)
    if min(width, length) < RPPD_MIN:
        raise ValueError(f"{name}: the kit's rppd is at least {RPPD_MIN} um wide and long, "
                         f"not {width:.3f} by {length:.3f}")
    parameters = {"w": metres(width), "l": metres(length)}
    if segments > 1:
        parameters.update(NumberOfSegments=segments, SegmentConnection="Serial", SegmentSpacing=metres(PITCH))
    instance = cell.place("rppd", parameters, snap(x), snap(y), rotation)
    heads = cell.shapes(instance, "Metal1", kit.PIN)
    # the free heads, which no Metal1 of the PCell joins to another
    free = [inside[0] for inside in ([head for head in heads if metal.contains(head.center())]
                                     for metal in cell.shapes(instance, "Metal1")) if len(inside) == 1]
    return sorted(free, key=lambda head: (head.center().y, head.center().x)), instance.dbbox()


def npn(name, x, y, mirror=False):
    """Place an npn13G2; return its base and collector bars, emitter and outline."""
    instance = cell.place("npn13G2", {"Nx": int(devices[name][1]["Nx"])}, snap(x), snap(y), 0, mirror)
    lower, upper = cell.shapes(instance, "Metal1", kit.PIN)
    return (upper, lower) if mirror else (lower, upper), cell.shapes(instance, "Metal2")[0], instance.dbbox()


def switch(name, x, y):
    """Place a fingered nmos at (x, y), even stripes strapped above and odd below; return bars and gate pad."""
    fingers, length = int(devices[name][1]["ng"]), um(name, "l")
    height, pitch = snap(cell.size(name, "w") / fingers), length + 0.38
    cell.place("nmos", {"w": metres(cell.size(name, "w")), "l": metres(length), "ng": fingers}, snap(x), snap(y))
    stripes = [snap(x + 0.07 + stripe * pitch) for stripe in range(fingers + 1)]
    top = box(stripes[0], y + height + 0.85, stripes[-1] + 0.16, y + height + 1.85)
    bottom = box(stripes[1], y - 1.25, stripes[-2] + 0.16, y - 0.25)
    for index, left in enumerate(stripes):
        rect("Metal1", box(left, y + height, left + 0.16, top.top) if index % 2 == 0 else
             box(left, bottom.bottom, left + 0.16, y))
    rect("Metal1", top)
    rect("Metal1", bottom)
    pad_x = snap(x - 0.65)
    cell.shape(GATPOLY, 0, pad_x - 0.2, y + height + 0.18, stripes[-1] - 0.04, y + height + 0.68)
    cell.shape(CONT, 0, pad_x - 0.08, y + height + 0.35, pad_x + 0.08, y + height + 0.51)
    gate = box(pad_x - 0.3, y + height + 0.28, pad_x + 0.15, y + height + 0.58)
    rect("Metal1", gate)
    return top, bottom, gate


def count(length, room, even=None):
    """Pieces of at most room each, even or odd in number if asked."""
    pieces = max(1, math.ceil(length / room - 1e-9))
    return pieces + 1 if even is not None and (pieces % 2 == 0) != even else pieces


# set the cell width
_, _, cin_h, cin_inner = mim_size("XCin")
_, top_w, top_h, top_inner = mim_size("XCtop")
_, sc_w, sc_h, sc_inner = mim_size("XCsc")
_, c0_w, c0_h, c0_inner = mim_size("XC0")
q_emitter = cell.shapes(cell.layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(devices["XQ1"][1]["Nx"])}),
                        "Metal2")[0]
lines = {name: snap(EDGE + 0.2 + index * LINE) for index, name in enumerate(LINES)}
q_x = snap(lines["gate2"] + 0.5 + 1.875 - q_emitter.left)
sc_left = snap(q_x + q_emitter.right + 1.875 + GAP)
top_left = 2.0
lt_right = sc_left + sc_inner.left + 2 * STACK + TM1_SPACE
out_left = snap(max(max(EDGE + cin_inner.right, top_left + top_inner.right) + TM1_SPACE, top_left + top_w + GAP,
                    lt_right + TM2_SPACE))
rs_x = snap(out_left + STACK + um("XRs", "l") + 0.13)
width = snap(max(c0_w + 2 * EDGE, rs_x + 1.13 + EDGE, sc_left + sc_w + EDGE))
if width > WIDTH_LIMIT:
    raise ValueError(f"the cell needs {width:.2f} um of width, over {WIDTH_LIMIT} um")

# draw and label the rails
for name, (bottom, top) in (("vdd", VDD_RAIL), ("vss", VSS_RAIL)):
    rect("TopMetal1", box(0, bottom, width, top))
    cell.label("TopMetal1", name, 0, bottom, width, top)

# place XCtop and XCin and bring in the input
xctop, top_plate = mim("XCtop", top_left, HEIGHT - PAD - top_h)
xcin, cin_plate = mim("XCin", EDGE, xctop.bottom - GAP - cin_h)
in_land = box(0, cin_plate.top - 2.6, 6.0, cin_plate.top + 0.5)
rect("TopMetal2", box(0, in_land.bottom, 2.0, IO_Y + 1.0))
rect("TopMetal2", in_land)
array("TopMetal1", in_land & cin_plate)
cell.label("TopMetal2", "in", 0, IO_Y - 1.0, 2.0, IO_Y + 1.0)

# place Q1 and XC0
# Q1 is turned over, so that its base faces XCin and its emitter XC0. The row
# under XCin is tall enough for XR0 over Q1 and for XCsc with two stacks under it.
left_need = GAP + 1.3 + 3.33 + 0.55 + um("XR0", "w") + 1.2
right_need = GAP + sc_h + max(GAP, TM1_SPACE - sc_inner.bottom) + STACK + max(GAP, TM1_SPACE - (c0_h - c0_inner.top))
c0_top = snap(xcin.bottom - max(left_need, right_need))
q_y = snap(c0_top + GAP + 1.3)
(base, collector), emitter, q1 = npn("XQ1", q_x, q_y, mirror=True)
# Q1's 4 mA and the chain's RF current leave the emitter through full arrays.
emit = box(emitter.left, q_y - 1.3, emitter.right, q_y + 1.3)
emit_cuts = stack(emit, "Metal2", "TopMetal1")
for left, right in ((emitter.left - 1.875, emitter.left - 0.275), (emitter.right + 0.275, emitter.right + 1.875)):
    rect("Metal1", box(min(left, base.left), base.bottom, max(right, base.right), base.top))
    stack(box(left, base.bottom, right, xcin.bottom + 1.0), "Metal1", "Metal5")
xc0, c0_plate = mim("XC0", EDGE, c0_top - c0_h)
rect("TopMetal1", box(emit.left, c0_plate.top - 1.0, emit.right, emit.top))

# stand XR0 over Q1
# It keeps clear of Q1's TRANS (npnG2.d1, d2), and both its sides take arrays for Q1's current.
r0_x = snap(emitter.right - STACK - 0.5)
vss_line = box(r0_x - 0.4, VSS_RAIL[0], r0_x + 2.6, HEIGHT - EDGE)
(r0_emit, r0_vss), _ = resistor("XR0", r0_x, q1.top + 0.55, 90)
r0_emit_band = box(r0_emit.left - (STACK - 0.3), r0_emit.bottom, r0_emit.right, r0_emit.top)
if r0_emit_band.left < emitter.left:
    raise ValueError("XR0 is longer than Q1's emitter is wide")
stack(r0_emit_band, "Metal1", "Metal2")
rect("Metal2", box(emitter.left, emit.top - 0.2, r0_emit_band.right, r0_emit_band.top))
stack(box(r0_vss.left, r0_vss.bottom, r0_vss.left + STACK, r0_vss.top), "Metal1", "TopMetal2")

# place the lc and lt pads and the vss tab
# The vss line reaches a tab of XCtop's bottom plate over XCtop, which screens the pin lines under it.
lc_pad = box(width - EDGE - PAD, HEIGHT - PAD, width - EDGE, HEIGHT)
lt_pad = box(lines["iref"] + 0.2 + PIN_GAP, HEIGHT - PAD, lines["iref"] + 0.2 + PIN_GAP + PAD, HEIGHT)
if lc_pad.center().x - lt_pad.center().x < 16.0:
    raise ValueError("the lc and lt pads stand under 16 um apart")
lt_land = box(lt_pad.left, top_plate.top - 2.5, lt_pad.right, HEIGHT)
rect("TopMetal2", lt_land)
array("TopMetal1", lt_land & top_plate)
vss_tab = box(min(lc_pad.left - TM2_SPACE, xctop.right) - 3.0, top_plate.top + TM1_SPACE,
              min(lc_pad.left - TM2_SPACE, xctop.right), vss_line.top)
if vss_tab.left < lt_pad.right + TM2_SPACE:
    raise ValueError("XCtop is too narrow for the vss tab beside the lt pad")
rect("Metal5", box(vss_tab.left, xctop.top - 0.5, vss_tab.right, vss_tab.top))
stack(vss_tab, "Metal5", "TopMetal2")
for area in (box(vss_line.left, vss_line.bottom, vss_line.right, top_plate.top - 3.0),
             box(vss_line.left, top_plate.top - 5.0, vss_tab.right, top_plate.top - 3.0),
             box(vss_tab.left, top_plate.top - 5.0, vss_tab.right, vss_tab.top)):
    rect("TopMetal2", area)
array("TopMetal1", box(vss_line.left, VSS_RAIL[0], vss_line.right, VSS_RAIL[1]))
for name, pad in (("lc", lc_pad), ("lt", lt_pad)):
    cell.label("TopMetal2", name, pad.left, pad.bottom, pad.right, pad.top)

# place XRs and run out and lc up
# XRs stands right of XCin, in pieces end to end if it is longer than the strip.
pieces = count(um("XRs", "w"), lc_pad.bottom - 3.5 - xcin.bottom)
piece = snap(um("XRs", "w") / pieces)
for index in range(pieces):
    resistor("XRs", rs_x, xcin.bottom + 0.2 + index * (piece + 1.0), 90, width=piece)
rs_top = xcin.bottom + pieces * (piece + 1.0) - 0.6
out_band = box(out_left, xcin.bottom, rs_x - um("XRs", "l") - 0.13, rs_top)
lc_band = box(rs_x + 0.13, xcin.bottom, rs_x + 1.13, rs_top)
# The bands along XRs stay on Metal1 and Metal2 and rise only at their ends,
# because every um2 of the out and lc nets loads the tank.
stack(out_band, "Metal1", "Metal2")
stack(lc_band, "Metal1", "Metal2")
stack(box(out_band.left, out_band.bottom, out_band.right, out_band.bottom + STACK), "Metal2", "TopMetal1")
out_rise = box(out_band.left, out_band.top - STACK, out_band.right, out_band.top)
stack(out_rise, "Metal2", "TopMetal2")
lc_rise = box(lc_band.left, lc_band.top - STACK, lc_band.right, lc_band.top)
stack(lc_rise, "Metal2", "Metal5")
lc_patch = box(lc_pad.left, max(rs_top, IO_Y + 1.0) + TM2_SPACE, lc_pad.right, HEIGHT - EDGE)
stack(lc_patch, "Metal5", "TopMetal2")
rect("Metal5", box(lc_band.left, lc_rise.bottom, lc_band.right, lc_patch.top))
rect("TopMetal2", box(lc_patch.left, lc_patch.bottom, lc_pad.right, HEIGHT))
# out leaves the rise on a 2 um TopMetal2 line to the pin
rect("TopMetal2", box(out_band.left, min(out_rise.bottom, IO_Y - 1.0), out_band.left + 2.0, max(out_rise.top, IO_Y + 1.0)))
rect("TopMetal2", box(out_band.left, IO_Y - 1.0, width, IO_Y + 1.0))
cell.label("TopMetal2", "out", width - 2.0, IO_Y - 1.0, width, IO_Y + 1.0)

# place XCsc and the out and lt stacks
xcsc, sc_plate = mim("XCsc", sc_left, xcin.bottom - GAP - sc_h)
rect("TopMetal1", box(min(sc_plate.right - 1.0, out_band.left), sc_plate.top - 2.0, out_band.right, sc_plate.top))
rect("TopMetal1", box(out_band.left, sc_plate.top - 2.0, out_band.right, out_band.bottom + 1.0))
stacks_y = snap(xcsc.bottom - max(GAP, TM1_SPACE - sc_inner.bottom) - STACK)
out_stack = box(sc_plate.left, stacks_y, sc_plate.left + STACK, stacks_y + STACK)
lt_stack = box(out_stack.right + TM1_SPACE, stacks_y, out_stack.right + TM1_SPACE + STACK, stacks_y + STACK)
stack(out_stack, "Metal1", "TopMetal1")
rect("TopMetal1", box(out_stack.left, out_stack.bottom, out_stack.right, sc_plate.bottom + 1.0))
stack(lt_stack, "Metal1", "TopMetal2")
# The collector runs on a widened bar to the out stack, and XCsc's plate takes it on to the out band.
rect("Metal1", box(collector.left, collector.bottom - 0.9, out_stack.right, collector.top))
rect("Metal1", box(out_stack.left, collector.bottom - 0.9, out_stack.right, out_stack.bottom + 0.5))

# draw the emitter chain under XC0
# From the top: XMa, XRa, XRbb, XMb. The n1 bands rise into XC0's bottom plate,
# the n2 bands meet a Metal4 riser and the vss bands a column that leaves under XC0.
chain_x = snap(lines["gate1"] + 0.2 + 0.3 + 0.95)
fingers = {name: int(devices[name][1]["ng"]) for name in ("XMa", "XMb")}
chain_w = max(fingers[name] * (um(name, "l") + 0.38) + 0.3 for name in fingers)
riser = box(chain_x + chain_w + 0.8, 0, chain_x + chain_w + 1.8, 0)
column_x = snap(riser.right + 0.5)
bands, gates = [], {}
cursor = q1.bottom + 0.9 - 1.0  # 1 um under Q1's TRANS
for name, nets in (("XMa", ("n1", "n2")), ("XRa", ("n2", "n1")), ("XRbb", ("n2", "vss")), ("XMb", ("n2", "vss"))):
    if name in fingers:
        height = cell.size(name, "w") / fingers[name]
        top_bar, bottom_bar, gates[name] = switch(name, chain_x, snap(cursor - 1.85 - height))
        bands += [(top_bar, nets[0]), (bottom_bar, nets[1])]
        cursor = bottom_bar.bottom - 0.3
        continue
    # split a wide resistor into pieces end to end, which share the bands between them
    pieces, length = count(um(name, "w"), chain_w), um(name, "l")
    piece, y = snap(um(name, "w") / pieces), snap(cursor - BAND - 0.13 - length)
    bands.append((box(chain_x, y + length + 0.13, chain_x + piece, y + length + 0.13 + BAND), nets[0]))
    for index in range(pieces):
        resistor(name, chain_x, y, width=piece)
        bands.append((box(chain_x, y - 0.13 - BAND, chain_x + piece, y - 0.13), nets[(index + 1) % 2]))
        y = snap(y - length - 1.22)
    cursor = bands[-1][0].bottom - 0.3
for area, net in bands:
    stack(area, "Metal1", {"n1": "Metal5", "n2": "Metal3", "vss": "Metal2"}[net])
    if net == "n2":
        rect("Metal3", box(area.right - 0.5, area.bottom, riser.right, area.top))
        array("Metal3", box(riser.left, area.bottom, riser.right, area.top))
    elif net == "vss":
        rect("Metal2", box(area.right - 0.5, area.bottom, column_x + STACK, area.top))
rows = {net: [area for area, other in bands if other == net] for net in ("n2", "vss")}
rect("Metal4", box(riser.left, rows["n2"][-1].bottom, riser.right, rows["n2"][0].top))
chain_vss = box(column_x, xc0.bottom - max(GAP, TM1_SPACE - c0_inner.bottom) - STACK, column_x + STACK,
                rows["vss"][0].top)
stack(chain_vss, "Metal2", "Metal3")
chain_tie = box(vss_line.left, chain_vss.bottom, column_x - 0.3, chain_vss.bottom + STACK)
stack(chain_tie, "Metal2", "Metal3")
for layer in ("Metal2", "Metal3"):
    rect(layer, box(chain_tie.right - 0.5, chain_tie.bottom, column_x + 0.5, chain_tie.top))
stack(box(vss_line.left, chain_tie.bottom, vss_line.right, chain_tie.top), "Metal3", "TopMetal2")

# tie the substrate at both ends of XMb
# Every finger then stays within LU.b of a tap.
for x in (bottom_bar.left - 1.6, bottom_bar.right + 0.6):
    cell.place("ptap1", {}, snap(x), snap(bottom_bar.bottom + 0.1))
    rect("Metal1", box(min(x, bottom_bar.right), bottom_bar.bottom, max(x + 0.78, bottom_bar.left), bottom_bar.top))

# draw the shunt under XCsc
# XMc's n-well tap sits on the lt stack, and its source strip reaches down to it.
pmos_x, pmos_h = snap(lt_stack.right + 0.6), snap(um("XMc", "w"))
cell.place("ntap1", {"w": 1e-6, "l": 1e-6}, pmos_x - 0.1, snap(lt_stack.bottom + 0.5))
rect("Metal1", box(lt_stack.right - 0.2, lt_stack.bottom + 0.55, pmos_x + 0.8, lt_stack.bottom + 1.45))
pmos_y = snap(lt_stack.bottom + 0.5 + 1.24 + 0.5)
cell.place("pmos", {"w": metres(pmos_h), "l": metres(um("XMc", "l")), "ng": 1}, pmos_x, pmos_y)
cell.shape(NWELL, 0, pmos_x - 0.34, lt_stack.bottom + 0.26, pmos_x + 1.14, pmos_y + pmos_h + 0.31)
rect("Metal1", box(pmos_x + 0.07, lt_stack.bottom + 1.0, pmos_x + 0.23, pmos_y + 0.5))
gate_top = pmos_y + pmos_h
cell.shape(GATPOLY, 0, pmos_x + 0.34, gate_top, pmos_x + 0.47, gate_top + 0.35)
cell.shape(GATPOLY, 0, pmos_x + 0.15, gate_top + 0.3, pmos_x + 0.65, gate_top + 0.8)
cell.shape(CONT, 0, pmos_x + 0.32, gate_top + 0.47, pmos_x + 0.48, gate_top + 0.63)
gate2_at = (pmos_x + 0.4, gate_top + 0.55)
via("Metal1", "Metal3", *gate2_at)
(_, rp_lt), _ = resistor("XRp", xcsc.left + 0.5, out_stack.top + 0.13)
lt_y = rp_lt.center().y
dc_y = snap(max(pmos_y + pmos_h / 2, lt_y + 1.0))
wire("Metal2", [(rp_lt.center().x, lt_y), (lt_stack.left + 0.5, lt_y), (lt_stack.left + 0.5, lt_stack.top - 0.3)])
via("Metal1", "Metal2", rp_lt.center().x, lt_y)
rect("Metal1", box(pmos_x + 0.58, dc_y - 0.2, pmos_x + 1.0, dc_y + 0.2))
via("Metal1", "Metal2", pmos_x + 0.8, dc_y)
(rsc_dc, rsc_pc), rsc = resistor("XRsc", pmos_x + 2.35 + um("XRsc", "l"), dc_y - 0.5, 90)
pc_band = box(rsc_pc.left, rsc_pc.bottom, rsc_pc.left + 1.0, rsc_pc.top)
stack(pc_band, "Metal1", "Metal5")
rect("Metal5", box(min(pc_band.left, xcsc.right - 1.0), pc_band.bottom, pc_band.right, pc_band.top))
via("Metal1", "Metal2", rsc_dc.left + 0.1, dc_y)
dc_heads, _ = resistor("XRdc", xcsc.left + 2.6, dc_y + 0.28,
                       segments=count(um("XRdc", "l"), xcin.top - 1.0 - dc_y, True))
via("Metal1", "Metal2", dc_heads[0].center().x, dc_y)
wire("Metal2", [(dc_heads[0].center().x, dc_y), (rsc_dc.left + 0.1, dc_y)])
rect("Metal1", box(dc_heads[1].left, lt_y - 0.2, dc_heads[1].right, dc_heads[1].top))
via("Metal1", "Metal2", dc_heads[1].center().x, lt_y)
if max(gate_top + 2.0, rsc.top + 0.5) > xcsc.top or pc_band.right > width - EDGE:
    raise ValueError("XMc and XRsc do not fit under XCsc")

# place XRtop and run lt and vdd
# lt rises from XRtop past the lt stack to XCtop's plate. Each head of XRtop
# carries Q1's current, so a Metal1 and Metal2 band runs its whole length.
vdd_line = box(lt_stack.right + TM2_SPACE, VDD_RAIL[0], lt_stack.right + TM2_SPACE + STACK, 0)
rtop_y = snap(VSS_RAIL[1] + TM1_SPACE + STACK + 0.13)
rtop_top = rtop_y + um("XRtop", "l") + 0.13
(rtop_vdd, rtop_lt), rtop = resistor("XRtop", vdd_line.right + 0.3 - um("XRtop", "w"), rtop_y)
for head, area in ((rtop_vdd, box(vdd_line.left, rtop_y - 0.13 - STACK, vdd_line.right, rtop_y - 0.13)),
                   (rtop_lt, box(lt_stack.left, rtop_top, lt_stack.right, rtop_top + STACK))):
    stack(box(head.left, area.bottom, head.right, area.top), "Metal1", "Metal2")
    stack(area, "Metal2", "TopMetal2")
rect("TopMetal2", box(vdd_line.left, VDD_RAIL[0], vdd_line.right, rtop_y))
array("TopMetal1", box(vdd_line.left, VDD_RAIL[0], vdd_line.right, VDD_RAIL[1]))
lt_top = box(lt_stack.left, top_plate.bottom, lt_stack.right, top_plate.bottom + 3.0)
rect("TopMetal1", box(min(lt_top.left, top_plate.right - 1.0), lt_top.bottom, lt_top.right, lt_top.top))
array("TopMetal1", lt_top)
rect("TopMetal2", box(lt_stack.left, rtop_top, lt_stack.right, lt_top.top))

# place the bias replica
# XRrb is folded under XCref, and Qr and XRr stand at its far head. XRr's foot
# and a substrate tap reach the chain's vss tie under XC0.
xcref, cref_plate = mim("XCref", EDGE, VSS_RAIL[1] + TM1_SPACE - mim_size("XCref")[3].bottom)
rect("Metal5", box(xcref.left, VSS_RAIL[0] + 0.3, xcref.right, xcref.bottom + 0.1))
array("Metal5", box(xcref.left, VSS_RAIL[0], xcref.right, VSS_RAIL[1]))
rrb_y, chain_bottom = snap(xcref.bottom + 1.0), min(area.bottom for area, _ in bands)
(rrb_iref, rrb_base), rrb = resistor("XRrb", EDGE + 0.5, rrb_y,
                                     segments=count(um("XRrb", "l"), chain_bottom - 7.5 - rrb_y, False))
(base_r, collector_r), emitter_r, qr = npn("XQr", rrb.right + 0.35 + 3.35, rrb_base.center().y + 1.14)
rect("Metal1", box(rrb_base.left, base_r.bottom, base_r.left + 0.2, base_r.top))
(rr_vss, rr_emit), rr = resistor("XRr", qr.right + 0.55, emitter_r.center().y - 0.28 - um("XRr", "l"))
rect("Metal2", box(emitter_r.left, emitter_r.bottom, rr_emit.right, emitter_r.top))
via("Metal1", "Metal2", rr_emit.center().x, rr_emit.center().y)
if rrb.right > rtop.left - 0.5 and rrb.bottom < rtop.top + 0.5:
    raise ValueError("XRrb runs into XRtop")
foot_y = rr_vss.center().y
cell.place("ptap1", {}, snap(rr.right + 0.5), snap(foot_y - 0.39))
riser_r = rr.right + 1.6
rect("Metal1", box(rr_vss.left, foot_y - 0.25, riser_r + 0.2, foot_y + 0.25))
via("Metal1", "Metal2", riser_r, foot_y)
wire("Metal2", [(riser_r, foot_y), (riser_r, chain_tie.top)], 0.6)
if qr.top > chain_bottom - 1.0 or riser_r > chain_tie.right:
    raise ValueError("Qr and XRr do not fit beside XRrb")

# join iref
cref_tap = box(cref_plate.left, xcref.top + GAP, cref_plate.left + STACK, xcref.top + GAP + STACK)
if cref_tap.top + TM1_SPACE > c0_plate.bottom or chain_vss.bottom < cref_plate.top + TM1_SPACE:
    raise ValueError("XC0 leaves too little room under it for XCref and the bias replica")
stack(cref_tap, "Metal3", "TopMetal1")
rect("TopMetal1", box(cref_tap.left, cref_plate.top - 1.0, cref_tap.right, cref_tap.top))
rect("Metal3", box(lines["iref"] - 0.2, cref_tap.bottom, cref_tap.right, cref_tap.top))
iref_y = collector_r.top + 0.1
rect("Metal1", box(collector_r.left, collector_r.bottom, collector_r.left + 0.5, iref_y + 0.2))
link((collector_r.left + 0.3, iref_y), (lines["iref"], iref_y))
rect("Metal1", box(lines["iref"] - 0.2, rrb_iref.bottom, rrb_iref.right, rrb_iref.top))
via("Metal1", "Metal3", lines["iref"], rrb_iref.center().y)

# place the gate feeds and pull-downs under XCtop
# Each is folded with both heads at the top. The vss heads rise into XCtop's
# bottom plate, which screens the g and gate lines under it from the lt pad.
heads_y = snap(xctop.top - 1.2)
feeds = [name for bit in range(3) for name in (f"XRg{bit}", f"XRp{bit}")]
spacing = PITCH if len({um(name, "l") for name in feeds}) == 1 else APART
x = snap(lt_pad.right + PIN_GAP + 0.2 - PITCH - 0.25)
jog = heads_y - 0.9
pins = {"iref": lines["iref"]}
for bit in range(3):
    heads = []
    for name in (f"XRg{bit}", f"XRp{bit}"):
        folds = count(um(name, "l"), heads_y - xcin.bottom - 6.0, True)
        found, outline = resistor(name, x + (folds - 1) * PITCH + um(name, "w"), heads_y - 0.28, 180, segments=folds)
        heads += found
        x = snap(outline.right - 0.2 - um(name, "w") + spacing)
    gate, g_left, g_right, vss_head = heads
    stack(box(vss_head.left, vss_head.bottom, vss_head.right, vss_head.top + 0.7), "Metal1", "Metal5")
    rect("Metal1", box(g_left.left, g_left.bottom, g_right.right, g_left.top))
    pins[f"g{bit}"] = snap((g_left.center().x + g_right.center().x) / 2)
    via("Metal1", "Metal3", pins[f"g{bit}"], g_left.center().y)
    via("Metal1", "Metal2", gate.center().x, heads_y)
    wire("Metal2", [(gate.center().x, heads_y), (gate.center().x, jog), (lines[f"gate{bit}"], jog)])
    via("Metal2", "Metal3", lines[f"gate{bit}"], jog)
    pins[f"gate{bit}"] = jog
    jog -= 0.7
if outline.right > xctop.right - RIM:
    raise ValueError("the gate feeds reach beyond XCtop's bottom plate")

# run the pin and gate lines
for name in ("iref", "g0", "g1", "g2"):
    bottom = rrb_iref.center().y if name == "iref" else heads_y - 0.3
    rect("Metal3", box(pins[name] - 0.2, bottom, pins[name] + 0.2, HEIGHT))
    cell.label("Metal3", name, pins[name] - 0.2, HEIGHT - 1.0, pins[name] + 0.2, HEIGHT)
for name, switch_name in (("gate0", "XMa"), ("gate1", "XMb")):
    pad = gates[switch_name]
    link((pad.left + 0.2, pad.center().y), (lines[name], pad.center().y))
    wire("Metal3", [(lines[name], pad.center().y), (lines[name], pins[name])])
# gate2 drops into XCsc's shadow left of the lt line, and XCsc's plates screen it from the tank.
descent, pad_row = xcsc.left + 0.65, gate2_at[1] + 1.0
wire("Metal3", [(lines["gate2"], pins["gate2"]), (lines["gate2"], xcin.bottom + 1.5), (descent, xcin.bottom + 1.5),
                (descent, pad_row), (gate2_at[0], pad_row), gate2_at])
# stand XRb under XCin, from the iref line up into XCin's bottom plate
(rb_iref, rb_base), _ = resistor("XRb", lines["gate2"] + 0.8, xcin.bottom + 2.6)
stack(box(rb_base.left, rb_base.bottom, rb_base.right, rb_base.top + 0.8), "Metal1", "Metal5")
link((rb_iref.center().x, rb_iref.center().y), (lines["iref"], rb_iref.center().y))

pins.update(lt=lt_pad.center().x, lc=lc_pad.center().x)
print(f"eqamp: {emit_cuts} cuts a level on Q1's emitter; pins at x = "
      + ", ".join(f"{name} {pins[name]:.2f}" for name in ("lc", "lt", "iref", "g0", "g1", "g2")), flush=True)
cell.write()
