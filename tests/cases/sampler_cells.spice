* ------------------------------------------------------------------------------
* sampler_cells.spice  two-device switch cell for the post-script tests
* ------------------------------------------------------------------------------

.subckt other a b
Xignored  a  b  a  b  sg13_lv_nmos w=1u l=0.13u
.ends other

.subckt sar_bootstrap vin vout sample vdd vss
* switch and its boosted gate
Xswitch   vout gate vin vss sg13_lv_nmos
+ w=1.0u l=0.13u ng=1
Xcharge   boost gate vdd boost sg13_lv_pmos w=1.0u l=0.13u ng=1
Xboost    boost vss cap_cmim w=11.5u l=11.5u
Xw_gate   gate vss cparasitic c=3f
.ends sar_bootstrap
