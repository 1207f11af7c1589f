current bench, supply and reference current of each block
* ------------------------------------------------------------------------------
* current.spice  whole converter with every block on its own supplies
* ------------------------------------------------------------------------------

.include $ROOT/ip/sar_adc.spice

.param period = 31.25n
.param edge   = 100p
.param first  = 125n
.param sample_time = 1u
.param move = 'first + sample_time / 2'

.csparam vdd_level   = 'vdd'
.csparam vrefh_level = 'vrefh'
.csparam vrefl_level = 'vrefl'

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

* Each block takes its supply and references through its own ammeter, after
* the board decoupling, so the blocks share the supplies as in sar_adc.
Vm_dac_p_vdd    vdd    dac_p_vdd    0
Vm_dac_p_refh   vrefh  dac_p_refh   0
Vm_dac_p_refl   vrefl  dac_p_refl   0
Vm_dac_n_vdd    vdd    dac_n_vdd    0
Vm_dac_n_refh   vrefh  dac_n_refh   0
Vm_dac_n_refl   vrefl  dac_n_refl   0
Vm_core_vdd     vdd    core_vdd     0
Vm_core_refh    vrefh  core_refh    0
Vm_core_refl    vrefl  core_refl    0
Vm_switch_p_vdd vdd    switch_p_vdd 0
Vm_switch_n_vdd vdd    switch_n_vdd 0
Vm_dither_vdd   vdd    dither_vdd   0
Vm_dither_refh  vrefh  dither_refh  0
Vm_dither_refl  vrefl  dither_refl  0

* ------------------------------------------------------------------------------
* Differential input, 50 ohm each side
* ------------------------------------------------------------------------------

* sample 0 is discarded; samples 1 to 3 hold -0.8, 0 and +0.8 V
Vinp  vinp_src 0 PWL(0 'vcm - 0.4'
+     'move + 1u' 'vcm - 0.4'  'move + 1u + edge' 'vcm'
+     'move + 2u' 'vcm'        'move + 2u + edge' 'vcm + 0.4')
Vinn  vinn_src 0 PWL(0 'vcm + 0.4'
+     'move + 1u' 'vcm + 0.4'  'move + 1u + edge' 'vcm'
+     'move + 2u' 'vcm'        'move + 2u + edge' 'vcm - 0.4')
Rinp  vinp_src vinp 50
Rinn  vinn_src vinn 50

* ------------------------------------------------------------------------------
* Clock, reset and mode pins
* ------------------------------------------------------------------------------

Vclk   clk_src 0 PULSE(0 {vdd} 0 'edge' 'edge' 'period / 2 - edge' 'period')
Rclk   clk_src clk_pad 50
Xclk   clk_in clk_pad vdig 0 sg13g2_buf_4

Vrst   rst_src   0 PWL(0 0 115n 0 '115n + edge' {vdd})
Vshift shift_src 0 {vdd}
Vcal   cal_src   0 0
Vzero  zero_src  0 0

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

.model controller d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so"
.model to_logic   adc_bridge in_low='vdd / 2 - 0.01' in_high='vdd / 2 + 0.01'
+                 rise_delay=10p fall_delay=10p
.model to_volts   dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

Ain  [clk_in rst_src shift_src cal_src comp_logic zero_src] [clk rst_n shift_sel cal_en comp_d zero]
+    to_logic

Actrl [clk rst_n shift_sel cal_en comp_d zero zero zero zero
+      zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+      zero]
+     [dp2 dp1 dp0 dn2 dn1 dn0 den
+      dout_valid over_range d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+      sample_d atten_d comp_clk_d p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+      n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 ip1 ip0 in1 in0
+      r19 r18 r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+     controller

Aout [sample_d atten_d comp_clk_d p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+     n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 ip1 ip0 in1 in0 dp2 dp1 dp0 dn2 dn1 dn0 den]
+    [sample_l atten_l comp_clk_l p11_l p10_l p9_l p8_l p7_l p6_l p5_l p4_l p3_l p2_l p1_l p0_l
+     n11_l n10_l n9_l n8_l n7_l n6_l n5_l n4_l n3_l n2_l n1_l n0_l ip1_l ip0_l in1_l in0_l
+     dp2_l dp1_l dp0_l dn2_l dn1_l dn0_l den_l]
+    to_volts

* ------------------------------------------------------------------------------
* Drivers from the logic to the analog pins
* ------------------------------------------------------------------------------

Xb_sample   sample   sample_l   vdig 0 sg13g2_buf_4
Xb_atten    atten    atten_l    vdig 0 sg13g2_buf_4
Xb_clk      comp_clk comp_clk_l vdig 0 sg13g2_buf_4

Rb_p11      p11_l      dac_p11    300
Rb_p10      p10_l      dac_p10    300
Rb_p9       p9_l       dac_p9     300
Rb_p8       p8_l       dac_p8     300
Rb_p7       p7_l       dac_p7     300
Rb_p6       p6_l       dac_p6     300
Rb_p5       p5_l       dac_p5     300
Rb_p4       p4_l       dac_p4     300
Rb_p3       p3_l       dac_p3     300
Rb_p2       p2_l       dac_p2     300
Rb_p1       p1_l       dac_p1     300
Rb_p0       p0_l       dac_p0     300
Rb_n11      n11_l      dac_n11    300
Rb_n10      n10_l      dac_n10    300
Rb_n9       n9_l       dac_n9     300
Rb_n8       n8_l       dac_n8     300
Rb_n7       n7_l       dac_n7     300
Rb_n6       n6_l       dac_n6     300
Rb_n5       n5_l       dac_n5     300
Rb_n4       n4_l       dac_n4     300
Rb_n3       n3_l       dac_n3     300
Rb_n2       n2_l       dac_n2     300
Rb_n1       n1_l       dac_n1     300
Rb_n0       n0_l       dac_n0     300
Rb_ip1      ip1_l      inj_p1     300
Rb_ip0      ip0_l      inj_p0     300
Rb_in1      in1_l      inj_n1     300
Rb_in0      in0_l      inj_n0     300
Rb_dp2      dp2_l      dith_p2    300
Rb_dp1      dp1_l      dith_p1    300
Rb_dp0      dp0_l      dith_p0    300
Rb_dn2      dn2_l      dith_n2    300
Rb_dn1      dn1_l      dith_n1    300
Rb_dn0      dn0_l      dith_n0    300
Rb_den      den_l      dith_en    300

Xb_comp     comp_logic comp     vdig 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Converter, the blocks of sar_adc on their own supplies
* ------------------------------------------------------------------------------

Xswitch_p vinp top_p sample switch_p_vdd 0 sar_bootstrap
Xdac_p    top_p vinp
+         dac_p11 dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+         atten dac_p_refh dac_p_refl dac_p_vdd 0 sar_dac
Xswitch_n vinn top_n sample switch_n_vdd 0 sar_bootstrap
Xdac_n    top_n vinn
+         dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+         atten dac_n_refh dac_n_refl dac_n_vdd 0 sar_dac
Xcore     top_p top_n comp_clk comp inj_p1 inj_p0 inj_n1 inj_n0 core_refh core_refl core_vdd 0
+         sar_core

* both dither blocks share one set of ammeters
Xdither_p top_p dith_p2 dith_p1 dith_p0 dith_en dither_refh dither_refl dither_vdd 0 sar_dither units=1
Xdither_n top_n dith_n2 dith_n1 dith_n0 dith_en dither_refh dither_refl dither_vdd 0 sar_dither units=2

* wire loads between the blocks, as in sar_adc
Xwire_top_p top_p    0 cparasitic c=12f
Xwire_top_n top_n    0 cparasitic c=12f
Xwire_in_p  vinp     0 cparasitic c=20f
Xwire_in_n  vinn     0 cparasitic c=20f
Xwire_clk   comp_clk 0 cparasitic c=8f

.ic v(top_p)={vcm} v(top_n)={vcm}
.ic v(xcore.q)=0 v(xcore.qb)={vdd}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

* Currents are averaged over samples 1 to 3, from the second rise of sample to
* the fifth. Each block's figure is the sum of the magnitudes of its supply and
* reference currents, as the supply_current row counts them. The power counts
* what the sources deliver, so the reference charge that vrefh sources and
* vrefl takes back is counted once, at vrefh - vrefl.
.control
set num_threads=1
save sample vdd#branch vrefh#branch vrefl#branch
+    vm_dac_p_vdd#branch vm_dac_p_refh#branch vm_dac_p_refl#branch
+    vm_dac_n_vdd#branch vm_dac_n_refh#branch vm_dac_n_refl#branch
+    vm_core_vdd#branch vm_core_refh#branch vm_core_refl#branch
+    vm_switch_p_vdd#branch vm_switch_n_vdd#branch
+    vm_dither_vdd#branch vm_dither_refh#branch vm_dither_refl#branch

tran 1n 4150n

meas tran t_from when v(sample)=0.5 rise=2
meas tran t_to   when v(sample)=0.5 rise=5
meas tran q_dac_p_vdd    integ vm_dac_p_vdd#branch    from=$&t_from to=$&t_to
meas tran q_dac_p_refh   integ vm_dac_p_refh#branch   from=$&t_from to=$&t_to
meas tran q_dac_p_refl   integ vm_dac_p_refl#branch   from=$&t_from to=$&t_to
meas tran q_dac_n_vdd    integ vm_dac_n_vdd#branch    from=$&t_from to=$&t_to
meas tran q_dac_n_refh   integ vm_dac_n_refh#branch   from=$&t_from to=$&t_to
meas tran q_dac_n_refl   integ vm_dac_n_refl#branch   from=$&t_from to=$&t_to
meas tran q_core_vdd     integ vm_core_vdd#branch     from=$&t_from to=$&t_to
meas tran q_core_refh    integ vm_core_refh#branch    from=$&t_from to=$&t_to
meas tran q_core_refl    integ vm_core_refl#branch    from=$&t_from to=$&t_to
meas tran q_switch_p_vdd integ vm_switch_p_vdd#branch from=$&t_from to=$&t_to
meas tran q_switch_n_vdd integ vm_switch_n_vdd#branch from=$&t_from to=$&t_to
meas tran q_dither_vdd   integ vm_dither_vdd#branch   from=$&t_from to=$&t_to
meas tran q_dither_refh  integ vm_dither_refh#branch  from=$&t_from to=$&t_to
meas tran q_dither_refl  integ vm_dither_refl#branch  from=$&t_from to=$&t_to
meas tran q_vdd          integ vdd#branch             from=$&t_from to=$&t_to
meas tran q_refh         integ vrefh#branch           from=$&t_from to=$&t_to
meas tran q_refl         integ vrefl#branch           from=$&t_from to=$&t_to

let span = (t_to - t_from) / 1e6
let dac_ref    = (abs(q_dac_p_refh) + abs(q_dac_p_refl) + abs(q_dac_n_refh) + abs(q_dac_n_refl)) / span
let dac_logic  = (abs(q_dac_p_vdd) + abs(q_dac_n_vdd)) / span
let core_vdd   = abs(q_core_vdd) / span
let core_ref   = (abs(q_core_refh) + abs(q_core_refl)) / span
let switches   = (abs(q_switch_p_vdd) + abs(q_switch_n_vdd)) / span
let dither     = (abs(q_dither_vdd) + abs(q_dither_refh) + abs(q_dither_refl)) / span
let blocks     = dac_ref + dac_logic + core_vdd + core_ref + switches + dither
let total      = (abs(q_vdd) + abs(q_refh) + abs(q_refl)) / span
let power      = -(vdd_level * q_vdd + vrefh_level * q_refh + vrefl_level * q_refl) / span
echo "dac_ref_ua = $&dac_ref"
echo "dac_logic_ua = $&dac_logic"
echo "core_ua = $&core_vdd"
echo "injection_ua = $&core_ref"
echo "switches_ua = $&switches"
echo "dither_ua = $&dither"
echo "blocks_ua = $&blocks"
echo "total_ua = $&total"
echo "power_uw = $&power"
.endc

.end
