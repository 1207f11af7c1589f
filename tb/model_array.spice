model characterisation, top-plate steps of every capacitor group
* ------------------------------------------------------------------------------
* model_array.spice  top-plate steps and top-plate capacitance
* ------------------------------------------------------------------------------

.include $ROOT/ip/sar_adc.spice

.param tc          = 31.25n
.param edge        = 100p
.param slot        = 30n
.param dither_slot = 60n
.param ac_run      = 0

* Sample for six cycles, then atten falls, and one group at a time moves and
* returns, a slot each way. The 149-unit part is read from the fall of atten,
* where its bottom plates leave the input for opposite references. It is not
* read by moving ctl11 with atten high, because its bottom plate then hangs
* on the input gate, which at ss, -40 C settles with a 14 ns time constant
* and set the step out and the step back 2 % apart.
*
* Each side's dither then goes from level 0 to level 7 and back while
* dith_en is high. It gets a longer slot each way, because level 7 settles
* through about 90 kohm of string.
.param t_open = '20n + 6 * tc'
.param t_att  = 't_open + tc'
.param t_11   = 't_att + slot'
.param t_10   = 't_11 + 2 * slot'
.param t_9    = 't_10 + 2 * slot'
.param t_8    = 't_9 + 2 * slot'
.param t_7    = 't_8 + 2 * slot'
.param t_6    = 't_7 + 2 * slot'
.param t_5    = 't_6 + 2 * slot'
.param t_4    = 't_5 + 2 * slot'
.param t_3    = 't_4 + 2 * slot'
.param t_2    = 't_3 + 2 * slot'
.param t_1    = 't_2 + 2 * slot'
.param t_0    = 't_1 + 2 * slot'
.param t_x    = 't_0 + 2 * slot'
.param t_y    = 't_x + 2 * slot'
.param t_dp   = 't_y + 2 * slot'
.param t_dn   = 't_dp + 2 * slot + 2 * dither_slot'
.param t_stop = 't_dn + 2 * slot + 2 * dither_slot'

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
* Input at mid-scale, 50 ohm each side
* ------------------------------------------------------------------------------

* both sides at one level, from which the 149-unit part is read
Vinp  vinp_src 0 {vcm}
Vinn  vinn_src 0 {vcm}
Rinp  vinp_src vinp 50
Rinn  vinn_src vinn 50

* ------------------------------------------------------------------------------
* Control sources
* ------------------------------------------------------------------------------

* Each source starts at the sampling pattern (P 1001 0110 1010, N its
* complement, injection X at +1 and Y at -1) and flips during its own slot.
Vsample  sample_src 0 pwl(0 0 20n 0 '20n + edge' {vdd} 't_open' {vdd} 't_open + edge' 0)
Vatten   atten_src  0 pwl(0 {vdd} 't_att' {vdd} 't_att + edge' 0)

Vp11  p11_src 0 pwl(0 {vdd} 't_11' {vdd} 't_11 + edge' 0     't_11 + slot' 0     't_11 + slot + edge' {vdd})
Vn11  n11_src 0 pwl(0 0     't_11' 0     't_11 + edge' {vdd} 't_11 + slot' {vdd} 't_11 + slot + edge' 0)
Vp10  p10_src 0 pwl(0 0     't_10' 0     't_10 + edge' {vdd} 't_10 + slot' {vdd} 't_10 + slot + edge' 0)
Vn10  n10_src 0 pwl(0 {vdd} 't_10' {vdd} 't_10 + edge' 0     't_10 + slot' 0     't_10 + slot + edge' {vdd})
Vp9   p9_src  0 pwl(0 0     't_9'  0     't_9 + edge'  {vdd} 't_9 + slot'  {vdd} 't_9 + slot + edge'  0)
Vn9   n9_src  0 pwl(0 {vdd} 't_9'  {vdd} 't_9 + edge'  0     't_9 + slot'  0     't_9 + slot + edge'  {vdd})
Vp8   p8_src  0 pwl(0 {vdd} 't_8'  {vdd} 't_8 + edge'  0     't_8 + slot'  0     't_8 + slot + edge'  {vdd})
Vn8   n8_src  0 pwl(0 0     't_8'  0     't_8 + edge'  {vdd} 't_8 + slot'  {vdd} 't_8 + slot + edge'  0)
Vp7   p7_src  0 pwl(0 0     't_7'  0     't_7 + edge'  {vdd} 't_7 + slot'  {vdd} 't_7 + slot + edge'  0)
Vn7   n7_src  0 pwl(0 {vdd} 't_7'  {vdd} 't_7 + edge'  0     't_7 + slot'  0     't_7 + slot + edge'  {vdd})
Vp6   p6_src  0 pwl(0 {vdd} 't_6'  {vdd} 't_6 + edge'  0     't_6 + slot'  0     't_6 + slot + edge'  {vdd})
Vn6   n6_src  0 pwl(0 0     't_6'  0     't_6 + edge'  {vdd} 't_6 + slot'  {vdd} 't_6 + slot + edge'  0)
Vp5   p5_src  0 pwl(0 {vdd} 't_5'  {vdd} 't_5 + edge'  0     't_5 + slot'  0     't_5 + slot + edge'  {vdd})
Vn5   n5_src  0 pwl(0 0     't_5'  0     't_5 + edge'  {vdd} 't_5 + slot'  {vdd} 't_5 + slot + edge'  0)
Vp4   p4_src  0 pwl(0 0     't_4'  0     't_4 + edge'  {vdd} 't_4 + slot'  {vdd} 't_4 + slot + edge'  0)
Vn4   n4_src  0 pwl(0 {vdd} 't_4'  {vdd} 't_4 + edge'  0     't_4 + slot'  0     't_4 + slot + edge'  {vdd})
Vp3   p3_src  0 pwl(0 {vdd} 't_3'  {vdd} 't_3 + edge'  0     't_3 + slot'  0     't_3 + slot + edge'  {vdd})
Vn3   n3_src  0 pwl(0 0     't_3'  0     't_3 + edge'  {vdd} 't_3 + slot'  {vdd} 't_3 + slot + edge'  0)
Vp2   p2_src  0 pwl(0 0     't_2'  0     't_2 + edge'  {vdd} 't_2 + slot'  {vdd} 't_2 + slot + edge'  0)
Vn2   n2_src  0 pwl(0 {vdd} 't_2'  {vdd} 't_2 + edge'  0     't_2 + slot'  0     't_2 + slot + edge'  {vdd})
Vp1   p1_src  0 pwl(0 {vdd} 't_1'  {vdd} 't_1 + edge'  0     't_1 + slot'  0     't_1 + slot + edge'  {vdd})
Vn1   n1_src  0 pwl(0 0     't_1'  0     't_1 + edge'  {vdd} 't_1 + slot'  {vdd} 't_1 + slot + edge'  0)
Vp0   p0_src  0 pwl(0 0     't_0'  0     't_0 + edge'  {vdd} 't_0 + slot'  {vdd} 't_0 + slot + edge'  0)
Vn0   n0_src  0 pwl(0 {vdd} 't_0'  {vdd} 't_0 + edge'  0     't_0 + slot'  0     't_0 + slot + edge'  {vdd})

* injection pins are low for +1 on the P side
Vip1  ip1_src 0 pwl(0 0     't_x'  0     't_x + edge'  {vdd} 't_x + slot'  {vdd} 't_x + slot + edge'  0)
Vin1  in1_src 0 pwl(0 {vdd} 't_x'  {vdd} 't_x + edge'  0     't_x + slot'  0     't_x + slot + edge'  {vdd})
Vip0  ip0_src 0 pwl(0 {vdd} 't_y'  {vdd} 't_y + edge'  0     't_y + slot'  0     't_y + slot + edge'  {vdd})
Vin0  in0_src 0 pwl(0 0     't_y'  0     't_y + edge'  {vdd} 't_y + slot'  {vdd} 't_y + slot + edge'  0)

* dith_en rises a slot ahead of each side's select and falls a dither slot
* after the select returns to level 0
Vden  den_src 0 pwl(0 0
+     't_dp' 0 't_dp + edge' {vdd} 't_dp + slot + 2 * dither_slot' {vdd}
+     't_dp + slot + 2 * dither_slot + edge' 0
+     't_dn' 0 't_dn + edge' {vdd} 't_dn + slot + 2 * dither_slot' {vdd}
+     't_dn + slot + 2 * dither_slot + edge' 0)
Vdp   dp_src  0 pwl(0 0 't_dp + slot' 0 't_dp + slot + edge' {vdd}
+     't_dp + slot + dither_slot' {vdd} 't_dp + slot + dither_slot + edge' 0)
Vdn   dn_src  0 pwl(0 0 't_dn + slot' 0 't_dn + slot + edge' {vdd}
+     't_dn + slot + dither_slot' {vdd} 't_dn + slot + dither_slot + edge' 0)

* ------------------------------------------------------------------------------
* Buffers to the analog pins
* ------------------------------------------------------------------------------

Rsample  sample_src sample_in 100
Ratten   atten_src  atten_in  100
Rp11     p11_src    p11_in    100
Rp10     p10_src    p10_in    100
Rp9      p9_src     p9_in     100
Rp8      p8_src     p8_in     100
Rp7      p7_src     p7_in     100
Rp6      p6_src     p6_in     100
Rp5      p5_src     p5_in     100
Rp4      p4_src     p4_in     100
Rp3      p3_src     p3_in     100
Rp2      p2_src     p2_in     100
Rp1      p1_src     p1_in     100
Rp0      p0_src     p0_in     100
Rn11     n11_src    n11_in    100
Rn10     n10_src    n10_in    100
Rn9      n9_src     n9_in     100
Rn8      n8_src     n8_in     100
Rn7      n7_src     n7_in     100
Rn6      n6_src     n6_in     100
Rn5      n5_src     n5_in     100
Rn4      n4_src     n4_in     100
Rn3      n3_src     n3_in     100
Rn2      n2_src     n2_in     100
Rn1      n1_src     n1_in     100
Rn0      n0_src     n0_in     100
Rip1     ip1_src    ip1_in    100
Rip0     ip0_src    ip0_in    100
Rin1     in1_src    in1_in    100
Rin0     in0_src    in0_in    100
Rden     den_src    den_in    100
Rdp      dp_src     dp_in     100
Rdn      dn_src     dn_in     100

Xb_sample  sample   sample_in  vdig 0 sg13g2_buf_4
Xb_atten   atten    atten_in   vdig 0 sg13g2_buf_4
Xb_clk     comp_clk 0          vdig 0 sg13g2_buf_4
Xb_p11     dac_p11  p11_in     vdig 0 sg13g2_buf_4
Xb_p10     dac_p10  p10_in     vdig 0 sg13g2_buf_4
Xb_p9      dac_p9   p9_in      vdig 0 sg13g2_buf_4
Xb_p8      dac_p8   p8_in      vdig 0 sg13g2_buf_4
Xb_p7      dac_p7   p7_in      vdig 0 sg13g2_buf_4
Xb_p6      dac_p6   p6_in      vdig 0 sg13g2_buf_4
Xb_p5      dac_p5   p5_in      vdig 0 sg13g2_buf_4
Xb_p4      dac_p4   p4_in      vdig 0 sg13g2_buf_4
Xb_p3      dac_p3   p3_in      vdig 0 sg13g2_buf_4
Xb_p2      dac_p2   p2_in      vdig 0 sg13g2_buf_4
Xb_p1      dac_p1   p1_in      vdig 0 sg13g2_buf_4
Xb_p0      dac_p0   p0_in      vdig 0 sg13g2_buf_4
Xb_n11     dac_n11  n11_in     vdig 0 sg13g2_buf_4
Xb_n10     dac_n10  n10_in     vdig 0 sg13g2_buf_4
Xb_n9      dac_n9   n9_in      vdig 0 sg13g2_buf_4
Xb_n8      dac_n8   n8_in      vdig 0 sg13g2_buf_4
Xb_n7      dac_n7   n7_in      vdig 0 sg13g2_buf_4
Xb_n6      dac_n6   n6_in      vdig 0 sg13g2_buf_4
Xb_n5      dac_n5   n5_in      vdig 0 sg13g2_buf_4
Xb_n4      dac_n4   n4_in      vdig 0 sg13g2_buf_4
Xb_n3      dac_n3   n3_in      vdig 0 sg13g2_buf_4
Xb_n2      dac_n2   n2_in      vdig 0 sg13g2_buf_4
Xb_n1      dac_n1   n1_in      vdig 0 sg13g2_buf_4
Xb_n0      dac_n0   n0_in      vdig 0 sg13g2_buf_4
Xb_ip1     inj_p1   ip1_in     vdig 0 sg13g2_buf_4
Xb_ip0     inj_p0   ip0_in     vdig 0 sg13g2_buf_4
Xb_in1     inj_n1   in1_in     vdig 0 sg13g2_buf_4
Xb_in0     inj_n0   in0_in     vdig 0 sg13g2_buf_4
Xb_den     dith_en  den_in     vdig 0 sg13g2_buf_4
Xb_dp2     dith_p2  dp_in      vdig 0 sg13g2_buf_4
Xb_dp1     dith_p1  dp_in      vdig 0 sg13g2_buf_4
Xb_dp0     dith_p0  dp_in      vdig 0 sg13g2_buf_4
Xb_dn2     dith_n2  dn_in      vdig 0 sg13g2_buf_4
Xb_dn1     dith_n1  dn_in      vdig 0 sg13g2_buf_4
Xb_dn0     dith_n0  dn_in      vdig 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Converter, comparator idle with its clock low
* ------------------------------------------------------------------------------

Xadc vinp vinn sample atten comp_clk
+    dac_p11 dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+    dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+    inj_p1 inj_p0 inj_n1 inj_n0 dith_p2 dith_p1 dith_p0 dith_n2 dith_n1 dith_n0 dith_en
+    comp vrefh vrefl vdd 0 sar_adc

Xb_comp  comp_logic comp vdig 0 sg13g2_buf_1

.ic v(xadc.top_p)={vcm} v(xadc.top_n)={vcm}
.ic v(xadc.xcore.q)=0 v(xadc.xcore.qb)={vdd}

* ------------------------------------------------------------------------------
* Top-plate capacitance
* ------------------------------------------------------------------------------

* Only for the .ac: a unit current into the open P top plate, and 1 GOhm to
* the common mode on both plates for the operating point.
.if (ac_run == 1)
Vac_cm  ac_cm 0 {vcm}
Rac_p   xadc.top_p ac_cm 1g
Rac_n   xadc.top_n ac_cm 1g
Iac_p   0 xadc.top_p dc 0 ac 1
.endif

* ------------------------------------------------------------------------------
* Runs and records
* ------------------------------------------------------------------------------

.control
set num_threads=1

alterparam ac_run = 1
reset
ac lin 1 1meg 1meg
let top_capacitance = imag(1 / v(xadc.top_p)) / (2 * pi * frequency)
echo "top_capacitance_f $&top_capacitance" > top_capacitance.txt

alterparam ac_run = 0
reset
save xadc.top_p xadc.top_n sample atten
+    dac_p11 dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+    dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+    inj_p1 inj_p0 inj_n1 inj_n0 dith_p2 dith_p1 dith_p0 dith_n2 dith_n1 dith_n0 dith_en
tran 0.5n $&t_stop

let top_p = v(xadc.top_p)
let top_n = v(xadc.top_n)
set wr_singlescale
set wr_vecnames
wrdata array_wave.txt top_p top_n sample atten
+      dac_p11 dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+      dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+      inj_p1 inj_p0 inj_n1 inj_n0 dith_p2 dith_p1 dith_p0 dith_n2 dith_n1 dith_n0 dith_en
.endc

.end
