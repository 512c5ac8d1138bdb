RC noise check: 1 kOhm into 1.591549 nF, pole at 100 kHz, writes noise_wide.txt as benches/noise.sp does
* ngspice -b rc.sp, run in the folder that is to hold noise_wide.txt
Vin in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1.591549n

.control
set num_threads=1

* the testbench's analyses in its order, so that the plot list is alike
op
noise v(out) vin dec 20 10 10k 1
ac lin 1 1k 1k
let gain_vv = vm(out)
set gain = "$&gain_vv"
noise v(out) vin dec 20 10 10meg

* as in benches/noise.sp
setplot previous
set wr_singlescale
set wr_vecnames
let gain_vv = onoise_spectrum * 0 + $gain
wrdata noise_wide.txt onoise_spectrum inoise_spectrum gain_vv
.endc
.end
