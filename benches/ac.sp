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
Eti ti_hold 0 xdut.tref 0 1
Lti ti_hold xdut.ti 1e18
Iti 0 xdut.ti dc 0 ac 0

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
.endc
.end
