Channel settle testbench: two rows handed over on a column of 16, 15 pF at out
* The channel's own row holds the operating point, and rows A (Xrow1) and B
* (Xrow2) and 13 idle rows sit on col with a supply of their own; the column
* wire adds 0.4 pF. Each row's select (0 idle, 1 selected) drives its sel_n
* and sel between vcas and vdd, as its row driver will.

.param edge = 1n
.param lead = 1u
.param long = 10u
.param frame = 50u
.param slot = 3.125u
.param scan = {lead + long + frame}
.param late = 2n
.param stress = 20n
.param stress_cases = 0
.param step = 20n
.param judge_lead = 5n
.csparam stop_time = {stress_cases > 0 ? scan + 10 * slot : scan + 6 * slot}
.csparam max_step = {step}

Vdd vdd 0 {vdd}
Vrows vdd_rows 0 {vdd}
Iref 0 ibias 1u
Vv2 v2 0 1.5
Vre vre vreb 0
Cload out 0 15p
Cwire col 0 0.4p
Vinc in_c 0 dc 0 ac 1
Vina in_a 0 dc 0 pwl(0 0 0.2u 0 0.21u 0)
Vinb in_b 0 dc 0 pwl(0 0 0.2u 0 0.21u 0)

* Row selects. The channel's own row hands over to row A at once, since
* its gate was held with the row selected and the scanned rows' gates hold
* the charge of an idle row. Row A keeps the column for a long slot, row B
* for a frame, then they alternate a slot each with the new row's edge on
* time, 2 ns late and 2 ns early, in both orders. With stress_cases = 1
* (the long configuration) 20 ns late and 20 ns early follow.
Vsc select_c 0 pwl(0 1 {lead-edge/2} 1 {lead+edge/2} 0)
.if (stress_cases > 0)
Vsa scan_a 0 pwl(
+ 0 0 {lead-edge/2} 0 {lead+edge/2} 1
+ {lead+long-edge/2} 1 {lead+long+edge/2} 0
+ {scan-edge/2} 0 {scan+edge/2} 1
+ {scan+slot-edge/2} 1 {scan+slot+edge/2} 0
+ {scan+2*slot+late-edge/2} 0 {scan+2*slot+late+edge/2} 1
+ {scan+3*slot-edge/2} 1 {scan+3*slot+edge/2} 0
+ {scan+4*slot-late-edge/2} 0 {scan+4*slot-late+edge/2} 1
+ {scan+5*slot-edge/2} 1 {scan+5*slot+edge/2} 0
+ {scan+6*slot+stress-edge/2} 0 {scan+6*slot+stress+edge/2} 1
+ {scan+7*slot-edge/2} 1 {scan+7*slot+edge/2} 0
+ {scan+8*slot-stress-edge/2} 0 {scan+8*slot-stress+edge/2} 1
+ {scan+9*slot-edge/2} 1 {scan+9*slot+edge/2} 0)
Vsb scan_b 0 pwl(
+ 0 0 {lead+long-edge/2} 0 {lead+long+edge/2} 1
+ {scan-edge/2} 1 {scan+edge/2} 0
+ {scan+slot-edge/2} 0 {scan+slot+edge/2} 1
+ {scan+2*slot-edge/2} 1 {scan+2*slot+edge/2} 0
+ {scan+3*slot+late-edge/2} 0 {scan+3*slot+late+edge/2} 1
+ {scan+4*slot-edge/2} 1 {scan+4*slot+edge/2} 0
+ {scan+5*slot-late-edge/2} 0 {scan+5*slot-late+edge/2} 1
+ {scan+6*slot-edge/2} 1 {scan+6*slot+edge/2} 0
+ {scan+7*slot+stress-edge/2} 0 {scan+7*slot+stress+edge/2} 1
+ {scan+8*slot-edge/2} 1 {scan+8*slot+edge/2} 0
+ {scan+9*slot-stress-edge/2} 0 {scan+9*slot-stress+edge/2} 1)
.else
Vsa scan_a 0 pwl(
+ 0 0 {lead-edge/2} 0 {lead+edge/2} 1
+ {lead+long-edge/2} 1 {lead+long+edge/2} 0
+ {scan-edge/2} 0 {scan+edge/2} 1
+ {scan+slot-edge/2} 1 {scan+slot+edge/2} 0
+ {scan+2*slot+late-edge/2} 0 {scan+2*slot+late+edge/2} 1
+ {scan+3*slot-edge/2} 1 {scan+3*slot+edge/2} 0
+ {scan+4*slot-late-edge/2} 0 {scan+4*slot-late+edge/2} 1
+ {scan+5*slot-edge/2} 1 {scan+5*slot+edge/2} 0)
Vsb scan_b 0 pwl(
+ 0 0 {lead+long-edge/2} 0 {lead+long+edge/2} 1
+ {scan-edge/2} 1 {scan+edge/2} 0
+ {scan+slot-edge/2} 0 {scan+slot+edge/2} 1
+ {scan+2*slot-edge/2} 1 {scan+2*slot+edge/2} 0
+ {scan+3*slot+late-edge/2} 0 {scan+3*slot+late+edge/2} 1
+ {scan+4*slot-edge/2} 1 {scan+4*slot+edge/2} 0
+ {scan+5*slot-late-edge/2} 0 {scan+5*slot-late+edge/2} 1)
.endif
* The post script reads each slot 5 ns before the next hand-over's first edge,
* which comes 0, 2 or 20 ns before the slot's end. The corners of this pulse
* put a time point at each of those instants (and one more at 4 ns) in every
* run, so that the time step never moves the instant read.
Vjudged judged 0 pulse(0 1 {scan+slot-stress-judge_lead} {stress-late} 1n {late} {slot})
Rjudged judged 0 1k

* The scan drives the rows' selects from the lists above. A reference run
* instead selects one of the two rows from the channel's row hand-over on
* and keeps it selected to the end.
Vref select_ref 0 pwl(0 0 {lead-edge/2} 0 {lead+edge/2} 1)
Vscan scan 0 1
Vhold_a hold_a 0 0
Vhold_b hold_b 0 0
Bsela_row select_a 0 v = v(scan) * v(scan_a) + v(hold_a) * v(select_ref)
Bselb_row select_b 0 v = v(scan) * v(scan_b) + v(hold_b) * v(select_ref)

Bselnc sel_nc 0 v = v(vcas) + (v(vdd) - v(vcas)) * (1 - v(select_c))
Bselc sel_c 0 v = v(vcas) + (v(vdd) - v(vcas)) * v(select_c)
Bselna sel_na 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select_a))
Bsela sel_a 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select_a)
Bselnb sel_nb 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select_b))
Bselb sel_b 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select_b)

Xdut in_c out col 0 sel_nc sel_c vcas v1 vre vreb v2 ibias vdd 0 channel
Xrow1 in_a col 0 sel_na sel_a v1 vre vdd_rows 0 preamp
Lrow1 v1 xrow1.g 1e8
Xrow2 in_b col 0 sel_nb sel_b v1 vre vdd_rows 0 preamp
Lrow2 v1 xrow2.g 1e8
Xrow3 0 col 0 vdd_rows vcas v1 vre vdd_rows 0 preamp
Lrow3 v1 xrow3.g 1e8
Xrow4 0 col 0 vdd_rows vcas v1 vre vdd_rows 0 preamp
Lrow4 v1 xrow4.g 1e8
Xrow5 0 col 0 vdd_rows vcas v1 vre vdd_rows 0 preamp
Lrow5 v1 xrow5.g 1e8
Xrow6 0 col 0 vdd_rows vcas v1 vre vdd_rows 0 preamp
Lrow6 v1 xrow6.g 1e8
Xrow7 0 col 0 vdd_rows vcas v1 vre vdd_rows 0 preamp
Lrow7 v1 xrow7.g 1e8
Xrow8 0 col 0 vdd_rows vcas v1 vre vdd_rows 0 preamp
Lrow8 v1 xrow8.g 1e8
Xrow9 0 col 0 vdd_rows vcas v1 vre vdd_rows 0 preamp
Lrow9 v1 xrow9.g 1e8
Xrow10 0 col 0 vdd_rows vcas v1 vre vdd_rows 0 preamp
Lrow10 v1 xrow10.g 1e8
Xrow11 0 col 0 vdd_rows vcas v1 vre vdd_rows 0 preamp
Lrow11 v1 xrow11.g 1e8
Xrow12 0 col 0 vdd_rows vcas v1 vre vdd_rows 0 preamp
Lrow12 v1 xrow12.g 1e8
Xrow13 0 col 0 vdd_rows vcas v1 vre vdd_rows 0 preamp
Lrow13 v1 xrow13.g 1e8
Xrow14 0 col 0 vdd_rows vcas v1 vre vdd_rows 0 preamp
Lrow14 v1 xrow14.g 1e8
Xrow15 0 col 0 vdd_rows vcas v1 vre vdd_rows 0 preamp
Lrow15 v1 xrow15.g 1e8

* Operating point as in the ac testbench: M0's gates, the servo's output and
* ti are held by inductors, which keep their currents through the transient.
Lgate v1 xdut.xp.g 1e8
Ltrim xdut.xb.trim servo_level 1e8
Vservo servo_level vdd -1.23
Eti ti_hold 0 xdut.tref 0 1
Lti ti_hold xdut.ti 1e8

.include $ROOT/benches/channel.nodeset
.include $ROOT/benches/scan.nodeset

* Without a shunt at every node the transient stops at a hand-over with its
* step too small. The shunts on the gate and inside Cin's units draw more
* than the gate's inductor gives once an input step moves the gate, so a
* held row drifts by about 10 uV/us at out. The reference runs cancel it.
.options rshunt=1e12

.control
setplot const
let error = 0
* servo level: secant steps below vdd that null the current holding ti at tref
set t0 = -1.23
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

* gain at 1 kHz and the output's level at the operating point
ac lin 1 1k 1k
let gain_vv = vm(out)
set gain = "$&gain_vv"
op
let out_level = v(out)
set level = "$&out_level"
echo "out_dc_v = $level"
echo "gain_vv = $gain"

* The transients cannot run at the operating point's femtoampere tolerances,
* so they are eased for them. A scanned row sits off the operating point's
* output, because selection moves M1's drain by a few millivolts and that
* couples onto the floating gate. A short run with row A selected and no
* input measures the offset, so that the cases reach the range's ends.
option reltol=1e-4 abstol=1e-12 itl4=50 method=gear
tran 20n 8u 0 100n
meas tran scanned_out find v(out) at=7.9u
let shift_v = scanned_out - $level
set shift = "$&shift_v"
echo "scan_shift_v = $shift"

* only what the post script reads is kept
save out select_a select_b @n.xdut.xc.xmx_0.nsg13_hv_pmos[ids]

* cases: row A's and row B's outputs, then the input steps that put them there
set wr_singlescale
set wr_vecnames
set cases = ( full small_top small_bottom )
set targets_a = ( 3.1 3.05 1.0 )
set targets_b = ( 0.95 3.1 0.95 )
setplot const
let index = 1
repeat 3
  set number = "$&index"
  set case = $cases[$number]
  set target_a = $targets_a[$number]
  set target_b = $targets_b[$number]
  let index = index + 1
  let step_a_v = ($target_a - $level - $shift) / $gain
  let step_b_v = ($target_b - $level - $shift) / $gain
  set step_a = "$&step_a_v"
  set step_b = "$&step_b_v"
  alter @vina[pwl] = [ 0 0 0.2u 0 0.21u $step_a ]
  alter @vinb[pwl] = [ 0 0 0.2u 0 0.21u $step_b ]
  * The 20 ns cases stopped the run now and then with steps of up to 100 ns
  * or with trapezoidal integration.
  tran 20n $&const.stop_time 0 $&const.max_step
  let out_v = v(out)
  let select_a = v(select_a)
  let select_b = v(select_b)
  let mx_ua = 1e6 * @n.xdut.xc.xmx_0.nsg13_hv_pmos[ids]
  let gain = out_v * 0 + $gain
  let step_a = out_v * 0 + $step_a
  let step_b = out_v * 0 + $step_b
  wrdata settle_{$case}.txt out_v select_a select_b mx_ua gain step_a step_b

  * references: row A, then row B, holding the column throughout
  alter vscan dc = 0
  alter vhold_a dc = 1
  tran 20n $&const.stop_time 0 $&const.max_step
  let out_v = v(out)
  let select_a = v(select_a)
  let select_b = v(select_b)
  wrdata settle_{$case}_a.txt out_v select_a select_b
  alter vhold_a dc = 0
  alter vhold_b dc = 1
  tran 20n $&const.stop_time 0 $&const.max_step
  let out_v = v(out)
  let select_a = v(select_a)
  let select_b = v(select_b)
  wrdata settle_{$case}_b.txt out_v select_a select_b
  alter vhold_b dc = 0
  alter vscan dc = 1
  setplot const
end
.endc
.end
