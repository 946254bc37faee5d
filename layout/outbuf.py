"""Output follower layout"""

from kit import PIN, Cell, metres, snap

SPACE = 1.5

cell = Cell("outbuf")
devices = cell.devices


def sizes(name):
    parameters = devices[name][1]
    if "Nx" in parameters:
        return {"Nx": int(parameters["Nx"])}
    # round off float residue, as 19.0u reads 1.8999999999999998e-05
    return {"w": round(metres(parameters["w"]), 12), "l": round(metres(parameters["l"]), 12)}


def variant(pcell, parameters):
    return cell.layout.create_cell(pcell, "SG13_dev", parameters)


def terminals(instance):
    """Base, collector and emitter bars of an npn13G2."""
    base, collector = cell.shapes(instance, "Metal1", PIN)
    emitter, = cell.shapes(instance, "Metal2", PIN)
    return base, collector, emitter


def stack(bottom, top, x, y):
    return cell.place("via_stack", {"b_layer": bottom, "t_layer": top}, x, y)


def via1_row(x, y, count):
    """Via1 cuts along a Metal1 bar under a Metal2 wire centred on x."""
    pitch = 0.41
    for index in range(count):
        left = x + (index - (count - 1) / 2) * pitch - 0.095
        cell.box("Via1", left, y - 0.095, left + 0.19, y + 0.095)


# place the sinks as a pair, side by side in one orientation
sink_one = sizes("XQs1")
sink_two = sizes("XQs2")
tap_capacitor = sizes("XCtap")
tap_resistor = sizes("XRtap")
ctap = variant("cmim", tap_capacitor).dbbox()
rtap = variant("rppd", tap_resistor)
qs1 = variant("npn13G2", sink_one).dbbox()
qs2 = variant("npn13G2", sink_two).dbbox()

column = ctap.width() + 2.0
rtap_x = column + 2.0 - rtap.dbbox().left
sink_x = rtap_x + rtap.dbbox().right + SPACE - qs1.left
sink1 = cell.place("npn13G2", sink_one, sink_x, 0)
sink2 = cell.place("npn13G2", sink_two, sink1.dbbox().right + 1.0 - qs2.left, 0)
base1, collector1, emitter1 = terminals(sink1)
base2, collector2, emitter2 = terminals(sink2)

# place the tap resistor and its MIM beside the pair
tap_y = base1.center().y
resistor = cell.place("rppd", tap_resistor, rtap_x, tap_y - cell.shapes(rtap, "Metal1", PIN)[0].center().y)
tap_end, vt_end = cell.shapes(resistor, "Metal1", PIN)
capacitor = cell.place("cmim", tap_capacitor, -ctap.left, sink1.dbbox().bottom - ctap.bottom)
plate = cell.shapes(capacitor, "Metal5")[0]
top_plate = cell.shapes(capacitor, "TopMetal1")[0]

# join the tap top plate to the sink bases
stack("Metal1", "TopMetal1", column, tap_y)
cell.box("TopMetal1", top_plate.right - 1.0, tap_y - 0.82, column, tap_y + 0.82)
cell.box("Metal1", column, base1.bottom, base1.left, base1.top)
cell.box("Metal1", base1.right, base1.bottom, base2.left, base2.top)

# tie the sink emitters, substrate and tap bottom plate to vss
vss_y = tap_y + 4.0
substrate = cell.place("ptap1", {"w": 2e-6, "l": 2e-6}, column - 1.0, vss_y - 1.0)
stack("Metal1", "Metal5", column, vss_y)
cell.box("Metal5", plate.right - 1.0, vss_y - 0.4, column + 0.35, vss_y + 0.4)
rail_bottom = snap(emitter1.center().y - 0.2)
cell.box("Metal2", column - 0.3, rail_bottom, column + 0.3, vss_y)
cell.box("Metal2", column - 0.3, rail_bottom, emitter1.left, emitter1.top)
cell.box("Metal2", emitter1.right, emitter1.bottom, emitter2.left, emitter2.top)
contact = cell.shapes(substrate, "Metal1", PIN)[0]
cell.label("Metal1", "vss", contact.left, contact.bottom, contact.right, contact.top)

# label vt on the far end of the tap resistor
cell.box("Metal1", vt_end.left, vt_end.bottom, vt_end.right, vt_end.top + 1.0)
cell.label("Metal1", "vt", vt_end.left, vt_end.bottom, vt_end.right, vt_end.top + 1.0)

# place the follower above the first sink
follower_size = sizes("XQf")
qf = variant("npn13G2", follower_size).dbbox()
follower = cell.place("npn13G2", follower_size, sink_x, sink1.dbbox().top + SPACE - qf.bottom)
base, collector, emitter = terminals(follower)

# join the follower emitter to the sink collectors
cell.box("Metal1", collector1.right, collector1.bottom, collector2.left, collector1.top)
out_x = snap(min(collector1.right, emitter.right) - 1.0)
via1_row(out_x, collector1.center().y, 3)
cell.box("Metal2", out_x - 0.6, collector1.center().y - 0.15, out_x + 0.6, emitter.top)
cell.label("Metal2", "out", out_x - 0.6, collector1.top + 0.5, out_x + 0.6, collector1.top + 1.5)

# place the base bias resistor beside the follower
bias_size = sizes("XRbias")
rbias = variant("rppd", bias_size)
bias = cell.place("rppd", bias_size, follower.dbbox().right + 1.0 - rbias.dbbox().left,
                  base.center().y - cell.shapes(rbias, "Metal1", PIN)[0].center().y)
base_end, vdd_end = cell.shapes(bias, "Metal1", PIN)
cell.box("Metal1", base.left, base.bottom, base_end.right, base.top)

# run vdd from the bias resistor to the follower collector
vdd_x = collector.left + 0.2
cell.box("Metal1", vdd_x, collector.bottom, vdd_x + 1.0, vdd_end.top)
cell.box("Metal1", vdd_x, vdd_end.bottom, vdd_end.right, vdd_end.top)
cell.label("Metal1", "vdd", vdd_x, vdd_end.top - 2.0, vdd_x + 1.0, vdd_end.top - 1.0)

# place the coupling MIM with its bottom plate on base
# Keep in on TopMetal1 alone, because it is the core collector, a high-impedance tank node
# that a bottom plate would load with its substrate capacitance.
coupling_size = sizes("XCc2")
cc2 = variant("cmim", coupling_size).dbbox()
coupling = cell.place("cmim", coupling_size, bias.dbbox().right + 1.3 - cc2.left,
                      follower.dbbox().bottom - cc2.bottom)
coupling_plate = cell.shapes(coupling, "Metal5")[0]
coupling_top = cell.shapes(coupling, "TopMetal1")[0]
base_x = snap((base.right + bias.dbbox().left) / 2)
stack("Metal1", "Metal5", base_x, base.center().y)
cell.box("Metal5", base_x - 0.35, base.center().y - 0.4, coupling_plate.left + 1.0, base.center().y + 0.4)
centre = coupling_top.center()
cell.label("TopMetal1", "in", centre.x - 1.0, centre.y - 1.0, centre.x + 1.0, centre.y + 1.0)

cell.write()
