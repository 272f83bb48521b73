import sys

from ibdual.template import Template

cell = Template("ibdual_fill_1", sites=1)
cell.power_pins()
cell.write(sys.argv[1])
