diff_pair input offset of every sweep point
* The second gate of every pair is swept against the first, and the offset is
* the differential input at which both drain currents are equal.

.param vcmn = 1.2
.param vcmp = 1.8
.param itail = 10u
.options reltol = 1e-6 abstol = 1e-15 vntol = 1e-9

Vdd vdd 0 {vdd}
Vcmn cmn 0 {vcmn}
Vcmp cmp 0 {vcmp}
Vdiff diff 0 0
Egbn gbn cmn diff 0 1
Egbp gbp cmp diff 0 1

* n-channel, drains at 2.0 V
Vd1_n1 da_n1 0 2.0
Vd2_n1 db_n1 0 2.0
It_n1 s_n1 0 {itail}
Xn1 da_n1 db_n1 cmn gbn s_n1 0 diff_pair_n_w1_l1_f2_d1

Vd1_n2 da_n2 0 2.0
Vd2_n2 db_n2 0 2.0
It_n2 s_n2 0 {itail}
Xn2 da_n2 db_n2 cmn gbn s_n2 0 diff_pair_n_w5_l4_f6_d1

* p-channel, drains at 1.0 V
Vd1_p1 da_p1 0 1.0
Vd2_p1 db_p1 0 1.0
It_p1 vdd s_p1 {itail}
Xp1 da_p1 db_p1 cmp gbp s_p1 vdd diff_pair_p_w4_l2_f4_d2

Vd1_p2 da_p2 0 1.0
Vd2_p2 db_p2 0 1.0
It_p2 vdd s_p2 {itail}
Xp2 da_p2 db_p2 cmp gbp s_p2 vdd diff_pair_p_w0p5_l0p45_f2_d1

.control
dc Vdiff -60m 60m 0.25m
let di_n1 = i(Vd1_n1) - i(Vd2_n1)
let di_n2 = i(Vd1_n2) - i(Vd2_n2)
let di_p1 = i(Vd1_p1) - i(Vd2_p1)
let di_p2 = i(Vd1_p2) - i(Vd2_p2)
meas dc vos_n1 find v(diff) when di_n1 = 0
meas dc vos_n2 find v(diff) when di_n2 = 0
meas dc vos_p1 find v(diff) when di_p1 = 0
meas dc vos_p2 find v(diff) when di_p2 = 0

let offset_uv_n_w1_l1_f2_d1 = 1e6 * vos_n1
let offset_uv_n_w5_l4_f6_d1 = 1e6 * vos_n2
let offset_uv_p_w4_l2_f4_d2 = 1e6 * vos_p1
let offset_uv_p_w0p5_l0p45_f2_d1 = 1e6 * vos_p2
print offset_uv_n_w1_l1_f2_d1 offset_uv_n_w5_l4_f6_d1 offset_uv_p_w4_l2_f4_d2 offset_uv_p_w0p5_l0p45_f2_d1
let abs_offset_uv_n_w1_l1_f2_d1 = abs(offset_uv_n_w1_l1_f2_d1)
let abs_offset_uv_n_w5_l4_f6_d1 = abs(offset_uv_n_w5_l4_f6_d1)
let abs_offset_uv_p_w4_l2_f4_d2 = abs(offset_uv_p_w4_l2_f4_d2)
let abs_offset_uv_p_w0p5_l0p45_f2_d1 = abs(offset_uv_p_w0p5_l0p45_f2_d1)
print abs_offset_uv_n_w1_l1_f2_d1 abs_offset_uv_n_w5_l4_f6_d1 abs_offset_uv_p_w4_l2_f4_d2 abs_offset_uv_p_w0p5_l0p45_f2_d1
.endc
.end
