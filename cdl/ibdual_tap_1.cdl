* ibdual_tap_1 well and substrate taps
.SUBCKT ibdual_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
