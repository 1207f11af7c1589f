* hand-written extracted netlist for the unit merger
.subckt array top bota botb vss
X0 top bota cap_cmim l=1.15u w=1.15u
Cw0 bota botb 1.25e-15
X1 top botb cap_cmim l=1.15u w=1.15u
X2 top bota cap_cmim l=1.15u w=1.15u
Cw1 top vss 3.5e-15
X3 top bota cap_cmim w=1.15u l=1.15u
X4 top botb cap_cmim l=1.15u w=1.15u
X5 top bota cap_cmim l=2.3u w=2.3u
X6 bota top cap_cmim l=1.15u w=1.15u
X7 botb vss vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u
+ l=0.13u pre_layout=0
Cw2 bota vss 2e-16
.ends array
