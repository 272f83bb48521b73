* ibdual_fill_1 filler, rails, rail taps, rings and wells over 1 site
.SUBCKT ibdual_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
