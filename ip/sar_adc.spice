* ------------------------------------------------------------------------------
* sar_adc.spice  analog top level of the converter
* ------------------------------------------------------------------------------

.include sar_bootstrap.spice
.include sar_dac.spice
.include sar_core.spice
.include sar_dither.spice

.subckt sar_adc vinp vinn sample atten comp_clk
+ dac_p11 dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ inj_p1 inj_p0 inj_n1 inj_n0 dith_p2 dith_p1 dith_p0 dith_n2 dith_n1 dith_n0 dith_en
+ comp vrefh vrefl vdd vss

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------

Xswitch_p vinp top_p sample vdd vss sar_bootstrap
Xdac_p    top_p vinp
+         dac_p11 dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+         atten vrefh vrefl vdd vss sar_dac

* ------------------------------------------------------------------------------
* Negative side
* ------------------------------------------------------------------------------

Xswitch_n vinn top_n sample vdd vss sar_bootstrap
Xdac_n    top_n vinn
+         dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+         atten vrefh vrefl vdd vss sar_dac

* ------------------------------------------------------------------------------
* Sub-code dither
* ------------------------------------------------------------------------------

* One unit on P moves the held value 1/16 code a level, two units on N 1/8
* code, so the two sides together cover a code in sixteenths.
Xdither_p top_p dith_p2 dith_p1 dith_p0 dith_en vrefh vrefl vdd vss sar_dither units=1
Xdither_n top_n dith_n2 dith_n1 dith_n0 dith_en vrefh vrefl vdd vss sar_dither units=2

* ------------------------------------------------------------------------------
* Comparator and injection
* ------------------------------------------------------------------------------

Xcore top_p top_n comp_clk comp inj_p1 inj_p0 inj_n1 inj_n0 vrefh vrefl vdd vss sar_core

* ------------------------------------------------------------------------------
* Wire loads between the blocks
* ------------------------------------------------------------------------------

* top plate runs from the array edge to the switch and the core, about 150 um of Metal3 each
Xwire_top_p top_p vss cparasitic c=12f
Xwire_top_n top_n vss cparasitic c=12f
* input feed to the switch and to the split MSB gate, about 200 um
Xwire_in_p  vinp  vss cparasitic c=20f
Xwire_in_n  vinn  vss cparasitic c=20f
* comparator clock across the core
Xwire_clk   comp_clk vss cparasitic c=8f

.ends sar_adc
