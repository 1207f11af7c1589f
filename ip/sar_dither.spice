* ------------------------------------------------------------------------------
* sar_dither.spice  sub-code dither capacitor and level selector
* ------------------------------------------------------------------------------

.subckt sar_dither top sel2 sel1 sel0 en vrefh vrefl vdd vss units=1

* ------------------------------------------------------------------------------
* Dither capacitor
* ------------------------------------------------------------------------------

* Array units. The shift needs no precision, because both conversions see it.
Xcap         top       bot       cap_cmim      w=1.15u l=1.15u m=units mm_ok=0

* ------------------------------------------------------------------------------
* Gate drivers
* ------------------------------------------------------------------------------

* Each select bit reaches the tree through an inverter and, for the true
* phase, an always-on pass gate of about the same delay. Taken straight from
* the pin, the true phase led by an inverter delay, and the tree's channel
* charge kicked the inverted phase 0.14 V below vss at ff.
Xen_inv_p    en_b      en        vdd       vdd      sg13_lv_pmos  w=0.3u  l=0.13u ng=1
Xen_inv_n    en_b      en        vss       vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1

Xsel2_inv_p  gate2_b   sel2      vdd       vdd      sg13_lv_pmos  w=0.3u  l=0.13u ng=1
Xsel2_inv_n  gate2_b   sel2      vss       vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1
Xsel2_pass_n gate2     vdd       sel2      vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xsel2_pass_p gate2     vss       sel2      vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1

Xsel1_inv_p  gate1_b   sel1      vdd       vdd      sg13_lv_pmos  w=0.3u  l=0.13u ng=1
Xsel1_inv_n  gate1_b   sel1      vss       vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1
Xsel1_pass_n gate1     vdd       sel1      vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xsel1_pass_p gate1     vss       sel1      vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1

Xsel0_inv_p  gate0_b   sel0      vdd       vdd      sg13_lv_pmos  w=0.3u  l=0.13u ng=1
Xsel0_inv_n  gate0_b   sel0      vss       vss      sg13_lv_nmos  w=0.15u l=0.13u ng=1
Xsel0_pass_n gate0     vdd       sel0      vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xsel0_pass_p gate0     vss       sel0      vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Level string
* ------------------------------------------------------------------------------

* The enable switch sits at the vrefh end. With en low the string carries no
* current and every tap falls to vrefl, so a stale selection still gives
* level 0. Its on-resistance is under 1 % of the string.
Xenable      head      en_b      vrefh     vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1

* Eight rhigh segments of 100 kohm at tt (160 kohm at ss, -40 C). The string
* draws 0.7 to 1.5 uA while en is high. Through the middle tap and the tree
* the bottom plate settles with a time constant of about 15 ns at ss, against
* 200 ns from en to the hold edge.
Xr1          tap1      vrefl     vss       rhigh         w=0.5u  l=34u
Xr2          tap2      tap1      vss       rhigh         w=0.5u  l=34u
Xr3          tap3      tap2      vss       rhigh         w=0.5u  l=34u
Xr4          tap4      tap3      vss       rhigh         w=0.5u  l=34u
Xr5          tap5      tap4      vss       rhigh         w=0.5u  l=34u
Xr6          tap6      tap5      vss       rhigh         w=0.5u  l=34u
Xr7          tap7      tap6      vss       rhigh         w=0.5u  l=34u
Xr8          head      tap7      vss       rhigh         w=0.5u  l=34u

* ------------------------------------------------------------------------------
* Selector tree
* ------------------------------------------------------------------------------

* Transmission gates, three in series from any tap. The pmos carries the
* upper levels, where the nmos is off at 1.08 V. Near mid-scale at ss, -40 C,
* a gate is about 150 kohm, which the settling time above includes.

* sel0: taps to pairs
Xa0_n        pair0     gate0_b   vrefl     vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xa0_p        pair0     gate0     vrefl     vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xb0_n        pair0     gate0     tap1      vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xb0_p        pair0     gate0_b   tap1      vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xa1_n        pair1     gate0_b   tap2      vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xa1_p        pair1     gate0     tap2      vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xb1_n        pair1     gate0     tap3      vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xb1_p        pair1     gate0_b   tap3      vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xa2_n        pair2     gate0_b   tap4      vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xa2_p        pair2     gate0     tap4      vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xb2_n        pair2     gate0     tap5      vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xb2_p        pair2     gate0_b   tap5      vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xa3_n        pair3     gate0_b   tap6      vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xa3_p        pair3     gate0     tap6      vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xb3_n        pair3     gate0     tap7      vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xb3_p        pair3     gate0_b   tap7      vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1

* sel1: pairs to quads
Xa4_n        quad0     gate1_b   pair0     vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xa4_p        quad0     gate1     pair0     vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xb4_n        quad0     gate1     pair1     vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xb4_p        quad0     gate1_b   pair1     vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xa5_n        quad1     gate1_b   pair2     vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xa5_p        quad1     gate1     pair2     vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xb5_n        quad1     gate1     pair3     vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xb5_p        quad1     gate1_b   pair3     vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1

* sel2: quads to the bottom plate
Xa6_n        bot       gate2_b   quad0     vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xa6_p        bot       gate2     quad0     vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1
Xb6_n        bot       gate2     quad1     vss      sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xb6_p        bot       gate2_b   quad1     vdd      sg13_lv_pmos  w=0.6u  l=0.13u ng=1

.ends sar_dither
