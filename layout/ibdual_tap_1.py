import sys

from ibdual.template import Template

cell = Template("ibdual_tap_1", sites=2)
width = cell.width

# p+ column joining the VSS rail tap to the mid p-strip, all of the NMOS region under pSD
cell.box("Activ", 330, 0, 630, cell.mid_p_top)
cell.box("pSD", -cell.side_psd, -cell.tap_half - 30, width + cell.side_psd, cell.psd_mid_top)
tops = []
for y in range(450, cell.mid_p_top - 70 - 80 + 1, 340):
    cell.contact(480, y)
    tops.append(y + 80)
cell.metal(400, 0, 560, tops[-1] + 50)

# n+ column joining the mid n-strip to the VDD rail tap, its contacts held Cnt_b from the rail's
cell.box("Activ", 330, cell.mid_n_bottom, 630, cell.height)
bottoms = []
y = cell.mid_n_bottom + 70 + 80
while y + 80 <= cell.height - 80 - 180:
    cell.contact(480, y)
    bottoms.append(y - 80)
    y += 340
cell.metal(400, bottoms[0] - 50, 560, cell.height)

cell.power_pins()
cell.write(sys.argv[1])
