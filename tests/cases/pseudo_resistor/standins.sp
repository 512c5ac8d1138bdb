* Ideal stand-ins for the cells and the replica of benches/pseudo_resistor.sp.
* The conductance of a cell steps with the gate's level below the well
* (reset above 1 V, readout above 0 V, off below), and a gate-to-a capacitor
* stands in for the charge of a release.

.param vdd = 3.3

* 0.5 pA through 200 GOhm puts the gate 100 mV below v1
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
R0 s d 200G
.ends sg13_hv_pmos

* 100 GOhm, 1e16 Ohm off, 1 MOhm in reset, 0.1 fF gate to a
.subckt pseudo_resistor_w0p3_l0p45_s2 a b g w
B0 a b i = v(a,b) * (v(w,g) > 1 ? 1u : (v(w,g) > 0 ? 10p : 0.1f))
C0 g a 0.1f
.ends pseudo_resistor_w0p3_l0p45_s2

* 250 GOhm, 1e17 Ohm off, 2 MOhm in reset, 0.2 fF
.subckt pseudo_resistor_w0p3_l1_s2 a b g w
B0 a b i = v(a,b) * (v(w,g) > 1 ? 0.5u : (v(w,g) > 0 ? 4p : 0.01f))
C0 g a 0.2f
.ends pseudo_resistor_w0p3_l1_s2

* 50 GOhm, 1e15 Ohm off, 0.5 MOhm in reset, 0.4 fF
.subckt pseudo_resistor_w0p3_l0p45_s4 a b g w
B0 a b i = v(a,b) * (v(w,g) > 1 ? 2u : (v(w,g) > 0 ? 20p : 1f))
C0 g a 0.4f
.ends pseudo_resistor_w0p3_l0p45_s4
