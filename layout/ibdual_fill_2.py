import sys

from ibdual.template import Template

cell = Template("ibdual_fill_2", sites=2)
cell.power_pins()
cell.write(sys.argv[1])
