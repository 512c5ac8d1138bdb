Terminal currents of an off hv NMOS and a hv PMOS against their junction and GIDL figures, ff at 70 C
* Run from a folder holding the kit's libs.tech/ngspice/.spiceinit:
*   PDK=ihp-sg13g2 ngspice -b leak_sign.sp
* The ac testbench's servo_leak_fa adds igidl - ijd of the PMOS drain on the
* integrator and takes away that of the NMOS drain. Here each drain's
* source current must equal ids - ijd + igidl, into the NMOS drain and out
* of the PMOS drain, which fixes those signs. They differ by the gmin that
* ngspice puts across each device, 1e-15 S times the drain's voltage to its
* bulk (2.4 fA and 1.2 fA here).

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.temp 70
.options gmin=1e-15 abstol=1e-18 reltol=1e-6

Vdn dn 0 2.4
Vgn gn 0 0.05
Xn dn gn 0 0 sg13_hv_nmos w=0.3u l=20u
Vdp dp 0 2.4
Vgp gp 0 3.35
Vsp sp 0 3.6
Xp dp gp sp sp sg13_hv_pmos w=0.3u l=20u

.control
op
let n_terminal = -i(vdn)
let n_sum = @n.xn.nsg13_hv_nmos[ids] - @n.xn.nsg13_hv_nmos[ijd] + @n.xn.nsg13_hv_nmos[igidl]
let p_terminal = i(vdp)
let p_sum = @n.xp.nsg13_hv_pmos[ids] - @n.xp.nsg13_hv_pmos[ijd] + @n.xp.nsg13_hv_pmos[igidl]
print n_terminal n_sum p_terminal p_sum
.endc
.end
