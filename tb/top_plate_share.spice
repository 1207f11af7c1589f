* ------------------------------------------------------------------------------
* top_plate_share.spice  converter top plates for the sampled input share
* ------------------------------------------------------------------------------

* An input step reaches the top plates scaled by 1 - C149 / Ct, because the
* 149-unit part follows the input while sampling. A bench that includes this
* file sets share_network to 1 for an .ac of the converter's own netlist at the
* corner, and back to 0 before its other analyses so that they run without it.
* The share is 1 - (top_p - top_n) / (vinp - vinn) with the switch open and
* atten high, every other bottom plate held by its driver.

.param share_network = 0

.if (share_network == 1)

* ------------------------------------------------------------------------------
* Differential input, 50 ohm each side
* ------------------------------------------------------------------------------

Vshare_cm    share_cm     0  'vcm'
Vshare_p     share_src_p  0  dc 'vcm'  ac 0.5
Vshare_n     share_src_n  0  dc 'vcm'  ac 0.5 180
Rshare_p     share_src_p  share_inp  50
Rshare_n     share_src_n  share_inn  50

* ------------------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------------------

Xshare_high  share_high  vdd  vdd  0  sg13g2_buf_4
Xshare_low   share_low   0    vdd  0  sg13g2_buf_4

* ------------------------------------------------------------------------------
* Converter analog top
* ------------------------------------------------------------------------------

* switch open, atten high, comparator clock low; P array in the sampling
* pattern 1001 0110 1010, N array its complement, injection X at +1, Y at -1,
* dither off
Xshare  share_inp share_inn share_low share_high share_low
+       share_high share_low  share_low  share_high share_low  share_high share_high share_low
+       share_high share_low  share_high share_low
+       share_low  share_high share_high share_low  share_high share_low  share_low  share_high
+       share_low  share_high share_low  share_high
+       share_low  share_high share_high share_low
+       share_low  share_low  share_low  share_low  share_low  share_low  share_low
+       share_comp vrefh vrefl vdd 0 sar_adc

Xshare_load  share_q  share_qn  0  share_comp  vdd  vdd  0  sg13g2_dfrbp_1

* The open top plates need a DC level. 1 GOhm to the common mode changes the
* real part of the ratio at 1 MHz by a few parts in 1e9.
Rshare_top_p  xshare.top_p  share_cm  1g
Rshare_top_n  xshare.top_n  share_cm  1g

.endif
