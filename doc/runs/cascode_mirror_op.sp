cascode_mirror operating point, hand estimates of output resistance, bias window and mismatch
* Run from the project root after make build, once for each corner:
*   for corner in tt ss ff; do sed "s/mos_tt/mos_$corner/" doc/runs/cascode_mirror_op.sp | ngspice -b | grep ' = '; done
* The points are the schematics of build/spice, biased as in the cascode_mirror
* testbench at the nominal output level. One finger of each kind stands for
* its device, since every finger of a device has the same size and bias.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include build/spice/cascode_mirror_n_w1_l20_1to10.spice
.include build/spice/cascode_mirror_n_w2_l15_2to2.spice
.include build/spice/cascode_mirror_p_w2_l12_1to10.spice
.include build/spice/cascode_mirror_p_w2_l12_10to1.spice

Vdd vdd 0 3.3
Vdcas dcas 0 0.45

Iin_n1 0 in_n1 1u
Eb_n1 bias_n1 in_n1 dcas 0 1
Vout_n1 out_n1 0 1.5
Xn1 in_n1 out_n1 bias_n1 0 0 cascode_mirror_n_w1_l20_1to10

Iin_n2 0 in_n2 5u
Eb_n2 bias_n2 in_n2 dcas 0 1
Vout_n2 out_n2 0 1.5
Xn2 in_n2 out_n2 bias_n2 in_n2 0 0 cascode_mirror_n_w2_l15_2to2

Iin_p1 in_p1 0 0.5u
Eb_p1 in_p1 bias_p1 dcas 0 1
Vout_p1 out_p1 0 1.3
Xp1 in_p1 out_p1 bias_p1 vdd vdd cascode_mirror_p_w2_l12_1to10

Iin_p2 in_p2 0 5u
Eb_p2 in_p2 bias_p2 dcas 0 1
Vout_p2 out_p2 0 1.3
Xp2 in_p2 out_p2 bias_p2 vdd vdd cascode_mirror_p_w2_l12_10to1

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
op

* mismatch parameters of the kit's thick-oxide devices, one sigma
let avt_n = 7e-3
let au_n = 5e-3
let avt_p = 4.5e-3
let au_p = 4e-3
let dwl = 3e-9

* n_w1_l20_1to10: 2 reference and 20 output fingers of 1 x 20 um
print @n.xn1.xmr0.nsg13_hv_nmos[ids] @n.xn1.xmr0.nsg13_hv_nmos[gm] @n.xn1.xmr0.nsg13_hv_nmos[vgs] @n.xn1.xmr0.nsg13_hv_nmos[vdss] @n.xn1.xmr0.nsg13_hv_nmos[vds]
print @n.xn1.xcr0.nsg13_hv_nmos[vgs] @n.xn1.xcr0.nsg13_hv_nmos[vth] @n.xn1.xcr0.nsg13_hv_nmos[vdss] @n.xn1.xcr0.nsg13_hv_nmos[vds]
print @n.xn1.xco0.nsg13_hv_nmos[gm] @n.xn1.xco0.nsg13_hv_nmos[gmb] @n.xn1.xco0.nsg13_hv_nmos[gds] @n.xn1.xmo0.nsg13_hv_nmos[gds]
let rout_hand_mohm_n_w1_l20_1to10 = 1e-6 * (@n.xn1.xco0.nsg13_hv_nmos[gm] + @n.xn1.xco0.nsg13_hv_nmos[gmb]) / (20 * @n.xn1.xco0.nsg13_hv_nmos[gds] * @n.xn1.xmo0.nsg13_hv_nmos[gds])
let window_low_v_n_w1_l20_1to10 = @n.xn1.xcr0.nsg13_hv_nmos[vgs] + @n.xn1.xmr0.nsg13_hv_nmos[vdss] - @n.xn1.xmr0.nsg13_hv_nmos[vgs]
let window_high_v_n_w1_l20_1to10 = @n.xn1.xcr0.nsg13_hv_nmos[vgs] - @n.xn1.xcr0.nsg13_hv_nmos[vdss]
let gm_over_id_n_w1_l20_1to10 = @n.xn1.xmr0.nsg13_hv_nmos[gm] / @n.xn1.xmr0.nsg13_hv_nmos[ids]
let area = 1 * 20
let finger = sqrt((gm_over_id_n_w1_l20_1to10 * avt_n)^2 / area + au_n^2 / area + (dwl / @n.xn1.xmr0.nsg13_hv_nmos[weff])^2 + (dwl / @n.xn1.xmr0.nsg13_hv_nmos[leff])^2)
let sigma_hand_pct_n_w1_l20_1to10 = 100 * finger * sqrt(1 / 2 + 1 / 20)
print rout_hand_mohm_n_w1_l20_1to10 window_low_v_n_w1_l20_1to10 window_high_v_n_w1_l20_1to10 gm_over_id_n_w1_l20_1to10 sigma_hand_pct_n_w1_l20_1to10

* n_w2_l15_2to2: 4 reference and 4 output fingers of 2 x 15 um
print @n.xn2.xmr0.nsg13_hv_nmos[ids] @n.xn2.xmr0.nsg13_hv_nmos[gm] @n.xn2.xmr0.nsg13_hv_nmos[vgs] @n.xn2.xmr0.nsg13_hv_nmos[vdss] @n.xn2.xmr0.nsg13_hv_nmos[vds]
print @n.xn2.xcr0.nsg13_hv_nmos[vgs] @n.xn2.xcr0.nsg13_hv_nmos[vth] @n.xn2.xcr0.nsg13_hv_nmos[vdss] @n.xn2.xcr0.nsg13_hv_nmos[vds]
print @n.xn2.xco0.nsg13_hv_nmos[gm] @n.xn2.xco0.nsg13_hv_nmos[gmb] @n.xn2.xco0.nsg13_hv_nmos[gds] @n.xn2.xmo0.nsg13_hv_nmos[gds]
let rout_hand_mohm_n_w2_l15_2to2 = 1e-6 * (@n.xn2.xco0.nsg13_hv_nmos[gm] + @n.xn2.xco0.nsg13_hv_nmos[gmb]) / (4 * @n.xn2.xco0.nsg13_hv_nmos[gds] * @n.xn2.xmo0.nsg13_hv_nmos[gds])
let window_low_v_n_w2_l15_2to2 = @n.xn2.xcr0.nsg13_hv_nmos[vgs] + @n.xn2.xmr0.nsg13_hv_nmos[vdss] - @n.xn2.xmr0.nsg13_hv_nmos[vgs]
let window_high_v_n_w2_l15_2to2 = @n.xn2.xcr0.nsg13_hv_nmos[vgs] - @n.xn2.xcr0.nsg13_hv_nmos[vdss]
let gm_over_id_n_w2_l15_2to2 = @n.xn2.xmr0.nsg13_hv_nmos[gm] / @n.xn2.xmr0.nsg13_hv_nmos[ids]
let area = 2 * 15
let finger = sqrt((gm_over_id_n_w2_l15_2to2 * avt_n)^2 / area + au_n^2 / area + (dwl / @n.xn2.xmr0.nsg13_hv_nmos[weff])^2 + (dwl / @n.xn2.xmr0.nsg13_hv_nmos[leff])^2)
let sigma_hand_pct_n_w2_l15_2to2 = 100 * finger * sqrt(1 / 4 + 1 / 4)
print rout_hand_mohm_n_w2_l15_2to2 window_low_v_n_w2_l15_2to2 window_high_v_n_w2_l15_2to2 gm_over_id_n_w2_l15_2to2 sigma_hand_pct_n_w2_l15_2to2

* p_w2_l12_1to10: 2 reference and 20 output fingers of 2 x 12 um
print @n.xp1.xmr0.nsg13_hv_pmos[ids] @n.xp1.xmr0.nsg13_hv_pmos[gm] @n.xp1.xmr0.nsg13_hv_pmos[vgs] @n.xp1.xmr0.nsg13_hv_pmos[vdss] @n.xp1.xmr0.nsg13_hv_pmos[vds]
print @n.xp1.xcr0.nsg13_hv_pmos[vgs] @n.xp1.xcr0.nsg13_hv_pmos[vth] @n.xp1.xcr0.nsg13_hv_pmos[vdss] @n.xp1.xcr0.nsg13_hv_pmos[vds]
print @n.xp1.xco0.nsg13_hv_pmos[gm] @n.xp1.xco0.nsg13_hv_pmos[gmb] @n.xp1.xco0.nsg13_hv_pmos[gds] @n.xp1.xmo0.nsg13_hv_pmos[gds]
let rout_hand_mohm_p_w2_l12_1to10 = 1e-6 * (@n.xp1.xco0.nsg13_hv_pmos[gm] + @n.xp1.xco0.nsg13_hv_pmos[gmb]) / (20 * @n.xp1.xco0.nsg13_hv_pmos[gds] * @n.xp1.xmo0.nsg13_hv_pmos[gds])
let window_low_v_p_w2_l12_1to10 = @n.xp1.xcr0.nsg13_hv_pmos[vgs] + @n.xp1.xmr0.nsg13_hv_pmos[vdss] - @n.xp1.xmr0.nsg13_hv_pmos[vgs]
let window_high_v_p_w2_l12_1to10 = @n.xp1.xcr0.nsg13_hv_pmos[vgs] - @n.xp1.xcr0.nsg13_hv_pmos[vdss]
let gm_over_id_p_w2_l12_1to10 = @n.xp1.xmr0.nsg13_hv_pmos[gm] / @n.xp1.xmr0.nsg13_hv_pmos[ids]
let area = 2 * 12
let finger = sqrt((gm_over_id_p_w2_l12_1to10 * avt_p)^2 / area + au_p^2 / area + (dwl / @n.xp1.xmr0.nsg13_hv_pmos[weff])^2 + (dwl / @n.xp1.xmr0.nsg13_hv_pmos[leff])^2)
let sigma_hand_pct_p_w2_l12_1to10 = 100 * finger * sqrt(1 / 2 + 1 / 20)
print rout_hand_mohm_p_w2_l12_1to10 window_low_v_p_w2_l12_1to10 window_high_v_p_w2_l12_1to10 gm_over_id_p_w2_l12_1to10 sigma_hand_pct_p_w2_l12_1to10

* p_w2_l12_10to1: 20 reference and 2 output fingers of 2 x 12 um
print @n.xp2.xmr0.nsg13_hv_pmos[ids] @n.xp2.xmr0.nsg13_hv_pmos[gm] @n.xp2.xmr0.nsg13_hv_pmos[vgs] @n.xp2.xmr0.nsg13_hv_pmos[vdss] @n.xp2.xmr0.nsg13_hv_pmos[vds]
print @n.xp2.xcr0.nsg13_hv_pmos[vgs] @n.xp2.xcr0.nsg13_hv_pmos[vth] @n.xp2.xcr0.nsg13_hv_pmos[vdss] @n.xp2.xcr0.nsg13_hv_pmos[vds]
print @n.xp2.xco0.nsg13_hv_pmos[gm] @n.xp2.xco0.nsg13_hv_pmos[gmb] @n.xp2.xco0.nsg13_hv_pmos[gds] @n.xp2.xmo0.nsg13_hv_pmos[gds]
let rout_hand_mohm_p_w2_l12_10to1 = 1e-6 * (@n.xp2.xco0.nsg13_hv_pmos[gm] + @n.xp2.xco0.nsg13_hv_pmos[gmb]) / (2 * @n.xp2.xco0.nsg13_hv_pmos[gds] * @n.xp2.xmo0.nsg13_hv_pmos[gds])
let window_low_v_p_w2_l12_10to1 = @n.xp2.xcr0.nsg13_hv_pmos[vgs] + @n.xp2.xmr0.nsg13_hv_pmos[vdss] - @n.xp2.xmr0.nsg13_hv_pmos[vgs]
let window_high_v_p_w2_l12_10to1 = @n.xp2.xcr0.nsg13_hv_pmos[vgs] - @n.xp2.xcr0.nsg13_hv_pmos[vdss]
let gm_over_id_p_w2_l12_10to1 = @n.xp2.xmo0.nsg13_hv_pmos[gm] / @n.xp2.xmo0.nsg13_hv_pmos[ids]
let area = 2 * 12
let finger = sqrt((gm_over_id_p_w2_l12_10to1 * avt_p)^2 / area + au_p^2 / area + (dwl / @n.xp2.xmo0.nsg13_hv_pmos[weff])^2 + (dwl / @n.xp2.xmo0.nsg13_hv_pmos[leff])^2)
let sigma_hand_pct_p_w2_l12_10to1 = 100 * finger * sqrt(1 / 20 + 1 / 2)
print rout_hand_mohm_p_w2_l12_10to1 window_low_v_p_w2_l12_10to1 window_high_v_p_w2_l12_10to1 gm_over_id_p_w2_l12_10to1 sigma_hand_pct_p_w2_l12_10to1
.endc
.end
