.subckt cm in out bias s b
XMR0 mr in s b sg13_hv_nmos w=1u l=1u ng=1
XCR0 in bias mr b sg13_hv_nmos w=2u l=500n ng=1
XMR1 mr in s b sg13_hv_nmos w=1u l=1u ng=1
XCR1 in bias mr b sg13_hv_nmos w=2u l=500n ng=1
XMO0 mo in s b sg13_hv_nmos w=1u l=1u ng=1
XCO0 out bias mo b sg13_hv_nmos w=2u l=500n ng=1
XMO1 mo in s b sg13_hv_nmos w=1u l=1u ng=1
XCO1 out bias mo b sg13_hv_nmos w=2u l=500n ng=1
XMO2 mo in s b sg13_hv_nmos w=1u l=1u ng=1
XCO2 out bias mo b sg13_hv_nmos w=2u l=500n ng=1
XMO3 mo in s b sg13_hv_nmos w=1u l=1u ng=1
XCO3 out bias mo b sg13_hv_nmos w=2u l=500n ng=1
XCS0 mr b mo b sg13_hv_nmos w=2u l=500n ng=1
XCS1 mr b mo b sg13_hv_nmos w=2u l=500n ng=1
XMDl0 s b b b sg13_hv_nmos w=1u l=1u ng=1
XCDl0 mo b b b sg13_hv_nmos w=2u l=500n ng=1
XMDr0 s b b b sg13_hv_nmos w=1u l=1u ng=1
XCDr0 mo b b b sg13_hv_nmos w=2u l=500n ng=1
.ends cm
