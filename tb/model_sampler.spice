model characterisation, held top-plate difference at three input levels
* ------------------------------------------------------------------------------
* model_sampler.spice  held top plates at -0.8, 0 and +0.8 V
* ------------------------------------------------------------------------------

.include $ROOT/ip/sar_adc.spice

* clock cycle, edge, first sampling edge and one shortened sample
.param tc     = 31.25n
.param edge   = 100p
.param t0     = 20n
.param per    = '10 * tc'
.param move   = '8 * tc'
.param t_stop = 't0 + 3 * per + 6 * tc + 20n'

.csparam t_stop = 't_stop'

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdd      vdd      0  {vdd}
Vdig     vdig     0  {vdd}

Vrefh    refh_src 0  {vrefh}
Rrefh    refh_src vrefh 2
Crefh    vrefh    0  1n
Vrefl    refl_src 0  {vrefl}
Rrefl    refl_src vrefl 2
Crefl    vrefl    0  1n

* ------------------------------------------------------------------------------
* Input levels, 50 ohm each side
* ------------------------------------------------------------------------------

* Period 0 warms the switch up at +0.8 V, periods 1 to 3 hold -0.8, 0 and
* +0.8 V. Each level moves two cycles after sample falls, so the 149-unit
* part, which follows the input while atten is high, is still while read.
Vinp  vinp_src 0 pwl(0 'vcm + 0.4'
+     't0 + move'           'vcm + 0.4'   't0 + move + edge'           'vcm - 0.4'
+     't0 + per + move'     'vcm - 0.4'   't0 + per + move + edge'     'vcm'
+     't0 + 2 * per + move' 'vcm'         't0 + 2 * per + move + edge' 'vcm + 0.4')
Vinn  vinn_src 0 pwl(0 'vcm - 0.4'
+     't0 + move'           'vcm - 0.4'   't0 + move + edge'           'vcm + 0.4'
+     't0 + per + move'     'vcm + 0.4'   't0 + per + move + edge'     'vcm'
+     't0 + 2 * per + move' 'vcm'         't0 + 2 * per + move + edge' 'vcm - 0.4')
Rinp  vinp_src vinp 50
Rinn  vinn_src vinn 50

* ------------------------------------------------------------------------------
* Sample clock and static controls
* ------------------------------------------------------------------------------

Vsample  sample_src 0 pulse(0 {vdd} 't0' 'edge' 'edge' '6 * tc - edge' 'per')
Rsample  sample_src sample_in 100
Xb_sample  sample   sample_in  vdig 0 sg13g2_buf_4

* one driver for each static level: atten high, comp_clk low, the arrays in
* the sampling pattern, the injection at X +1, Y -1 and the dither off
Xb_high    tie_high vdig       vdig 0 sg13g2_buf_4
Xb_low     tie_low  0          vdig 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Converter analog top
* ------------------------------------------------------------------------------

* P array 1001 0110 1010, N array the complement
Xadc vinp vinn sample tie_high tie_low
+    tie_high tie_low  tie_low  tie_high tie_low  tie_high tie_high tie_low  tie_high tie_low  tie_high tie_low
+    tie_low  tie_high tie_high tie_low  tie_high tie_low  tie_low  tie_high tie_low  tie_high tie_low  tie_high
+    tie_low  tie_high tie_high tie_low
+    tie_low  tie_low  tie_low  tie_low  tie_low  tie_low  tie_low
+    comp vrefh vrefl vdd 0 sar_adc

Xb_comp  comp_logic comp vdig 0 sg13g2_buf_1

* the held plates float, so the operating point starts them at the first level
.ic v(xadc.top_p)='vcm + 0.4' v(xadc.top_n)='vcm - 0.4'
.ic v(xadc.xcore.q)=0 v(xadc.xcore.qb)={vdd}

* ------------------------------------------------------------------------------
* Run and records
* ------------------------------------------------------------------------------

.control
set num_threads=1
save sample vinp vinn xadc.top_p xadc.top_n
tran 0.5n $&t_stop

let in_diff  = v(vinp) - v(vinn)
let top_diff = v(xadc.top_p) - v(xadc.top_n)
set wr_singlescale
set wr_vecnames
wrdata sampler_wave.txt sample in_diff top_diff
.endc

.end
