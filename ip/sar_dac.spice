* ------------------------------------------------------------------------------
* sar_dac.spice  one side's capacitor array and drivers
* ------------------------------------------------------------------------------

.subckt sar_dac top vin ctl11 ctl10 ctl9 ctl8 ctl7 ctl6 ctl5 ctl4 ctl3 ctl2 ctl1 ctl0
+ atten vrefh vrefl vdd vss

* ------------------------------------------------------------------------------
* Capacitor array
* ------------------------------------------------------------------------------

* Unit 1.15 um square (2.17 fF). Copies made with m share one mismatch draw,
* which would overstate the spread of a weight by the square root of m, so
* the array is simulated without cap_cmim mismatch and the model draws it.
Xc11a        top       bot11a   cap_cmim      w=1.15u l=1.15u m=354  mm_ok=0
Xc11b        top       bot11b   cap_cmim      w=1.15u l=1.15u m=149  mm_ok=0
Xc10         top       bot10    cap_cmim      w=1.15u l=1.15u m=274  mm_ok=0
Xc9          top       bot9     cap_cmim      w=1.15u l=1.15u m=149  mm_ok=0
Xc8          top       bot8     cap_cmim      w=1.15u l=1.15u m=81   mm_ok=0
Xc7          top       bot7     cap_cmim      w=1.15u l=1.15u m=44   mm_ok=0
Xc6          top       bot6     cap_cmim      w=1.15u l=1.15u m=24   mm_ok=0
Xc5          top       bot5     cap_cmim      w=1.15u l=1.15u m=13   mm_ok=0
Xc4          top       bot4     cap_cmim      w=1.15u l=1.15u m=7    mm_ok=0
Xc3          top       bot3     cap_cmim      w=1.15u l=1.15u m=4    mm_ok=0
Xc2          top       bot2     cap_cmim      w=1.15u l=1.15u m=2    mm_ok=0
Xc1          top       bot1     cap_cmim      w=1.15u l=1.15u m=1    mm_ok=0
Xc0          top       bot0     cap_cmim      w=1.15u l=1.15u m=1    mm_ok=0

* ------------------------------------------------------------------------------
* Bottom-plate drivers
* ------------------------------------------------------------------------------

* Widths follow the weight. On the drawn array the MSB step settles to 0.25
* code within the 15.6 ns low phase at ss, -40 C (row dac_settling_time).
Xd11a_p      bot11a    ctl11     vrefh     vdd      sg13_lv_pmos  w=2.4u  l=0.13u ng=2
Xd11a_n      bot11a    ctl11     vrefl     vss      sg13_lv_nmos  w=0.8u  l=0.13u ng=1
Xd10_p       bot10     ctl10     vrefh     vdd      sg13_lv_pmos  w=1.8u  l=0.13u ng=2
Xd10_n       bot10     ctl10     vrefl     vss      sg13_lv_nmos  w=0.6u  l=0.13u ng=1
Xd9_p        bot9      ctl9      vrefh     vdd      sg13_lv_pmos  w=1.0u  l=0.13u ng=1
Xd9_n        bot9      ctl9      vrefl     vss      sg13_lv_nmos  w=0.35u l=0.13u ng=1
Xd8_p        bot8      ctl8      vrefh     vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xd8_n        bot8      ctl8      vrefl     vss      sg13_lv_nmos  w=0.2u  l=0.13u ng=1
Xd7_p        bot7      ctl7      vrefh     vdd      sg13_lv_pmos  w=0.45u l=0.13u ng=1
Xd7_n        bot7      ctl7      vrefl     vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1
Xd6_p        bot6      ctl6      vrefh     vdd      sg13_lv_pmos  w=0.45u l=0.13u ng=1
Xd6_n        bot6      ctl6      vrefl     vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1
Xd5_p        bot5      ctl5      vrefh     vdd      sg13_lv_pmos  w=0.3u  l=0.13u ng=1
Xd5_n        bot5      ctl5      vrefl     vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1
Xd4_p        bot4      ctl4      vrefh     vdd      sg13_lv_pmos  w=0.3u  l=0.13u ng=1
Xd4_n        bot4      ctl4      vrefl     vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1
Xd3_p        bot3      ctl3      vrefh     vdd      sg13_lv_pmos  w=0.3u  l=0.13u ng=1
Xd3_n        bot3      ctl3      vrefl     vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1
Xd2_p        bot2      ctl2      vrefh     vdd      sg13_lv_pmos  w=0.3u  l=0.13u ng=1
Xd2_n        bot2      ctl2      vrefl     vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1
Xd1_p        bot1      ctl1      vrefh     vdd      sg13_lv_pmos  w=0.3u  l=0.13u ng=1
Xd1_n        bot1      ctl1      vrefl     vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1
Xd0_p        bot0      ctl0      vrefh     vdd      sg13_lv_pmos  w=0.3u  l=0.13u ng=1
Xd0_n        bot0      ctl0      vrefl     vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Split MSB part: non-overlap
* ------------------------------------------------------------------------------

* long-channel inverters give the delay between the two atten copies
Xdly1_p      atten_1   atten     vdd       vdd      sg13_lv_pmos  w=0.3u  l=0.5u  ng=1
Xdly1_n      atten_1   atten     vss       vss      sg13_lv_nmos  w=0.15u l=0.5u  ng=1
Xdly2_p      atten_2   atten_1   vdd       vdd      sg13_lv_pmos  w=0.3u  l=0.5u  ng=1
Xdly2_n      atten_2   atten_1   vss       vss      sg13_lv_nmos  w=0.15u l=0.5u  ng=1
Xdly3_p      atten_3   atten_2   vdd       vdd      sg13_lv_pmos  w=0.3u  l=0.5u  ng=1
Xdly3_n      atten_3   atten_2   vss       vss      sg13_lv_nmos  w=0.15u l=0.5u  ng=1
Xdly4_p      atten_d   atten_3   vdd       vdd      sg13_lv_pmos  w=0.3u  l=0.5u  ng=1
Xdly4_n      atten_d   atten_3   vss       vss      sg13_lv_nmos  w=0.15u l=0.5u  ng=1

* gate on only while both copies are high: tg_b = nand(atten, atten_d)
Xnand_pa     tg_b      atten     vdd       vdd      sg13_lv_pmos  w=0.3u  l=0.13u ng=1
Xnand_pb     tg_b      atten_d   vdd       vdd      sg13_lv_pmos  w=0.3u  l=0.13u ng=1
Xnand_na     tg_b      atten     nand_m    vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xnand_nb     nand_m    atten_d   vss       vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xtg_inv_p    tg        tg_b      vdd       vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xtg_inv_n    tg        tg_b      vss       vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1

* driver on only while both copies are low: drv_en = nor(atten, atten_d)
Xnor_pa      nor_m     atten     vdd       vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xnor_pb      drv_en    atten_d   nor_m     vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xnor_na      drv_en    atten     vss       vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1
Xnor_nb      drv_en    atten_d   vss       vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1
Xen_inv_p    drv_en_b  drv_en    vdd       vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xen_inv_n    drv_en_b  drv_en    vss       vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Split MSB part: gated driver and input gate
* ------------------------------------------------------------------------------

* stacked pairs at twice the width of a plain 149-unit driver
Xd11b_pe     d11b_pm   drv_en_b  vrefh     vdd      sg13_lv_pmos  w=2.0u  l=0.13u ng=2
Xd11b_p      bot11b    ctl11     d11b_pm   vdd      sg13_lv_pmos  w=2.0u  l=0.13u ng=2
Xd11b_n      bot11b    ctl11     d11b_nm   vss      sg13_lv_nmos  w=0.7u  l=0.13u ng=1
Xd11b_ne     d11b_nm   drv_en    vrefl     vss      sg13_lv_nmos  w=0.7u  l=0.13u ng=1

* Input gate. Near mid-scale at ss, -40 C both devices sit near threshold,
* the NMOS deepest because of its body; at 2 um and 6 um the plate still
* reaches its input within tracking after a full-scale sample of the other
* sign (row sampler_sign_change).
Xtg_n        bot11b    tg        vin       vss      sg13_lv_nmos  w=2.0u  l=0.13u ng=2
Xtg_p        bot11b    tg_b      vin       vdd      sg13_lv_pmos  w=6.0u  l=0.13u ng=6

.ends sar_dac
