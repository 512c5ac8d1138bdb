* Ideal stand-ins for the cascode_mirror sweep points, for tests/test_measure_cascode_mirror.py.
* Each copies its input current by the point's ratio with an F source, and
* a resistor from out to s sets its output conductance.

.subckt cascode_mirror_n_w1_l20_1to10 in out bias s b
Vsense in sense 0
Rin sense s 500k
Fcopy out s Vsense 10
Rout out s 200Meg
.ends cascode_mirror_n_w1_l20_1to10

.subckt cascode_mirror_n_w2_l15_2to2 in out bias g s b
Vsense in sense 0
Rin sense s 200k
Fcopy out s Vsense 1
Rout out s 100Meg
.ends cascode_mirror_n_w2_l15_2to2

.subckt cascode_mirror_p_w2_l12_1to10 in out bias s b
Vsense s sense 0
Rin sense in 1Meg
Fcopy s out Vsense 10
Rout out s 400Meg
.ends cascode_mirror_p_w2_l12_1to10

.subckt cascode_mirror_p_w2_l12_10to1 in out bias s b
Vsense s sense 0
Rin sense in 100k
Fcopy s out Vsense 0.1
Rout out s 2G
.ends cascode_mirror_p_w2_l12_10to1
