Channel reset testbench: vre pulled low for 1 ms and released, row selected
* The row takes its select levels from the channel's own vcas, and ibias
* comes from a source of its own. The reset driver pulls vre from vreb to
* the reset level and lets it back up over the release edge.

.param reset_level = 0
.param release = 10u
.param hold = 1m
.param after = 500u
.csparam hold_time = {hold}
.csparam release_time = {release}
.csparam after_time = {after}

Vdd vdd 0 {vdd}
Iref 0 ibias 1u
Vv2 v2 0 1.5
Vseln sel_n vcas 0
Vsel sel vdd 0
Vin in 0 0
Cload out 0 15p
Xdut in out col 0 sel_n sel vcas v1 vre vreb v2 ibias vdd 0 channel

Vpull pull 0 pwl(0 1 {hold} 1 {hold + release} 0)
Bre vre 0 v = v(vreb) + ({reset_level} - v(vreb)) * v(pull)

* The operating point is taken in reset, with M0 fully on, so the gate needs
* no hold, and 1 ms low leaves the gate exactly there (M0 on and the gate's
* 14 pF settle in microseconds). The servo's output and ti are held as in
* the ac testbench, and the holds keep their currents through the run, so
* the servo integrates from its settled level.
Ltrim xdut.xb.trim servo_level 1e18
Vservo servo_level vdd -1.26
Eti ti_hold 0 xdut.tref 0 1
Lti ti_hold xdut.ti 1e18

.include $ROOT/benches/channel.nodeset

.control
setplot const
let error = 0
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

* release with the servo live
alter ltrim = 1e9
alter lti = 1e9
option reltol=1e-4 abstol=1e-14 method=gear
let stop = const.hold_time + const.release_time + const.after_time
tran 1u $&stop 0 1u
set wr_singlescale
set wr_vecnames
set hold = "$&const.hold_time"
set edge = "$&const.release_time"
let out_v = v(out)
let gate_v = v(xdut.xp.g) - v(v1)
let hold_s = out_v * 0 + $hold
let release_s = out_v * 0 + $edge
wrdata reset.txt out_v gate_v hold_s release_s
.endc
.end
