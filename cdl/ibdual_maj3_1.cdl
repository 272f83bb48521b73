* ibdual_maj3_1 majority of three, mirror gate and output inverter
.SUBCKT ibdual_maj3_1 A B C Z VDD VSS
*.PININFO A:I B:I C:I Z:O VDD:B VSS:B
MN0 zn A n1 VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MN2 zn C n2 VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MN4 n2 B VSS VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MP0 zn A p1 VDD sg13_lv_pmos m=1 w=1.42u l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.42u l=130.00n ng=1
MP2 zn C p2 VDD sg13_lv_pmos m=1 w=1.42u l=130.00n ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=1.42u l=130.00n ng=1
MP4 p2 B VDD VDD sg13_lv_pmos m=1 w=1.42u l=130.00n ng=1
MN5 Z zn VSS VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MP5 Z zn VDD VDD sg13_lv_pmos m=1 w=1.42u l=130.00n ng=1
.ENDS
