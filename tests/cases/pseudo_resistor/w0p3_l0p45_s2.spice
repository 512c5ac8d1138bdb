.subckt pr a b g w
XM0 a g n1 w sg13_hv_pmos w=300n l=450n ng=1
XM1 n1 g b w sg13_hv_pmos w=300n l=450n ng=1
.ends pr
