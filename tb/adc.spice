adc bench, whole converter with the controller co-simulated
* ------------------------------------------------------------------------------
* adc.spice  whole converter at -0.8, 0, +0.8 and +-0.89 V
* ------------------------------------------------------------------------------

.include $ROOT/ip/sar_adc.spice

.param shift   = 32
.param startup = 0
.param period = 31.25n
.param edge   = 100p
.param first  = 125n
.param sample_time = 1u

* Sample 0 is taken on the first clock edge after reset and discarded. The input
* moves half-way through each sample, while the switch is open.
.param move = 'first + sample_time / 2'

* At S = 16 only the end codes, the injected shift and the word checks apply,
* so the run converts -0.89 and +0.89 V and ends after the second word. With
* startup = 1, cal_en is high from reset and the start-up phase dithers every
* sample after the first; the run holds the mid-scale input for two samples.
.param full   = '(shift > 24) * (startup < 0.5)'
.param level1 = 'startup > 0.5 ? 0 : full ? -0.8 : -0.89'
.param level2 = 'startup > 0.5 ? 0 : full ? 0 : 0.89'
.param level3 = 'full ? 0.8 : 0.89'
.param level4 = 'full ? -0.89 : 0.89'
.param level5 = 0.89

* The word of a sample is loaded 13 cycles into the next one and read two
* cycles later, at 6.595 us for sample 5 and 3.595 us for sample 2.
.param t_stop = 'full ? 6625n : 3625n'
.csparam t_stop = 't_stop'

* supply averaged over whole samples 1 to 4, or 1 and 2 in the short run
.csparam supply_rise = 'full ? 6 : 4'

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

* analog supply alone is measured; the buffers from the logic have their own
Vdd      vdd      0  {vdd}
Vdig     vdig     0  {vdd}

* bench references with their board decoupling
Vrefh    refh_src 0  {vrefh}
Rrefh    refh_src vrefh 2
Crefh    vrefh    0  1n
Vrefl    refl_src 0  {vrefl}
Rrefl    refl_src vrefl 2
Crefl    vrefl    0  1n

* ------------------------------------------------------------------------------
* Differential input, 50 ohm each side
* ------------------------------------------------------------------------------

Vinp  vinp_src 0 PWL(0 'vcm + level1 / 2'
+     'move + 1u' 'vcm + level1 / 2'  'move + 1u + edge' 'vcm + level2 / 2'
+     'move + 2u' 'vcm + level2 / 2'  'move + 2u + edge' 'vcm + level3 / 2'
+     'move + 3u' 'vcm + level3 / 2'  'move + 3u + edge' 'vcm + level4 / 2'
+     'move + 4u' 'vcm + level4 / 2'  'move + 4u + edge' 'vcm + level5 / 2')
Vinn  vinn_src 0 PWL(0 'vcm - level1 / 2'
+     'move + 1u' 'vcm - level1 / 2'  'move + 1u + edge' 'vcm - level2 / 2'
+     'move + 2u' 'vcm - level2 / 2'  'move + 2u + edge' 'vcm - level3 / 2'
+     'move + 3u' 'vcm - level3 / 2'  'move + 3u + edge' 'vcm - level4 / 2'
+     'move + 4u' 'vcm - level4 / 2'  'move + 4u + edge' 'vcm - level5 / 2')
Rinp  vinp_src vinp 50
Rinn  vinn_src vinn 50

* ------------------------------------------------------------------------------
* Clock, reset and mode pins
* ------------------------------------------------------------------------------

Vclk   clk_src 0 PULSE(0 {vdd} 0 'edge' 'edge' 'period / 2 - edge' 'period')
Rclk   clk_src clk_pad 50
Xclk   clk_in clk_pad vdig 0 sg13g2_buf_4

* reset ends in a low phase, so cycle 0 starts on the edge at 125 ns
Vrst   rst_src   0 PWL(0 0 115n 0 '115n + edge' {vdd})
Vshift shift_src 0 '(shift > 24) * vdd'
Vcal   cal_src   0 '(startup > 0.5) * vdd'
Vzero  zero_src  0 0

* figures for the measurement script
Vs     shift_ref   0 {shift}
Vsu    startup_ref 0 {startup}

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

* output word and flags, read back by the measurement
Aword [dout_valid over_range d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+     [word_valid word_over word11 word10 word9 word8 word7 word6 word5 word4 word3 word2
+      word1 word0]
+     to_volts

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

* The DAC and injection controls drive only driver gates, so each comes from
* its bridge through 300 ohm. Kit buffers here cost 40% of the run time and
* moved no residue by more than 1 uV. The dither controls drive only gates
* inside sar_dither and are fed the same way.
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

* comparator output into the controller's input stage
Xb_comp     comp_logic comp     vdig 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

Xadc vinp vinn sample atten comp_clk
+    dac_p11 dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+    dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+    inj_p1 inj_p0 inj_n1 inj_n0 dith_p2 dith_p1 dith_p0 dith_n2 dith_n1 dith_n0 dith_en
+    comp vrefh vrefl vdd 0 sar_adc

* Top plates float while reset holds the switch open, and the output latch has
* no decided state at the operating point.
.ic v(xadc.top_p)={vcm} v(xadc.top_n)={vcm}
.ic v(xadc.xcore.q)=0 v(xadc.xcore.qb)={vdd}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
save comp_clk comp sample vinp_src vinn_src xadc.top_p xadc.top_n shift_ref startup_ref
+    vdd#branch vrefh#branch vrefl#branch
+    word_valid word_over word11 word10 word9 word8 word7 word6 word5 word4 word3 word2
+    word1 word0 dith_p2 dith_p1 dith_p0 dith_n2 dith_n1 dith_n0 dith_en

tran 1n $&t_stop

meas tran t_from when v(sample)=0.5 rise=2
meas tran t_to   when v(sample)=0.5 rise=$&supply_rise
meas tran q_vdd  integ vdd#branch   from=$&t_from to=$&t_to
meas tran q_refh integ vrefh#branch from=$&t_from to=$&t_to
meas tran q_refl integ vrefl#branch from=$&t_from to=$&t_to
let supply = (abs(q_vdd) + abs(q_refh) + abs(q_refl)) / (t_to - t_from) * 1e6
echo "supply_ua = $&supply"

let vin_diff = v(vinp_src) - v(vinn_src)
let top_diff = v(xadc.top_p) - v(xadc.top_n)
let shift = v(shift_ref)
let startup = v(startup_ref)
set wr_singlescale
set wr_vecnames
wrdata adc_wave.txt comp_clk comp sample vin_diff top_diff shift startup
+      word_valid word_over word11 word10 word9 word8 word7 word6 word5 word4 word3 word2
+      word1 word0 dith_p2 dith_p1 dith_p0 dith_n2 dith_n1 dith_n0 dith_en
.endc

.end
