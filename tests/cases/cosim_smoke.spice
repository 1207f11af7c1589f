controller co-simulation smoke test
* ------------------------------------------------------------------------------
* cosim_smoke.spice  controller library with an ideal array and comparator
* ------------------------------------------------------------------------------

* Logic test only: the array, injection and comparator are ideal here.
.param period = 31.25n
.param edge   = 100p
.param code   = '1.8 / 1006'
.param vin_a  = 0.3
.param vin_b  = -0.55

.model controller d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so"
.model to_logic   adc_bridge in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p
.model to_sign    adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
.model to_volts   dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
.model latch      d_dff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=100p fall_delay=100p

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Reset ends in a low phase, so cycle 0 starts on the edge at 125 ns. The input
* steps while sample 2 tracks.
Vclk     clk_v    0  PULSE(0 1.2 0 'edge' 'edge' 'period/2 - edge' 'period')
Vrst     rst_v    0  PWL(0 0 115n 0 '115n + edge' 1.2)
Vshift   shift_v  0  1.2
Vcal     cal_v    0  0
Vzero    zero_v   0  0
Vin      vin      0  PWL(0 'vin_a' 2175n 'vin_a' '2175n + edge' 'vin_b')

* Weight port: address 10 and the word 0xa5c36 appear at 3920 ns, and one
* write lands on the clock edge at 3968.75 ns, after the last code is read.
Vword    word_v   0  PWL(0 0 3920n 0 '3920n + edge' 1.2)
Vwe      we_v     0  PWL(0 0 3950n 0 '3950n + edge' 1.2 3980n 1.2 '3980n + edge' 0)

Aclk   [clk_v rst_v shift_v cal_v zero_v word_v we_v] [clk rst_n shift_sel cal_en zero word w_we]
+      to_logic

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

Actrl [clk rst_n shift_sel cal_en comp word zero word zero
+      word zero word zero zero word zero word word word zero zero zero zero word word zero word word zero
+      w_we]
+     [dith_p2 dith_p1 dith_p0 dith_n2 dith_n1 dith_n0 dith_en
+      dout_valid over_range d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+      sample atten comp_clk p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+      n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 inj_p1 inj_p0 inj_n1 inj_n0
+      r19 r18 r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+     controller

Aout [dout_valid over_range d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample atten comp_clk
+     p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 inj_n1 inj_n0 n11
+     r19 r18 r17 r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+    [valid_v over_v d11_v d10_v d9_v d8_v d7_v d6_v d5_v d4_v d3_v d2_v d1_v d0_v sample_v atten_v
+     comp_clk_v p11_v p10_v p9_v p8_v p7_v p6_v p5_v p4_v p3_v p2_v p1_v p0_v x_v y_v n11_v
+     r19_v r18_v r17_v r16_v r15_v r14_v r13_v r12_v r11_v r10_v r9_v r8_v r7_v r6_v r5_v r4_v
+     r3_v r2_v r1_v r0_v]
+    to_volts

* ------------------------------------------------------------------------------
* Ideal array and comparator
* ------------------------------------------------------------------------------

* Residue in half codes: input, injection from the sampling state, array
Bresidue residue 0 V = '2 * v(vin) / code
+ + 16 * (2 * v(x_v) - 2) + 32 * v(y_v)
+ - 503 * (2 * v(p11_v) - 1) - 274 * (2 * v(p10_v) - 1) - 149 * (2 * v(p9_v) - 1)
+ - 81 * (2 * v(p8_v) - 1) - 44 * (2 * v(p7_v) - 1) - 24 * (2 * v(p6_v) - 1)
+ - 13 * (2 * v(p5_v) - 1) - 7 * (2 * v(p4_v) - 1) - 4 * (2 * v(p3_v) - 1)
+ - 2 * (2 * v(p2_v) - 1) - (2 * v(p1_v) - 1) - (2 * v(p0_v) - 1)'
Rresidue residue 0 1meg

Asign  [residue] [sign] to_sign
Acomp  sign comp_clk zero zero comp comp_bar latch

* Four samples, ending before the fifth opens
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1n 4115n
wrdata cosim_smoke.txt v(clk_v) v(rst_v) v(sample_v) v(atten_v) v(comp_clk_v) v(valid_v) v(over_v) v(d11_v) v(d10_v) v(d9_v) v(d8_v) v(d7_v) v(d6_v) v(d5_v) v(d4_v) v(d3_v) v(d2_v) v(d1_v) v(d0_v) v(x_v) v(y_v) v(p11_v) v(n11_v) v(r19_v) v(r18_v) v(r17_v) v(r16_v) v(r15_v) v(r14_v) v(r13_v) v(r12_v) v(r11_v) v(r10_v) v(r9_v) v(r8_v) v(r7_v) v(r6_v) v(r5_v) v(r4_v) v(r3_v) v(r2_v) v(r1_v) v(r0_v)
quit
.endc

.end
