* ibdual_sv_1 self-voter, C-element with keeper and output inverter
.SUBCKT ibdual_sv_1 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
MN0 store A n1 VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MP0 store A p1 VDD sg13_lv_pmos m=1 w=1.42u l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.42u l=130.00n ng=1
* keeper
MN2 store Z VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP2 store Z VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MN3 Z store VSS VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MP3 Z store VDD VDD sg13_lv_pmos m=1 w=1.42u l=130.00n ng=1
.ENDS
