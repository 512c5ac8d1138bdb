Channel recon testbench: 16 rows scanned, rows 0 to 2 driven at 1 kHz, row 2 reconstructed
* Row 0 is the channel's own row, rows 1 to 15 sit on col with a supply of
* their own, and the column wire adds 0.4 pF. Rows 0 to 2 take the same
* 20 uVpp sine and the others are grounded. The short form runs a few
* frames; the long form sets frames = 20, one period of the input.

.param edge = 1n
.param slot = 3.125u
.param rows = 16
.param frames = 8
.param frequency = 1k
.param amplitude = 10u
* with 300 ns steps the transient stopped at a hand-over at tt
.param step = 100n
.param noise_density = 0
.param noise_step = 50n
.param noise_delay = 0
.csparam frame_count = {frames}
.csparam max_step = {step}
.csparam slot_time = {slot}
.csparam row_count = {rows}
.csparam drive_frequency = {frequency}

Vdd vdd 0 {vdd}
Vrows vdd_rows 0 {vdd}
Iref 0 ibias 1u
Vv2 v2 0 1.5
Vre vre vreb 0
Cload out 0 15p
Cwire col 0 0.4p

* drive of rows 0 to 2
Vsig sig 0 dc 0 sin(0 {amplitude} {frequency})

* White noise at row 2's input for the transient-noise check. trnoise
* draws new values on every run whatever the seed, so a Gaussian trrandom
* stands in. It holds each value for noise_step, so its one-sided density
* is 2 sigma^2 noise_step, falling as sinc^2 towards 1 / noise_step. Runs
* with noise_delay a few microseconds apart sample other stretches of the
* same sequence, so they can run side by side and count as independent.
.if (noise_density > 0)
Vnoise in2 sig dc 0 trrandom(2 {noise_step} {noise_delay} {noise_density / sqrt(2 * noise_step)} 0)
.else
Vnoise in2 sig 0
.endif

Vs0 select0 0 pulse(1 0 {slot-edge/2} {edge} {edge} {(rows-1)*slot-edge} {rows*slot})
Bseln0 sel_n0 0 v = v(vcas) + (v(vdd) - v(vcas)) * (1 - v(select0))
Bsel0 sel0 0 v = v(vcas) + (v(vdd) - v(vcas)) * v(select0)
Xdut sig out col 0 sel_n0 sel0 vcas v1 vre vreb v2 ibias vdd 0 channel

Vs1 select1 0 pulse(0 1 {1*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln1 sel_n1 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select1))
Bsel1 sel1 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select1)
Xrow1 sig col 0 sel_n1 sel1 v1 vre vdd_rows 0 preamp
Lrow1 v1 xrow1.g 1e8

Vs2 select2 0 pulse(0 1 {2*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln2 sel_n2 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select2))
Bsel2 sel2 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select2)
Xrow2 in2 col 0 sel_n2 sel2 v1 vre vdd_rows 0 preamp
Lrow2 v1 xrow2.g 1e8

Vs3 select3 0 pulse(0 1 {3*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln3 sel_n3 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select3))
Bsel3 sel3 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select3)
Xrow3 0 col 0 sel_n3 sel3 v1 vre vdd_rows 0 preamp
Lrow3 v1 xrow3.g 1e8

Vs4 select4 0 pulse(0 1 {4*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln4 sel_n4 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select4))
Bsel4 sel4 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select4)
Xrow4 0 col 0 sel_n4 sel4 v1 vre vdd_rows 0 preamp
Lrow4 v1 xrow4.g 1e8

Vs5 select5 0 pulse(0 1 {5*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln5 sel_n5 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select5))
Bsel5 sel5 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select5)
Xrow5 0 col 0 sel_n5 sel5 v1 vre vdd_rows 0 preamp
Lrow5 v1 xrow5.g 1e8

Vs6 select6 0 pulse(0 1 {6*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln6 sel_n6 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select6))
Bsel6 sel6 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select6)
Xrow6 0 col 0 sel_n6 sel6 v1 vre vdd_rows 0 preamp
Lrow6 v1 xrow6.g 1e8

Vs7 select7 0 pulse(0 1 {7*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln7 sel_n7 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select7))
Bsel7 sel7 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select7)
Xrow7 0 col 0 sel_n7 sel7 v1 vre vdd_rows 0 preamp
Lrow7 v1 xrow7.g 1e8

Vs8 select8 0 pulse(0 1 {8*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln8 sel_n8 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select8))
Bsel8 sel8 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select8)
Xrow8 0 col 0 sel_n8 sel8 v1 vre vdd_rows 0 preamp
Lrow8 v1 xrow8.g 1e8

Vs9 select9 0 pulse(0 1 {9*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln9 sel_n9 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select9))
Bsel9 sel9 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select9)
Xrow9 0 col 0 sel_n9 sel9 v1 vre vdd_rows 0 preamp
Lrow9 v1 xrow9.g 1e8

Vs10 select10 0 pulse(0 1 {10*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln10 sel_n10 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select10))
Bsel10 sel10 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select10)
Xrow10 0 col 0 sel_n10 sel10 v1 vre vdd_rows 0 preamp
Lrow10 v1 xrow10.g 1e8

Vs11 select11 0 pulse(0 1 {11*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln11 sel_n11 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select11))
Bsel11 sel11 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select11)
Xrow11 0 col 0 sel_n11 sel11 v1 vre vdd_rows 0 preamp
Lrow11 v1 xrow11.g 1e8

Vs12 select12 0 pulse(0 1 {12*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln12 sel_n12 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select12))
Bsel12 sel12 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select12)
Xrow12 0 col 0 sel_n12 sel12 v1 vre vdd_rows 0 preamp
Lrow12 v1 xrow12.g 1e8

Vs13 select13 0 pulse(0 1 {13*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln13 sel_n13 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select13))
Bsel13 sel13 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select13)
Xrow13 0 col 0 sel_n13 sel13 v1 vre vdd_rows 0 preamp
Lrow13 v1 xrow13.g 1e8

Vs14 select14 0 pulse(0 1 {14*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln14 sel_n14 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select14))
Bsel14 sel14 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select14)
Xrow14 0 col 0 sel_n14 sel14 v1 vre vdd_rows 0 preamp
Lrow14 v1 xrow14.g 1e8

Vs15 select15 0 pulse(0 1 {15*slot-edge/2} {edge} {edge} {slot-edge} {rows*slot})
Bseln15 sel_n15 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * (1 - v(select15))
Bsel15 sel15 0 v = v(vcas) + (v(vdd_rows) - v(vcas)) * v(select15)
Xrow15 0 col 0 sel_n15 sel15 v1 vre vdd_rows 0 preamp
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

* without a shunt at every node the transient stops at a hand-over with its
* step too small; 1e12 Ohm on M0's gate node is a 14 s time constant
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

* frames of the scan, each row selected for a slot
* The transient cannot run at the operating point's femtoampere tolerances,
* so they are eased for it.
option reltol=1e-3 abstol=1e-12 itl4=50 method=gear
set wr_singlescale
set wr_vecnames
* only what the post script reads, since a noise run stores millions of
* points and every node of them filled the memory
save out sig
let stop = frame_count * row_count * slot_time
tran 20n $&stop 0 $&max_step
set count = "$&const.frame_count"
set slot = "$&const.slot_time"
set number = "$&const.row_count"
set frequency = "$&const.drive_frequency"
let out_v = v(out)
let in_v = v(sig)
let slot_s = out_v * 0 + $slot
let rows = out_v * 0 + $number
let frames = out_v * 0 + $count
let row = out_v * 0 + 2
let frequency_hz = out_v * 0 + $frequency
wrdata recon.txt out_v in_v slot_s rows frames row frequency_hz
.endc
.end
