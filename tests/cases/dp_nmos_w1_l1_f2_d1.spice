.subckt dp d1 d2 g1 g2 s b
XM1_0 d1 g1 s b sg13_hv_nmos w=1u l=1u ng=1
XM1_1 d1 g1 s b sg13_hv_nmos w=1u l=1u ng=1
XM2_0 d2 g2 s b sg13_hv_nmos w=1u l=1u ng=1
XM2_1 d2 g2 s b sg13_hv_nmos w=1u l=1u ng=1
XMD0l0 d1 b b b sg13_hv_nmos w=1u l=1u ng=1
XMD0r0 d1 b b b sg13_hv_nmos w=1u l=1u ng=1
.ends dp
