dac settling of the bottom-plate drivers
* ------------------------------------------------------------------------------
* dac_settling.spice  top-plate settling of the MSB and 7-unit steps
* ------------------------------------------------------------------------------

.include $ROOT/ip/sar_adc.spice

.param edge   = 100p
.param t_open = 5n
.param t_att  = 10n
.param slot   = 40n
.param t_msb  = 't_att + slot'
.param t_bit4 = 't_msb + 2 * slot'
.param t_stop = 't_bit4 + 2 * slot'

.csparam t_msb  = 't_msb'
.csparam t_bit4 = 't_bit4'
.csparam slot   = 'slot'
.csparam t_stop = 't_stop'
.csparam v_half = 'vdd / 2'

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
* Input at mid-scale and a sampling gate onto the top plate
* ------------------------------------------------------------------------------

Vin      vin_src  0  {vcm}
Rin      vin_src  vin 50

Vsample  sample_src 0 pwl(0 {vdd} 't_open' {vdd} 't_open + edge' 0)
Rsample  sample_src sample_in 100
Xb_samp  sample   sample_in vdig 0 sg13g2_buf_4
Xi_samp  sample_b sample    vdig 0 sg13g2_inv_1
Xsw_n    top  sample    vin  0    sg13_lv_nmos  w=2u  l=0.13u  ng=1
Xsw_p    top  sample_b  vin  vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=2

* ------------------------------------------------------------------------------
* Control sources through kit buffers
* ------------------------------------------------------------------------------

* Controls start at the sampling pattern of the P side (1001 0110 1010) and
* atten falls after the gate opens. ctl11 then moves both MSB parts to the
* high reference and back, a slot each way, and ctl4 moves the 7-unit part to
* the low reference and back.
Vatten   atten_src 0 pwl(0 {vdd} 't_att' {vdd} 't_att + edge' 0)
Vc11     c11_src   0 pwl(0 {vdd} 't_msb' {vdd} 't_msb + edge' 0 't_msb + slot' 0 't_msb + slot + edge' {vdd})
Vc10     c10_src   0 0
Vc9      c9_src    0 0
Vc8      c8_src    0 {vdd}
Vc7      c7_src    0 0
Vc6      c6_src    0 {vdd}
Vc5      c5_src    0 {vdd}
Vc4      c4_src    0 pwl(0 0 't_bit4' 0 't_bit4 + edge' {vdd} 't_bit4 + slot' {vdd} 't_bit4 + slot + edge' 0)
Vc3      c3_src    0 {vdd}
Vc2      c2_src    0 0
Vc1      c1_src    0 {vdd}
Vc0      c0_src    0 0

Ratten   atten_src atten_in 100
Rc11     c11_src   c11_in   100
Rc10     c10_src   c10_in   100
Rc9      c9_src    c9_in    100
Rc8      c8_src    c8_in    100
Rc7      c7_src    c7_in    100
Rc6      c6_src    c6_in    100
Rc5      c5_src    c5_in    100
Rc4      c4_src    c4_in    100
Rc3      c3_src    c3_in    100
Rc2      c2_src    c2_in    100
Rc1      c1_src    c1_in    100
Rc0      c0_src    c0_in    100

Xb_atten atten  atten_in vdig 0 sg13g2_buf_4
Xb_c11   ctl11  c11_in   vdig 0 sg13g2_buf_4
Xb_c10   ctl10  c10_in   vdig 0 sg13g2_buf_4
Xb_c9    ctl9   c9_in    vdig 0 sg13g2_buf_4
Xb_c8    ctl8   c8_in    vdig 0 sg13g2_buf_4
Xb_c7    ctl7   c7_in    vdig 0 sg13g2_buf_4
Xb_c6    ctl6   c6_in    vdig 0 sg13g2_buf_4
Xb_c5    ctl5   c5_in    vdig 0 sg13g2_buf_4
Xb_c4    ctl4   c4_in    vdig 0 sg13g2_buf_4
Xb_c3    ctl3   c3_in    vdig 0 sg13g2_buf_4
Xb_c2    ctl2   c2_in    vdig 0 sg13g2_buf_4
Xb_c1    ctl1   c1_in    vdig 0 sg13g2_buf_4
Xb_c0    ctl0   c0_in    vdig 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Array and the rest of its top plate
* ------------------------------------------------------------------------------

Xdac  top vin ctl11 ctl10 ctl9 ctl8 ctl7 ctl6 ctl5 ctl4 ctl3 ctl2 ctl1 ctl0
+     atten vrefh vrefl vdd 0 sar_dac

* injection units on the low reference, and the budget of 45 units for the
* comparator inputs, the switch and the wiring beyond the array
Xinj  top  vrefl  cap_cmim  w=1.15u l=1.15u m=32
Xrest top  0      cap_cmim  w=1.15u l=1.15u m=45

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------

* Each step is timed from its ctl pin crossing half the supply to the last
* time the top plate lies outside 0.25 code of the value that it holds
* 1 ns before the next move. A code is the measured step over the weight.
.control
set num_threads=1
save top ctl11 ctl4
tran 50p $&t_stop

let edges   = vector(4)
let settled = vector(4)
let steps   = vector(4)
let starts  = vector(4)
let weights = vector(4)
let starts[0]  = t_msb
let starts[1]  = t_msb + slot
let starts[2]  = t_bit4
let starts[3]  = t_bit4 + slot
let weights[0] = 503
let weights[1] = 503
let weights[2] = 7
let weights[3] = 7

meas tran msb_out  when v(ctl11)=$&v_half fall=1
meas tran msb_back when v(ctl11)=$&v_half rise=1
meas tran b4_out   when v(ctl4)=$&v_half rise=1
meas tran b4_back  when v(ctl4)=$&v_half fall=1
let edges[0] = msb_out
let edges[1] = msb_back
let edges[2] = b4_out
let edges[3] = b4_back

let index = 0
while index < 4
  let t_before = starts[index] - 1n
  let t_final  = starts[index] + slot - 1n
  meas tran v_before find v(top) at=$&t_before
  meas tran v_final  find v(top) at=$&t_final
  let steps[index] = v_final - v_before
  let band = abs(steps[index]) * 0.25 / weights[index]
  let error = abs(v(top) - v_final)
  let t_from = edges[index]
  meas tran t_last when error=$&band cross=last from=$&t_from to=$&t_final
  let settled[index] = (t_last - edges[index]) * 1e9
  let index = index + 1
end

let msb_up_ns     = settled[0]
let msb_down_ns   = settled[1]
let bit4_down_ns  = settled[2]
let bit4_up_ns    = settled[3]
let msb_step_mv   = abs(steps[0]) * 1e3
let bit4_step_mv  = abs(steps[2]) * 1e3
let settle_ns     = vecmax(settled)
echo "msb_up_ns = $&msb_up_ns"
echo "msb_down_ns = $&msb_down_ns"
echo "bit4_up_ns = $&bit4_up_ns"
echo "bit4_down_ns = $&bit4_down_ns"
echo "msb_step_mv = $&msb_step_mv"
echo "bit4_step_mv = $&bit4_step_mv"
echo "settle_ns = $&settle_ns"
.endc

.end
