import sys

from ibdual.template import Box, Template

cell = Template("ibdual_inv_1", sites=4)
cell.pmos_implant()

nmos = cell.nmos_activ(540, 1350, 740)
pmos = cell.pmos_activ(540, 1350, 1120)

# source on column 0.72, drain under the Y pin on column 1.20
nmos_source = cell.sd_contacts(nmos, 690)
nmos_drain = cell.sd_contacts(nmos, 1200)
pmos_source = cell.sd_contacts(pmos, 690)
pmos_drain = cell.sd_contacts(pmos, 1200)
cell.strap_to_rail(nmos_source, "VSS")
cell.strap_to_rail(pmos_source, "VDD")

n_gate = cell.gate("n", 945, nmos, pad_x=600)
p_gate = cell.gate("p", 945, pmos, pad_x=600)

endcap = cell.rules.nm("M1_c1")
a = cell.metal(520, n_gate.bottom - endcap, 825, p_gate.top + endcap)
y = cell.metal(1095, nmos_drain.bottom, 1305, pmos_drain.top)

cell.pin("A", a)
cell.pin("Y", y)
cell.power_pins()
cell.write(sys.argv[1])
