sampling switch tracking of full-scale steps
* ------------------------------------------------------------------------------
* switch_tracking.spice  switch settling onto the held top plate
* ------------------------------------------------------------------------------

.include $ROOT/ip/sar_adc.spice

* clock cycle, edge, first sampling edge and conversion period
.param tc      = 31.25n
.param edge    = 100p
.param t0      = 20n
.param per     = '32*tc'
.param t_rise  = 't0 + per + 6*tc'
.param t_fall  = 't0 + 2*per + 6*tc'
.param lsb     = 1.76m

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdd      vdd       0  'vdd'
Vrefl    refl_src  0  'vrefl'
Rrefl    refl_src  vrefl  2

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

* The first period samples the low level onto plates that already hold it.
* The input steps to the other end of the span while the switch is open, so
* the next two closings each meet a full-scale step, rising and then falling.
Vsrc     src   0  pwl(0 'vcm-0.45'
+ 'per/2'       'vcm-0.45'   'per/2+edge'      'vcm+0.45'
+ 'per+per/2'   'vcm+0.45'   'per+per/2+edge'  'vcm-0.45')
Rsrc     src   vin  50

* ------------------------------------------------------------------------------
* Sample clock
* ------------------------------------------------------------------------------

Vsample  sample_src  0  pulse(0 'vdd' 't0' 'edge' 'edge' '6*tc-edge' 'per')
Rsample  sample_src  sample_in  100
Xbuf     sample      sample_in  vdd 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Switch and top-plate load
* ------------------------------------------------------------------------------

Xdut     vin  top  sample  vdd  0  sar_bootstrap

* one side's array, bottom plates held at the low reference
Xarray   top  plate  cap_cmim w=1.15u l=1.15u m=1180
Rplate   refl_src  plate  5

.ic v(top)='vcm-0.45'

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.save v(src) v(vin) v(top) v(sample)
.tran 100p '3*per'

* error 187.5 ns after each closing, and the time to come within 0.25 LSB
.meas tran top_rise  find v(top) at='t_rise'
.meas tran src_rise  find v(src) at='t_rise'
.meas tran top_fall  find v(top) at='t_fall'
.meas tran src_fall  find v(src) at='t_fall'
.meas tran rise_error_lsb  param='abs(top_rise - src_rise) / lsb'
.meas tran fall_error_lsb  param='abs(top_fall - src_fall) / lsb'
.meas tran track_error_lsb param='max(rise_error_lsb, fall_error_lsb)'

.meas tran rise_settle trig v(sample) val='vdd/2' rise=2 targ v(top) val='vcm+0.45-0.25*lsb' rise=1
.meas tran fall_settle trig v(sample) val='vdd/2' rise=3 targ v(top) val='vcm-0.45+0.25*lsb' fall=1
.meas tran rise_settle_ns param='rise_settle * 1e9'
.meas tran fall_settle_ns param='fall_settle * 1e9'

.end
