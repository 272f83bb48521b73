* ibdual_dfrbpq_1 D flip-flop with asynchronous active-low reset, DICE master and slave latches
.SUBCKT ibdual_dfrbpq_1 CLK D RESET_B Q VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
* clock inverters
MN0 ckn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 ckn CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 ck ckn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 ck ckn VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* master write lines dm = !(D & RESET_B) and dmt = D & RESET_B, each from its own gate
MN4 dm D n4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 n4 RESET_B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 dm D VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP5 dm RESET_B VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN6 dmb D n6 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 n6 RESET_B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 dmb D VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP7 dmb RESET_B VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN8 dmt dmb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 dmt dmb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* master DICE latch, written through all four nodes while CLK is low, mx0 and mx2 set in reset
MN10 mx0 mx1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP10 mx0 mx3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN11 mx1 mx2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP11 mx1 mx0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN12 mx2 mx3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP12 mx2 mx1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN13 mx3 mx0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP13 mx3 mx2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN14 mx0 ckn dm VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN15 mx2 ckn dm VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN16 mx1 ckn dmt VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN17 mx3 ckn dmt VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP14 mx0 RESET_B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP15 mx2 RESET_B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* slave write lines ds = !(mx1 & RESET_B) and dst = mx3 & RESET_B, from the two nodes of a redundant pair
MN20 ds mx1 n20 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN21 n20 RESET_B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP20 ds mx1 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP21 ds RESET_B VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN22 dsb mx3 n22 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN23 n22 RESET_B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP22 dsb mx3 VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP23 dsb RESET_B VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN24 dst dsb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP24 dst dsb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* slave DICE latch, written through all four nodes while CLK is high, sx0 and sx2 set in reset
MN30 sx0 sx1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP30 sx0 sx3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN31 sx1 sx2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP31 sx1 sx0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN32 sx2 sx3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP32 sx2 sx1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN33 sx3 sx0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP33 sx3 sx2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN44 sx0 ck ds VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN45 sx2 ck ds VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN46 sx1 ck dst VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN47 sx3 ck dst VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP44 sx0 RESET_B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP45 sx2 RESET_B VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* output
MN40 Q sx0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP40 Q sx0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
