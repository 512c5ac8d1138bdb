Channel thd testbench: row selected, 1 kHz sine of 1 mVpp at in
* The row takes its select levels from the channel's own vcas, and ibias
* comes from a source of its own, so that idd_ua counts vdd plus ibias.

Vdd vdd 0 {vdd}
Iref 0 ibias 1u
Vv2 v2 0 1.5
Vseln sel_n vcas 0
Vsel sel vdd 0
Vre vre vreb 0
Vin in 0 0 sin(0 0.5m 1k)
Cload out 0 15p
Xdut in out col 0 sel_n sel vcas v1 vre vreb v2 ibias vdd 0 channel

* Operating point only. M0 carries femtoamperes at the operating point, which
* the solver cannot resolve on a node held by M0 alone, so an inductor holds
* the gate at v1 and its current is the net leakage onto the gate. The servo's
* integrator has no DC solution that Newton finds either, so a second inductor
* holds its output at a level that the control block searches, while a third
* holds ti at tref. The search nulls the third inductor's current, which puts
* the operating point where the servo settles less its own input offset. The
* inductors carry their operating-point currents unchanged through the run.
Lgate v1 xdut.xp.g 1e18
Ltrim xdut.xb.trim servo_level 1e18
Vservo servo_level vdd -1.26
Eti ti_hold 0 xdut.tref 0 1
Lti ti_hold xdut.ti 1e18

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


* Five periods from the operating point, the last four for the post script.
* With the holds at 1e18 H the transient fails its first step, most likely
* because the inductors' history terms (L i / dt) lie far beyond the precision
* of the node equations, so the holds drop to 1e9 H, still 6e12 Ohm at 1 kHz. The
* transient also fails its first step with abstol at 1e-16 A, so it runs at
* 1e-12 A, about a millionth of the signal current in Rt.
alter lgate = 1e9
alter ltrim = 1e9
alter lti = 1e9
option abstol = 1e-12
tran 1u 5m 0 1u

set wr_singlescale
set wr_vecnames
let out_v = v(out)
wrdata thd.txt out_v

* ngspice's own analysis of the last period, for comparison with the post
* script, and of ti and the gate, to show where the distortion arises. Its
* tables print no figures. Rounding on the gate, held by a fixed current,
* leaves a ramp of a few mV/ms at out, which would read as harmonics, so each
* node loses the straight line through its first and last period's means,
* as in the post script, on a copy resampled every 1 us.
let ti_v = v(xdut.ti)
let gate_v = v(xdut.xp.g)
linearize out_v ti_v gate_v
foreach node out_v ti_v gate_v
  let values = $node
  let first = mean(values[1000,1999])
  let last = mean(values[4000,4999])
  let flat_$node = values - (last - first) * (time - 3m) / 3m
end
set nfreqs = 10
fourier 1k flat_out_v flat_ti_v flat_gate_v
.endc
.end
