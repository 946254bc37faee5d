"""Tank trim bank layout"""

import re

import klayout.db as db

from kit import Cell, metres, snap

# stripe pitch at which the pSD and SalBlock of neighbouring rppd stripes merge
PITCH = 0.86
# pitch between stripes of different length, whose implants must stay apart
APART = 1.4
# MIM to MIM, and the rim of Metal5 that the cmim PCell draws around its MIM
MIM_SPACE = 0.6
RIM = 0.6
# via row from each switch strip to its plate, kept off the axis so that the a
# and b sides and the gate lines between them couple little
LANDING = 1.1
FLOOR = LANDING + RIM
# rppd head beyond the end of its stripe, implants included
HEAD = 0.61
# rppd model: end resistance rzspec / w at each head, body 260 ohm/sq on w + 6 nm
RZSPEC, RSH, XW = 35e-6, 260.0, 6e-9

# serial segments of each rppd, an even count so that both heads are at one end
# LVS adds up the segment lengths and allows 1%, so Rp stays at four segments.
SEGMENTS = {"Rs": 2, "Rg": 2, "Rp": 4}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
GATPOLY = 5

cell = Cell("trim")
layout = cell.layout


def um(value):
    return metres(value) * 1e6


def boxes(instance, layer, datatype):
    """Shapes of one layer of a placed PCell, in the top cell's um."""
    found = []
    shapes = instance.cell.begin_shapes_rec(layout.layer(layer, datatype))
    while not shapes.at_end():
        transform = instance.dcplx_trans * shapes.dtrans()
        found.append(shapes.shape().dbbox().transformed(transform))
        shapes.next()
    return found


def rect(layer, left, bottom, right, top):
    cell.box(layer, left, bottom, right, top)


def wire(layer, x0, y0, x1, y1, width=0.2):
    """Straight horizontal or vertical wire between two points."""
    half = width / 2
    rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def place(name, pcell, parameters, x, y, rotation=0):
    print(f"trim: {name}", flush=True)
    return cell.place(pcell, parameters, x, y, rotation=rotation)


def via(bottom, top, x, y, columns=1):
    """Via stack from one metal to another, centred at (x, y)."""
    cell.place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": 1}, x, y)
    # pad the metals in between, which the PCell leaves under their minimum area
    if columns == 1 and bottom in METALS:
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# read the bank from the schematic
devices = cell.devices
bits = sorted(int(name[2:]) for name in devices if re.fullmatch(r"XM\d+", name))
units = {(side, bit): sorted(name for name in devices if re.fullmatch(rf"XC{side}{bit}_\d+", name))
         for side in "ab" for bit in bits}
unit_sizes = {(devices[name][1]["w"], devices[name][1]["l"]) for names in units.values() for name in names}
if len(unit_sizes) != 1:
    raise ValueError(f"the trim units must share one size, found {sorted(unit_sizes)}")
unit_w, unit_l = (um(size) for size in unit_sizes.pop())
for bit in bits:
    if len(units["a", bit]) != len(units["b", bit]):
        raise ValueError(f"bit {bit} has a different number of units on a and on b")
print(f"trim: unit {unit_w:.3f} by {unit_l:.3f} um, units a side "
      + ", ".join(f"bit {bit} {len(units['a', bit])}" for bit in bits), flush=True)

# gate lines run along the axis over the switches on their right, each on its own metal
gate_metal = {bit: METALS[len(bits) - index] for index, bit in enumerate(bits)}


# fold each rppd into serial segments
# Every segment is extracted as its own rppd with two heads of rzspec / w
# each, so the drawn body is shortened by the extra heads to keep the
# extracted resistance equal to the schematic's.
def fold(name, count):
    parameters = devices[name][1]
    width, length = metres(parameters["w"]), metres(parameters["l"])
    head = RZSPEC / width * (width + XW) / RSH
    segment = snap((length - (count - 1) * 2 * head) * 1e6 / count)
    return {"w": width, "l": segment * 1e-6, "NumberOfSegments": count,
            "SegmentConnection": "Serial", "SegmentSpacing": PITCH * 1e-6}


def free_heads(instance, count):
    """The two Metal1 heads of a serial rppd that are not joined."""
    heads = boxes(instance, 8, 2)
    local = instance.dcplx_trans.inverted()
    ordered = sorted(heads, key=lambda box: (round(box.transformed(local).center().x, 2),
                                             box.transformed(local).center().y))
    first = ordered[0]
    last = ordered[-1] if count % 2 else ordered[-2]
    return first, last


# switches on the axis y = 0, a side above and b side below
# The nmos is turned so that its finger runs along x, with the strip on s<bit>a
# above the gate and the strip on s<bit>b below it.
slices = {}
x = 0.6
for bit in bits:
    parameters = devices[f"XM{bit}"][1]
    width, length = um(parameters["w"]), um(parameters["l"])
    count = len(units["a", bit])
    plate = count * unit_w + (count - 1) * MIM_SPACE + 2 * RIM
    left = x + max(0.2, (plate - width) / 2)
    slices[bit] = {"plate": plate, "count": count, "centre": left + width / 2,
                   "right": max(left + width + 0.55, left + width / 2 + plate / 2)}
    x = slices[bit]["right"] + MIM_SPACE

    # place the switch with its gate on the axis
    probe = layout.create_cell("nmos", "SG13_dev", {"w": width * 1e-6, "l": length * 1e-6, "ng": 1})
    gate = probe.dbbox_per_layer(layout.layer(GATPOLY, 2)).center().x
    switch = place(f"XM{bit}", "nmos", {"w": width * 1e-6, "l": length * 1e-6, "ng": 1}, left, gate, 270)
    strips = sorted(boxes(switch, 8, 2), key=lambda box: box.center().y)

    # join each strip to its plate through Metal1 to Metal5
    columns = max(1, int((width - 0.3) / 0.41) + 1)
    for strip, sign in ((strips[-1], 1), (strips[0], -1)):
        edge = strip.bottom if sign > 0 else strip.top
        reach = sign * (LANDING + 0.105)
        rect("Metal1", left, min(edge, reach), left + width, max(edge, reach))
        via("Metal1", "Metal5", left + width / 2, sign * LANDING, columns)
        rect("Metal5", left, min(sign * (LANDING - 0.105), sign * FLOOR), left + width,
             max(sign * (LANDING - 0.105), sign * FLOOR))

    # contact the gate at the right end and rise to its own metal
    contact = left + width + 0.38
    cell.top.shapes(layout.layer(GATPOLY, 0)).insert(db.DBox(left + width - 0.1, -0.065, contact, 0.065))
    via("GatPoly", "Metal1", contact, 0)
    rect("Metal1", contact - 0.145, -0.18, contact + 0.145, 0.18)
    via("Metal1", gate_metal[bit], contact, 0)
    slices[bit]["gate"] = contact

# unit MIMs, one orientation, in a row over and under each switch
bank_top = FLOOR + unit_l + RIM
plates = {"a": db.DBox(), "b": db.DBox()}
for bit in bits:
    count, centre = slices[bit]["count"], slices[bit]["centre"]
    start = centre - (count * unit_w + (count - 1) * MIM_SPACE) / 2
    for index in range(count):
        for side, y in (("a", FLOOR), ("b", -FLOOR - unit_l)):
            unit = place(units[side, bit][index], "cmim", {"w": unit_w * 1e-6, "l": unit_l * 1e-6},
                         start + index * (unit_w + MIM_SPACE), y)
            for box in boxes(unit, 126, 0):
                plates[side] += box
bank_right = max(entry["right"] for entry in slices.values())

# a and b on TopMetal1 over every top plate of their side
for side, box in plates.items():
    half = max(1.64, box.height()) / 2
    y = box.center().y
    rect("TopMetal1", box.left, y - half, box.right, y + half)
    cell.label("TopMetal1", side, box.left, y - half, box.left + 2 * half, y + half)


def stack(names, start, direction, base=None):
    """Place rppds side by side from start, stepping by direction (+1 or -1).

    The stripes lie along x, or stand on base when it is given.
    """
    placed = {}
    previous = None
    for name in names:
        parameters = fold(name, SEGMENTS[name[1:3]])
        if previous is not None:
            pitch = PITCH if parameters["l"] == previous["l"] else APART
            start += direction * (pitch - parameters["w"] * 1e6)
        span = (parameters["NumberOfSegments"] - 1) * PITCH
        if base is None:
            # turned, segment i lies i pitches below the origin
            origin = start + span + parameters["w"] * 1e6 if direction > 0 else start
            placed[name] = place(name, "rppd", parameters, 0, origin, 270)
        else:
            origin = start if direction > 0 else start - span - parameters["w"] * 1e6
            placed[name] = place(name, "rppd", parameters, origin, base)
        start += direction * (span + parameters["w"] * 1e6)
        previous = parameters
    return placed


def centre(box):
    return box.center().x, box.center().y


# switch node pull-downs, folded along x over and under the bank
# The bit nearest the plates is bit 0, so no s line crosses another.
bar = (-1.5, -0.9)
vss_heads = []
for side, sign in (("a", 1), ("b", -1)):
    start = sign * (bank_top + 0.8)
    placed = stack([f"XRs{bit}{side}" for bit in bits], start, sign)
    for bit, name in zip(bits, placed):
        heads = sorted(free_heads(placed[name], SEGMENTS["Rs"]), key=lambda box: abs(box.center().y))
        s_head, vss_head = heads
        x_head, y_head = centre(s_head)
        drop = slices[bit]["centre"] - slices[bit]["plate"] / 2 + 0.4
        plate_edge = sign * (bank_top - 0.3)
        via("Metal1", "Metal2", x_head, y_head)
        wire("Metal2", x_head, y_head, drop, y_head)
        wire("Metal2", drop, y_head, drop, plate_edge)
        via("Metal2", "Metal5", drop, plate_edge)
        rect("Metal1", bar[0], vss_head.bottom, vss_head.right, vss_head.top)
        vss_heads.append(vss_head)
    outer = max(placed.values(), key=lambda instance: abs(instance.dbbox().center().y))
    if sign > 0:
        rs_top = outer.dbbox().top
        rs_right = max(instance.dbbox().right for instance in placed.values())
    else:
        rs_bottom = outer.dbbox().bottom

# gate feeds and pin pull-downs, standing on their heads at the foot of the cell
names = [f"XRg{bit}" for bit in reversed(bits)] + [f"XRp{bit}" for bit in bits]
longest = max(fold(name, SEGMENTS[name[1:3]])["l"] for name in names) * 1e6
stripe_bottom = rs_top - HEAD - longest
t_left = max(bank_right, rs_right) + 1.5
placed = stack(names, t_left, 1, stripe_bottom)
t_right = max(instance.dbbox().right for instance in placed.values())

# Rp: t on its left head, vss down to the rail under the t lines
feet = {}
rail = min(stripe_bottom - 1.0 - len(bits) * 0.6, rs_bottom) - 0.8
for bit in bits:
    foot, vss_head = free_heads(placed[f"XRp{bit}"], SEGMENTS["Rp"])
    rect("Metal1", vss_head.left, rail, vss_head.right, vss_head.top)
    feet[bit] = foot

# vss bar on the left and rail along the foot, substrate tap by the switches
rect("Metal1", bar[0], rail, bar[1], max(box.top for box in vss_heads))
rect("Metal1", bar[0], rail, t_right, rail + 0.6)
place("substrate tap", "ptap1", {}, bar[0] - 0.09, -0.39)

# second tap under the outer end of the widest switch, clear of the plates,
# so that every part of each switch's N+Activ is within 20 um of a tie
# (LU.b), on a Metal1 strap down to the rail
tap_x, tap_y = snap(slices[bits[-1]]["right"] - 1.5), snap(-bank_top - 1.0)
place("substrate tap", "ptap1", {}, tap_x - 0.39, tap_y - 0.39)
rect("Metal1", tap_x - 0.15, rail, tap_x + 0.15, tap_y)
cell.label("Metal1", "vss", bar[0] + 0.05, -0.2, bar[1] - 0.05, 0.2)

# Rg: g on its left head, t on its right head
# The t lines nest under the heads, bit 0 innermost, so none crosses another.
head_row = min(box.bottom for box in feet.values())
for rank, bit in enumerate(bits):
    g_head, t_head = sorted(free_heads(placed[f"XRg{bit}"], SEGMENTS["Rg"]), key=lambda box: box.left)
    x_g, y_g = centre(g_head)
    wire(gate_metal[bit], slices[bit]["gate"], 0, x_g, 0)
    if gate_metal[bit] != "Metal2":
        via("Metal2", gate_metal[bit], x_g, 0)
    wire("Metal2", x_g, 0, x_g, y_g)
    via("Metal1", "Metal2", x_g, y_g)

    track = head_row - 0.5 - rank * 0.6
    for head in (t_head, feet[bit]):
        x_t, y_t = centre(head)
        via("Metal1", "Metal2", x_t, y_t)
        wire("Metal2", x_t, y_t, x_t, track)
    x_in, x_out = centre(t_head)[0], centre(feet[bit])[0]
    wire("Metal2", x_in, track, x_out, track)
    cell.label("Metal2", f"t{bit}", x_in - 0.1, track - 0.1, x_in + 0.3, track + 0.1)

cell.write()
