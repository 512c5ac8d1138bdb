Channel ac testbench: row selected, 1 V AC at in
* The row takes its select levels from the channel's own vcas, and ibias
* comes from a source of its own, so that idd_ua counts vdd plus ibias.

Vdd vdd 0 {vdd}
Iref 0 ibias 1u
Vv2 v2 0 1.5
Vseln sel_n vcas 0
Vsel sel vdd 0
Vre vre vreb 0
Vin in 0 0 ac 1
Cload out 0 15p
Xdut in out col 0 sel_n sel vcas v1 vre vreb v2 ibias vdd 0 channel

* Operating point only. M0 carries femtoamperes at the operating point, which
* the solver cannot resolve on a node held by M0 alone, so an inductor holds
* the gate at v1 and its current is the net leakage onto the gate. The servo's
* integrator has no DC solution that Newton finds either, so a second inductor
* holds its output at a level that the control block searches, while a third
* holds ti at tref. The search nulls the third inductor's current, which puts
* the operating point where the servo settles less its own input offset (its
* residual current is printed). The inductors are open at every frequency of
* the sweep.
Lgate v1 xdut.xp.g 1e18
Ltrim xdut.xb.trim servo_level 1e18
Vservo servo_level vdd -1.26
Eti ti_hold ti_offset xdut.tref 0 1
Vtioffset ti_offset 0 0
Lti ti_hold xdut.ti 1e18
Iti 0 xdut.ti dc 0 ac 0
Itrim 0 xdut.xb.trim dc 0 ac 0

* servo_leak = 1 prints the leakage onto the servo's integrator from the
* schematic's device names (the long configuration's run)
.param servo_leak = 0
.csparam servo_leak_print = {servo_leak}

.include $ROOT/benches/channel.nodeset

.control
* error lives in the constants plot, so that an op that fails leaves it at 1e30
setplot const
let error = 0
* servo level, searched as an offset from vdd, since the trim's gate follows
* vcas and vcas follows vdd: secant steps that null the current holding ti at
* tref. Each op makes a new plot, so the search keeps its state in variables.
set t0 = -1.26
set t1 = -1.24
alter vservo dc = $t0
op
let error = 1e9 * i(lti)
set e0 = "$&error"
repeat 8
  echo "search at $t1 V"
  alter vservo dc = $t1
  let error = 1e30
  op
  let error = 1e9 * i(lti)
  if error gt 1e29
    let shifted = $t1 + 3e-4
    set t1 = "$&shifted"
    echo "search again at $t1 V"
    alter vservo dc = $t1
    op
    let error = 1e9 * i(lti)
  end
  set e1 = "$&error"
  if abs(error) lt 0.2
    break
  end
  let next = $t1 - $e1 * ($t1 - $t0) / ($e1 - $e0 + 1e-12)
  let high = $t1 + 0.05
  let low = $t1 - 0.05
  let next = (next gt high) * high + (next lt low) * low + (next le high) * (next ge low) * next
  if abs(next - $t1) lt 2e-4
    break
  end
  set t0 = $t1
  set e0 = $e1
  set t1 = "$&next"
end
alter vservo dc = $t1

* servo transconductance from ti held 10 mV either side of tref, and its
* capacity from 0.5 V either side, where the pair is all but fully steered.
* Newton reaches 0.5 V only in steps from the last solution, and failed now
* and then at 0.6 and 0.8 V over the mismatch samples.
setplot const
let servo_probe = vector(8) * 0
let servo_gm = 0
let servo_fu = 0
let probe = 0
foreach offset -0.01 0.01 -0.25 -0.5 -0.25 0 0.25 0.5
  echo "servo probe at $offset V"
  alter vtioffset dc = $offset
  op
  let servo_probe[probe] = i(vservo)
  let probe = probe + 1
end
alter vtioffset dc = 0
op

print all > operating_point.txt
let vdd_v = v(vdd)
echo "v1_v = $&v(v1)"
let m1_vsd = vdd_v - v(xdut.xp.d1)
let m2_headroom = v(xdut.xp.d1) - v(col)
let ti_err = 1000 * (v(xdut.ti) - v(xdut.tref))
let trim_offset = v(xdut.xb.trim) - v(vcas)
let servo_current = 1e15 * i(vservo)
let ti_hold = 1e12 * i(lti)
let m0_vsg = v(v1) - v(vreb)
let replica_vsd = v(v1) - v(xdut.xb.r0_d)
let idd = 1e6 * (-i(Vdd)) + 1
let gate_leak = 1e15 * i(Lgate)
echo "m1_vsd_v = $&m1_vsd"
echo "m2_headroom_v = $&m2_headroom"
echo "vcas_v = $&v(vcas)"
echo "col_v = $&v(col)"
echo "ti_v = $&v(xdut.ti)"
echo "ti_error_mv = $&ti_err"
echo "trim_offset_v = $&trim_offset"
echo "m0_vsg_v = $&m0_vsg"
echo "replica_vsd_v = $&replica_vsd"
echo "vout_dc = $&v(out)"
echo "idd_ua = $&idd"
echo "gate_leak_fa = $&gate_leak"
echo "servo_residual_fa = $&servo_current"
echo "ti_hold_pa = $&ti_hold"
let servo_gm = (servo_probe[0] - servo_probe[1]) / 0.02
let servo_up = 1e12 * servo_probe[3]
let servo_down = -1e12 * servo_probe[7]
let servo_capacity = (servo_up lt servo_down) * servo_up + (servo_up ge servo_down) * servo_down
let centring_error = i(vservo) / servo_gm
let servo_gm_ps = 1e12 * servo_gm
echo "servo_gm_ps = $&servo_gm_ps"
echo "servo_up_pa = $&servo_up"
echo "servo_down_pa = $&servo_down"
echo "servo_capacity_pa = $&servo_capacity"
echo "centring_error_v = $&centring_error"
if const.servo_leak_print > 0
  * junction and GIDL currents of the two drains on the node, positive into
  * it; the kit's models carry no gate current for Cs and the trim pair
  let leak_source = @n.xdut.xb.xon_0.nsg13_hv_pmos[igidl] - @n.xdut.xb.xon_0.nsg13_hv_pmos[ijd]
  let leak_sink = @n.xdut.xb.xoa_0.nsg13_hv_nmos[igidl] - @n.xdut.xb.xoa_0.nsg13_hv_nmos[ijd]
  let servo_leak = 1e15 * (leak_source - leak_sink)
  let servo_source = 1e15 * @n.xdut.xb.xon_0.nsg13_hv_pmos[ids]
  let servo_sink = 1e15 * @n.xdut.xb.xoa_0.nsg13_hv_nmos[ids]
  let cs_gate = 1e15 * @n.xdut.xb.xcs_0.nsg13_hv_nmos[ige]
  echo "servo_leak_fa = $&servo_leak"
  echo "servo_source_fa = $&servo_source"
  echo "servo_sink_fa = $&servo_sink"
  echo "cs_gate_fa = $&cs_gate"
end

ac dec 20 1m 10meg
let gain = vdb(out)
meas ac gain_db find gain at=1k
meas ac gain_vv find vm(out) at=1k
let corner_level = gain_db - 3
meas ac f_hp_hz when gain=corner_level rise=1
meas ac f_lp_hz when gain=corner_level fall=last

* ti's own time constant: its impedance, driven by a current with the input off
alter vin acmag = 0
alter iti acmag = 1
ac dec 20 1k 100meg
let ti_z = vdb(xdut.ti)
meas ac ti_z_db find ti_z at=1k
let ti_corner = ti_z_db - 3
meas ac ti_pole_hz when ti_z=ti_corner fall=1
let ti_tau = 1e6 / (2 * pi * ti_pole_hz)
echo "ti_tau_us = $&ti_tau"

* servo loop: the integrator's impedance falls 3 dB at the loop's crossing,
* G is ti over the integrator, and Cs shows where the loop no longer acts
alter iti acmag = 0
alter itrim acmag = 1
ac dec 20 1m 100
let servo_z = vdb(xdut.xb.trim)
meas ac servo_z_db find servo_z at=1m
let servo_corner = servo_z_db - 3
meas ac servo_fu_hz when servo_z=servo_corner fall=1
let servo_fu = servo_fu_hz
let servo_ratio = vm(xdut.ti) / vm(xdut.xb.trim)
meas ac servo_g find servo_ratio at=1
let servo_zm = vm(xdut.xb.trim)
meas ac servo_z_10hz find servo_zm at=10
let servo_cs_pf = 1e12 / (2 * pi * 10 * servo_z_10hz)
let servo_fu_hand = servo_g * servo_gm / (2 * pi * servo_cs_pf * 1e-12)
echo "servo_cs_pf = $&servo_cs_pf"
echo "servo_fu_hand_hz = $&servo_fu_hand"

* M0's own corner, with the integrator shorted to its hold for ac
alter itrim acmag = 0
alter vin acmag = 1
alter ltrim = 1
ac dec 20 1m 100
let gain_open = vdb(out)
meas ac gain_open_db find gain_open at=10
let open_level = gain_open_db - 3
meas ac f_hp_m0_hz when gain_open=open_level rise=1
let both = f_hp_m0_hz^2 + servo_fu^2
let f_hp_hand = sqrt((both + sqrt(both^2 + 4 * f_hp_m0_hz^2 * servo_fu^2)) / 2)
echo "f_hp_hand_hz = $&f_hp_hand"
.endc
.end
