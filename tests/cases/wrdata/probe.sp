wrdata format probe, writes dc.txt and ac.txt of this folder
* ngspice -b probe.sp, run in this folder
V1 a 0 dc 1 ac 1
R1 a b 1k
C1 b 0 1n
.control
set wr_singlescale
set wr_vecnames
dc V1 0 1 0.5
wrdata dc.txt v(b) i(V1)
ac dec 1 1k 10k
wrdata ac.txt v(b) i(V1)
.endc
.end
