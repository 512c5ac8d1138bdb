Release charge of two minimum M0 segments against the release edge and the reset level
* Run from a folder holding the kit's libs.tech/ngspice/.spiceinit:
*   PDK=ihp-sg13g2 ngspice -b release_edge.sp
* Schematic level at tt and 27 C, levels referred to v1 as in
* benches/pseudo_resistor.sp. The gate rises from the reset level to the
* level of a replica carrying 0.5 pA, and the node on 12 pF is read at the
* end of the run.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.options gmin = 1e-15 abstol = 1e-15 reltol = 1e-6 vntol = 1e-9
.param edge = 10n
.param reset = -2.7

Vss vss 0 -2.7
Vreset low 0 {reset}
Vramp ramp 0 pwl(0 0 1u 0 {1u + edge} 1)
Xrep rep rep 0 0 sg13_hv_pmos w=0.3u l=0.45u ng=1
Irep rep vss 0.5p
Bgate g 0 v = v(low) + (v(rep) - v(low)) * v(ramp)

X1 node g mid 0 sg13_hv_pmos w=0.3u l=0.45u ng=1
X2 mid g 0 0 sg13_hv_pmos w=0.3u l=0.45u ng=1
Cnode node 0 12p

* the same pair held in reset, for its resistance
Va a 0 0
Vb b 0 0
X3 a low inner 0 sg13_hv_pmos w=0.3u l=0.45u ng=1
X4 inner low b 0 sg13_hv_pmos w=0.3u l=0.45u ng=1

.control
echo from 0 V, that is v1 - 2.7 V, against the edge
foreach time 10n 100n 1u 10u
  alterparam edge = $time
  reset
  tran 1n 30u 0 10n
  let q_fc = 12p * (v(node)[length(time) - 1] - v(node)[0]) / 1f
  echo edge $time
  print q_fc
end

echo with a 10 ns edge, against the reset level below v1
alterparam edge = 10n
foreach level -2.7 -1.5 -1.2 -1.0
  alterparam reset = $level
  reset
  tran 1n 3u 0 1n
  let q_fc = 12p * (v(node)[length(time) - 1] - v(node)[0]) / 1f
  echo reset at v1 $level V
  print q_fc
  dc Va -1m 1m 1m
  let r_reset_mohm = 1e-6 * 2m / abs(i(Vb)[2] - i(Vb)[0])
  print r_reset_mohm
end
.endc
.end
