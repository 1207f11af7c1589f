* ------------------------------------------------------------------------------
* sampler_patterns.spice  input and bit sources of the sampler bench
* ------------------------------------------------------------------------------

* Written by scripts/sampler_patterns.py; edit that script, not this file.
* Period 0 warms up, periods 1 to 22 are read for linearity and
* periods 23 to 29 take the start-up patterns.

.param periods      = 30
.param read_periods = 22
.csparam periods      = 'periods'
.csparam read_periods = 'read_periods'

* The held top plates float, which leaves the operating point singular;
* they start at the first level, as if that level had been sampled before.
.ic v(xadc.top_p)='vcm-0.450' v(xadc.top_n)='vcm+0.450'

Vsrc_p src_p 0 pwl(
+ 0.0000n 'vcm-0.450'  270.0000n 'vcm-0.450'  270.1000n 'vcm+0.450'  582.5000n 'vcm+0.450'
+ 582.6000n 'vcm-0.450'  895.0000n 'vcm-0.450'  895.1000n 'vcm+0.025'  1207.5000n 'vcm+0.025'
+ 1207.6000n 'vcm+0.450'  1520.0000n 'vcm+0.450'  1520.1000n 'vcm-0.025'  1832.5000n 'vcm-0.025'
+ 1832.6000n 'vcm-0.400'  2145.0000n 'vcm-0.400'  2145.1000n 'vcm-0.350'  2457.5000n 'vcm-0.350'
+ 2457.6000n 'vcm-0.300'  2770.0000n 'vcm-0.300'  2770.1000n 'vcm-0.250'  3082.5000n 'vcm-0.250'
+ 3082.6000n 'vcm-0.200'  3395.0000n 'vcm-0.200'  3395.1000n 'vcm-0.150'  3707.5000n 'vcm-0.150'
+ 3707.6000n 'vcm-0.100'  4020.0000n 'vcm-0.100'  4020.1000n 'vcm-0.050'  4332.5000n 'vcm-0.050'
+ 4332.6000n 'vcm+0.000'  4645.0000n 'vcm+0.000'  4645.1000n 'vcm+0.050'  4957.5000n 'vcm+0.050'
+ 4957.6000n 'vcm+0.100'  5270.0000n 'vcm+0.100'  5270.1000n 'vcm+0.150'  5582.5000n 'vcm+0.150'
+ 5582.6000n 'vcm+0.200'  5895.0000n 'vcm+0.200'  5895.1000n 'vcm+0.250'  6207.5000n 'vcm+0.250'
+ 6207.6000n 'vcm+0.300'  6520.0000n 'vcm+0.300'  6520.1000n 'vcm+0.350'  6832.5000n 'vcm+0.350'
+ 6832.6000n 'vcm+0.400'  7145.0000n 'vcm+0.400'  7145.1000n 'vcm+0.000'  7770.0000n 'vcm+0.000'
+ 7770.1000n 'vcm+0.450'  8395.0000n 'vcm+0.450'  8395.1000n 'vcm-0.450')

Vsrc_n src_n 0 pwl(
+ 0.0000n 'vcm+0.450'  270.0000n 'vcm+0.450'  270.1000n 'vcm-0.450'  582.5000n 'vcm-0.450'
+ 582.6000n 'vcm+0.450'  895.0000n 'vcm+0.450'  895.1000n 'vcm-0.025'  1207.5000n 'vcm-0.025'
+ 1207.6000n 'vcm-0.450'  1520.0000n 'vcm-0.450'  1520.1000n 'vcm+0.025'  1832.5000n 'vcm+0.025'
+ 1832.6000n 'vcm+0.400'  2145.0000n 'vcm+0.400'  2145.1000n 'vcm+0.350'  2457.5000n 'vcm+0.350'
+ 2457.6000n 'vcm+0.300'  2770.0000n 'vcm+0.300'  2770.1000n 'vcm+0.250'  3082.5000n 'vcm+0.250'
+ 3082.6000n 'vcm+0.200'  3395.0000n 'vcm+0.200'  3395.1000n 'vcm+0.150'  3707.5000n 'vcm+0.150'
+ 3707.6000n 'vcm+0.100'  4020.0000n 'vcm+0.100'  4020.1000n 'vcm+0.050'  4332.5000n 'vcm+0.050'
+ 4332.6000n 'vcm+0.000'  4645.0000n 'vcm+0.000'  4645.1000n 'vcm-0.050'  4957.5000n 'vcm-0.050'
+ 4957.6000n 'vcm-0.100'  5270.0000n 'vcm-0.100'  5270.1000n 'vcm-0.150'  5582.5000n 'vcm-0.150'
+ 5582.6000n 'vcm-0.200'  5895.0000n 'vcm-0.200'  5895.1000n 'vcm-0.250'  6207.5000n 'vcm-0.250'
+ 6207.6000n 'vcm-0.300'  6520.0000n 'vcm-0.300'  6520.1000n 'vcm-0.350'  6832.5000n 'vcm-0.350'
+ 6832.6000n 'vcm-0.400'  7145.0000n 'vcm-0.400'  7145.1000n 'vcm+0.000'  7770.0000n 'vcm+0.000'
+ 7770.1000n 'vcm-0.450'  8395.0000n 'vcm-0.450'  8395.1000n 'vcm+0.450')

Vbit_p11 bit_p11_src 0 pwl(
+ 0.0000n 'vdd'  270.0000n 'vdd'  270.1000n 0  316.8750n 0
+ 316.9750n 'vdd'  895.0000n 'vdd'  895.1000n 0  941.8750n 0
+ 941.9750n 'vdd'  1832.5000n 'vdd'  1832.6000n 0  1879.3750n 0
+ 1879.4750n 'vdd'  2145.0000n 'vdd'  2145.1000n 0  2191.8750n 0
+ 2191.9750n 'vdd'  2457.5000n 'vdd'  2457.6000n 0  2504.3750n 0
+ 2504.4750n 'vdd'  2770.0000n 'vdd'  2770.1000n 0  2816.8750n 0
+ 2816.9750n 'vdd'  3082.5000n 'vdd'  3082.6000n 0  3129.3750n 0
+ 3129.4750n 'vdd'  3395.0000n 'vdd'  3395.1000n 0  3441.8750n 0
+ 3441.9750n 'vdd'  3707.5000n 'vdd'  3707.6000n 0  3754.3750n 0
+ 3754.4750n 'vdd'  4020.0000n 'vdd'  4020.1000n 0  4066.8750n 0
+ 4066.9750n 'vdd'  4332.5000n 'vdd'  4332.6000n 0  4379.3750n 0
+ 4379.4750n 'vdd'  7770.0000n 'vdd'  7770.1000n 0  7816.8750n 0
+ 7816.9750n 'vdd'  8707.5000n 'vdd'  8707.6000n 0  8754.3750n 0
+ 8754.4750n 'vdd'  9020.0000n 'vdd'  9020.1000n 0  9066.8750n 0
+ 9066.9750n 'vdd'  9332.5000n 'vdd'  9332.6000n 0  9379.3750n 0
+ 9379.4750n 'vdd')
Rbit_p11 bit_p11_src bit_p11_in 100
Xbuf_p11 dac_p11 bit_p11_in vdd 0 sg13g2_buf_4

Vbit_n11 bit_n11_src 0 pwl(
+ 0.0000n 0  270.0000n 0  270.1000n 'vdd'  316.8750n 'vdd'
+ 316.9750n 0  895.0000n 0  895.1000n 'vdd'  941.8750n 'vdd'
+ 941.9750n 0  1832.5000n 0  1832.6000n 'vdd'  1879.3750n 'vdd'
+ 1879.4750n 0  2145.0000n 0  2145.1000n 'vdd'  2191.8750n 'vdd'
+ 2191.9750n 0  2457.5000n 0  2457.6000n 'vdd'  2504.3750n 'vdd'
+ 2504.4750n 0  2770.0000n 0  2770.1000n 'vdd'  2816.8750n 'vdd'
+ 2816.9750n 0  3082.5000n 0  3082.6000n 'vdd'  3129.3750n 'vdd'
+ 3129.4750n 0  3395.0000n 0  3395.1000n 'vdd'  3441.8750n 'vdd'
+ 3441.9750n 0  3707.5000n 0  3707.6000n 'vdd'  3754.3750n 'vdd'
+ 3754.4750n 0  4020.0000n 0  4020.1000n 'vdd'  4066.8750n 'vdd'
+ 4066.9750n 0  4332.5000n 0  4332.6000n 'vdd'  4379.3750n 'vdd'
+ 4379.4750n 0  7770.0000n 0  7770.1000n 'vdd'  7816.8750n 'vdd'
+ 7816.9750n 0  8707.5000n 0  8707.6000n 'vdd'  8754.3750n 'vdd'
+ 8754.4750n 0  9020.0000n 0  9020.1000n 'vdd'  9066.8750n 'vdd'
+ 9066.9750n 0  9332.5000n 0  9332.6000n 'vdd'  9379.3750n 'vdd'
+ 9379.4750n 0)
Rbit_n11 bit_n11_src bit_n11_in 100
Xbuf_n11 dac_n11 bit_n11_in vdd 0 sg13g2_buf_4

Vbit_p10 bit_p10_src 0 pwl(
+ 0.0000n 0  7191.8750n 0  7191.9750n 'vdd'  7410.6250n 'vdd'
+ 7410.7250n 0)
Rbit_p10 bit_p10_src bit_p10_in 100
Xbuf_p10 dac_p10 bit_p10_in vdd 0 sg13g2_buf_4

Vbit_n10 bit_n10_src 0 pwl(
+ 0.0000n 'vdd'  7191.8750n 'vdd'  7191.9750n 0  7410.6250n 0
+ 7410.7250n 'vdd')
Rbit_n10 bit_n10_src bit_n10_in 100
Xbuf_n10 dac_n10 bit_n10_in vdd 0 sg13g2_buf_4

Vbit_p9 bit_p9_src 0 pwl(
+ 0.0000n 0  7191.8750n 0  7191.9750n 'vdd'  7410.6250n 'vdd'
+ 7410.7250n 0)
Rbit_p9 bit_p9_src bit_p9_in 100
Xbuf_p9 dac_p9 bit_p9_in vdd 0 sg13g2_buf_4

Vbit_n9 bit_n9_src 0 pwl(
+ 0.0000n 'vdd'  7191.8750n 'vdd'  7191.9750n 0  7410.6250n 0
+ 7410.7250n 'vdd')
Rbit_n9 bit_n9_src bit_n9_in 100
Xbuf_n9 dac_n9 bit_n9_in vdd 0 sg13g2_buf_4

Vbit_p8 bit_p8_src 0 pwl(
+ 0.0000n 'vdd'  223.1250n 'vdd'  223.2250n 0  316.8750n 0
+ 316.9750n 'vdd'  535.6250n 'vdd'  535.7250n 0  629.3750n 0
+ 629.4750n 'vdd'  848.1250n 'vdd'  848.2250n 0  941.8750n 0
+ 941.9750n 'vdd'  1160.6250n 'vdd'  1160.7250n 0  1254.3750n 0
+ 1254.4750n 'vdd'  1473.1250n 'vdd'  1473.2250n 0  1566.8750n 0
+ 1566.9750n 'vdd'  1785.6250n 'vdd'  1785.7250n 0  1879.3750n 0
+ 1879.4750n 'vdd'  2098.1250n 'vdd'  2098.2250n 0  2191.8750n 0
+ 2191.9750n 'vdd'  2410.6250n 'vdd'  2410.7250n 0  2504.3750n 0
+ 2504.4750n 'vdd'  2723.1250n 'vdd'  2723.2250n 0  2816.8750n 0
+ 2816.9750n 'vdd'  3035.6250n 'vdd'  3035.7250n 0  3129.3750n 0
+ 3129.4750n 'vdd'  3348.1250n 'vdd'  3348.2250n 0  3441.8750n 0
+ 3441.9750n 'vdd'  3660.6250n 'vdd'  3660.7250n 0  3754.3750n 0
+ 3754.4750n 'vdd'  3973.1250n 'vdd'  3973.2250n 0  4066.8750n 0
+ 4066.9750n 'vdd'  4285.6250n 'vdd'  4285.7250n 0  4379.3750n 0
+ 4379.4750n 'vdd'  4598.1250n 'vdd'  4598.2250n 0  4691.8750n 0
+ 4691.9750n 'vdd'  4910.6250n 'vdd'  4910.7250n 0  5004.3750n 0
+ 5004.4750n 'vdd'  5223.1250n 'vdd'  5223.2250n 0  5316.8750n 0
+ 5316.9750n 'vdd'  5535.6250n 'vdd'  5535.7250n 0  5629.3750n 0
+ 5629.4750n 'vdd'  5848.1250n 'vdd'  5848.2250n 0  5941.8750n 0
+ 5941.9750n 'vdd'  6160.6250n 'vdd'  6160.7250n 0  6254.3750n 0
+ 6254.4750n 'vdd'  6473.1250n 'vdd'  6473.2250n 0  6566.8750n 0
+ 6566.9750n 'vdd'  6785.6250n 'vdd'  6785.7250n 0  6879.3750n 0
+ 6879.4750n 'vdd'  7098.1250n 'vdd'  7098.2250n 0  7191.8750n 0
+ 7191.9750n 'vdd'  7410.6250n 'vdd'  7410.7250n 0  7816.8750n 0
+ 7816.9750n 'vdd'  8035.6250n 'vdd'  8035.7250n 0  8129.3750n 0
+ 8129.4750n 'vdd'  8348.1250n 'vdd'  8348.2250n 0  8441.8750n 0
+ 8441.9750n 'vdd'  8660.6250n 'vdd'  8660.7250n 0  8754.3750n 0
+ 8754.4750n 'vdd'  8973.1250n 'vdd'  8973.2250n 0  9066.8750n 0
+ 9066.9750n 'vdd'  9285.6250n 'vdd'  9285.7250n 0  9379.3750n 0
+ 9379.4750n 'vdd')
Rbit_p8 bit_p8_src bit_p8_in 100
Xbuf_p8 dac_p8 bit_p8_in vdd 0 sg13g2_buf_4

Vbit_n8 bit_n8_src 0 pwl(
+ 0.0000n 0  223.1250n 0  223.2250n 'vdd'  316.8750n 'vdd'
+ 316.9750n 0  535.6250n 0  535.7250n 'vdd'  629.3750n 'vdd'
+ 629.4750n 0  848.1250n 0  848.2250n 'vdd'  941.8750n 'vdd'
+ 941.9750n 0  1160.6250n 0  1160.7250n 'vdd'  1254.3750n 'vdd'
+ 1254.4750n 0  1473.1250n 0  1473.2250n 'vdd'  1566.8750n 'vdd'
+ 1566.9750n 0  1785.6250n 0  1785.7250n 'vdd'  1879.3750n 'vdd'
+ 1879.4750n 0  2098.1250n 0  2098.2250n 'vdd'  2191.8750n 'vdd'
+ 2191.9750n 0  2410.6250n 0  2410.7250n 'vdd'  2504.3750n 'vdd'
+ 2504.4750n 0  2723.1250n 0  2723.2250n 'vdd'  2816.8750n 'vdd'
+ 2816.9750n 0  3035.6250n 0  3035.7250n 'vdd'  3129.3750n 'vdd'
+ 3129.4750n 0  3348.1250n 0  3348.2250n 'vdd'  3441.8750n 'vdd'
+ 3441.9750n 0  3660.6250n 0  3660.7250n 'vdd'  3754.3750n 'vdd'
+ 3754.4750n 0  3973.1250n 0  3973.2250n 'vdd'  4066.8750n 'vdd'
+ 4066.9750n 0  4285.6250n 0  4285.7250n 'vdd'  4379.3750n 'vdd'
+ 4379.4750n 0  4598.1250n 0  4598.2250n 'vdd'  4691.8750n 'vdd'
+ 4691.9750n 0  4910.6250n 0  4910.7250n 'vdd'  5004.3750n 'vdd'
+ 5004.4750n 0  5223.1250n 0  5223.2250n 'vdd'  5316.8750n 'vdd'
+ 5316.9750n 0  5535.6250n 0  5535.7250n 'vdd'  5629.3750n 'vdd'
+ 5629.4750n 0  5848.1250n 0  5848.2250n 'vdd'  5941.8750n 'vdd'
+ 5941.9750n 0  6160.6250n 0  6160.7250n 'vdd'  6254.3750n 'vdd'
+ 6254.4750n 0  6473.1250n 0  6473.2250n 'vdd'  6566.8750n 'vdd'
+ 6566.9750n 0  6785.6250n 0  6785.7250n 'vdd'  6879.3750n 'vdd'
+ 6879.4750n 0  7098.1250n 0  7098.2250n 'vdd'  7191.8750n 'vdd'
+ 7191.9750n 0  7410.6250n 0  7410.7250n 'vdd'  7816.8750n 'vdd'
+ 7816.9750n 0  8035.6250n 0  8035.7250n 'vdd'  8129.3750n 'vdd'
+ 8129.4750n 0  8348.1250n 0  8348.2250n 'vdd'  8441.8750n 'vdd'
+ 8441.9750n 0  8660.6250n 0  8660.7250n 'vdd'  8754.3750n 'vdd'
+ 8754.4750n 0  8973.1250n 0  8973.2250n 'vdd'  9066.8750n 'vdd'
+ 9066.9750n 0  9285.6250n 0  9285.7250n 'vdd'  9379.3750n 'vdd'
+ 9379.4750n 0)
Rbit_n8 bit_n8_src bit_n8_in 100
Xbuf_n8 dac_n8 bit_n8_in vdd 0 sg13g2_buf_4

Vbit_p7 bit_p7_src 0 pwl(
+ 0.0000n 0  223.1250n 0  223.2250n 'vdd'  316.8750n 'vdd'
+ 316.9750n 0  535.6250n 0  535.7250n 'vdd'  629.3750n 'vdd'
+ 629.4750n 0  848.1250n 0  848.2250n 'vdd'  941.8750n 'vdd'
+ 941.9750n 0  1160.6250n 0  1160.7250n 'vdd'  1254.3750n 'vdd'
+ 1254.4750n 0  1473.1250n 0  1473.2250n 'vdd'  1566.8750n 'vdd'
+ 1566.9750n 0  1785.6250n 0  1785.7250n 'vdd'  1879.3750n 'vdd'
+ 1879.4750n 0  2098.1250n 0  2098.2250n 'vdd'  2191.8750n 'vdd'
+ 2191.9750n 0  2410.6250n 0  2410.7250n 'vdd'  2504.3750n 'vdd'
+ 2504.4750n 0  2723.1250n 0  2723.2250n 'vdd'  2816.8750n 'vdd'
+ 2816.9750n 0  3035.6250n 0  3035.7250n 'vdd'  3129.3750n 'vdd'
+ 3129.4750n 0  3348.1250n 0  3348.2250n 'vdd'  3441.8750n 'vdd'
+ 3441.9750n 0  3660.6250n 0  3660.7250n 'vdd'  3754.3750n 'vdd'
+ 3754.4750n 0  3973.1250n 0  3973.2250n 'vdd'  4066.8750n 'vdd'
+ 4066.9750n 0  4285.6250n 0  4285.7250n 'vdd'  4379.3750n 'vdd'
+ 4379.4750n 0  4598.1250n 0  4598.2250n 'vdd'  4691.8750n 'vdd'
+ 4691.9750n 0  4910.6250n 0  4910.7250n 'vdd'  5004.3750n 'vdd'
+ 5004.4750n 0  5223.1250n 0  5223.2250n 'vdd'  5316.8750n 'vdd'
+ 5316.9750n 0  5535.6250n 0  5535.7250n 'vdd'  5629.3750n 'vdd'
+ 5629.4750n 0  5848.1250n 0  5848.2250n 'vdd'  5941.8750n 'vdd'
+ 5941.9750n 0  6160.6250n 0  6160.7250n 'vdd'  6254.3750n 'vdd'
+ 6254.4750n 0  6473.1250n 0  6473.2250n 'vdd'  6566.8750n 'vdd'
+ 6566.9750n 0  6785.6250n 0  6785.7250n 'vdd'  6879.3750n 'vdd'
+ 6879.4750n 0  7098.1250n 0  7098.2250n 'vdd'  7816.8750n 'vdd'
+ 7816.9750n 0  8035.6250n 0  8035.7250n 'vdd'  8129.3750n 'vdd'
+ 8129.4750n 0  8348.1250n 0  8348.2250n 'vdd'  8441.8750n 'vdd'
+ 8441.9750n 0  8660.6250n 0  8660.7250n 'vdd'  8754.3750n 'vdd'
+ 8754.4750n 0  8973.1250n 0  8973.2250n 'vdd'  9066.8750n 'vdd'
+ 9066.9750n 0  9285.6250n 0  9285.7250n 'vdd'  9379.3750n 'vdd'
+ 9379.4750n 0)
Rbit_p7 bit_p7_src bit_p7_in 100
Xbuf_p7 dac_p7 bit_p7_in vdd 0 sg13g2_buf_4

Vbit_n7 bit_n7_src 0 pwl(
+ 0.0000n 'vdd'  223.1250n 'vdd'  223.2250n 0  316.8750n 0
+ 316.9750n 'vdd'  535.6250n 'vdd'  535.7250n 0  629.3750n 0
+ 629.4750n 'vdd'  848.1250n 'vdd'  848.2250n 0  941.8750n 0
+ 941.9750n 'vdd'  1160.6250n 'vdd'  1160.7250n 0  1254.3750n 0
+ 1254.4750n 'vdd'  1473.1250n 'vdd'  1473.2250n 0  1566.8750n 0
+ 1566.9750n 'vdd'  1785.6250n 'vdd'  1785.7250n 0  1879.3750n 0
+ 1879.4750n 'vdd'  2098.1250n 'vdd'  2098.2250n 0  2191.8750n 0
+ 2191.9750n 'vdd'  2410.6250n 'vdd'  2410.7250n 0  2504.3750n 0
+ 2504.4750n 'vdd'  2723.1250n 'vdd'  2723.2250n 0  2816.8750n 0
+ 2816.9750n 'vdd'  3035.6250n 'vdd'  3035.7250n 0  3129.3750n 0
+ 3129.4750n 'vdd'  3348.1250n 'vdd'  3348.2250n 0  3441.8750n 0
+ 3441.9750n 'vdd'  3660.6250n 'vdd'  3660.7250n 0  3754.3750n 0
+ 3754.4750n 'vdd'  3973.1250n 'vdd'  3973.2250n 0  4066.8750n 0
+ 4066.9750n 'vdd'  4285.6250n 'vdd'  4285.7250n 0  4379.3750n 0
+ 4379.4750n 'vdd'  4598.1250n 'vdd'  4598.2250n 0  4691.8750n 0
+ 4691.9750n 'vdd'  4910.6250n 'vdd'  4910.7250n 0  5004.3750n 0
+ 5004.4750n 'vdd'  5223.1250n 'vdd'  5223.2250n 0  5316.8750n 0
+ 5316.9750n 'vdd'  5535.6250n 'vdd'  5535.7250n 0  5629.3750n 0
+ 5629.4750n 'vdd'  5848.1250n 'vdd'  5848.2250n 0  5941.8750n 0
+ 5941.9750n 'vdd'  6160.6250n 'vdd'  6160.7250n 0  6254.3750n 0
+ 6254.4750n 'vdd'  6473.1250n 'vdd'  6473.2250n 0  6566.8750n 0
+ 6566.9750n 'vdd'  6785.6250n 'vdd'  6785.7250n 0  6879.3750n 0
+ 6879.4750n 'vdd'  7098.1250n 'vdd'  7098.2250n 0  7816.8750n 0
+ 7816.9750n 'vdd'  8035.6250n 'vdd'  8035.7250n 0  8129.3750n 0
+ 8129.4750n 'vdd'  8348.1250n 'vdd'  8348.2250n 0  8441.8750n 0
+ 8441.9750n 'vdd'  8660.6250n 'vdd'  8660.7250n 0  8754.3750n 0
+ 8754.4750n 'vdd'  8973.1250n 'vdd'  8973.2250n 0  9066.8750n 0
+ 9066.9750n 'vdd'  9285.6250n 'vdd'  9285.7250n 0  9379.3750n 0
+ 9379.4750n 'vdd')
Rbit_n7 bit_n7_src bit_n7_in 100
Xbuf_n7 dac_n7 bit_n7_in vdd 0 sg13g2_buf_4

Vbit_p6 bit_p6_src 0 pwl(
+ 0.0000n 'vdd'  223.1250n 'vdd'  223.2250n 0  316.8750n 0
+ 316.9750n 'vdd'  535.6250n 'vdd'  535.7250n 0  629.3750n 0
+ 629.4750n 'vdd'  848.1250n 'vdd'  848.2250n 0  941.8750n 0
+ 941.9750n 'vdd'  1160.6250n 'vdd'  1160.7250n 0  1254.3750n 0
+ 1254.4750n 'vdd'  1473.1250n 'vdd'  1473.2250n 0  1566.8750n 0
+ 1566.9750n 'vdd'  1785.6250n 'vdd'  1785.7250n 0  1879.3750n 0
+ 1879.4750n 'vdd'  2098.1250n 'vdd'  2098.2250n 0  2191.8750n 0
+ 2191.9750n 'vdd'  2410.6250n 'vdd'  2410.7250n 0  2504.3750n 0
+ 2504.4750n 'vdd'  2723.1250n 'vdd'  2723.2250n 0  2816.8750n 0
+ 2816.9750n 'vdd'  3035.6250n 'vdd'  3035.7250n 0  3129.3750n 0
+ 3129.4750n 'vdd'  3348.1250n 'vdd'  3348.2250n 0  3441.8750n 0
+ 3441.9750n 'vdd'  3660.6250n 'vdd'  3660.7250n 0  3754.3750n 0
+ 3754.4750n 'vdd'  3973.1250n 'vdd'  3973.2250n 0  4066.8750n 0
+ 4066.9750n 'vdd'  4285.6250n 'vdd'  4285.7250n 0  4379.3750n 0
+ 4379.4750n 'vdd'  4598.1250n 'vdd'  4598.2250n 0  4691.8750n 0
+ 4691.9750n 'vdd'  4910.6250n 'vdd'  4910.7250n 0  5004.3750n 0
+ 5004.4750n 'vdd'  5223.1250n 'vdd'  5223.2250n 0  5316.8750n 0
+ 5316.9750n 'vdd'  5535.6250n 'vdd'  5535.7250n 0  5629.3750n 0
+ 5629.4750n 'vdd'  5848.1250n 'vdd'  5848.2250n 0  5941.8750n 0
+ 5941.9750n 'vdd'  6160.6250n 'vdd'  6160.7250n 0  6254.3750n 0
+ 6254.4750n 'vdd'  6473.1250n 'vdd'  6473.2250n 0  6566.8750n 0
+ 6566.9750n 'vdd'  6785.6250n 'vdd'  6785.7250n 0  6879.3750n 0
+ 6879.4750n 'vdd'  7098.1250n 'vdd'  7098.2250n 0  7191.8750n 0
+ 7191.9750n 'vdd'  7410.6250n 'vdd'  7410.7250n 0  7504.3750n 0
+ 7504.4750n 'vdd'  7723.1250n 'vdd'  7723.2250n 0  7816.8750n 0
+ 7816.9750n 'vdd'  8035.6250n 'vdd'  8035.7250n 0  8129.3750n 0
+ 8129.4750n 'vdd'  8348.1250n 'vdd'  8348.2250n 0  8441.8750n 0
+ 8441.9750n 'vdd'  8660.6250n 'vdd'  8660.7250n 0  8754.3750n 0
+ 8754.4750n 'vdd'  8973.1250n 'vdd'  8973.2250n 0  9066.8750n 0
+ 9066.9750n 'vdd'  9285.6250n 'vdd'  9285.7250n 0  9379.3750n 0
+ 9379.4750n 'vdd')
Rbit_p6 bit_p6_src bit_p6_in 100
Xbuf_p6 dac_p6 bit_p6_in vdd 0 sg13g2_buf_4

Vbit_n6 bit_n6_src 0 pwl(
+ 0.0000n 0  223.1250n 0  223.2250n 'vdd'  316.8750n 'vdd'
+ 316.9750n 0  535.6250n 0  535.7250n 'vdd'  629.3750n 'vdd'
+ 629.4750n 0  848.1250n 0  848.2250n 'vdd'  941.8750n 'vdd'
+ 941.9750n 0  1160.6250n 0  1160.7250n 'vdd'  1254.3750n 'vdd'
+ 1254.4750n 0  1473.1250n 0  1473.2250n 'vdd'  1566.8750n 'vdd'
+ 1566.9750n 0  1785.6250n 0  1785.7250n 'vdd'  1879.3750n 'vdd'
+ 1879.4750n 0  2098.1250n 0  2098.2250n 'vdd'  2191.8750n 'vdd'
+ 2191.9750n 0  2410.6250n 0  2410.7250n 'vdd'  2504.3750n 'vdd'
+ 2504.4750n 0  2723.1250n 0  2723.2250n 'vdd'  2816.8750n 'vdd'
+ 2816.9750n 0  3035.6250n 0  3035.7250n 'vdd'  3129.3750n 'vdd'
+ 3129.4750n 0  3348.1250n 0  3348.2250n 'vdd'  3441.8750n 'vdd'
+ 3441.9750n 0  3660.6250n 0  3660.7250n 'vdd'  3754.3750n 'vdd'
+ 3754.4750n 0  3973.1250n 0  3973.2250n 'vdd'  4066.8750n 'vdd'
+ 4066.9750n 0  4285.6250n 0  4285.7250n 'vdd'  4379.3750n 'vdd'
+ 4379.4750n 0  4598.1250n 0  4598.2250n 'vdd'  4691.8750n 'vdd'
+ 4691.9750n 0  4910.6250n 0  4910.7250n 'vdd'  5004.3750n 'vdd'
+ 5004.4750n 0  5223.1250n 0  5223.2250n 'vdd'  5316.8750n 'vdd'
+ 5316.9750n 0  5535.6250n 0  5535.7250n 'vdd'  5629.3750n 'vdd'
+ 5629.4750n 0  5848.1250n 0  5848.2250n 'vdd'  5941.8750n 'vdd'
+ 5941.9750n 0  6160.6250n 0  6160.7250n 'vdd'  6254.3750n 'vdd'
+ 6254.4750n 0  6473.1250n 0  6473.2250n 'vdd'  6566.8750n 'vdd'
+ 6566.9750n 0  6785.6250n 0  6785.7250n 'vdd'  6879.3750n 'vdd'
+ 6879.4750n 0  7098.1250n 0  7098.2250n 'vdd'  7191.8750n 'vdd'
+ 7191.9750n 0  7410.6250n 0  7410.7250n 'vdd'  7504.3750n 'vdd'
+ 7504.4750n 0  7723.1250n 0  7723.2250n 'vdd'  7816.8750n 'vdd'
+ 7816.9750n 0  8035.6250n 0  8035.7250n 'vdd'  8129.3750n 'vdd'
+ 8129.4750n 0  8348.1250n 0  8348.2250n 'vdd'  8441.8750n 'vdd'
+ 8441.9750n 0  8660.6250n 0  8660.7250n 'vdd'  8754.3750n 'vdd'
+ 8754.4750n 0  8973.1250n 0  8973.2250n 'vdd'  9066.8750n 'vdd'
+ 9066.9750n 0  9285.6250n 0  9285.7250n 'vdd'  9379.3750n 'vdd'
+ 9379.4750n 0)
Rbit_n6 bit_n6_src bit_n6_in 100
Xbuf_n6 dac_n6 bit_n6_in vdd 0 sg13g2_buf_4

Vbit_p5 bit_p5_src 0 pwl(
+ 0.0000n 'vdd'  223.1250n 'vdd'  223.2250n 0  316.8750n 0
+ 316.9750n 'vdd'  535.6250n 'vdd'  535.7250n 0  629.3750n 0
+ 629.4750n 'vdd'  848.1250n 'vdd'  848.2250n 0  941.8750n 0
+ 941.9750n 'vdd'  1160.6250n 'vdd'  1160.7250n 0  1254.3750n 0
+ 1254.4750n 'vdd'  1473.1250n 'vdd'  1473.2250n 0  1566.8750n 0
+ 1566.9750n 'vdd'  1785.6250n 'vdd'  1785.7250n 0  1879.3750n 0
+ 1879.4750n 'vdd'  2098.1250n 'vdd'  2098.2250n 0  2191.8750n 0
+ 2191.9750n 'vdd'  2410.6250n 'vdd'  2410.7250n 0  2504.3750n 0
+ 2504.4750n 'vdd'  2723.1250n 'vdd'  2723.2250n 0  2816.8750n 0
+ 2816.9750n 'vdd'  3035.6250n 'vdd'  3035.7250n 0  3129.3750n 0
+ 3129.4750n 'vdd'  3348.1250n 'vdd'  3348.2250n 0  3441.8750n 0
+ 3441.9750n 'vdd'  3660.6250n 'vdd'  3660.7250n 0  3754.3750n 0
+ 3754.4750n 'vdd'  3973.1250n 'vdd'  3973.2250n 0  4066.8750n 0
+ 4066.9750n 'vdd'  4285.6250n 'vdd'  4285.7250n 0  4379.3750n 0
+ 4379.4750n 'vdd'  4598.1250n 'vdd'  4598.2250n 0  4691.8750n 0
+ 4691.9750n 'vdd'  4910.6250n 'vdd'  4910.7250n 0  5004.3750n 0
+ 5004.4750n 'vdd'  5223.1250n 'vdd'  5223.2250n 0  5316.8750n 0
+ 5316.9750n 'vdd'  5535.6250n 'vdd'  5535.7250n 0  5629.3750n 0
+ 5629.4750n 'vdd'  5848.1250n 'vdd'  5848.2250n 0  5941.8750n 0
+ 5941.9750n 'vdd'  6160.6250n 'vdd'  6160.7250n 0  6254.3750n 0
+ 6254.4750n 'vdd'  6473.1250n 'vdd'  6473.2250n 0  6566.8750n 0
+ 6566.9750n 'vdd'  6785.6250n 'vdd'  6785.7250n 0  6879.3750n 0
+ 6879.4750n 'vdd'  7098.1250n 'vdd'  7098.2250n 0  7191.8750n 0
+ 7191.9750n 'vdd'  7410.6250n 'vdd'  7410.7250n 0  7816.8750n 0
+ 7816.9750n 'vdd'  8035.6250n 'vdd'  8035.7250n 0  8754.3750n 0
+ 8754.4750n 'vdd'  8973.1250n 'vdd'  8973.2250n 0  9066.8750n 0
+ 9066.9750n 'vdd'  9285.6250n 'vdd'  9285.7250n 0  9379.3750n 0
+ 9379.4750n 'vdd')
Rbit_p5 bit_p5_src bit_p5_in 100
Xbuf_p5 dac_p5 bit_p5_in vdd 0 sg13g2_buf_4

Vbit_n5 bit_n5_src 0 pwl(
+ 0.0000n 0  223.1250n 0  223.2250n 'vdd'  316.8750n 'vdd'
+ 316.9750n 0  535.6250n 0  535.7250n 'vdd'  629.3750n 'vdd'
+ 629.4750n 0  848.1250n 0  848.2250n 'vdd'  941.8750n 'vdd'
+ 941.9750n 0  1160.6250n 0  1160.7250n 'vdd'  1254.3750n 'vdd'
+ 1254.4750n 0  1473.1250n 0  1473.2250n 'vdd'  1566.8750n 'vdd'
+ 1566.9750n 0  1785.6250n 0  1785.7250n 'vdd'  1879.3750n 'vdd'
+ 1879.4750n 0  2098.1250n 0  2098.2250n 'vdd'  2191.8750n 'vdd'
+ 2191.9750n 0  2410.6250n 0  2410.7250n 'vdd'  2504.3750n 'vdd'
+ 2504.4750n 0  2723.1250n 0  2723.2250n 'vdd'  2816.8750n 'vdd'
+ 2816.9750n 0  3035.6250n 0  3035.7250n 'vdd'  3129.3750n 'vdd'
+ 3129.4750n 0  3348.1250n 0  3348.2250n 'vdd'  3441.8750n 'vdd'
+ 3441.9750n 0  3660.6250n 0  3660.7250n 'vdd'  3754.3750n 'vdd'
+ 3754.4750n 0  3973.1250n 0  3973.2250n 'vdd'  4066.8750n 'vdd'
+ 4066.9750n 0  4285.6250n 0  4285.7250n 'vdd'  4379.3750n 'vdd'
+ 4379.4750n 0  4598.1250n 0  4598.2250n 'vdd'  4691.8750n 'vdd'
+ 4691.9750n 0  4910.6250n 0  4910.7250n 'vdd'  5004.3750n 'vdd'
+ 5004.4750n 0  5223.1250n 0  5223.2250n 'vdd'  5316.8750n 'vdd'
+ 5316.9750n 0  5535.6250n 0  5535.7250n 'vdd'  5629.3750n 'vdd'
+ 5629.4750n 0  5848.1250n 0  5848.2250n 'vdd'  5941.8750n 'vdd'
+ 5941.9750n 0  6160.6250n 0  6160.7250n 'vdd'  6254.3750n 'vdd'
+ 6254.4750n 0  6473.1250n 0  6473.2250n 'vdd'  6566.8750n 'vdd'
+ 6566.9750n 0  6785.6250n 0  6785.7250n 'vdd'  6879.3750n 'vdd'
+ 6879.4750n 0  7098.1250n 0  7098.2250n 'vdd'  7191.8750n 'vdd'
+ 7191.9750n 0  7410.6250n 0  7410.7250n 'vdd'  7816.8750n 'vdd'
+ 7816.9750n 0  8035.6250n 0  8035.7250n 'vdd'  8754.3750n 'vdd'
+ 8754.4750n 0  8973.1250n 0  8973.2250n 'vdd'  9066.8750n 'vdd'
+ 9066.9750n 0  9285.6250n 0  9285.7250n 'vdd'  9379.3750n 'vdd'
+ 9379.4750n 0)
Rbit_n5 bit_n5_src bit_n5_in 100
Xbuf_n5 dac_n5 bit_n5_in vdd 0 sg13g2_buf_4

Vbit_p4 bit_p4_src 0 pwl(
+ 0.0000n 0  7191.8750n 0  7191.9750n 'vdd'  7410.6250n 'vdd'
+ 7410.7250n 0  7504.3750n 0  7504.4750n 'vdd'  7723.1250n 'vdd'
+ 7723.2250n 0  7816.8750n 0  7816.9750n 'vdd'  8035.6250n 'vdd'
+ 8035.7250n 0  8129.3750n 0  8129.4750n 'vdd'  8348.1250n 'vdd'
+ 8348.2250n 0  8441.8750n 0  8441.9750n 'vdd'  8660.6250n 'vdd'
+ 8660.7250n 0  8754.3750n 0  8754.4750n 'vdd'  8973.1250n 'vdd'
+ 8973.2250n 0)
Rbit_p4 bit_p4_src bit_p4_in 100
Xbuf_p4 dac_p4 bit_p4_in vdd 0 sg13g2_buf_4

Vbit_n4 bit_n4_src 0 pwl(
+ 0.0000n 'vdd'  7191.8750n 'vdd'  7191.9750n 0  7410.6250n 0
+ 7410.7250n 'vdd'  7504.3750n 'vdd'  7504.4750n 0  7723.1250n 0
+ 7723.2250n 'vdd'  7816.8750n 'vdd'  7816.9750n 0  8035.6250n 0
+ 8035.7250n 'vdd'  8129.3750n 'vdd'  8129.4750n 0  8348.1250n 0
+ 8348.2250n 'vdd'  8441.8750n 'vdd'  8441.9750n 0  8660.6250n 0
+ 8660.7250n 'vdd'  8754.3750n 'vdd'  8754.4750n 0  8973.1250n 0
+ 8973.2250n 'vdd')
Rbit_n4 bit_n4_src bit_n4_in 100
Xbuf_n4 dac_n4 bit_n4_in vdd 0 sg13g2_buf_4
