* ------------------------------------------------------------------------------
* sar_core.spice  double-tail comparator and injection network
* ------------------------------------------------------------------------------

.subckt sar_core inp inn clk comp inj_p1 inj_p0 inj_n1 inj_n0 vrefh vrefl vdd vss

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------

* small load on the clk pin
Xclk_inv_p   clkb  clk   vdd   vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
Xclk_inv_n   clkb  clk   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* drives the preamplifier tail and reset gates
Xclk_buf_p   clki  clkb  vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2
Xclk_buf_n   clki  clkb  vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* long tail stretches T_int to about 1 ns, which lowers the noise
Xpre_tail    tail  clki  vss   vss  sg13_lv_nmos  w=0.5u  l=1.0u   ng=1

* Vt mismatch of the pair gives about 3.8 mV of offset sigma at 2 um2. The
* latch's threshold draws add about as much again, referred through the
* preamplifier's gain.
Xpre_in_p    dn    inp   tail  vss  sg13_lv_nmos  w=8.0u  l=0.26u  ng=4
Xpre_in_n    dp    inn   tail  vss  sg13_lv_nmos  w=8.0u  l=0.26u  ng=4

* restores dn and dp well within the low phase
Xpre_rst_p   dn    clki  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
Xpre_rst_n   dp    clki  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* Integration capacitors set the charge that the pair must remove, and so the
* noise bandwidth. The drawn dn and dp wiring adds 23 fF to the 8.7 fF here,
* and each femtofarad costs about 0.07 uA at 24 decisions a sample.
Xint_dn      dn    vss   cap_cmim  w=1.15u  l=1.15u  m=4
Xint_dp      dp    vss   cap_cmim  w=1.15u  l=1.15u  m=4

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

* The tail is weak on purpose. It fights the input devices until dn and dp
* fall, and a 2 um tail drew 60% more supply current.
Xlat_tail    top   clkb  vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.26u  ng=1

* dn falls first when inp is high, which frees outp first
Xlat_in_p    outp  dn    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
Xlat_in_n    outn  dp    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* cross-coupled pair
Xlat_up_p    outp  outn  top   vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
Xlat_up_n    outn  outp  top   vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
Xlat_dn_p    outp  outn  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
Xlat_dn_n    outn  outp  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------

* NOR pair set by outp and reset by outn, which both stay low in reset
Xsr_q_pa     q_a   outn  vdd   vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
Xsr_q_pb     q     qb    q_a   vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
Xsr_q_na     q     outn  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
Xsr_q_nb     q     qb    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

Xsr_qb_pa    qb_a  outp  vdd   vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
Xsr_qb_pb    qb    q     qb_a  vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
Xsr_qb_na    qb    outp  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
Xsr_qb_nb    qb    q     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* drives a flip-flop or buffer input
Xout_p       comp  qb    vdd   vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
Xout_n       comp  qb    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Injection network
* ------------------------------------------------------------------------------

* 1.17 um units: the drawn array's coupling to the other side's bottom plates
* takes about 3 % off the step against the DAC's 1.15 um units
Xinj_px      inp   bot_px  cap_cmim  w=1.17u  l=1.17u  m=16
Xinj_py      inp   bot_py  cap_cmim  w=1.17u  l=1.17u  m=16
Xinj_nx      inn   bot_nx  cap_cmim  w=1.17u  l=1.17u  m=16
Xinj_ny      inn   bot_ny  cap_cmim  w=1.17u  l=1.17u  m=16

* The drawn core loads each driver with about 123 fF, mostly coupling between
* the bottom-plate lines. It settles before the next decision, as the
* injected shift of the whole-circuit bench (0 LSB at every corner) shows.
Xdrv_px_p    bot_px  inj_p1  vrefh  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
Xdrv_px_n    bot_px  inj_p1  vrefl  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
Xdrv_py_p    bot_py  inj_p0  vrefh  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
Xdrv_py_n    bot_py  inj_p0  vrefl  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
Xdrv_nx_p    bot_nx  inj_n1  vrefh  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
Xdrv_nx_n    bot_nx  inj_n1  vrefl  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
Xdrv_ny_p    bot_ny  inj_n0  vrefh  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
Xdrv_ny_n    bot_ny  inj_n0  vrefl  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

.ends sar_core
