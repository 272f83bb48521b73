* ibdual_fill_2 filler, rails, rail taps, rings and wells over 2 sites
.SUBCKT ibdual_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
