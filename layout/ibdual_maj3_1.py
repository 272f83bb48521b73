import sys

from ibdual.template import Template

cell = Template("ibdual_maj3_1", sites=9)
cell.pmos_implant()
nm = cell.rules.nm
endcap = nm("M1_c1")
contact_half = nm("Cnt_a") // 2
pin_half = nm("pin_width") // 2

# diffusion order n2 -B- rail -A- n2 -C- zn -A- n1 -B- rail -INV- Z in both strips
nmos = cell.nmos_activ(495, 3755, 940)
pmos = cell.pmos_activ(495, 3755, 1420)
gates = {"B1": 900, "A2": 1410, "C3": 1920, "A4": 2430, "B5": 2800, "I6": 3350}
drains = {"n2_end": 645, "rail": 1155, "n2": 1665, "zn": 2175, "rail_inv": 3075, "z": 3605}

# pads offset outward from the 0.37 um pitch of A4 and B5, which pushes the others left
pads = {"B1": 795, "A2": 1305, "C3": 1825, "A4": 2330, "B5": 2850, "I6": 3350}
n_pad = {name: cell.gate("n", x, nmos, pad_x=pads[name]) for name, x in gates.items()}
p_pad = {name: cell.gate("p", x, pmos, pad_x=pads[name]) for name, x in gates.items()}

# horizontal tracks
n_track = (1000, 1160)
a_track = (3150, 3310)
b_track = (3490, 3650)
p_track = (3830, 3990)

# nmos contacts
# the rail contacts stay single and low so that n_track can pass over them
for name in ("rail", "rail_inv"):
    cell.strap_to_rail(cell.contact_column(drains[name], 580, 740), "VSS")
n_contacts = {name: cell.sd_contacts(nmos, drains[name]) for name in ("n2_end", "n2", "zn", "z")}
for landing in n_contacts.values():
    cell.metal(landing.left, landing.bottom, landing.right, landing.top)

# pmos contacts above the input tracks
for name in ("rail", "rail_inv"):
    cell.strap_to_rail(cell.contact_column(drains[name], 4220, 4460), "VDD")
p_contacts = {name: cell.contact_column(drains[name], 3880, 4460) for name in ("n2_end", "n2", "zn")}
p_contacts["z"] = cell.contact_column(drains["z"], 3200, 4460)
for landing in p_contacts.values():
    cell.metal(landing.left, landing.bottom, landing.right, landing.top)

# n2 and p2 bridges
left, right = drains["n2_end"] - contact_half, drains["n2"] + contact_half
cell.metal(left, n_track[0], right, n_track[1])
cell.metal(left, p_track[0], right, p_track[1])

# zn to the inverter gate
riser = (3130, 3290)
left = drains["zn"] - contact_half
cell.metal(left, n_track[0], riser[1], n_track[1])
cell.metal(riser[0], n_track[0], riser[1], n_pad["I6"].top)
cell.metal(left, p_track[0], riser[1], p_track[1])
cell.metal(riser[0], p_pad["I6"].bottom, riser[1], p_track[1])
for pad in (n_pad["I6"], p_pad["I6"]):
    cell.metal(pad.left - endcap, pad.bottom, pad.right + endcap, pad.top)
cell.metal(n_pad["I6"].left, n_pad["I6"].bottom, n_pad["I6"].right, p_pad["I6"].top)

# input straps
b = cell.metal(cell.column(1) - pin_half, n_pad["B1"].bottom - endcap, n_pad["B1"].right, b_track[1])
a = cell.metal(cell.column(2) - pin_half, n_pad["A2"].bottom - endcap, n_pad["A2"].right, a_track[1])
c = cell.metal(cell.column(3) - pin_half, n_pad["C3"].bottom - endcap, cell.column(3) + pin_half, p_pad["C3"].top)
cell.metal(n_pad["C3"].left, n_pad["C3"].bottom - endcap, n_pad["C3"].right, n_pad["C3"].top + endcap)
cell.metal(p_pad["C3"].left - endcap, p_pad["C3"].bottom, p_pad["C3"].right + endcap, p_pad["C3"].top)
for name, top in (("A4", a_track[1]), ("B5", b_track[1])):
    pad = n_pad[name]
    cell.metal(pad.left, pad.bottom - endcap, pad.right, top)

# second joins of A and B
# A4 and B5 lie inside A2 and B1, so the two joins nest over the pmos strip and stay in Metal1
cell.metal(a.left, a_track[0], n_pad["A4"].right, a_track[1])
cell.metal(b.left, b_track[0], n_pad["B5"].right, b_track[1])

# output strap
z = cell.metal(cell.column(8) - pin_half, 680, cell.column(8) + pin_half, 4450)
cell.metal(n_contacts["z"].left, 680, z.right, 840)
cell.metal(p_contacts["z"].left, 4290, z.right, 4450)

cell.pin("A", a)
cell.pin("B", b)
cell.pin("C", c)
cell.pin("Z", z)
cell.power_pins()
cell.write(sys.argv[1])
