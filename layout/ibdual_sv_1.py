import sys

from ibdual.template import Box, Template

cell = Template("ibdual_sv_1", sites=7)
cell.pmos_implant()
endcap = cell.rules.nm("M1_c1")
space = cell.rules.nm("M1_b")
track = cell.rules.nm("M1_a")


def metal(box):
    return cell.metal(box.left, box.bottom, box.right, box.top)


def pad_metal(landing):
    """Metal1 over a poly contact with its endcaps left and right."""
    return cell.metal(landing.left - endcap, landing.bottom, landing.right + endcap, landing.top)


# strips split at the keeper
stack_n = cell.nmos_activ(495, 1735, 940)
inverter_n = cell.nmos_activ(2005, 2815, 940)
stack_p = cell.pmos_activ(495, 1735, 1420)
inverter_p = cell.pmos_activ(2005, 2815, 1420)

b_n = cell.gate("n", 900, stack_n, pad_x=720)
a_n = cell.gate("n", 1330, stack_n, pad_x=1295)
inverter_gate_n = cell.gate("n", 2410, inverter_n, pad_x=2455)
b_p = cell.gate("p", 900, stack_p, pad_x=720)
a_p = cell.gate("p", 1330, stack_p, pad_x=1295)
inverter_gate_p = cell.gate("p", 2410, inverter_p, pad_x=2455)

# Z tracks run over the strips below and above the inverter pads, so the middle
# diffusions take their rail contacts only on the rail side of the track.
z_track_n = Box(1895, inverter_gate_n.bottom - space - track, 3225, inverter_gate_n.bottom - space)
z_track_p = Box(1895, inverter_gate_p.top + space, 3225, inverter_gate_p.top + space + track)

# rail contacts
vss_left = cell.contact_column(645, 580, b_n.bottom - endcap - space - endcap)
vss_middle = cell.contact_column(2155, 580, z_track_n.bottom - space - endcap)
vdd_left = cell.contact_column(645, b_p.top + endcap + space + endcap, 4460)
vdd_middle = cell.contact_column(2155, z_track_p.top + space + endcap, 4460)
for landing in (vss_left, vss_middle):
    cell.strap_to_rail(landing, "VSS")
for landing in (vdd_left, vdd_middle):
    cell.strap_to_rail(landing, "VDD")

# inputs
a = cell.metal(1095, a_n.bottom - endcap, 1375, a_p.top + endcap)
b = cell.metal(615, b_n.bottom - endcap, 825, b_p.top + endcap)

# store riser and bridge to the inverter gate
store_drain_n = metal(cell.sd_contacts(stack_n, 1585))
store_drain_p = metal(cell.sd_contacts(stack_p, 1585))
store = cell.metal(1555, store_drain_n.bottom, 1715, store_drain_p.top)
cell.metal(1555, 2200, inverter_gate_n.right, 2360)
pad_metal(inverter_gate_n)
pad_metal(inverter_gate_p)
cell.metal(inverter_gate_n.left, inverter_gate_n.bottom, inverter_gate_n.right, inverter_gate_p.top)

# Z drains and pin strap
z_drain_n = metal(cell.sd_contacts(inverter_n, 2665))
z_drain_p = metal(cell.sd_contacts(inverter_p, 2665))
cell.metal(z_drain_n.left, z_track_n.bottom, z_track_n.right, z_track_n.top)
cell.metal(z_drain_p.left, z_track_p.bottom, z_track_p.right, z_track_p.top)
z = cell.metal(3015, z_track_n.bottom, 3225, z_track_p.top)

# keepers
# The narrow channel is the only Activ that joins the two parts of a strip, and the
# Metal1 below serves only the keeper, so the cell stays clean without this block.
channel_n = cell.box("Activ", 1735, 510, 2005, 660)
channel_p = cell.box("Activ", 1735, 4380, 2005, 4530)
keeper_n = cell.gate("n", 1870, channel_n, pad_x=1975)
keeper_p = cell.gate("p", 1870, channel_p, pad_x=1975)
cell.metal(keeper_n.left, z_track_n.bottom, keeper_n.right, keeper_n.top + endcap)
cell.metal(keeper_p.left, keeper_p.bottom - endcap, keeper_p.right, z_track_p.top)
cell.metal(z_track_n.left, z_track_n.bottom, z_drain_n.left, z_track_n.top)
cell.metal(z_track_p.left, z_track_p.bottom, z_drain_p.left, z_track_p.top)

cell.pin("A", a)
cell.pin("B", b)
cell.pin("Z", z)
cell.label("store", store)
cell.power_pins()
cell.write(sys.argv[1])
