Settling error of RC stand-ins for the channel, against the hand figures
* Run from the project root (no kit needed):
*   mkdir -p build/settle_check && (cd build/settle_check && ngspice -b ../../doc/runs/settle_check.sp)
*   python3 -m verlay.measure.settle build/settle_check
*   python3 -m verlay.measure.settle build/settle_check slow small_top small_bottom
*
* Two rows share the output. Each row's level is vmid + gain x its input step, the inputs step at 1 us,
* and the output follows the new row's level through one RC from the new row's select edge on.
* The selects follow the settle testbench's timeline, with edges of 1 ns:
*   hand-over 0 at 10 us, A to B, nominal, ends row A's long slot (from 0)
*   hand-over 1 at 60 us, B to A, nominal, ends row B's long slot (a frame of 50 us)
*   hand-overs 2 to 10 every 3.125 us after that, alternating, with the skews of the table below
*   the run ends at 91.25 us, one slot after hand-over 10
*
* case          row A    row B    tau
* full          3.0 V    1.0 V    0.6 us
* small_top     3.0 V    3.05 V   0.6 us
* small_bottom  1.05 V   1.0 V    0.6 us
* slow          3.0 V    1.0 V    1.2 us, a factor 2 in the time constant
*
* By hand, a slot is judged t = J - R after the new row's edge R, where J lies 5 ns before the first
* edge of the next hand-over (or the end of the run), and its error is
*   100 x (1 - rho) x exp(-t / tau)
* with rho what the previous slot left of the step at R (0 after the frame, about 0.0054 at 0.6 us):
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
* The table is relative to the true step. Row A's long slot starts at 0 and its input steps at 1 us,
* so its settled value still lacks exp(-8.995 / tau) of the 1 V from vmid. That is 0.3 uV at 0.6 us,
* which adds 0.0006 to the figures of the 50 mV cases, and 0.56 mV at 1.2 us, which takes 0.026 from
* hand-over 1 of the slow case and shortens its step by 0.028 %. The figures below include it.
* Judged at the start of each slot instead, the error would be the whole step, about 99 %.
*
* Hand figures and what the script gave on this deck's files (ngspice-45):
*   figure                 tau      hand                         script
*   error_pct              0.6 us   0.5523 % (hand-over 4)       0.5523 % (small_bottom, A to B, 2 ns late)
*   stress_error_pct       0.6 us   0.5865 % (hand-over 8)       0.5865 % (A to B, 20 ns late)
*   idle_frame_error_pct   0.6 us   0.5523 % (small_top)         0.5523 %
*   step_v_full            0.6 us   -2.0000 V                    -1.9999997 V
*   step_v_small_top       0.6 us   0.0500 V                     0.0500003 V
*   step_v_small_bottom    0.6 us   -0.0500 V                    -0.0500003 V
*   error_pct_slow         1.2 us   7.4016 % (hand-over 1)       7.4016 % (B to A, nominal)
*   stress_error_pct       1.2 us   7.1515 % (hand-over 8)       7.1515 %
*   step_v_slow            1.2 us   -1.99944 V                   -1.99944 V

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

* input steps
Vstep step 0 pwl(0 0 0.9995u 0 1.0005u 1)

.subckt standin owner step out step_a=0 step_b=0 tau=0.6u
* ngspice drops the parentheses of a braced expression inside a B source, so each parameter is braced alone
Bdrive drive 0 v = {vmid} + v(step) * {gain} * ({step_a} + ({step_b} - {step_a}) * v(owner))
R1 drive out 1k
C1 out 0 {tau / 1k}
.ends

Xfull owner step out_full standin step_a={step_a_full} step_b={step_b_full}
Xsmall_top owner step out_small_top standin step_a={step_a_small_top} step_b={step_b_small_top}
Xsmall_bottom owner step out_small_bottom standin step_a={step_a_small_bottom} step_b={step_b_small_bottom}
Xslow owner step out_slow standin step_a={step_a_slow} step_b={step_b_slow} tau=1.2u

.control
set wr_singlescale
set wr_vecnames
tran 1n 91.25u 0 5n
let select_a = v(select_a)
let select_b = v(select_b)
foreach case full small_top small_bottom slow
  let out_v = v(out_$case)
  let gain = gain_vv * unitvec(length(time))
  let step_a = step_a_$case * unitvec(length(time))
  let step_b = step_b_$case * unitvec(length(time))
  wrdata settle_{$case}.txt out_v select_a select_b gain step_a step_b
end
.endc
.end
