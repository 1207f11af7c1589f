comparator decision time and trip point
* ------------------------------------------------------------------------------
* comparator.spice  comparator trip point and decision time
* ------------------------------------------------------------------------------

.include $ROOT/ip/sar_adc.spice

.param vd          = 0
.param preset_high = 0
.param period      = 31.25n
.param edge        = 100p
.param t_open      = 1n
.param t_preset    = 2n
.param t_first     = 5n
.param t_restore   = 't_first + period/2 + 1n'
.param before_p    = '(1 - preset_high) * vdd'
.param before_n    = 'preset_high * vdd'

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdd      vdd       0  'vdd'
Vrefh    refh_src  0  'vrefh'
Vrefl    refl_src  0  'vrefl'
Rrefh    refh_src  vrefh  2
Rrefl    refl_src  vrefl  2

* ------------------------------------------------------------------------------
* Held top plates
* ------------------------------------------------------------------------------

* rest of each side's array, bottom plates held at the low reference
Xarray_p   inp  plate  cap_cmim w=1.15u l=1.15u m=1120
Xarray_n   inn  plate  cap_cmim w=1.15u l=1.15u m=1120
Rplate     refl_src  plate  5

* input difference sampled onto the plates, the switch opens before any decision
Vsrc_p   src_p  0  'vcm + vd/2'
Vsrc_n   src_n  0  'vcm - vd/2'
Rsrc_p   src_p  in_p  500
Rsrc_n   src_n  in_n  500

* Bench switches carry no mismatch, so only the comparator sets the trip
* point. They are NMOS alone because a transmission gate here stalled the
* operating point in some mismatch samples.
Xsw_p    inp  sample  in_p  0  sg13_lv_nmos  w=4u  l=0.13u  ng=1  mm_ok=0
Xsw_n    inn  sample  in_n  0  sg13_lv_nmos  w=4u  l=0.13u  ng=1  mm_ok=0

* ------------------------------------------------------------------------------
* Clock and logic
* ------------------------------------------------------------------------------

Vclk     clk_src  0  pulse(0 'vdd' 't_first' 'edge' 'edge' 'period/2-edge' 'period')
Rclk     clk_src  clk_in  100
Xclk_buf clk      clk_in  vdd  0  sg13g2_buf_4

Vsample  sample_src  0  pwl(0 'vdd' 't_open' 'vdd' 't_open+edge' 0)
Rsample  sample_src  sample_in  100
Xsam_buf sample    sample_in  vdd  0  sg13g2_buf_1

Vreset   reset_src  0  pwl(0 0 't_open' 0 't_open+edge' 'vdd')
Rreset   reset_src  reset_in  100
Xrst_buf reset_b    reset_in  vdd  0  sg13g2_buf_1

* Injection samples in its balanced state (X high, Y low), moves to both low
* or both high for the preset decision and returns before the decision cycle.
Vinj_p1  inj_p1_src  0  pwl(0 0     't_preset' 0     't_preset+edge' 'before_p' 't_restore' 'before_p' 't_restore+edge' 0)
Vinj_p0  inj_p0_src  0  pwl(0 'vdd' 't_preset' 'vdd' 't_preset+edge' 'before_p' 't_restore' 'before_p' 't_restore+edge' 'vdd')
Vinj_n1  inj_n1_src  0  pwl(0 'vdd' 't_preset' 'vdd' 't_preset+edge' 'before_n' 't_restore' 'before_n' 't_restore+edge' 'vdd')
Vinj_n0  inj_n0_src  0  pwl(0 0     't_preset' 0     't_preset+edge' 'before_n' 't_restore' 'before_n' 't_restore+edge' 0)
Rinj_p1  inj_p1_src  inj_p1_in  100
Rinj_p0  inj_p0_src  inj_p0_in  100
Rinj_n1  inj_n1_src  inj_n1_in  100
Rinj_n0  inj_n0_src  inj_n0_in  100
Xinj_p1  inj_p1  inj_p1_in  vdd  0  sg13g2_buf_1
Xinj_p0  inj_p0  inj_p0_in  vdd  0  sg13g2_buf_1
Xinj_n1  inj_n1  inj_n1_in  vdd  0  sg13g2_buf_1
Xinj_n0  inj_n0  inj_n0_in  vdd  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Comparator and its flip-flop load
* ------------------------------------------------------------------------------

Xdut     inp inn clk comp inj_p1 inj_p0 inj_n1 inj_n0 vrefh vrefl vdd 0  sar_core

* Hold the output latch low for the operating point, keep the flip-flop in
* reset through it and shunt every node with 1 TOhm. Without these some
* mismatch samples stalled the operating point. The shunt moves a held plate
* by less than 20 nV over a run.
.ic v(xdut.q)=0 v(xdut.qb)='vdd'
.options rshunt=1e12

* the decision is captured on the falling clock edge
Xcap_inv clk_capture  clk  vdd  0  sg13g2_inv_1
Xcap_ff  q  q_n  clk_capture  comp  reset_b  vdd  0  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Converter top plates for the input share
* ------------------------------------------------------------------------------

.include $ROOT/tb/top_plate_share.spice

* ------------------------------------------------------------------------------
* Trip point search and decisions
* ------------------------------------------------------------------------------

.control
save v(clk) v(comp)
let t_read = 36.25e-9 + 15e-9
let last   = 0
let t_stop = 36.25e-9 + 15.6e-9
let lsb    = 1.8 / 1024

* vectors made after the first analysis would vanish with its plot
let middle      = 0
let trip        = 0
let vd_test     = 0
let share       = 0
let low         = -30e-3
let high        =  30e-3
let step        = 0

* An input LSB reaches the comparator scaled by the sampled share of the top
* plates, so the overdrive is referred to the converter input through it.
alterparam share_network = 1
reset
ac lin 1 1meg 1meg
let share = 1 - real((v(xshare.top_p) - v(xshare.top_n)) / (v(share_inp) - v(share_inn)))
echo "share $&share" > share.txt
alterparam share_network = 0

* bisection on the decision of the second cycle, always after a low preset
echo "vd decision" > search.txt
while step < 15
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 100p $&t_read
  let last = length(time) - 1
  if v(comp)[last] > v(clk)[last] / 2
    echo "$&middle 1" >> search.txt
    let high = middle
  else
    echo "$&middle 0" >> search.txt
    let low = middle
  end
  let step = step + 1
end
let trip = (low + high) / 2

* half an input LSB above the trip point, from a low preset
let vd_test = trip + share * lsb / 2
echo "edge vd" > overdrive.txt
echo "rise $&vd_test" >> overdrive.txt
alterparam vd = $&vd_test
alterparam preset_high = 0
reset
tran 20p $&t_stop
wrdata decision_rise.txt v(clk) v(comp)

* half an input LSB below, from a high preset
let vd_test = trip - share * lsb / 2
echo "fall $&vd_test" >> overdrive.txt
alterparam vd = $&vd_test
alterparam preset_high = 1
reset
tran 20p $&t_stop
wrdata decision_fall.txt v(clk) v(comp)
.endc

.end
