Reset release charge of one segment alone and of two in series, for the hand estimate
* Run from a folder holding the kit's libs.tech/ngspice/.spiceinit:
*   PDK=ihp-sg13g2 ngspice -b release_charge.sp
* Schematic level at tt and 27 C. Levels are referred to v1 as in
* benches/pseudo_resistor.sp, and the gate goes from v1 - 2.7 V to the level
* of a replica carrying 0.5 pA.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.options gmin = 1e-15 abstol = 1e-15 reltol = 1e-6 vntol = 1e-9

Vss vss 0 -2.7
Vramp ramp 0 pwl(0 0 1u 0 1.01u 1)
Xrep rep rep 0 0 sg13_hv_pmos w=0.3u l=0.45u ng=1
Irep rep vss 0.5p
Bgate g 0 v = v(vss) + (v(rep) - v(vss)) * v(ramp)

* one segment
X1 one g 0 0 sg13_hv_pmos w=0.3u l=0.45u ng=1
C1 one 0 12p

* two segments
X2 two g n1 0 sg13_hv_pmos w=0.3u l=0.45u ng=1
X3 n1 g 0 0 sg13_hv_pmos w=0.3u l=0.45u ng=1
C2 two 0 12p

* threshold in reset, one segment of each length
Vreset reset 0 -2.7
X4 0 reset 0 0 sg13_hv_pmos w=0.3u l=0.45u ng=1
X5 0 reset 0 0 sg13_hv_pmos w=0.3u l=1u ng=1

.control
op
print @n.x4.nsg13_hv_pmos[vth] @n.x4.nsg13_hv_pmos[vgt] @n.x5.nsg13_hv_pmos[vth] @n.x5.nsg13_hv_pmos[vgt]
print v(rep)
tran 1n 2u 0 1n
let q_one_fc = 12p * (v(one)[length(time) - 1] - v(one)[0]) / 1f
let q_two_fc = 12p * (v(two)[length(time) - 1] - v(two)[0]) / 1f
print q_one_fc q_two_fc
.endc
.end
