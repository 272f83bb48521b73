* voter_speed: ibdual voters against the kit's gates for the same function, 85 ps ramp, 10 fF

.param ramp={85p/0.6} cl=10f half={vdd/2}

* the kit's voter: sg13g2_o21ai_1 (A1 = a, A2 = b, B1 = c) and two sg13g2_nand2_1
.subckt kit_maj3 a b c z supply ground
xo n1 a b c supply ground sg13g2_o21ai_1
xn n2 a b supply ground sg13g2_nand2_1
xz z n1 n2 supply ground sg13g2_nand2_1
.ends

* the kit's self-voter: the same gates with c = z, the o21ai first
.subckt kit_sv a b z supply ground
xo n1 a b z supply ground sg13g2_o21ai_1
xn n2 a b supply ground sg13g2_nand2_1
xz z n1 n2 supply ground sg13g2_nand2_1
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* the measured input toggles; a self-voter's other input moves 1.5 ns earlier each way
vin in 0 pwl(0 0 2.5n 0 {2.5n+ramp} {vdd} 5.5n {vdd} {5.5n+ramp} 0)
vearly early 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)

* majority voters, each input toggled with the other two at 1 and 0
xm_a10 in vdd vss m_a10 vdd vss ibdual_maj3_1
xm_a01 in vss vdd m_a01 vdd vss ibdual_maj3_1
xm_b10 vdd in vss m_b10 vdd vss ibdual_maj3_1
xm_b01 vss in vdd m_b01 vdd vss ibdual_maj3_1
xm_c10 vdd vss in m_c10 vdd vss ibdual_maj3_1
xm_c01 vss vdd in m_c01 vdd vss ibdual_maj3_1
xk_a10 in vdd vss k_a10 vdd vss kit_maj3
xk_a01 in vss vdd k_a01 vdd vss kit_maj3
xk_b10 vdd in vss k_b10 vdd vss kit_maj3
xk_b01 vss in vdd k_b01 vdd vss kit_maj3
xk_c10 vdd vss in k_c10 vdd vss kit_maj3
xk_c01 vss vdd in k_c01 vdd vss kit_maj3
cm_a10 m_a10 0 {cl}
cm_a01 m_a01 0 {cl}
cm_b10 m_b10 0 {cl}
cm_b01 m_b01 0 {cl}
cm_c10 m_c10 0 {cl}
cm_c01 m_c01 0 {cl}
ck_a10 k_a10 0 {cl}
ck_a01 k_a01 0 {cl}
ck_b10 k_b10 0 {cl}
ck_b01 k_b01 0 {cl}
ck_c10 k_c10 0 {cl}
ck_c01 k_c01 0 {cl}

* self-voters, A or B the late input
xs_a in early s_a vdd vss ibdual_sv_1
xs_b early in s_b vdd vss ibdual_sv_1
xt_a in early t_a vdd vss kit_sv
xt_b early in t_b vdd vss kit_sv
cs_a s_a 0 {cl}
cs_b s_b 0 {cl}
ct_a t_a 0 {cl}
ct_b t_b 0 {cl}

.tran 1p 8n
.meas tran rise_m_a10 trig v(in) val={half} rise=1 targ v(m_a10) val={half} rise=1
.meas tran fall_m_a10 trig v(in) val={half} fall=1 targ v(m_a10) val={half} fall=1
.meas tran rise_m_a01 trig v(in) val={half} rise=1 targ v(m_a01) val={half} rise=1
.meas tran fall_m_a01 trig v(in) val={half} fall=1 targ v(m_a01) val={half} fall=1
.meas tran rise_m_b10 trig v(in) val={half} rise=1 targ v(m_b10) val={half} rise=1
.meas tran fall_m_b10 trig v(in) val={half} fall=1 targ v(m_b10) val={half} fall=1
.meas tran rise_m_b01 trig v(in) val={half} rise=1 targ v(m_b01) val={half} rise=1
.meas tran fall_m_b01 trig v(in) val={half} fall=1 targ v(m_b01) val={half} fall=1
.meas tran rise_m_c10 trig v(in) val={half} rise=1 targ v(m_c10) val={half} rise=1
.meas tran fall_m_c10 trig v(in) val={half} fall=1 targ v(m_c10) val={half} fall=1
.meas tran rise_m_c01 trig v(in) val={half} rise=1 targ v(m_c01) val={half} rise=1
.meas tran fall_m_c01 trig v(in) val={half} fall=1 targ v(m_c01) val={half} fall=1
.meas tran rise_k_a10 trig v(in) val={half} rise=1 targ v(k_a10) val={half} rise=1
.meas tran fall_k_a10 trig v(in) val={half} fall=1 targ v(k_a10) val={half} fall=1
.meas tran rise_k_a01 trig v(in) val={half} rise=1 targ v(k_a01) val={half} rise=1
.meas tran fall_k_a01 trig v(in) val={half} fall=1 targ v(k_a01) val={half} fall=1
.meas tran rise_k_b10 trig v(in) val={half} rise=1 targ v(k_b10) val={half} rise=1
.meas tran fall_k_b10 trig v(in) val={half} fall=1 targ v(k_b10) val={half} fall=1
.meas tran rise_k_b01 trig v(in) val={half} rise=1 targ v(k_b01) val={half} rise=1
.meas tran fall_k_b01 trig v(in) val={half} fall=1 targ v(k_b01) val={half} fall=1
.meas tran rise_k_c10 trig v(in) val={half} rise=1 targ v(k_c10) val={half} rise=1
.meas tran fall_k_c10 trig v(in) val={half} fall=1 targ v(k_c10) val={half} fall=1
.meas tran rise_k_c01 trig v(in) val={half} rise=1 targ v(k_c01) val={half} rise=1
.meas tran fall_k_c01 trig v(in) val={half} fall=1 targ v(k_c01) val={half} fall=1
.meas tran rise_s_a trig v(in) val={half} rise=1 targ v(s_a) val={half} rise=1
.meas tran fall_s_a trig v(in) val={half} fall=1 targ v(s_a) val={half} fall=1
.meas tran rise_s_b trig v(in) val={half} rise=1 targ v(s_b) val={half} rise=1
.meas tran fall_s_b trig v(in) val={half} fall=1 targ v(s_b) val={half} fall=1
.meas tran rise_t_a trig v(in) val={half} rise=1 targ v(t_a) val={half} rise=1
.meas tran fall_t_a trig v(in) val={half} fall=1 targ v(t_a) val={half} fall=1
.meas tran rise_t_b trig v(in) val={half} rise=1 targ v(t_b) val={half} rise=1
.meas tran fall_t_b trig v(in) val={half} fall=1 targ v(t_b) val={half} fall=1

.end
