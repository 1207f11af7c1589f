dither levels, settling, idle current and device voltages
* ------------------------------------------------------------------------------
* dither.spice  sub-code dither shifts of the held value
* ------------------------------------------------------------------------------

.include $ROOT/ip/sar_adc.spice

* clock cycle, edge, first sampling edge and one shortened sample
.param tc      = 31.25n
.param edge    = 100p
.param t0      = 20n
.param per     = '10*tc'

.csparam tc     = 'tc'
.csparam t0     = 't0'
.csparam per    = 'per'
.csparam supply = 'vdd'

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdd      vdd_src   0  'vdd'
Rdd      vdd_src   vdd    2
Vdig     vdig      0  'vdd'
Vrefh    refh_src  0  'vrefh'
Vrefl    refl_src  0  'vrefl'
Rrefh    refh_src  vrefh  2
Rrefl    refl_src  vrefl  2

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

Vsrc_p   src_p  0  'vcm'
Vsrc_n   src_n  0  'vcm'
Rsrc_p   src_p  inp  50
Rsrc_n   src_n  inn  50

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------

* Each period is a shortened sample as in the sampler bench: six cycles of
* tracking, the first trial and conversion 1's injection half a cycle after
* the hold edge, conversion 2's injection at 8 cycles, and the sampling
* pattern again half a cycle before the next sampling edge.
Vsample    sample_src    0            pulse(0 'vdd' 't0' 'edge' 'edge' '6*tc-edge' 'per')
Vpattern   pattern_src   0            pulse('vdd' 0 't0+6.5*tc' 'edge' 'edge' '3*tc-edge' 'per')
Vtrial     trial_src     0            pulse(0 'vdd' 't0+6.5*tc' 'edge' 'edge' '3*tc-edge' 'per')
Vfirst_p   first_p_src   0            pulse(0 'vdd' 't0+6.5*tc' 'edge' 'edge' '1.5*tc-edge' 'per')
Vfirst_n   first_n_src   0            pulse('vdd' 0 't0+6.5*tc' 'edge' 'edge' '1.5*tc-edge' 'per')
Vsecond_p  second_p_src  0            pulse('vdd' 0 't0+8*tc' 'edge' 'edge' '1.5*tc-edge' 'per')
Vsecond_n  second_n_src  0            pulse(0 'vdd' 't0+8*tc' 'edge' 'edge' '1.5*tc-edge' 'per')
Rsample    sample_src    sample_in    100
Rpattern   pattern_src   pattern_in   100
Rtrial     trial_src     trial_in     100
Rfirst_p   first_p_src   first_p_in   100
Rfirst_n   first_n_src   first_n_in   100
Rsecond_p  second_p_src  second_p_in  100
Rsecond_n  second_n_src  second_n_in  100

Xbuf_sample  sample    sample_in    vdig 0 sg13g2_buf_4
Xbuf_atten   atten     pattern_in   vdig 0 sg13g2_buf_4

* P array: sampling pattern 1001 0110 1010, first trial 1000 1000 1000.
* N array: the complement. Only the bits that differ move.
Xbuf_p8      dac_p8    pattern_in   vdig 0 sg13g2_buf_4
Xbuf_p7      dac_p7    trial_in     vdig 0 sg13g2_buf_4
Xbuf_p6      dac_p6    pattern_in   vdig 0 sg13g2_buf_4
Xbuf_p5      dac_p5    pattern_in   vdig 0 sg13g2_buf_4
Xbuf_p1      dac_p1    pattern_in   vdig 0 sg13g2_buf_4
Xbuf_n8      dac_n8    trial_in     vdig 0 sg13g2_buf_4
Xbuf_n7      dac_n7    pattern_in   vdig 0 sg13g2_buf_4
Xbuf_n6      dac_n6    trial_in     vdig 0 sg13g2_buf_4
Xbuf_n5      dac_n5    trial_in     vdig 0 sg13g2_buf_4
Xbuf_n1      dac_n1    trial_in     vdig 0 sg13g2_buf_4

* injection X then Y: sampling +1 and -1, conversion 1 both -1, conversion 2
* both +1 (S = 32); state +1 is a low pin on P and a high pin on N
Xbuf_inj_p1  inj_p1    first_p_in   vdig 0 sg13g2_buf_4
Xbuf_inj_p0  inj_p0    second_p_in  vdig 0 sg13g2_buf_4
Xbuf_inj_n1  inj_n1    first_n_in   vdig 0 sg13g2_buf_4
Xbuf_inj_n0  inj_n0    second_n_in  vdig 0 sg13g2_buf_4

* one driver for each static level: the other bits and comp_clk held low
Xbuf_high    tie_high  vdig         vdig 0 sg13g2_buf_4
Xbuf_low     tie_low   0            vdig 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Dither pins
* ------------------------------------------------------------------------------

* Period 0 warms up undithered. Period 1 is the reference at level 0 on both
* sides with en high, periods 2 to 8 take P levels 1 to 7 and periods 9 to 15
* N levels 1 to 7. en and the level rise half a cycle before the sampling
* edge and fall with the first trial. en stays low after period 15, so the
* string has discharged when the idle current is read.
Ven      en_src  0  pulse(0 'vdd' 't0+per-0.5*tc' 'edge' 'edge' '7*tc-edge' 'per' 15)

Vsel_p2  sel_p2_src  0  pwl(
+ 0.000n 0  1566.875n 0  1566.975n 'vdd'  1785.625n 'vdd'
+ 1785.725n 0  1879.375n 0  1879.475n 'vdd'  2098.125n 'vdd'
+ 2098.225n 0  2191.875n 0  2191.975n 'vdd'  2410.625n 'vdd'
+ 2410.725n 0  2504.375n 0  2504.475n 'vdd'  2723.125n 'vdd'
+ 2723.225n 0)
Vsel_p1  sel_p1_src  0  pwl(
+ 0.000n 0  941.875n 0  941.975n 'vdd'  1160.625n 'vdd'
+ 1160.725n 0  1254.375n 0  1254.475n 'vdd'  1473.125n 'vdd'
+ 1473.225n 0  2191.875n 0  2191.975n 'vdd'  2410.625n 'vdd'
+ 2410.725n 0  2504.375n 0  2504.475n 'vdd'  2723.125n 'vdd'
+ 2723.225n 0)
Vsel_p0  sel_p0_src  0  pwl(
+ 0.000n 0  629.375n 0  629.475n 'vdd'  848.125n 'vdd'
+ 848.225n 0  1254.375n 0  1254.475n 'vdd'  1473.125n 'vdd'
+ 1473.225n 0  1879.375n 0  1879.475n 'vdd'  2098.125n 'vdd'
+ 2098.225n 0  2504.375n 0  2504.475n 'vdd'  2723.125n 'vdd'
+ 2723.225n 0)
Vsel_n2  sel_n2_src  0  pwl(
+ 0.000n 0  3754.375n 0  3754.475n 'vdd'  3973.125n 'vdd'
+ 3973.225n 0  4066.875n 0  4066.975n 'vdd'  4285.625n 'vdd'
+ 4285.725n 0  4379.375n 0  4379.475n 'vdd'  4598.125n 'vdd'
+ 4598.225n 0  4691.875n 0  4691.975n 'vdd'  4910.625n 'vdd'
+ 4910.725n 0)
Vsel_n1  sel_n1_src  0  pwl(
+ 0.000n 0  3129.375n 0  3129.475n 'vdd'  3348.125n 'vdd'
+ 3348.225n 0  3441.875n 0  3441.975n 'vdd'  3660.625n 'vdd'
+ 3660.725n 0  4379.375n 0  4379.475n 'vdd'  4598.125n 'vdd'
+ 4598.225n 0  4691.875n 0  4691.975n 'vdd'  4910.625n 'vdd'
+ 4910.725n 0)
Vsel_n0  sel_n0_src  0  pwl(
+ 0.000n 0  2816.875n 0  2816.975n 'vdd'  3035.625n 'vdd'
+ 3035.725n 0  3441.875n 0  3441.975n 'vdd'  3660.625n 'vdd'
+ 3660.725n 0  4066.875n 0  4066.975n 'vdd'  4285.625n 'vdd'
+ 4285.725n 0  4691.875n 0  4691.975n 'vdd'  4910.625n 'vdd'
+ 4910.725n 0)

Ren      en_src      en_in      100
Rsel_p2  sel_p2_src  sel_p2_in  100
Rsel_p1  sel_p1_src  sel_p1_in  100
Rsel_p0  sel_p0_src  sel_p0_in  100
Rsel_n2  sel_n2_src  sel_n2_in  100
Rsel_n1  sel_n1_src  sel_n1_in  100
Rsel_n0  sel_n0_src  sel_n0_in  100

Xbuf_en      dith_en   en_in        vdig 0 sg13g2_buf_4
Xbuf_dith_p2 dith_p2   sel_p2_in    vdig 0 sg13g2_buf_4
Xbuf_dith_p1 dith_p1   sel_p1_in    vdig 0 sg13g2_buf_4
Xbuf_dith_p0 dith_p0   sel_p0_in    vdig 0 sg13g2_buf_4
Xbuf_dith_n2 dith_n2   sel_n2_in    vdig 0 sg13g2_buf_4
Xbuf_dith_n1 dith_n1   sel_n1_in    vdig 0 sg13g2_buf_4
Xbuf_dith_n0 dith_n0   sel_n0_in    vdig 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Converter analog top and the decision load
* ------------------------------------------------------------------------------

Xadc     inp inn sample atten tie_low
+        tie_high tie_low  tie_low  dac_p8 dac_p7 dac_p6 dac_p5 tie_low  tie_high tie_low  dac_p1 tie_low
+        tie_low  tie_high tie_high dac_n8 dac_n7 dac_n6 dac_n5 tie_high tie_low  tie_high dac_n1 tie_high
+        inj_p1 inj_p0 inj_n1 inj_n0 dith_p2 dith_p1 dith_p0 dith_n2 dith_n1 dith_n0 dith_en
+        comp vrefh vrefl vdd 0 sar_adc

Xcomp_ff q q_n 0 comp vdig vdig 0 sg13g2_dfrbp_1

* The held top plates float, which leaves the operating point singular; it
* starts them at the common mode, as if it had been sampled before.
.ic v(xadc.top_p)='vcm' v(xadc.top_n)='vcm'

* ------------------------------------------------------------------------------
* Idle current
* ------------------------------------------------------------------------------

* sar_adc joins every block's supplies, so a copy of each side's dither block
* runs from the same pins on its own ammeters, with its top plate at vss.
Vm_idle_vdd   vdd    idle_vdd   0
Vm_idle_refh  vrefh  idle_refh  0
Xidle_p  0 dith_p2 dith_p1 dith_p0 dith_en idle_refh vrefl idle_vdd 0 sar_dither units=1
Xidle_n  0 dith_n2 dith_n1 dith_n0 dith_en idle_refh vrefl idle_vdd 0 sar_dither units=2

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
* internal nodes of sar_dither; its ports are mapped below
set nodes = ( bot head en_b gate2_b gate1_b gate0_b gate2 gate1 gate0
+             tap1 tap2 tap3 tap4 tap5 tap6 tap7 pair0 pair1 pair2 pair3 quad0 quad1 )
foreach node $nodes
  save v(xadc.xdither_p.$node) v(xadc.xdither_n.$node)
end
save v(xadc.top_p) v(xadc.top_n) v(sample) v(vdd) v(vrefh) v(vrefl) v(dith_en)
save v(dith_p2) v(dith_p1) v(dith_p0) v(dith_n2) v(dith_n1) v(dith_n0)
save i(vm_idle_vdd) i(vm_idle_refh)

let periods = 16
let last = t0 + (periods - 1) * per
let t_stop = last + 17.5 * tc
tran 5n $&t_stop

* Held difference of each period a cycle after conversion 1's and conversion
* 2's injection, and the bottom plates at the hold edge (sample at vdd/2).
let held = v(xadc.top_p) - v(xadc.top_n)
let half = supply / 2
let held_1 = vector(periods)
let held_2 = vector(periods)
let bot_p  = vector(periods)
let bot_n  = vector(periods)
let head_p = vector(periods)
let head_n = vector(periods)
let low    = vector(periods)
let k = 0
while k < periods
  let start = t0 + k * per
  let from_1 = start + 7.5 * tc
  let to_1   = start + 7.95 * tc
  let from_2 = start + 9 * tc
  let to_2   = start + 9.45 * tc
  let edge_count = k + 1
  meas tran level_1 avg held from=$&from_1 to=$&to_1
  meas tran level_2 avg held from=$&from_2 to=$&to_2
  meas tran hold_edge when v(sample)=$&half fall=$&edge_count
  meas tran plate_p find v(xadc.xdither_p.bot) at=$&hold_edge
  meas tran plate_n find v(xadc.xdither_n.bot) at=$&hold_edge
  meas tran string_p find v(xadc.xdither_p.head) at=$&hold_edge
  meas tran string_n find v(xadc.xdither_n.head) at=$&hold_edge
  meas tran reference find v(vrefl) at=$&hold_edge
  let held_1[k] = level_1
  let held_2[k] = level_2
  let bot_p[k]  = plate_p
  let bot_n[k]  = plate_n
  let head_p[k] = string_p
  let head_n[k] = string_n
  let low[k]    = reference
  let k = k + 1
end

* one code from the injected step of the dithered periods, 32 codes each
let step = 0
let k = 1
while k < periods
  let step = step + (held_2[k] - held_1[k]) / (periods - 1)
  let k = k + 1
end
let code = step / 32

* shifts of the held value against the reference period
let shift_p = vector(8) * 0
let shift_n = vector(8) * 0
let level = 1
while level < 8
  let shift_p[level] = (held_1[level + 1] - held_1[1]) / code
  let shift_n[level] = (held_1[level + 8] - held_1[1]) / code
  let value = shift_p[level]
  echo "shift_p_{$&level}_codes = $&value"
  let value = shift_n[level]
  echo "shift_n_{$&level}_codes = $&value"
  let level = level + 1
end

* every pair of levels together, and the widest gap between neighbours
let combined = vector(64)
let a = 0
while a < 8
  let b = 0
  while b < 8
    let combined[8 * a + b] = shift_p[a] + shift_n[b]
    let b = b + 1
  end
  let a = a + 1
end
let span = vecmax(combined) - vecmin(combined)
let widest = 0
let i = 0
while i < 64
  let gap = combined - combined[i]
  let gap = gap + (gap le 0) * 1e3
  let nearest = vecmin(gap)
  if nearest < 1e2
    if nearest > widest
      let widest = nearest
    end
  end
  let i = i + 1
end
echo "span_codes = $&span"
echo "largest_step_codes = $&widest"

* Settling: the bottom plate at the hold edge against level k/8 of its own
* string, in codes through each side's level 7 shift.
let per_volt_p = abs(shift_p[7] / (bot_p[8] - low[8]))
let per_volt_n = abs(shift_n[7] / (bot_n[15] - low[15]))
let settle = abs(bot_p[1] - low[1]) * per_volt_p
let settle_n = abs(bot_n[1] - low[1]) * per_volt_n
if settle_n > settle
  let settle = settle_n
end
let level = 1
while level < 8
  let k = level + 1
  let error = abs(bot_p[k] - low[k] - level / 8 * (head_p[k] - low[k])) * per_volt_p
  if error > settle
    let settle = error
  end
  let k = level + 8
  let error = abs(bot_n[k] - low[k] - level / 8 * (head_n[k] - low[k])) * per_volt_n
  if error > settle
    let settle = error
  end
  let level = level + 1
end
echo "settle_error_codes = $&settle"

* Idle current of both copies, read once the string has discharged after
* the last dithered sample. Its junctions to the n-well draw from vdd while
* the taps fall, for about 100 ns.
let from_idle = last + 12 * tc
let to_idle   = last + 17 * tc
meas tran idle_vdd avg i(vm_idle_vdd) from=$&from_idle to=$&to_idle
meas tran idle_refh avg i(vm_idle_refh) from=$&from_idle to=$&to_idle
let idle = (abs(idle_vdd) + abs(idle_refh)) * 1e9
echo "idle_current_na = $&idle"

* Device voltages of both instances. Each device is listed as drain, gate
* and source, in the order of ip/sar_dither.spice.
set devices = (
+ en_b en vdd         en_b en vss
+ gate2_b sel2 vdd    gate2_b sel2 vss    gate2 vdd sel2    gate2 vss sel2
+ gate1_b sel1 vdd    gate1_b sel1 vss    gate1 vdd sel1    gate1 vss sel1
+ gate0_b sel0 vdd    gate0_b sel0 vss    gate0 vdd sel0    gate0 vss sel0
+ head en_b vrefh
+ pair0 gate0_b vrefl  pair0 gate0 vrefl  pair0 gate0 tap1   pair0 gate0_b tap1
+ pair1 gate0_b tap2   pair1 gate0 tap2   pair1 gate0 tap3   pair1 gate0_b tap3
+ pair2 gate0_b tap4   pair2 gate0 tap4   pair2 gate0 tap5   pair2 gate0_b tap5
+ pair3 gate0_b tap6   pair3 gate0 tap6   pair3 gate0 tap7   pair3 gate0_b tap7
+ quad0 gate1_b pair0  quad0 gate1 pair0  quad0 gate1 pair1  quad0 gate1_b pair1
+ quad1 gate1_b pair2  quad1 gate1 pair2  quad1 gate1 pair3  quad1 gate1_b pair3
+ bot gate2_b quad0    bot gate2 quad0    bot gate2 quad1    bot gate2_b quad1 )
let oxide = 0
let channel = 0
foreach side p n
  foreach node $nodes
    let node_$node = v(xadc.xdither_{$side}.$node)
  end
  let node_sel2  = v(dith_{$side}2)
  let node_sel1  = v(dith_{$side}1)
  let node_sel0  = v(dith_{$side}0)
  let node_en    = v(dith_en)
  let node_vrefh = v(vrefh)
  let node_vrefl = v(vrefl)
  let node_vdd   = v(vdd)
  let node_vss   = 0 * time
  let index = 1
  while index < $#devices
    set drain = $devices[$&index]
    let index = index + 1
    set gate = $devices[$&index]
    let index = index + 1
    set source = $devices[$&index]
    let index = index + 1
    let gate_source  = vecmax(abs(node_$gate - node_$source))
    let gate_drain   = vecmax(abs(node_$gate - node_$drain))
    let drain_source = vecmax(abs(node_$drain - node_$source))
    if gate_source > oxide
      let oxide = gate_source
      set oxide_at = "$side {$gate} to {$source}"
    end
    if gate_drain > oxide
      let oxide = gate_drain
      set oxide_at = "$side {$gate} to {$drain}"
    end
    if drain_source > channel
      let channel = drain_source
      set channel_at = "$side {$drain} to {$source}"
    end
  end
end
echo "largest oxide voltage on $oxide_at, largest channel voltage on $channel_at"
echo "oxide_max_v = $&oxide"
echo "channel_max_v = $&channel"
.endc

.end
