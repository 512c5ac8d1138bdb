pseudo_resistor readout resistance, off and reset resistance, and reset release charge of every sweep point
* A replica of one segment, diode-connected from v1 with irep pulled out of
* it, sets each point's readout gate level, as vreb does in the channel.

.param v1 = 2.7
.param irep = 0.5p
.param cnode = 12p

* abstol 1e-15 gives the same DC figures as 1e-18 to five digits, and 1e-17
* or less stops the transient at its first step. The kit's PSP devices take
* no gmin, so 1e-12 to 1e-18 give the same figures.
.options gmin = 1e-15 abstol = 1e-15 reltol = 1e-6 vntol = 1e-9

* Every level is referred to v1, which sits at 0 V. Near 2.7 V a node voltage
* resolves only about 4e-16 V, so the 27 Ohm of wiring at b in the extracted
* cells would round the off current (about 4e-19 A) to zero. The substrate
* reaches the cells through capacitance alone, so the shift changes nothing.
Vv1 v1 0 0
Vdd vdd 0 {vdd - v1}
Vss vss 0 {-v1}
Vdelta a v1 0
Vramp ramp 0 pwl(0 0 1u 0 1.01u 1)

* w0p3_l0p45_s2
Xrep_w0p3_l0p45_s2 rep_w0p3_l0p45_s2 rep_w0p3_l0p45_s2 v1 v1 sg13_hv_pmos w=0.3u l=0.45u ng=1
Irep_w0p3_l0p45_s2 rep_w0p3_l0p45_s2 vss {irep}
Eread_w0p3_l0p45_s2 gread_w0p3_l0p45_s2 0 rep_w0p3_l0p45_s2 0 1
Xread_w0p3_l0p45_s2 a bread_w0p3_l0p45_s2 gread_w0p3_l0p45_s2 v1 pseudo_resistor_w0p3_l0p45_s2
Vbread_w0p3_l0p45_s2 bread_w0p3_l0p45_s2 v1 0
Xoff_w0p3_l0p45_s2 a boff_w0p3_l0p45_s2 vdd v1 pseudo_resistor_w0p3_l0p45_s2
Vboff_w0p3_l0p45_s2 boff_w0p3_l0p45_s2 v1 0
Xreset_w0p3_l0p45_s2 a breset_w0p3_l0p45_s2 vss v1 pseudo_resistor_w0p3_l0p45_s2
Vbreset_w0p3_l0p45_s2 breset_w0p3_l0p45_s2 v1 0
Brelease_w0p3_l0p45_s2 grelease_w0p3_l0p45_s2 0 v = v(vss) + (v(rep_w0p3_l0p45_s2) - v(vss)) * v(ramp)
Xrelease_w0p3_l0p45_s2 node_w0p3_l0p45_s2 v1 grelease_w0p3_l0p45_s2 v1 pseudo_resistor_w0p3_l0p45_s2
Cnode_w0p3_l0p45_s2 node_w0p3_l0p45_s2 v1 {cnode}

* w0p3_l1_s2
Xrep_w0p3_l1_s2 rep_w0p3_l1_s2 rep_w0p3_l1_s2 v1 v1 sg13_hv_pmos w=0.3u l=1u ng=1
Irep_w0p3_l1_s2 rep_w0p3_l1_s2 vss {irep}
Eread_w0p3_l1_s2 gread_w0p3_l1_s2 0 rep_w0p3_l1_s2 0 1
Xread_w0p3_l1_s2 a bread_w0p3_l1_s2 gread_w0p3_l1_s2 v1 pseudo_resistor_w0p3_l1_s2
Vbread_w0p3_l1_s2 bread_w0p3_l1_s2 v1 0
Xoff_w0p3_l1_s2 a boff_w0p3_l1_s2 vdd v1 pseudo_resistor_w0p3_l1_s2
Vboff_w0p3_l1_s2 boff_w0p3_l1_s2 v1 0
Xreset_w0p3_l1_s2 a breset_w0p3_l1_s2 vss v1 pseudo_resistor_w0p3_l1_s2
Vbreset_w0p3_l1_s2 breset_w0p3_l1_s2 v1 0
Brelease_w0p3_l1_s2 grelease_w0p3_l1_s2 0 v = v(vss) + (v(rep_w0p3_l1_s2) - v(vss)) * v(ramp)
Xrelease_w0p3_l1_s2 node_w0p3_l1_s2 v1 grelease_w0p3_l1_s2 v1 pseudo_resistor_w0p3_l1_s2
Cnode_w0p3_l1_s2 node_w0p3_l1_s2 v1 {cnode}

* w0p3_l0p45_s4
Xrep_w0p3_l0p45_s4 rep_w0p3_l0p45_s4 rep_w0p3_l0p45_s4 v1 v1 sg13_hv_pmos w=0.3u l=0.45u ng=1
Irep_w0p3_l0p45_s4 rep_w0p3_l0p45_s4 vss {irep}
Eread_w0p3_l0p45_s4 gread_w0p3_l0p45_s4 0 rep_w0p3_l0p45_s4 0 1
Xread_w0p3_l0p45_s4 a bread_w0p3_l0p45_s4 gread_w0p3_l0p45_s4 v1 pseudo_resistor_w0p3_l0p45_s4
Vbread_w0p3_l0p45_s4 bread_w0p3_l0p45_s4 v1 0
Xoff_w0p3_l0p45_s4 a boff_w0p3_l0p45_s4 vdd v1 pseudo_resistor_w0p3_l0p45_s4
Vboff_w0p3_l0p45_s4 boff_w0p3_l0p45_s4 v1 0
Xreset_w0p3_l0p45_s4 a breset_w0p3_l0p45_s4 vss v1 pseudo_resistor_w0p3_l0p45_s4
Vbreset_w0p3_l0p45_s4 breset_w0p3_l0p45_s4 v1 0
Brelease_w0p3_l0p45_s4 grelease_w0p3_l0p45_s4 0 v = v(vss) + (v(rep_w0p3_l0p45_s4) - v(vss)) * v(ramp)
Xrelease_w0p3_l0p45_s4 node_w0p3_l0p45_s4 v1 grelease_w0p3_l0p45_s4 v1 pseudo_resistor_w0p3_l0p45_s4
Cnode_w0p3_l0p45_s4 node_w0p3_l0p45_s4 v1 {cnode}

.control
set wr_singlescale
set wr_vecnames

* a at v1 - 1 mV, v1 and v1 + 1 mV
dc Vdelta -1m 1m 1m
wrdata pseudo_resistor_dc.txt v(v1) v(rep_w0p3_l0p45_s2) i(vbread_w0p3_l0p45_s2) i(vboff_w0p3_l0p45_s2) i(vbreset_w0p3_l0p45_s2) v(rep_w0p3_l1_s2) i(vbread_w0p3_l1_s2) i(vboff_w0p3_l1_s2) i(vbreset_w0p3_l1_s2) v(rep_w0p3_l0p45_s4) i(vbread_w0p3_l0p45_s4) i(vboff_w0p3_l0p45_s4) i(vbreset_w0p3_l0p45_s4)

* gate released at 1 us with a 10 ns edge, node read 1 us later
tran 1n 2u 0 1n
let vnode_w0p3_l0p45_s2 = v(node_w0p3_l0p45_s2) - v(v1)
let vnode_w0p3_l1_s2 = v(node_w0p3_l1_s2) - v(v1)
let vnode_w0p3_l0p45_s4 = v(node_w0p3_l0p45_s4) - v(v1)
wrdata pseudo_resistor_tran.txt vnode_w0p3_l0p45_s2 vnode_w0p3_l1_s2 vnode_w0p3_l0p45_s4
.endc
.end
