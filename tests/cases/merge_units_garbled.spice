* netlist with a unit that has lost a net
.subckt array top bota vss
X0 top bota cap_cmim l=1.15u w=1.15u
X1 top cap_cmim l=1.15u w=1.15u
.ends array
