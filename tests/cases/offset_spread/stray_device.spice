* sar_core with a transistor on nets of no group
.subckt sar_core inp inn clk comp inj_p1 inj_p0 inj_n1 inj_n0 vrefh vrefl vdd vss
X0 dp vss cap_cmim l=1.15u w=1.15u
X1 dn inp tail vss sg13_lv_nmos w=2u l=0.26u
X2 outp dn vss vss sg13_lv_nmos w=0.5u l=0.13u
X3 inn bot_nx cap_cmim l=1.17u w=1.17u
X4 comp qb vdd vdd sg13_lv_pmos w=1u l=0.13u
X5 dn clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u
X6 stray vbias vss vss sg13_lv_nmos w=1u l=1u
.ends sar_core
