Two minimum M0 segments biased by a diode-connected replica at 0.5 pA, 27 and 70 C
* Run from a folder holding the kit's libs.tech/ngspice/.spiceinit:
*   PDK=ihp-sg13g2 ngspice -b replica_hot.sp
* The hand figure is N x UT / I_rep, which holds only while the replica is
* saturated (VSG of several UT).

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param irep = 0.5p
.options gmin=1e-15 reltol=1e-6 abstol=1e-18

Vv1 v1 0 2.7
Xr g g v1 v1 sg13_hv_pmos w=0.3u l=0.45u ng=1
Ir g 0 {irep}

Va a 0 2.7
Vb b 0 2.7
Xa a g mid v1 sg13_hv_pmos w=0.3u l=0.45u ng=1
Xb b g mid v1 sg13_hv_pmos w=0.3u l=0.45u ng=1

.control
foreach celsius 27 70
  set temp = $celsius
  echo temperature $celsius C
  op
  let vsg_mv = 1000 * (2.7 - v(g))
  print vsg_mv
  dc Va 2.699 2.701 0.0005
  let r_gohm = 1e-9 / abs(deriv(i(Vb)))
  let hand_gohm = 1e-9 * 2 * 8.617333e-5 * ($celsius + 273.15) / 0.5e-12
  print r_gohm[2] hand_gohm
  reset
end
.endc
.end
