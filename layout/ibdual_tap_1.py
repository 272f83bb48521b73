import sys

from ibdual.template import Template

cell = Template("ibdual_tap_1", sites=2)
nm = cell.rules.nm
width, center = cell.width, cell.width // 2
size, space, enclosure, endcap = nm("Cnt_a"), nm("Cnt_b"), nm("Cnt_c"), nm("M1_c1")
column = nm("rail_tap_width")
left, right = center - column // 2, center + column // 2

# p+ column from the VSS rail tap to the mid p-strip, all of the NMOS region under pSD
cell.box("Activ", left, 0, right, cell.mid_p_top)
cell.box("pSD", -cell.side_psd, -cell.tap_half - nm("psd_past_rail_tap"), width + cell.side_psd, cell.psd_mid_top)

# contacts kept Cnt_b clear of the rail taps' contacts, which sit off this column
bottom = cell.tap_half + space
contacts = range(bottom + size // 2, cell.mid_p_top - enclosure - size // 2 + 1, size + space)
for y in contacts:
    cell.contact(center, y)
cell.metal(center - size // 2, 0, center + size // 2, contacts[-1] + size // 2 + endcap)

# n+ column from the mid n-strip to the VDD rail tap
cell.box("Activ", left, cell.mid_n_bottom, right, cell.height)
top = cell.height - cell.tap_half - space
contacts = range(cell.mid_n_bottom + enclosure + size // 2, top - size // 2 + 1, size + space)
for y in contacts:
    cell.contact(center, y)
cell.metal(center - size // 2, contacts[0] - size // 2 - endcap, center + size // 2, cell.height)

cell.power_pins()
cell.write(sys.argv[1])
