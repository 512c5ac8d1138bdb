Channel noise testbench: row selected, noise at out referred to in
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


* In band, referred to in, with each device's share written for the post
* script. After a noise analysis the current plot is the integrated one.
noise v(out) vin dec 20 10 10k 1
let vin = 1e6 * inoise_total
echo "vin_uvrms = $&vin"
print all > noise_band.txt

* the whole band at out over the midband gain, which one sample a frame carries
ac lin 1 1k 1k
let gain_vv = vm(out)
set gain = "$&gain_vv"
noise v(out) vin dec 20 10 10meg
let sampled = 1e6 * onoise_total / $gain
echo "vin_sampled_uvrms = $&sampled"

* wide spectrum for the post script, with the gain at 1 kHz as a column
* The spectrum plot is the one noise made just before the integrated plot.
setplot previous
set wr_singlescale
set wr_vecnames
let gain_vv = onoise_spectrum * 0 + $gain
wrdata noise_wide.txt onoise_spectrum inoise_spectrum gain_vv
.endc
.end
