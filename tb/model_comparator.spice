model characterisation, comparator trip point and decision times
* ------------------------------------------------------------------------------
* model_comparator.spice  trip point and decision time against overdrive
* ------------------------------------------------------------------------------

.param vd          = 0
.param preset_high = 0
.param period      = 31.25n
.param edge        = 100p
.param t_open      = 1n
.param t_preset    = 2n
.param t_first     = 5n
.param t_restore   = 't_first + period/2 + 1n'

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

* Rest of each side's array, bottom plates held at the low reference, and a
* 96-unit part of it that a buffer lifts on one side for the first decision.
* That presets the output latch with about 90 mV of the other sign. It rises
* 3 ns before the first clock edge, because a lift on that edge reached the
* core after the decision at ss, -40 C, and it falls back after the clock
* does, so the held difference is restored before the decision under test.
Xarray_p   inp  plate      cap_cmim w=1.15u l=1.15u m=1024
Xarray_n   inn  plate      cap_cmim w=1.15u l=1.15u m=1024
Xpreset_p  inp  preset_p   cap_cmim w=1.15u l=1.15u m=96
Xpreset_n  inn  preset_n   cap_cmim w=1.15u l=1.15u m=96
Rplate     refl_src  plate  5

* input difference sampled onto the plates, the switch opens before any decision
Vsrc_p   src_p  0  'vcm + vd/2'
Vsrc_n   src_n  0  'vcm - vd/2'
Rsrc_p   src_p  in_p  500
Rsrc_n   src_n  in_n  500

* Bench switches carry no mismatch, so only the comparator sets the trip
* point. NMOS alone, as a transmission gate here stalled the operating point.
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

Vreset   reset_src  0  pwl(0 0 1n 0 '1n+edge' 'vdd')
Rreset   reset_src  reset_in  100
Xrst_buf reset_b    reset_in  vdd  0  sg13g2_buf_1

Vpre_p   pre_p_src  0  pwl(0 0 't_preset' 0 't_preset+edge' 'preset_high * vdd' 't_restore' 'preset_high * vdd' 't_restore+edge' 0)
Vpre_n   pre_n_src  0  pwl(0 0 't_preset' 0 't_preset+edge' '(1 - preset_high) * vdd' 't_restore' '(1 - preset_high) * vdd' 't_restore+edge' 0)
Rpre_p   pre_p_src  pre_p_in  100
Rpre_n   pre_n_src  pre_n_in  100
Xpre_p   preset_p   pre_p_in  vdd  0  sg13g2_buf_1
Xpre_n   preset_n   pre_n_in  vdd  0  sg13g2_buf_1

* injection held in its sampling state, X at +1 and Y at -1
Xinj_p1  inj_p1  0    vdd  0  sg13g2_buf_1
Xinj_p0  inj_p0  vdd  vdd  0  sg13g2_buf_1
Xinj_n1  inj_n1  vdd  vdd  0  sg13g2_buf_1
Xinj_n0  inj_n0  0    vdd  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Comparator and its flip-flop load
* ------------------------------------------------------------------------------

Xdut     inp inn clk comp inj_p1 inj_p0 inj_n1 inj_n0 vrefh vrefl vdd 0  sar_core

* Hold the output latch low for the operating point, keep the flip-flop in
* reset through it and shunt every node with 1 TOhm, as in the comparator
* bench, where some mismatch samples stalled the operating point without them.
.ic v(xdut.q)=0 v(xdut.qb)='vdd'
.options rshunt=1e12

Xcap_inv clk_capture  clk  vdd  0  sg13g2_inv_1
Xcap_ff  q  q_n  clk_capture  comp  reset_b  vdd  0  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Trip point search and decision times
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk comp inp inn

let t_read  = 36.25e-9 + 15e-9
let t_stop  = 36.25e-9 + 15.6e-9
let last    = 0
let middle  = 0
let trip    = 0
let low     = -30e-3
let high    =  30e-3
let step    = 0
let vd_test = 0
let count   = 0

* bisection on the second decision, always after a low preset
while step < 15
  let middle = (low + high) / 2
  alterparam vd = $&middle
  alterparam preset_high = 0
  reset
  tran 100p $&t_read
  set index = "$&step"
  wrdata search_{$index}.txt clk comp inp inn
  let last = length(time) - 1
  if v(comp)[last] > v(clk)[last] / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = (low + high) / 2

* each overdrive both ways, each from the other preset
echo "index overdrive" > overdrives.txt
foreach overdrive 0.1e-3 0.3e-3 1e-3 3e-3 10e-3 50e-3
  set index = "$&count"
  echo "$index $overdrive" >> overdrives.txt

  let vd_test = trip + $overdrive
  alterparam vd = $&vd_test
  alterparam preset_high = 0
  reset
  tran 20p $&t_stop
  wrdata decision_{$index}_rise.txt clk comp inp inn

  let vd_test = trip - $overdrive
  alterparam vd = $&vd_test
  alterparam preset_high = 1
  reset
  tran 20p $&t_stop
  wrdata decision_{$index}_fall.txt clk comp inp inn

  let count = count + 1
end
.endc

.end
