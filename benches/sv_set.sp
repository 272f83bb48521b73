* sv_set: 200 fC on one input of ibdual_sv_1 in each agreed state, inputs driven by ibdual_inv_1

.param q_hit=200f tau_r=5p tau_f=100p t_hit=4n t_write=1n t_edge=50p
.param lmin=1f lmax=5f

* one case: the voter starts in the other agreed state, is written to state s at t_write, and
* the input named by hit_a (1 for A, 0 for B) is struck at t_hit; a node at 1 is pulled down
.subckt set_case z supply ground params: s=0 hit_a=1 cl=1f
vda da ground pwl(0 {s*vdd} {t_write} {s*vdd} {t_write+t_edge} {(1-s)*vdd})
vdb db ground pwl(0 {s*vdd} {t_write} {s*vdd} {t_write+t_edge} {(1-s)*vdd})
xda da a supply ground ibdual_inv_1
xdb db b supply ground ibdual_inv_1
xsv a b z supply ground ibdual_sv_1
cz z ground {cl}
bha a ground i={hit_a*(2*s-1)*q_hit/(tau_f-tau_r)*(exp(-(time-t_hit)/tau_f)-exp(-(time-t_hit)/tau_r))*(time>t_hit)}
bhb b ground i={(1-hit_a)*(2*s-1)*q_hit/(tau_f-tau_r)*(exp(-(time-t_hit)/tau_f)-exp(-(time-t_hit)/tau_r))*(time>t_hit)}
.ends

vdd vdd 0 {vdd}
vss vss 0 0

xa0min za0min vdd vss set_case s=0 hit_a=1 cl={lmin}
xa0max za0max vdd vss set_case s=0 hit_a=1 cl={lmax}
xa1min za1min vdd vss set_case s=1 hit_a=1 cl={lmin}
xa1max za1max vdd vss set_case s=1 hit_a=1 cl={lmax}
xb0min zb0min vdd vss set_case s=0 hit_a=0 cl={lmin}
xb0max zb0max vdd vss set_case s=0 hit_a=0 cl={lmax}
xb1min zb1min vdd vss set_case s=1 hit_a=0 cl={lmin}
xb1max zb1max vdd vss set_case s=1 hit_a=0 cl={lmax}

* held state A = 1, B = 0, Z = 0, hit on B: the inputs agree during the hit and Z follows
vha ha 0 pwl(0 {vdd} {t_write} {vdd} {t_write+t_edge} 0)
vhb hb 0 {vdd}
xha ha heldA vdd vss ibdual_inv_1
xhb hb heldB vdd vss ibdual_inv_1
xheld heldA heldB zheld vdd vss ibdual_sv_1
czheld zheld 0 {lmin}
bheld 0 heldB i={q_hit/(tau_f-tau_r)*(exp(-(time-t_hit)/tau_f)-exp(-(time-t_hit)/tau_r))*(time>t_hit)}

.tran 2p 14n
.meas tran high_a0min max v(za0min) from=3.9n to=14n
.meas tran low_a0min min v(za0min) from=3.9n to=14n
.meas tran high_a0max max v(za0max) from=3.9n to=14n
.meas tran low_a0max min v(za0max) from=3.9n to=14n
.meas tran high_a1min max v(za1min) from=3.9n to=14n
.meas tran low_a1min min v(za1min) from=3.9n to=14n
.meas tran high_a1max max v(za1max) from=3.9n to=14n
.meas tran low_a1max min v(za1max) from=3.9n to=14n
.meas tran high_b0min max v(zb0min) from=3.9n to=14n
.meas tran low_b0min min v(zb0min) from=3.9n to=14n
.meas tran high_b0max max v(zb0max) from=3.9n to=14n
.meas tran low_b0max min v(zb0max) from=3.9n to=14n
.meas tran high_b1min max v(zb1min) from=3.9n to=14n
.meas tran low_b1min min v(zb1min) from=3.9n to=14n
.meas tran high_b1max max v(zb1max) from=3.9n to=14n
.meas tran low_b1max min v(zb1max) from=3.9n to=14n
.meas tran high_held max v(zheld) from=3.9n to=14n
.meas tran low_held min v(zheld) from=3.9n to=14n

.end
