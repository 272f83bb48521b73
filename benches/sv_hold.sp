* sv_hold: 5 fC on the storage node of ibdual_sv_1 in both held states, then 100 ns of hold

.param q_hit=5f tau_r=5p tau_f=100p t_write=1n t_edge=50p t_hit=3n t_hold=100n

vdd vdd 0 {vdd}
vss vss 0 0

* held at Z = 0: A rises from the agreed state 0; the storage node is at 1 and is pulled down
va0 a0 0 pwl(0 0 {t_write} 0 {t_write+t_edge} {vdd})
vb0 b0 0 0
xh0 a0 b0 z0 vdd vss ibdual_sv_1
bhit0 xh0.store 0 i={q_hit/(tau_f-tau_r)*(exp(-(time-t_hit)/tau_f)-exp(-(time-t_hit)/tau_r))*(time>t_hit)}

* held at Z = 1: B falls from the agreed state 1; the storage node is at 0 and is pulled up
va1 a1 0 {vdd}
vb1 b1 0 pwl(0 {vdd} {t_write} {vdd} {t_write+t_edge} 0)
xh1 a1 b1 z1 vdd vss ibdual_sv_1
bhit1 0 xh1.store i={q_hit/(tau_f-tau_r)*(exp(-(time-t_hit)/tau_f)-exp(-(time-t_hit)/tau_r))*(time>t_hit)}

.tran 10p {t_hit+t_hold}
.meas tran high_end0 max v(z0) from={t_hit+t_hold-1n} to={t_hit+t_hold}
.meas tran low_end0 min v(z0) from={t_hit+t_hold-1n} to={t_hit+t_hold}
.meas tran high_end1 max v(z1) from={t_hit+t_hold-1n} to={t_hit+t_hold}
.meas tran low_end1 min v(z1) from={t_hit+t_hold-1n} to={t_hit+t_hold}
.meas tran high_peak0 max v(z0) from={t_hit} to={t_hit+t_hold}
.meas tran low_peak0 min v(z0) from={t_hit} to={t_hit+t_hold}
.meas tran high_peak1 max v(z1) from={t_hit} to={t_hit+t_hold}
.meas tran low_peak1 min v(z1) from={t_hit} to={t_hit+t_hold}

.end
