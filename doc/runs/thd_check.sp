Distortion of a polynomial source against the hand figures
* Run from the project root (no kit needed):
*   mkdir -p build/thd_check && (cd build/thd_check && ngspice -b ../../doc/runs/thd_check.sp)
*   python3 -m verlay.measure.thd build/thd_check
*
* out = s + 0.1 s^2 + 0.05 s^3 with s = sin(wt) at 1 kHz. From
* sin^2 = (1 - cos 2wt) / 2 and sin^3 = (3 sin wt - sin 3wt) / 4:
*   h1 = 1 + 0.05 * 3/4 = 1.0375 V, h2 = 0.1 / 2 = 0.05 V, h3 = 0.05 / 4 = 0.0125 V
*   thd = 100 * sqrt(0.05^2 + 0.0125^2) / 1.0375 = 4.9676 %
* The run uses the thd testbench's time step and the same wrdata.

Vs s 0 sin(0 1 1k)
Bout out 0 v = v(s) + 0.1 * v(s) * v(s) + 0.05 * v(s) * v(s) * v(s)
Rout out 0 1k

.control
tran 1u 5m 0 1u
set wr_singlescale
set wr_vecnames
let out_v = v(out)
wrdata thd.txt out_v
set nfreqs = 10
fourier 1k v(out)
.endc
.end
