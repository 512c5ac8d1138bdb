Channel: operating-point quantities for the hand figures of the gain, the M1 and M0 noise shares and the conveyor loop
* Run from the project root after python -m verlay.blocks:
*   mkdir -p build/hand && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/hand/
*   (cd build/hand && PDK=ihp-sg13g2 ngspice -b ../../doc/runs/channel_hand.sp) | grep '^[a-z0-9_]* = ' > build/hand/channel_hand_tt.txt
*   python3 doc/runs/channel_hand.py build/hand/channel_hand_tt.txt tt
* The three .lib lines pick the corner. For slow, swap their sections on the way in:
*   (cd build/hand && sed 's/mos_tt/mos_ss/; s/res_typ/res_wcs/; s/cap_typ/cap_wcs/' ../../doc/runs/channel_hand.sp | PDK=ihp-sg13g2 ngspice -b) | grep '^[a-z0-9_]* = ' > build/hand/channel_hand_slow.txt
* and for fast take mos_ff, res_bcs and cap_bcs.
* The channel is biased as in benches/ac.sp, with the same inductors and the
* same secant search for the servo's level. Sums run over every finger or
* unit. Lone devices sit at the channel's levels: an M1 finger, whose
* .noise the script compares with its own figure from sid and sfl, an idle
* row's M2 for the column's capacitance, and three copies of Mx fed the
* currents that put out at its operating point and at the ends of its range.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/spice/channel.spice
.param vdd = 3.3
.options gmin=1e-15 reltol=1e-6 abstol=1e-16 itl1=1000

Vdd vdd 0 {vdd}
Iref 0 ibias 1u
Vv2 v2 0 1.5
Vseln sel_n vcas 0
Vsel sel vdd 0
Vre vre vreb 0
Vin in 0 0 ac 1
Cload out 0 15p
Xdut in out col 0 sel_n sel vcas v1 vre vreb v2 ibias vdd 0 channel

* operating-point helpers of the testbenches
Lgate v1 xdut.xp.g 1e18
Ltrim xdut.xb.trim servo_level 1e18
Vservo servo_level 0 2.04
Eti ti_hold 0 xdut.tref 0 1
Lti ti_hold xdut.ti 1e18
.include ../../benches/channel.nodeset

* lone M1 finger, its drain current read as a voltage across 1 Ohm
Vfs fs 0 {vdd}
Vfg fg 0 2.7 ac 1
Vfd fd 0 3.0
Xfinger fd fg fs fs sg13_hv_pmos w=10u l=2u ng=1
Hfinger probe 0 Vfd 1

* lone Mx at three currents
* Each current is pushed into the source, with the gate on ground and the
* drain held Mx's VSD below the source, so that nothing but the device sets
* its VSG. A dc sweep of a lone gate would solve the whole channel again at
* its first point, and that did not converge.
Vlone_vsd lone_vsd 0 0.19
Xlone_point lone_point_drain 0 lone_point lone_point sg13_hv_pmos w=4u l=1u ng=1
Ilone_point 0 lone_point 0.5u
Elone_point lone_point_drain 0 lone_point lone_vsd 1
Xlone_low lone_low_drain 0 lone_low lone_low sg13_hv_pmos w=4u l=1u ng=1
Ilone_low 0 lone_low 0.34u
Elone_low lone_low_drain 0 lone_low lone_vsd 1
Xlone_high lone_high_drain 0 lone_high lone_high sg13_hv_pmos w=4u l=1u ng=1
Ilone_high 0 lone_high 0.69u
Elone_high lone_high_drain 0 lone_high lone_vsd 1
.nodeset v(lone_point)=0.7 v(lone_low)=0.7 v(lone_high)=0.7

* lone M2 of an idle row, for the column's capacitance
Vidle_gate idle_gate 0 {vdd}
Vidle_source idle_source 0 3.0
Vidle_drain idle_drain 0 1.5
Xidle idle_drain idle_gate idle_source idle_gate sg13_hv_pmos w=20u l=0.5u ng=1

.control
* servo level
set t0 = 2.04
set t1 = 2.06
alter vservo dc = $t0
op
let error = 1e9 * i(lti)
set e0 = "$&error"
repeat 5
  alter vservo dc = $t1
  op
  let error = 1e9 * i(lti)
  set e1 = "$&error"
  let next = $t1 - $e1 * ($t1 - $t0) / ($e1 - $e0 + 1e-12)
  * the clamp compares with gt and lt, because ngspice takes > and < on a
  * command line as redirections
  let next = (next gt 3.2) * 3.2 + (next lt 0.8) * 0.8 + (next le 3.2) * (next ge 0.8) * next
  set t0 = $t1
  set e0 = $e1
  set t1 = "$&next"
end
alter vservo dc = $t1

* lone devices at the channel's levels
op
let gate_level = v(xdut.xp.g)
let drain_level = v(xdut.xp.d1)
let column_level = v(col)
let mx_vsd = v(vdd) - v(xdut.xc.xm)
alter vlone_vsd dc = $&mx_vsd
alter vfg dc = $&gate_level
alter vfd dc = $&drain_level
alter vidle_source dc = $&drain_level
alter vidle_drain dc = $&column_level
op

let ti_hold = 1e12 * i(lti)
echo "trim_v = $&v(xdut.xb.trim)"
echo "ti_v = $&v(xdut.ti)"
echo "tref_v = $&v(xdut.tref)"
echo "out_v = $&v(out)"
echo "ti_hold_pa = $&ti_hold"
echo "temperature_k = $&@n.xdut.xp.xm1_0.nsg13_hv_pmos[tk]"

* M1, 100 fingers
let m1_gm = 0
let m1_id = 0
let m1_cgg = 0
let m1_cgsol = 0
let m1_cgdol = 0
let m1_sid = 0
let m1_sfl = 0
let m1_gds = 0
let index = 0
repeat 100
  set finger = "$&index"
  let m1_gm = m1_gm + @n.xdut.xp.xm1_{$finger}.nsg13_hv_pmos[gm]
  let m1_id = m1_id + @n.xdut.xp.xm1_{$finger}.nsg13_hv_pmos[ids]
  let m1_cgg = m1_cgg + @n.xdut.xp.xm1_{$finger}.nsg13_hv_pmos[cgg]
  let m1_cgsol = m1_cgsol + @n.xdut.xp.xm1_{$finger}.nsg13_hv_pmos[cgsol]
  let m1_cgdol = m1_cgdol + @n.xdut.xp.xm1_{$finger}.nsg13_hv_pmos[cgdol]
  let m1_sid = m1_sid + @n.xdut.xp.xm1_{$finger}.nsg13_hv_pmos[sid]
  let m1_sfl = m1_sfl + @n.xdut.xp.xm1_{$finger}.nsg13_hv_pmos[sfl]
  let m1_gds = m1_gds + @n.xdut.xp.xm1_{$finger}.nsg13_hv_pmos[gds]
  let index = index + 1
end
echo "m1_fingers = $&index"
echo "m1_gm = $&m1_gm"
echo "m1_id = $&m1_id"
echo "m1_cgg = $&m1_cgg"
echo "m1_cgsol = $&m1_cgsol"
echo "m1_cgdol = $&m1_cgdol"
echo "m1_sid = $&m1_sid"
echo "m1_sfl = $&m1_sfl"
echo "m1_gds = $&m1_gds"
echo "m1_vgs = $&@n.xdut.xp.xm1_0.nsg13_hv_pmos[vgs]"
echo "m1_vth = $&@n.xdut.xp.xm1_0.nsg13_hv_pmos[vth]"
echo "m1_vds = $&@n.xdut.xp.xm1_0.nsg13_hv_pmos[vds]"

* flicker parameters of one finger after the kit's geometry scaling
echo "m1_nfa = $&@n.xdut.xp.xm1_0.nsg13_hv_pmos[lp_nfa]"
echo "m1_nfb = $&@n.xdut.xp.xm1_0.nsg13_hv_pmos[lp_nfb]"
echo "m1_nfc = $&@n.xdut.xp.xm1_0.nsg13_hv_pmos[lp_nfc]"
echo "m1_ef = $&@n.xdut.xp.xm1_0.nsg13_hv_pmos[lp_ef]"

* M2, the cascode that M1's drain sees
echo "m2_gm = $&@n.xdut.xp.xm2_0.nsg13_hv_pmos[gm]"
echo "m2_gmb = $&@n.xdut.xp.xm2_0.nsg13_hv_pmos[gmb]"
echo "m2_gds = $&@n.xdut.xp.xm2_0.nsg13_hv_pmos[gds]"

* M0, two segments in series, the second with a diffusion on the gate node
echo "m0_gds_a = $&@n.xdut.xp.xm0.xm0.nsg13_hv_pmos[gds]"
echo "m0_gds_b = $&@n.xdut.xp.xm0.xm1.nsg13_hv_pmos[gds]"
echo "m0_sid_a = $&@n.xdut.xp.xm0.xm0.nsg13_hv_pmos[sid]"
echo "m0_sid_b = $&@n.xdut.xp.xm0.xm1.nsg13_hv_pmos[sid]"
let m0_cap = @n.xdut.xp.xm0.xm1.nsg13_hv_pmos[cjs] + @n.xdut.xp.xm0.xm1.nsg13_hv_pmos[cjd]
let m0_cap = m0_cap + @n.xdut.xp.xm0.xm1.nsg13_hv_pmos[cgsol] + @n.xdut.xp.xm0.xm1.nsg13_hv_pmos[cgdol]
echo "m0_cap = $&m0_cap"

* Cin, 8 x 8 units
let cin = 0
let units = 0
foreach row 0 1 2 3 4 5 6 7
  foreach column 0 1 2 3 4 5 6 7
    let cin = cin + @c.xdut.xp.xcin.xc{$row}_{$column}.c1[capacitance]
    let units = units + 1
  end
end
echo "cin_units = $&units"
echo "cin = $&cin"

* Mx and its copy
let copy_id = 0
let copy_gm = 0
let index = 0
repeat 10
  set finger = "$&index"
  let copy_id = copy_id + @n.xdut.xc.xmk_{$finger}.nsg13_hv_pmos[ids]
  let copy_gm = copy_gm + @n.xdut.xc.xmk_{$finger}.nsg13_hv_pmos[gm]
  let index = index + 1
end
echo "copy_fingers = $&index"
echo "mx_id = $&@n.xdut.xc.xmx_0.nsg13_hv_pmos[ids]"
echo "mx_gm = $&@n.xdut.xc.xmx_0.nsg13_hv_pmos[gm]"
echo "copy_id = $&copy_id"
echo "copy_gm = $&copy_gm"

* Rt, 26 segments, its current from the first segment's power and voltage
let rt_ac = 0
let index = 0
repeat 26
  set segment = "$&index"
  let rt_ac = rt_ac + @n.xdut.xc.xrt{$segment}.nr1[r_ac]
  let index = index + 1
end
let rt_current = @n.xdut.xc.xrt0.nr1[power] / abs(@n.xdut.xc.xrt0.nr1[v])
echo "rt_segments = $&index"
echo "rt_current = $&rt_current"
echo "rt_ac = $&rt_ac"

* the sink, in parallel with Rt on ti
let sink_gds = 0
let index = 0
repeat 6
  set finger = "$&index"
  let sink_gds = sink_gds + @n.xdut.xc.xsink_{$finger}.nsg13_hv_nmos[gds]
  let index = index + 1
end
echo "sink_fingers = $&index"
echo "sink_gds = $&sink_gds"

* follower and its current source
let source_gds = 0
let index = 0
repeat 24
  set finger = "$&index"
  let source_gds = source_gds + @n.xdut.xc.xsfi_{$finger}.nsg13_hv_pmos[gds]
  let index = index + 1
end
echo "source_fingers = $&index"
echo "sf_gm = $&@n.xdut.xc.xsf_0.nsg13_hv_pmos[gm]"
echo "sf_gds = $&@n.xdut.xc.xsf_0.nsg13_hv_pmos[gds]"
echo "source_gds = $&source_gds"

* conveyor loop: the pair, Mx's gate node (gx) and the column
let pair_gm = @n.xdut.xc.xpair.xm1_0.nsg13_hv_nmos[gm] + @n.xdut.xc.xpair.xm1_1.nsg13_hv_nmos[gm]
let pair_out_gds = @n.xdut.xc.xpair.xm2_0.nsg13_hv_nmos[gds] + @n.xdut.xc.xpair.xm2_1.nsg13_hv_nmos[gds]
let pair_out_cap = @n.xdut.xc.xpair.xm2_0.nsg13_hv_nmos[cjd] + @n.xdut.xc.xpair.xm2_0.nsg13_hv_nmos[cgdol]
let pair_out_cap = 2 * pair_out_cap
let pair_in_cap = @n.xdut.xc.xpair.xm1_0.nsg13_hv_nmos[cgg] + @n.xdut.xc.xpair.xm1_0.nsg13_hv_nmos[cgsol]
let pair_in_cap = 2 * (pair_in_cap + @n.xdut.xc.xpair.xm1_0.nsg13_hv_nmos[cgdol])
let load_gds = @n.xdut.xc.xlb_0.nsg13_hv_pmos[gds] + @n.xdut.xc.xlb_1.nsg13_hv_pmos[gds]
let load_cap = 2 * (@n.xdut.xc.xlb_0.nsg13_hv_pmos[cjd] + @n.xdut.xc.xlb_0.nsg13_hv_pmos[cgdol])
let load_gm = @n.xdut.xc.xla_0.nsg13_hv_pmos[gm] + @n.xdut.xc.xla_1.nsg13_hv_pmos[gm]
let unit_gate = @n.xdut.xc.xla_0.nsg13_hv_pmos[cgg] + @n.xdut.xc.xla_0.nsg13_hv_pmos[cgsol]
let unit_gate = unit_gate + @n.xdut.xc.xla_0.nsg13_hv_pmos[cgdol]
let mirror_cap = 4 * unit_gate + 2 * @n.xdut.xc.xla_0.nsg13_hv_pmos[cjd]
let mirror_cap = mirror_cap + 2 * @n.xdut.xc.xpair.xm1_0.nsg13_hv_nmos[cjd] + 2 * @n.xdut.xc.xpair.xmd0l0.nsg13_hv_nmos[cjd]
echo "pair_gm = $&pair_gm"
echo "pair_id = $&@n.xdut.xc.xpair.xm1_0.nsg13_hv_nmos[ids]"
echo "pair_out_gds = $&pair_out_gds"
echo "pair_out_cap = $&pair_out_cap"
echo "pair_in_cap = $&pair_in_cap"
echo "load_gds = $&load_gds"
echo "load_cap = $&load_cap"
echo "load_gm = $&load_gm"
echo "mirror_cap = $&mirror_cap"

let gate_cap = @n.xdut.xc.xmx_0.nsg13_hv_pmos[cgg] + @n.xdut.xc.xmx_0.nsg13_hv_pmos[cgsol]
let gate_cap = gate_cap + @n.xdut.xc.xmx_0.nsg13_hv_pmos[cgdol]
let index = 0
repeat 10
  set finger = "$&index"
  let gate_cap = gate_cap + @n.xdut.xc.xmk_{$finger}.nsg13_hv_pmos[cgg] + @n.xdut.xc.xmk_{$finger}.nsg13_hv_pmos[cgsol]
  let gate_cap = gate_cap + @n.xdut.xc.xmk_{$finger}.nsg13_hv_pmos[cgdol]
  let index = index + 1
end
echo "mx_gate_cap = $&gate_cap"
echo "mxc_gm = $&@n.xdut.xc.xmxc_0.nsg13_hv_pmos[gm]"
echo "mxc_gmb = $&@n.xdut.xc.xmxc_0.nsg13_hv_pmos[gmb]"
let xm_cap = @n.xdut.xc.xmx_0.nsg13_hv_pmos[cjd] + @n.xdut.xc.xmx_0.nsg13_hv_pmos[cgdol]
let xm_cap = xm_cap + @n.xdut.xc.xmxc_0.nsg13_hv_pmos[cjs] + @n.xdut.xc.xmxc_0.nsg13_hv_pmos[cgsol]
let xm_cap = xm_cap + @n.xdut.xc.xmxc_0.nsg13_hv_pmos[css]
echo "xm_cap = $&xm_cap"

* column: what hangs on col besides Cc, each a drain junction, its overlap
* and its intrinsic drain part, and the parts of each stack's output conductance
let column_cap = 0
let cascode_gds = 0
let cascode_gm = 0
let mirror_gds = 0
let index = 0
repeat 20
  set finger = "$&index"
  let column_cap = column_cap + @n.xdut.xb.xm3.xco{$finger}.nsg13_hv_nmos[cjd] + @n.xdut.xb.xm3.xco{$finger}.nsg13_hv_nmos[cgdol]
  let column_cap = column_cap + @n.xdut.xb.xm3.xco{$finger}.nsg13_hv_nmos[cdd]
  let cascode_gds = cascode_gds + @n.xdut.xb.xm3.xco{$finger}.nsg13_hv_nmos[gds]
  let cascode_gm = cascode_gm + @n.xdut.xb.xm3.xco{$finger}.nsg13_hv_nmos[gm] + @n.xdut.xb.xm3.xco{$finger}.nsg13_hv_nmos[gmb]
  let mirror_gds = mirror_gds + @n.xdut.xb.xm3.xmo{$finger}.nsg13_hv_nmos[gds]
  let index = index + 1
end
echo "m3_cascodes = $&index"
echo "m3_cap = $&column_cap"
echo "m3_cascode_gds = $&cascode_gds"
echo "m3_cascode_gm = $&cascode_gm"
echo "m3_mirror_gds = $&mirror_gds"
let m2_cap = @n.xdut.xp.xm2_0.nsg13_hv_pmos[cjd] + @n.xdut.xp.xm2_0.nsg13_hv_pmos[cgdol] + @n.xdut.xp.xm2_0.nsg13_hv_pmos[cdd]
let idle_cap = @n.xidle.nsg13_hv_pmos[cjd] + @n.xidle.nsg13_hv_pmos[cgdol] + @n.xidle.nsg13_hv_pmos[cdd]
let trim_cap = @n.xdut.xb.xt1_0.nsg13_hv_nmos[cjd] + @n.xdut.xb.xt1_0.nsg13_hv_nmos[cgdol] + @n.xdut.xb.xt1_0.nsg13_hv_nmos[cdd]
let force_cap = @n.xdut.xc.xmxc_0.nsg13_hv_pmos[cjd] + @n.xdut.xc.xmxc_0.nsg13_hv_pmos[cgdol] + @n.xdut.xc.xmxc_0.nsg13_hv_pmos[cdd]
let trim_gm = @n.xdut.xb.xt1_0.nsg13_hv_nmos[gm] + @n.xdut.xb.xt1_0.nsg13_hv_nmos[gmb]
let other_gm = @n.xdut.xb.xt2_0.nsg13_hv_nmos[gm] + @n.xdut.xb.xt2_0.nsg13_hv_nmos[gmb]
echo "m2_cap = $&m2_cap"
echo "idle_m2_cap = $&idle_cap"
echo "idle_m2_id = $&@n.xidle.nsg13_hv_pmos[ids]"
echo "idle_m2_gds = $&@n.xidle.nsg13_hv_pmos[gds]"
echo "trim_cap = $&trim_cap"
echo "trim_gds = $&@n.xdut.xb.xt1_0.nsg13_hv_nmos[gds]"
echo "trim_gm = $&trim_gm"
echo "trim_other_gm = $&other_gm"
echo "force_cap = $&force_cap"
echo "mxc_gds = $&@n.xdut.xc.xmxc_0.nsg13_hv_pmos[gds]"
echo "mx_gds = $&@n.xdut.xc.xmx_0.nsg13_hv_pmos[gds]"

* Rc, 9 segments, Cc, one row of 5 units inside its dummy ring, and Cti, 2 x 2 units
let rc = 0
let index = 0
repeat 9
  set segment = "$&index"
  let rc = rc + @n.xdut.xc.xrc{$segment}.nr1[r_ac]
  let index = index + 1
end
let cc = 0
let units = 0
foreach column 1 2 3 4 5
  let cc = cc + @c.xdut.xc.xcc.xc1_{$column}.c1[capacitance]
  let units = units + 1
end
echo "rc_segments = $&index"
echo "rc = $&rc"
echo "cc_units = $&units"
echo "cc = $&cc"
let cti = 0
let units = 0
foreach row 0 1
  foreach column 0 1
    let cti = cti + @c.xdut.xc.xcti.xc{$row}_{$column}.c1[capacitance]
    let units = units + 1
  end
end
echo "cti_units = $&units"
echo "cti = $&cti"

* Mx's current with out at the ends of its range, 0.95 and 3.1 V, since ti
* takes k times any change in it
let mx_id = @n.xdut.xc.xmx_0.nsg13_hv_pmos[ids]
let node_conductance = rt_current / v(xdut.ti) + sink_gds
let follower = @n.xdut.xc.xsf_0.nsg13_hv_pmos[gm]
let follower = follower / (follower + @n.xdut.xc.xsf_0.nsg13_hv_pmos[gds] + source_gds)
let per_volt = node_conductance / (follower * copy_id / mx_id)
let mx_low = mx_id + (0.95 - v(out)) * per_volt
let mx_high = mx_id + (3.1 - v(out)) * per_volt
set mx_point = "$&mx_id"
set mx_low = "$&mx_low"
set mx_high = "$&mx_high"
echo "mx_vds = $&@n.xdut.xc.xmx_0.nsg13_hv_pmos[vds]"
echo "mx_low_id = $mx_low"
echo "mx_high_id = $mx_high"

* lone finger, for the reading of sid and sfl
echo "finger_gm = $&@n.xfinger.nsg13_hv_pmos[gm]"
echo "finger_sid = $&@n.xfinger.nsg13_hv_pmos[sid]"
echo "finger_sfl = $&@n.xfinger.nsg13_hv_pmos[sfl]"
noise v(probe) vfg dec 20 10 10k 1
let finger_uvrms = 1e6 * inoise_total
echo "finger_uvrms = $&finger_uvrms"

* gain and gate divider at 1 kHz, as a check that this is the testbenches' point
ac lin 1 1k 1k
let gain = vm(out)
let divider = vm(xdut.xp.g)
echo "ac_gain_vv = $&gain"
echo "ac_divider = $&divider"
let gate_level = divider / sqrt(2)
let out_level = db(gain) - 3
set gate_level = "$&gate_level"
set out_level = "$&out_level"

* corners of the gate node and of the whole channel
ac dec 50 1m 100
meas ac gate_corner when vm(xdut.xp.g)=$gate_level rise=1
meas ac out_corner when vdb(out)=$out_level rise=1
echo "ac_gate_corner_hz = $&gate_corner"
echo "ac_out_corner_hz = $&out_corner"

* lone Mx at Mx's own current and at the two ends
alter ilone_point dc = $mx_point
alter ilone_low dc = $mx_low
alter ilone_high dc = $mx_high
op
echo "lone_point_gm = $&@n.xlone_point.nsg13_hv_pmos[gm]"
echo "lone_low_gm = $&@n.xlone_low.nsg13_hv_pmos[gm]"
echo "lone_high_gm = $&@n.xlone_high.nsg13_hv_pmos[gm]"
.endc
.end
