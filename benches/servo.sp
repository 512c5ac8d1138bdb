Channel servo testbench: the column servo closes its loop from either end of the trim
* One row stays selected and nothing scans. A switch holds the integrator at
* 0.2 V below vcas for the operating point, near where the servo settles,
* moves it to vcas plus start within 10 ms and lets go at 20 ms; from then on
* nothing holds the servo or ti. M0's gate keeps the inductor of the ac
* testbench, since the gate carries femtoamperes that Newton cannot resolve
* at the operating point.

.param start = -0.6
.param stop = 30
.csparam stop_time = {stop}

Vdd vdd 0 {vdd}
Iref 0 ibias 1u
Vv2 v2 0 1.5
Vseln sel_n vcas 0
Vsel sel vdd 0
Vre vre vreb 0
Vin in 0 0
Cload out 0 15p
Xdut in out col 0 sel_n sel vcas v1 vre vreb v2 ibias vdd 0 channel

Lgate v1 xdut.xp.g 1e18
Vstart start_level vcas pwl(0 -0.2 1m -0.2 10m {start})
Vrelease release 0 pwl(0 1 20m 1 20.1m 0)
Srelease xdut.xb.trim start_level release 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e20

.include $ROOT/benches/channel.nodeset

.control
* The conveyor's poles sit near 1 MHz and the servo's near 0.2 Hz, so the
* steps are those of the servo and Gear's method damps the fast poles. The
* operating point's reltol of 1e-6 would hold the steps to microseconds, and
* the servo's currents need only femtoamperes.
option reltol=1e-4 abstol=1e-15 method=gear
tran 10m $&const.stop_time 0 10m
let ti_error = v(xdut.ti) - v(xdut.tref)
let trim_offset = v(xdut.xb.trim) - v(vcas)
* final error: the mean of the last 5 s, since the solver's tolerances leave
* about 0.2 mV of wander on ti
let last = const.stop_time - 5
let middle = const.stop_time - 2.5
meas tran servo_final_v avg ti_error from=$&last to=$&const.stop_time
meas tran servo_early_v avg ti_error from=$&last to=$&middle
meas tran servo_late_v avg ti_error from=$&middle to=$&const.stop_time
let final_mv = 1000 * servo_final_v
let drift = 1000 * (servo_late_v - servo_early_v) / 2.5
let distance = abs(ti_error - servo_final_v)
meas tran settled_at when distance=0.01 cross=last
let servo_settle_s = settled_at - 20m
meas tran trim_start_v find trim_offset at=19m
meas tran trim_final_v find trim_offset at=$&const.stop_time
echo "servo_final_mv = $&final_mv"
echo "servo_drift_mv_per_s = $&drift"
echo "servo_settle_s = $&servo_settle_s"
.endc
.end
