Settling error of RC stand-ins for the channel, against the hand figures
* Run from the project root (no kit needed):
*   mkdir -p build/settle_check && (cd build/settle_check && ngspice -b ../../doc/runs/settle_check.sp)
*   python3 -m verlay.measure.settle build/settle_check
*   python3 -m verlay.measure.settle build/settle_check slow small_top small_bottom
*
* Two rows share the output. Each row's level is vmid + gain x its input step, the inputs step at 1 us,
* and the output follows the new row's level through one RC from the new row's select edge on. In the
* full case both levels also drift at 10 uV/us from the start. Each row's reference is the same RC
* driven by that row's level alone, with the row selected throughout. Mx's current is a stand-in,
* 0.5 uA while row A drives the output and 0.3 uA while row B does.
* The selects follow the settle testbench's timeline, with edges of 1 ns:
*   hand-over 0 at 10 us, A to B, nominal, ends row A's long slot (from 0)
*   hand-over 1 at 60 us, B to A, nominal, ends row B's long slot (a frame of 50 us)
*   hand-overs 2 to 10 every 3.125 us after that, alternating, with the skews of the table below
*   the run ends at 91.25 us, one slot after hand-over 10
*
* case          row A    row B    tau      drift
* full          3.0 V    1.0 V    0.6 us   10 uV/us, both rows
* small_top     3.0 V    3.05 V   0.6 us   none
* small_bottom  1.05 V   1.0 V    0.6 us   none
* slow          3.0 V    1.0 V    1.2 us   none, a factor 2 in the time constant
*
* By hand, a slot is judged t = J - R after the new row's edge R, where J lies 5 ns before the first
* edge of the next hand-over (or the end of the run), and its error is
*   100 x (1 - rho) x exp(-t / tau)
* with rho what the previous slot left of the step at R (0 after the frame, about 0.0054 at 0.6 us).
* The references have settled by then, and the drift moves the scan and both references alike, so it
* leaves the error as it is:
*   hand-over  order    new row       t (us)   tau 0.6 us   tau 1.2 us
*   1          B to A   nominal       3.120    0.5517 %     7.4274 %
*   2          A to B   nominal       3.120    0.5486 %     6.8780 %
*   3          B to A   2 ns late     3.118    0.5505 %     6.9310 %
*   4          A to B   2 ns late     3.116    0.5523 %     6.9387 %
*   5          B to A   2 ns early    3.120    0.5486 %     6.9141 %
*   6          A to B   2 ns early    3.122    0.5468 %     6.9044 %
*   7          B to A   20 ns late    3.100    0.5674 %     7.0415 %
*   8          A to B   20 ns late    3.080    0.5865 %     7.1495 %
*   9          B to A   20 ns early   3.120    0.5484 %     6.8985 %
*   10         A to B   20 ns early   3.140    0.5307 %     6.8028 %
* Judged at the start of each slot instead, the error would be the whole step, about 99 %.
*
* Hand figures and what the script gave on this deck's files (ngspice-45):
*   figure                 tau      hand                         script
*   error_pct              0.6 us   0.5523 % (hand-over 4)       0.5523 % (A to B, 2 ns late)
*   stress_error_pct       0.6 us   0.5865 % (hand-over 8)       0.5865 % (A to B, 20 ns late)
*   idle_frame_error_pct   0.6 us   0.5517 % (hand-over 1)       0.5517 %
*   drift_uv_per_us        0.6 us   10 (full)                    10.000 (full, row A)
*   mx_min_ua              0.6 us   0.3                          0.3
*   step_v_full            0.6 us   -2.0000 V                    -2.0000 V
*   step_v_small_top       0.6 us   0.0500 V                     0.0500 V
*   step_v_small_bottom    0.6 us   -0.0500 V                    -0.0500 V
*   error_pct_slow         1.2 us   7.4274 % (hand-over 1)       7.4274 % (B to A, nominal)
*   stress_error_pct       1.2 us   7.1495 % (hand-over 8)       7.1495 %
*   step_v_slow            1.2 us   -2.0000 V                    -2.0000 V

.param vmid = 2.0
.param gain = 1000
.param step_a_full = 1m
.param step_b_full = -1m
.param step_a_small_top = 1m
.param step_b_small_top = 1.05m
.param step_a_small_bottom = -0.95m
.param step_b_small_bottom = -1m
.param step_a_slow = 1m
.param step_b_slow = -1m
.param drift_full = 10

* the same figures for the control block
.csparam gain_vv = {gain}
.csparam step_a_full = {step_a_full}
.csparam step_b_full = {step_b_full}
.csparam step_a_small_top = {step_a_small_top}
.csparam step_b_small_top = {step_b_small_top}
.csparam step_a_small_bottom = {step_a_small_bottom}
.csparam step_b_small_bottom = {step_b_small_bottom}
.csparam step_a_slow = {step_a_slow}
.csparam step_b_slow = {step_b_slow}

* selects, 1 selected
Va select_a 0 pwl(
+ 0 1  9.9995u 1  10.0005u 0  59.9995u 0  60.0005u 1  63.1245u 1
+ 63.1255u 0  66.2515u 0  66.2525u 1  69.3745u 1  69.3755u 0  72.4975u 0
+ 72.4985u 1  75.6245u 1  75.6255u 0  78.7695u 0  78.7705u 1  81.8745u 1
+ 81.8755u 0  84.9795u 0  84.9805u 1  88.1245u 1  88.1255u 0)
Vb select_b 0 pwl(
+ 0 0  9.9995u 0  10.0005u 1  59.9995u 1  60.0005u 0  63.1245u 0
+ 63.1255u 1  66.2495u 1  66.2505u 0  69.3765u 0  69.3775u 1  72.4995u 1
+ 72.5005u 0  75.6225u 0  75.6235u 1  78.7495u 1  78.7505u 0  81.8945u 0
+ 81.8955u 1  84.9995u 1  85.0005u 0  88.1045u 0  88.1055u 1)

* which row drives the output, 1 for row B, switched at the new row's edge
Vowner owner 0 pwl(
+ 0 0  9.9995u 0  10.0005u 1  59.9995u 1  60.0005u 0  63.1245u 0
+ 63.1255u 1  66.2515u 1  66.2525u 0  69.3765u 0  69.3775u 1  72.4975u 1
+ 72.4985u 0  75.6225u 0  75.6235u 1  78.7695u 1  78.7705u 0  81.8945u 0
+ 81.8955u 1  84.9795u 1  84.9805u 0  88.1045u 0  88.1055u 1)

* a time point where each slot after the frame is judged, 5 ns before the next hand-over's first edge
Vjudged judged 0 pwl(0 0  63.120u 0  66.245u 0  69.370u 0  72.493u 0  75.618u 0  78.745u 0
+ 81.870u 0  84.975u 0  88.100u 0  91.245u 0)
Rjudged judged 0 1k

* input steps, and the owners of the references
Vstep step 0 pwl(0 0 0.9995u 0 1.0005u 1)
Vrow_a row_a 0 0
Vrow_b row_b 0 1

.subckt standin owner step out step_a=0 step_b=0 tau=0.6u drift=0
* ngspice drops the parentheses of a braced expression inside a B source, so each parameter is braced alone
Bdrive drive 0 v = {vmid} + {drift} * time + v(step) * {gain} * ({step_a} + ({step_b} - {step_a}) * v(owner))
R1 drive out 1k
C1 out 0 {tau / 1k}
.ends

.subckt rows owner step row_a row_b out out_a out_b step_a=0 step_b=0 tau=0.6u drift=0
Xscan owner step out standin step_a={step_a} step_b={step_b} tau={tau} drift={drift}
Xa row_a step out_a standin step_a={step_a} step_b={step_b} tau={tau} drift={drift}
Xb row_b step out_b standin step_a={step_a} step_b={step_b} tau={tau} drift={drift}
.ends

Xfull owner step row_a row_b out_full out_full_a out_full_b rows step_a={step_a_full} step_b={step_b_full} drift={drift_full}
Xsmall_top owner step row_a row_b out_small_top out_small_top_a out_small_top_b rows
+ step_a={step_a_small_top} step_b={step_b_small_top}
Xsmall_bottom owner step row_a row_b out_small_bottom out_small_bottom_a out_small_bottom_b rows
+ step_a={step_a_small_bottom} step_b={step_b_small_bottom}
Xslow owner step row_a row_b out_slow out_slow_a out_slow_b rows step_a={step_a_slow} step_b={step_b_slow} tau=1.2u

.control
set wr_singlescale
set wr_vecnames
tran 1n 91.25u 0 5n
let scan_a = v(select_a)
let scan_b = v(select_b)
let mx_ua = 0.5 - 0.2 * v(owner)
let held = unitvec(length(time))
let idle = 0 * held
foreach case full small_top small_bottom slow
  let select_a = scan_a
  let select_b = scan_b
  let out_v = v(out_$case)
  let gain = gain_vv * held
  let step_a = step_a_$case * held
  let step_b = step_b_$case * held
  wrdata settle_{$case}.txt out_v select_a select_b mx_ua gain step_a step_b

  * references
  let select_a = held
  let select_b = idle
  let out_v = v(out_{$case}_a)
  wrdata settle_{$case}_a.txt out_v select_a select_b
  let select_a = idle
  let select_b = held
  let out_v = v(out_{$case}_b)
  wrdata settle_{$case}_b.txt out_v select_a select_b
end
.endc
.end
