* Ideal stand-ins for the mim_array sweep points, each value unlike the others
.subckt mim_array_u5_r2_c2_d top bottom
Cplate top bottom 153f
Ctop top 0 2f
Cbottom bottom 0 14f
.ends mim_array_u5_r2_c2_d

.subckt mim_array_u10p11_r8_c8_d top bottom
Cplate top bottom 10.08p
Ctop top 0 8f
Cbottom bottom 0 140f
.ends mim_array_u10p11_r8_c8_d

.subckt mim_array_u8p52_r3_c3_d top bottom
Cplate top bottom 1.01p
Ctop top 0 1.7f
Cbottom bottom 0 35f
.ends mim_array_u8p52_r3_c3_d
