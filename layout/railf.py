"""Supply filter layout"""

import klayout.db as db

import kit

# outline, Metal5 beyond a MIM (MIM.c) and the gap under the output MIM
# At these sizes the PCell draws the plates 0.42 and 0.53 um inside their MIMs,
# so a 0.75 um gap leaves them 1.70 um apart (TM1.b).
WIDTH, HEIGHT = 66.0, 116.0
MARGIN = 0.6
GAP = 0.75
# spacing between nets: wide Metal1 to Metal5 (Mn.f) and TopMetal1 (TM1.b)
SPACE = 0.6
TOP_SPACE = 1.64
# Via1 to Via4 cut, array pitch (Vn.b1) and metal margin, TopVia1 cut and pitch
CUT, PITCH, EDGE = 0.19, 0.48, 0.06
TOP_CUT, TOP_PITCH = 0.42, 0.84
# pads on the bottom edge, and the width of the Metal1 to Metal4 part of a feed stack
PAD = 4.0
STACK = 4.0

railf = kit.Cell("railf")
metal, cuts = railf.metal, railf.cuts


def size(name, key):
    return round(railf.size(name, key), 6)


def in_metres(value):
    # round off float residue, as 64.8u reads 6.479999999999998e-05
    return round(value * 1e-6, 12)


def box(left, bottom, right, top):
    return db.DBox(*map(kit.snap, (left, bottom, right, top)))


def draw(layer, area):
    metal(layer, area.left, area.bottom, area.right, area.top)


def array(layer, area, width=CUT, pitch=PITCH, margin=EDGE):
    return cuts(layer, area.enlarged(-margin, -margin), width, pitch)


def mim(name, left, bottom):
    """Place a cmim by its MIM corner; return the MIM box and its TopMetal1 plate."""
    width, length = size(name, "w"), size(name, "l")
    instance = railf.place("cmim", {"w": in_metres(width), "l": in_metres(length)}, kit.snap(left), kit.snap(bottom))
    return box(left, bottom, left + width, bottom + length), railf.shapes(instance, "TopMetal1")[0]


def resistor(name, right, bottom):
    """Place an rppd turned upright, its left head ending at right; return its left and right heads."""
    parameters = {"w": in_metres(size(name, "w")), "l": in_metres(size(name, "l"))}
    # the turned PCell's heads start 0.02 um above its origin, and its left head
    # ends 0.13 um short of the body, which is l long
    x = right + 0.13 + size(name, "l")
    instance = railf.place("rppd", parameters, kit.snap(x), kit.snap(bottom - 0.02), 90)
    heads = railf.shapes(instance, "Metal1", kit.PIN)
    return sorted(heads, key=lambda head: head.center().x)


def feed_stack(head, island, plate):
    """Stack a feed head up to a TopMetal1 plate; return the cuts of each level."""
    lower = box(island.left, head.bottom, head.right, head.top)
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
        draw(layer, lower)
    draw("Metal5", island)
    draw("TopMetal1", plate)
    counts = [array(layer, lower) for layer in ("Via1", "Via2", "Via3", "Via4")]
    top = island.enlarged(-0.1, -0.1) & plate.enlarged(-0.42, -0.42)
    counts.append(array("TopVia1", top, TOP_CUT, TOP_PITCH, 0))
    return counts


def vdd_tap(head, sheet):
    """Widen a vdd head on Metal1 and drop it onto the vdd sheet; return the cuts of each level."""
    tap = box(head.left, head.bottom, head.left + 3.5, head.top)
    draw("Metal1", tap)
    landing = tap & sheet
    return [array(layer, landing) for layer in ("Via1", "Via2")]


# place the MIMs
# The output MIM spans the top. Core and input sit below it, the core MIM on
# the left edge, with a channel between them for the three resistors.
output_cap, output_plate = mim("XCoutput", MARGIN, HEIGHT - MARGIN - size("XCoutput", "l"))
lower_top = output_cap.bottom - GAP
core_cap, core_plate = mim("XCcore", MARGIN, lower_top - size("XCcore", "l"))
input_left = WIDTH - MARGIN - size("XCinput", "w")
input_cap, input_plate = mim("XCinput", input_left, lower_top - size("XCinput", "l"))

# join the bottom plates as one vss sheet
draw("Metal5", box(0, output_cap.bottom - MARGIN, WIDTH, HEIGHT))
draw("Metal5", core_cap.enlarged(MARGIN, MARGIN))
draw("Metal5", input_cap.enlarged(MARGIN, MARGIN))

# lay out the channel between core and input
# Metal4 is drawn only inside the via stacks in this channel and under the vdd
# and vss pads, at least 25 um from the left edge, to stay off the macro's Metal4 line.
island_left = core_cap.right + MARGIN + SPACE
island_right = input_cap.left - MARGIN - SPACE
top_left = core_plate.right + TOP_SPACE
top_right = input_plate.left - TOP_SPACE
stack_right = island_left + STACK
sheet_left = stack_right + 0.65
strip_top = core_plate.bottom - TOP_SPACE

# run vdd on Metal2 and Metal3 under the input MIM, clear of the substrate tap
# Keep the sheets under 30 um wide, where Metal2 and Metal3 would need slits (Slt.c).
vss_right = input_cap.left + 5.5
vdd_left = vss_right + SPACE + MARGIN
sheets = [box(sheet_left, 5.5, sheet_left + 29.9, 88.0), box(vdd_left, 0, WIDTH, 5.5)]
for layer in ("Metal2", "Metal3"):
    for sheet in sheets:
        draw(layer, sheet)

# place Rinput at the foot of the channel
# Its plate runs along the bottom edge to the input_feed pad, under the core MIM.
input_feed, input_vdd = resistor("XRinput", stack_right, 1.0)
input_island = box(island_left, 0.5, island_right, input_feed.top + 0.5)
input_top = box(top_left, 0, top_right, input_island.top)
input_cuts = feed_stack(input_feed, input_island, input_top)
draw("TopMetal1", box(top_right - 1.0, input_plate.bottom, input_plate.left + 1.0, input_top.top))
draw("TopMetal1", box(0, 0, top_right, strip_top))
input_taps = vdd_tap(input_vdd, sheets[0])

# place Rcore above it, its plate tab on the core MIM
core_bottom = input_top.top + TOP_SPACE
core_feed, core_vdd = resistor("XRcore", stack_right, core_bottom + 0.5)
core_island = box(island_left, core_bottom, island_right, core_feed.top + 0.5)
core_top = box(core_plate.right - 1.0, core_bottom, top_right, core_island.top)
core_cuts = feed_stack(core_feed, core_island, core_top)
core_taps = vdd_tap(core_vdd, sheets[0])

# place Routput at the head of the channel, its plate tab up into the output MIM
output_bottom = core_top.top + TOP_SPACE
output_feed, output_vdd = resistor("XRoutput", stack_right, output_bottom + 1.8)
output_island = box(island_left, output_bottom, island_right, output_cap.bottom - MARGIN - SPACE)
output_top = box(top_left, output_bottom, top_right, output_plate.bottom + 1.0)
output_cuts = feed_stack(output_feed, output_island, output_top)
output_taps = vdd_tap(output_vdd, sheets[0])

# tie a substrate tap and the vss pad to the input MIM's bottom plate
vss_pad = box(input_plate.left, 0, vss_right - 0.6, PAD)
draw("Metal5", box(input_cap.left - MARGIN, 0, vss_right, input_cap.bottom))
draw("TopMetal1", vss_pad)
vss_cuts = array("TopVia1", vss_pad.enlarged(-0.42, -0.42), TOP_CUT, TOP_PITCH, 0)
tap = db.DPoint(input_plate.left + 1.6, 1.1)
railf.place("ptap1", {}, kit.snap(tap.x), kit.snap(tap.y))
railf.via("Metal1", "Metal5", tap.x + 0.39, tap.y + 0.39)

# stack the vdd pad down to the sheets
vdd_island = box(vdd_left, 0, WIDTH, input_cap.bottom - MARGIN - SPACE)
vdd_pad = box(vss_pad.right + TOP_SPACE, 0, WIDTH, PAD)
for layer in ("Metal4", "Metal5"):
    draw(layer, vdd_island)
draw("TopMetal1", vdd_pad)
vdd_cuts = [array(layer, vdd_island) for layer in ("Via2", "Via3", "Via4")]
landing = vdd_island.enlarged(-0.1, -0.1) & vdd_pad.enlarged(-0.42, -0.42)
vdd_cuts.append(array("TopVia1", landing, TOP_CUT, TOP_PITCH, 0))

# report the cuts
# Hand figures of the wiring in series with each resistor, in ohm, from these
# counts at 9 ohm a Via1 to Via4 cut and 2.2 ohm a TopVia1 cut, 44 mohm/sq for
# the two vdd sheets together and 18 mohm/sq for TopMetal1:
#
#     resistor  vdd pad  sheets  vdd tap  feed stack  TopMetal1  total
#     XRinput   0.08     0.04    0.02     0.08        0.14       0.36
#     XRcore    0.08     0.07    0.03     0.12        0.03       0.33
#     XRoutput  0.08     0.11    0.02     0.08        0.06       0.35
#
# The vdd pad is counted in full for each resistor. Metal1 adds under 0.01.
for name, stack, taps in (("XRinput", input_cuts, input_taps), ("XRcore", core_cuts, core_taps),
                          ("XRoutput", output_cuts, output_taps)):
    print(f"railf: {name} feed stack Via1 to TopVia1 {stack}, vdd tap Via1 and Via2 {taps}", flush=True)
print(f"railf: vdd pad Via2 to TopVia1 {vdd_cuts}, vss pad TopVia1 {vss_cuts}", flush=True)

# label the pads
# The feed pins sit on the left edge, where the macro's straps arrive.
railf.label("TopMetal1", "input_feed", 0, 0, 5.0, strip_top)
draw("TopMetal1", box(0, 40.5, core_plate.left + 1.0, 45.5))
railf.label("TopMetal1", "core_feed", 0, 40.5, 5.0, 45.5)
draw("TopMetal1", box(0, 108.0, output_plate.left + 1.0, 113.0))
railf.label("TopMetal1", "output_feed", 0, 108.0, 5.0, 113.0)
railf.label("TopMetal1", "vss", vss_pad.left, vss_pad.bottom, vss_pad.right, vss_pad.top)
railf.label("TopMetal1", "vdd", vdd_pad.left, vdd_pad.bottom, vdd_pad.right, vdd_pad.top)

railf.write()
