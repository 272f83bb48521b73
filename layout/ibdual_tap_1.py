import sys

from ibdual.template import Template

cell = Template("ibdual_tap_1", sites=2)
nm = cell.rules.nm
width, center = cell.width, cell.width // 2
space, enclosure = nm("Cnt_b"), nm("Cnt_c")
column = nm("rail_tap_width")
left, right = center - column // 2, center + column // 2

# p+ column from the VSS rail tap to the mid p-strip, all of the NMOS region under pSD
cell.box("Activ", left, 0, right, cell.mid_p_top)
cell.box("pSD", -cell.side_psd, -cell.tap_half - nm("psd_past_rail_tap"), width + cell.side_psd, cell.psd_mid_top)

# column contacts start Cnt_b beyond the rail tap's Activ, clear of its contacts
vss = cell.contact_column(center, cell.tap_half + space, cell.mid_p_top - enclosure)
cell.metal(vss.left, 0, vss.right, vss.top)

# n+ column from the mid n-strip to the VDD rail tap
cell.box("Activ", left, cell.mid_n_bottom, right, cell.height)
vdd = cell.contact_column(center, cell.mid_n_bottom + enclosure, cell.height - cell.tap_half - space)
cell.metal(vdd.left, vdd.bottom, vdd.right, cell.height)

cell.power_pins()
cell.write(sys.argv[1])
