sampler linearity and switch device voltages
* ------------------------------------------------------------------------------
* sampler.spice  held top plates and switch stress
* ------------------------------------------------------------------------------

.include $ROOT/ip/sar_adc.spice

* clock cycle, edge, first sampling edge and one shortened sample
.param tc      = 31.25n
.param edge    = 100p
.param t0      = 20n
.param per     = '10*tc'

.csparam tc    = 'tc'
.csparam t0    = 't0'
.csparam per   = 'per'

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdd      vdd       0  'vdd'
Vrefh    refh_src  0  'vrefh'
Vrefl    refl_src  0  'vrefl'
Rrefh    refh_src  vrefh  2
Rrefl    refl_src  vrefl  2

* ------------------------------------------------------------------------------
* Inputs and driven bits
* ------------------------------------------------------------------------------

* One level a period, stepped after the held value is read, and bits 11 to 4
* with bit 11 on each sample's MSB decision; see scripts/sampler_patterns.py
.include $ROOT/tb/sampler_patterns.spice

Rsrc_p   src_p  inp  50
Rsrc_n   src_n  inn  50

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------

* Each period is a shortened sample: sample high for six cycles, the array to
* the first trial half a cycle after sample falls, back to the sampling
* pattern with atten high half a cycle before sample rises again.
Vsample   sample_src  0  pulse(0 'vdd' 't0' 'edge' 'edge' '6*tc-edge' 'per')
Vpattern  pattern_src 0  pulse('vdd' 0 't0+6.5*tc' 'edge' 'edge' '3*tc-edge' 'per')
Vtrial    trial_src   0  pulse(0 'vdd' 't0+6.5*tc' 'edge' 'edge' '3*tc-edge' 'per')
Rsample   sample_src  sample_in   100
Rpattern  pattern_src pattern_in  100
Rtrial    trial_src   trial_in    100

Xbuf_sample  sample    sample_in   vdd 0 sg13g2_buf_4
Xbuf_atten   atten     pattern_in  vdd 0 sg13g2_buf_4

* bit 1 moves between the sampling pattern and the first trial
Xbuf_p1      dac_p1    pattern_in  vdd 0 sg13g2_buf_4
Xbuf_n1      dac_n1    trial_in    vdd 0 sg13g2_buf_4

* one driver for each static level: the other bits, comp_clk held low, the
* injection at the sampling pattern and the dither off
Xbuf_high    tie_high  vdd         vdd 0 sg13g2_buf_4
Xbuf_low     tie_low   0           vdd 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Converter analog top and the decision load
* ------------------------------------------------------------------------------

* P array: sampling pattern 1001 0110 1010, first trial 1000 1000 1000
* N array: the complement; injection X at +1 and Y at -1
Xadc     inp inn sample atten tie_low
+        dac_p11 dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 tie_high tie_low  dac_p1 tie_low
+        dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 tie_low  tie_high dac_n1 tie_high
+        tie_low  tie_high tie_high tie_low
+        tie_low  tie_low  tie_low  tie_low  tie_low  tie_low  tie_low
+        comp vrefh vrefl vdd 0 sar_adc

Xcomp_ff q q_n 0 comp vdd vdd 0 sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Run and records
* ------------------------------------------------------------------------------

.control
* internal nodes of sar_bootstrap; its ports are added below
set nodes = ( hold sample_1 sample_d reset_bottom reset_mid boost_t boost_b gate pgate dis_mid )
foreach node $nodes
  save v(xadc.xswitch_p.$node) v(xadc.xswitch_n.$node)
end
save v(inp) v(inn) v(sample) v(vdd) v(xadc.top_p) v(xadc.top_n)

let t_stop = t0 + (periods - 1) * per + 8 * tc
tran 5n $&t_stop

* switch nodes, named after the sar_bootstrap nodes
set columns = ( )
foreach node $nodes
  let sw_p_$node = v(xadc.xswitch_p.$node)
  let sw_n_$node = v(xadc.xswitch_n.$node)
  set columns = ( $columns sw_p_$node sw_n_$node )
end
let sw_p_vin    = v(inp)
let sw_p_vout   = v(xadc.top_p)
let sw_n_vin    = v(inn)
let sw_n_vout   = v(xadc.top_n)
let sw_p_sample = v(sample)
let sw_n_sample = v(sample)
let sw_p_vdd    = v(vdd)
let sw_n_vdd    = v(vdd)
let sw_p_vss    = 0 * time
let sw_n_vss    = 0 * time
let in_p  = v(inp)
let in_n  = v(inn)
let top_p = v(xadc.top_p)
let top_n = v(xadc.top_n)

set wr_vecnames
set wr_singlescale
wrdata sampler_wave.txt in_p in_n top_p top_n sw_p_vin sw_p_vout sw_n_vin sw_n_vout
+ sw_p_sample sw_n_sample sw_p_vdd sw_n_vdd sw_p_vss sw_n_vss $columns

* Read windows of the level periods: the input late in tracking, the held
* difference a cycle after the first trial is applied. Period 0 only warms up.
let count = read_periods
let period     = vector(count)
let in_start   = vector(count)
let in_stop    = vector(count)
let held_start = vector(count)
let held_stop  = vector(count)
let k = 0
while k < count
  let start = t0 + (k + 1) * per
  let period[k]     = k + 1
  let in_start[k]   = start + 5.5 * tc
  let in_stop[k]    = start + 5.95 * tc
  let held_start[k] = start + 7.5 * tc
  let held_stop[k]  = start + 7.95 * tc
  let k = k + 1
end
setplot new
let period     = tran1.period
let in_start   = tran1.in_start
let in_stop    = tran1.in_stop
let held_start = tran1.held_start
let held_stop  = tran1.held_stop
wrdata sampler_windows.txt in_start in_stop held_start held_stop
.endc

.end
