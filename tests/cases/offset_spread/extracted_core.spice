* sar_core in the form of Magic's netlist, one device of each group
.subckt sar_core inp inn clk comp inj_p1 inj_p0 inj_n1 inj_n0 vrefh vrefl vdd vss
X0 vss vss cap_cmim l=1.15u w=1.15u
X1 inn bot_nx cap_cmim l=1.17u w=1.17u
X2 dp vss cap_cmim l=1.15u w=1.15u
X3 dn inp tail vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.26u pre_layout=0
X4 tail inn dp vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u
+ l=0.26u pre_layout=0
X5 vss outp outn vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X6 top clkb vdd vdd sg13_lv_pmos ad=0.1p pd=1.28u as=0.1p ps=1.28u w=0.3u l=0.26u pre_layout=0
X7 comp qb vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X8 bot_px inj_p1 vrefl vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X9 dn clki vdd vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0 mm_ok=1
X10 vss vss vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=21.9p ps=196u w=2u l=0.26u pre_layout=0
X11 outp dn vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
C0 bot_nx bot_ny 6.12e-14
C1 dn dp 1.5e-16
.ends sar_core
