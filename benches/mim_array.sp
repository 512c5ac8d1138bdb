mim_array capacitances of every sweep point
* Each point is placed twice. The first copy drives the bottom plate and holds
* the top plate at AC ground through a 0 V source, which then carries the
* plate-to-plate current alone. The second copy drives both plates from one
* source, so each plate's 0 V source carries its current to the substrate.

* small array
Vbot_u5_r2_c2_d bot_u5_r2_c2_d 0 dc 0 ac 1
Vtop_u5_r2_c2_d top_u5_r2_c2_d 0 0
Xplate_u5_r2_c2_d top_u5_r2_c2_d bot_u5_r2_c2_d mim_array_u5_r2_c2_d
Vsub_u5_r2_c2_d sub_u5_r2_c2_d 0 dc 0 ac 1
Vsubtop_u5_r2_c2_d sub_u5_r2_c2_d subtop_u5_r2_c2_d 0
Vsubbot_u5_r2_c2_d sub_u5_r2_c2_d subbot_u5_r2_c2_d 0
Xsub_u5_r2_c2_d subtop_u5_r2_c2_d subbot_u5_r2_c2_d mim_array_u5_r2_c2_d

* Cin
Vbot_u10p11_r8_c8_d bot_u10p11_r8_c8_d 0 dc 0 ac 1
Vtop_u10p11_r8_c8_d top_u10p11_r8_c8_d 0 0
Xplate_u10p11_r8_c8_d top_u10p11_r8_c8_d bot_u10p11_r8_c8_d mim_array_u10p11_r8_c8_d
Vsub_u10p11_r8_c8_d sub_u10p11_r8_c8_d 0 dc 0 ac 1
Vsubtop_u10p11_r8_c8_d sub_u10p11_r8_c8_d subtop_u10p11_r8_c8_d 0
Vsubbot_u10p11_r8_c8_d sub_u10p11_r8_c8_d subbot_u10p11_r8_c8_d 0
Xsub_u10p11_r8_c8_d subtop_u10p11_r8_c8_d subbot_u10p11_r8_c8_d mim_array_u10p11_r8_c8_d

* Cc
Vbot_u8p52_r3_c3_d bot_u8p52_r3_c3_d 0 dc 0 ac 1
Vtop_u8p52_r3_c3_d top_u8p52_r3_c3_d 0 0
Xplate_u8p52_r3_c3_d top_u8p52_r3_c3_d bot_u8p52_r3_c3_d mim_array_u8p52_r3_c3_d
Vsub_u8p52_r3_c3_d sub_u8p52_r3_c3_d 0 dc 0 ac 1
Vsubtop_u8p52_r3_c3_d sub_u8p52_r3_c3_d subtop_u8p52_r3_c3_d 0
Vsubbot_u8p52_r3_c3_d sub_u8p52_r3_c3_d subbot_u8p52_r3_c3_d 0
Xsub_u8p52_r3_c3_d subtop_u8p52_r3_c3_d subbot_u8p52_r3_c3_d mim_array_u8p52_r3_c3_d

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
wrdata mim_array.txt v(bot_u5_r2_c2_d) i(vtop_u5_r2_c2_d) v(sub_u5_r2_c2_d) i(vsubtop_u5_r2_c2_d) i(vsubbot_u5_r2_c2_d) v(bot_u10p11_r8_c8_d) i(vtop_u10p11_r8_c8_d) v(sub_u10p11_r8_c8_d) i(vsubtop_u10p11_r8_c8_d) i(vsubbot_u10p11_r8_c8_d) v(bot_u8p52_r3_c3_d) i(vtop_u8p52_r3_c3_d) v(sub_u8p52_r3_c3_d) i(vsubtop_u8p52_r3_c3_d) i(vsubbot_u8p52_r3_c3_d)
.endc
.end
