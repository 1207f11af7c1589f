model characterisation, comparator noise at the top plates
* ------------------------------------------------------------------------------
* model_noise.spice  comparator noise density from .noise
* ------------------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the noise figure is an estimate. A transient of this bench
* gives T_int, the time from the internal clock edge that starts the
* preamplifier until the mean of its outputs has fallen to half the supply.
* The preamplifier is then held with the clock high and its outputs partway
* down, .noise gives the input-referred density, and the characterisation
* integrates it from 1 kHz up to 1/(2 T_int). The density stays referred to
* the comparator inputs, which are the top plates.

.param noise_mode  = 0
.param clk_initial = 'noise_mode * vdd'
.param r_hold      = 'noise_mode > 0.5 ? 100 : 1e12'
.param period      = 31.25n
.param edge        = 100p
.param t_first     = 5n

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

Xarray_p   inp  plate  cap_cmim w=1.15u l=1.15u m=1120
Xarray_n   inn  plate  cap_cmim w=1.15u l=1.15u m=1120
Rplate     refl_src  plate  5

* The source resistors are noiseless because a held plate sees no resistor
* while converting. Its sampled kT/C noise is budgeted apart.
Vcm      common  0       'vcm'
Vdiff    src_p   common  dc 0 ac 1
Rsrc_p   src_p   inp     10  noisy=0
Rsrc_n   common  inn     10  noisy=0

* ------------------------------------------------------------------------------
* Clock and logic
* ------------------------------------------------------------------------------

Vclk     clk_src  0  pulse('clk_initial' 'vdd' 't_first' 'edge' 'edge' 'period/2-edge' 'period')
Rclk     clk_src  clk_in  100
Xclk_buf clk      clk_in  vdd  0  sg13g2_buf_4

Vreset   reset_src  0  pwl(0 0 1n 0 '1n+edge' 'vdd')
Rreset   reset_src  reset_in  100
Xrst_buf reset_b    reset_in  vdd  0  sg13g2_buf_1

Xinj_p1  inj_p1  vdd  vdd  0  sg13g2_buf_1
Xinj_p0  inj_p0  vdd  vdd  0  sg13g2_buf_1
Xinj_n1  inj_n1  0    vdd  0  sg13g2_buf_1
Xinj_n0  inj_n0  0    vdd  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Comparator and its flip-flop load
* ------------------------------------------------------------------------------

Xdut     inp inn clk comp inj_p1 inj_p0 inj_n1 inj_n0 vrefh vrefl vdd 0  sar_core

* Start the output latch low and keep the flip-flop in reset through the
* operating point, which can stall with either left to settle.
.nodeset v(xdut.q)=0 v(xdut.qb)='vdd'

Xcap_inv clk_capture  clk  vdd  0  sg13g2_inv_1
Xcap_ff  q  q_n  clk_capture  comp  reset_b  vdd  0  sg13g2_dfrbp_1

* Hold the preamplifier outputs at three quarters of the supply, halfway
* through their fall, only for the noise operating point. The resistors are
* noiseless because the outputs are bare capacitance while integrating.
Vhold    hold  0         '0.75 * vdd'
Rhold_n  hold  xdut.dn   'r_hold'  noisy=0
Rhold_p  hold  xdut.dp   'r_hold'  noisy=0

* ------------------------------------------------------------------------------
* Integration time and noise density
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(xdut.clki) v(xdut.dn) v(xdut.dp)

tran 5p 20n
wrdata integration.txt v(xdut.clki) v(xdut.dn) v(xdut.dp)

alterparam noise_mode = 1
reset
op
wrdata operating_point.txt v(xdut.clki) v(xdut.dn) v(xdut.dp)
noise v(xdut.dn, xdut.dp) Vdiff dec 20 1k 100g
setplot noise1
wrdata density.txt inoise_spectrum
.endc

.end