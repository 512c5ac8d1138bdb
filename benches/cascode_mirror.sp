cascode_mirror ratio error and output resistance of every sweep point
* An ideal current feeds each input, and each cascode gate follows its input
* at dcas, above it for n-channel and below it for p-channel, so the bias
* tracks the corner. Every output is held at its channel level plus dv, and
* dv is swept over -0.1, 0 and 0.1 V. verlay.measure.cascode_mirror reads
* cascode_mirror.txt, where iin_POINT and iout_POINT are the currents into
* the in and out pins.

.param dcas = 0.45
.param voutn = 1.5
.param voutp = 1.3
.options reltol = 1e-6 abstol = 1e-15 vntol = 1e-9

Vdd vdd 0 {vdd}
Vdcas dcas 0 {dcas}
Vdv dv 0 0
Vrefn refn dv {voutn}
Vrefp refp dv {voutp}

* n-channel 1:10 at 1 uA, diode
Iin_n1 0 src_n1 1u
Vin_n1 src_n1 in_n1 0
Eb_n1 bias_n1 in_n1 dcas 0 1
Vout_n1 refn out_n1 0
Xn1 in_n1 out_n1 bias_n1 0 0 cascode_mirror_n_w1_l20_1to10

* n-channel 2:2 at 5 uA, open, its gate tied to in here
Iin_n2 0 src_n2 5u
Vin_n2 src_n2 in_n2 0
Eb_n2 bias_n2 in_n2 dcas 0 1
Vout_n2 refn out_n2 0
Xn2 in_n2 out_n2 bias_n2 in_n2 0 0 cascode_mirror_n_w2_l15_2to2

* p-channel 1:10 at 0.5 uA, diode
Iin_p1 src_p1 0 0.5u
Vin_p1 src_p1 in_p1 0
Eb_p1 in_p1 bias_p1 dcas 0 1
Vout_p1 refp out_p1 0
Xp1 in_p1 out_p1 bias_p1 vdd vdd cascode_mirror_p_w2_l12_1to10

* p-channel 10:1 at 5 uA, diode
Iin_p2 src_p2 0 5u
Vin_p2 src_p2 in_p2 0
Eb_p2 in_p2 bias_p2 dcas 0 1
Vout_p2 refp out_p2 0
Xp2 in_p2 out_p2 bias_p2 vdd vdd cascode_mirror_p_w2_l12_10to1

.control
set wr_singlescale
set wr_vecnames
dc Vdv -0.1 0.1 0.1
let iin_n_w1_l20_1to10 = i(Vin_n1)
let iout_n_w1_l20_1to10 = i(Vout_n1)
let iin_n_w2_l15_2to2 = i(Vin_n2)
let iout_n_w2_l15_2to2 = i(Vout_n2)
let iin_p_w2_l12_1to10 = i(Vin_p1)
let iout_p_w2_l12_1to10 = i(Vout_p1)
let iin_p_w2_l12_10to1 = i(Vin_p2)
let iout_p_w2_l12_10to1 = i(Vout_p2)
wrdata cascode_mirror.txt iin_n_w1_l20_1to10 iout_n_w1_l20_1to10 iin_n_w2_l15_2to2 iout_n_w2_l15_2to2 iin_p_w2_l12_1to10 iout_p_w2_l12_1to10 iin_p_w2_l12_10to1 iout_p_w2_l12_10to1
.endc
.end
