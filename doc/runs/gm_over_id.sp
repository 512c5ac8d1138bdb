gm/ID of one side of diff_pair_n_w1_l1_f2_d1 at its testbench bias
* Run from a folder holding the kit's libs.tech/ngspice/.spiceinit:
*   PDK=ihp-sg13g2 ngspice -b gm_over_id.sp
* The source voltage is the one that the same two devices take at 5 uA from
* an ideal tail with the gate at 1.2 V.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
Vd d 0 2.0
Vg g 0 1.2
Vs s 0 0.3315424
X1 d g s 0 sg13_hv_nmos w=1u l=1u ng=1
X2 d g s 0 sg13_hv_nmos w=1u l=1u ng=1

.control
dc Vg 1.199 1.201 0.001
let gm = -deriv(i(Vd))
let id = -i(Vd)
let gm_over_id = gm[1] / id[1]
print id[1] gm_over_id
.endc
.end
