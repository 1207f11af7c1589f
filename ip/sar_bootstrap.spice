* ------------------------------------------------------------------------------
* sar_bootstrap.spice  bootstrapped NMOS sampling switch
* ------------------------------------------------------------------------------

.subckt sar_bootstrap vin vout sample vdd vss

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------

Xinv_p        hold         sample    vdd        vdd      sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xinv_n        hold         sample    vss        vss      sg13_lv_nmos w=0.3u  l=0.13u ng=1

* The boost capacitor's bottom is released 0.7 to 1.4 ns after sample rises,
* once the gate has taken its charge. Released at once, it is pulled 0.42 V
* below ground by the charge sharing. It is grounded again as soon as sample
* falls. The capacitor on sample_d keeps the edge of sample_1 from coupling
* 0.4 V past the rails onto it.
Xdly1_p       sample_1     sample    vdd        vdd      sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xdly1_n       sample_1     sample    vss        vss      sg13_lv_nmos w=0.15u l=0.13u ng=1
Xdly2_p       sample_d     sample_1  vdd        vdd      sg13_lv_pmos w=0.3u  l=0.5u  ng=1
Xdly2_n       sample_d     sample_1  vss        vss      sg13_lv_nmos w=0.15u l=0.5u  ng=1
Xdly_cap      sample_d     vss       cap_cmim w=3.5u l=3.5u
Xrst_pa       reset_bottom sample    vdd        vdd      sg13_lv_pmos w=0.6u  l=0.13u ng=1
Xrst_pb       reset_bottom sample_d  vdd        vdd      sg13_lv_pmos w=0.6u  l=0.13u ng=1
* sample at the foot: on top, its falling edge leaves reset_mid floating at
* -0.17 V and the upper device with 1.50 V across it at ss, 1.32 V, -40 C
Xrst_na       reset_bottom sample_d  reset_mid  vss      sg13_lv_nmos w=0.6u  l=0.13u ng=1
Xrst_nb       reset_mid    sample    vss        vss      sg13_lv_nmos w=0.6u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Boost capacitor and its charge path
* ------------------------------------------------------------------------------

* about 200 fF against the gate node, for a boost of 0.88 vdd
Xboost        boost_t      boost_b   cap_cmim w=11.5u l=11.5u

* gate on the boosted gate, so it is off while tracking; well tied to boost_t;
* recharges the boost capacitor within 3 ns of sample falling
Xcharge       boost_t      gate      vdd        boost_t  sg13_lv_pmos w=1.0u  l=0.13u ng=1
Xbottom_rst   boost_b      reset_bottom vss     vss      sg13_lv_nmos w=1.0u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Boosted gate drive
* ------------------------------------------------------------------------------

* passes the boost to the gate in about 0.3 ns
Xgate_sw      gate         pgate     boost_t    boost_t  sg13_lv_pmos w=1.0u  l=0.13u ng=1
Xpgate_up     pgate        sample    vdd        vdd      sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xpgate_start  pgate        sample    boost_b    vss      sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xpgate_hold   pgate        gate      boost_b    vss      sg13_lv_nmos w=0.3u  l=0.13u ng=1

* Long and narrow on purpose: boost_b must rise slower than the top plate
* follows the input, else a full-scale rising step puts the boost on the old
* top plate voltage. With a minimum-length device here the switch gate-drain
* oxide sees 1.73 V at ff, 1.32 V, 85 C.
Xbottom_in    boost_b      gate      vin        vss      sg13_lv_nmos w=0.15u l=8u    ng=1

* ------------------------------------------------------------------------------
* Gate discharge
* ------------------------------------------------------------------------------

* The cascode source is held at vdd while tracking, so its channel sees only
* the boost above vdd; left floating it sits near vdd - Vth, and at ss,
* -40 C that gives 1.53 V across the channel. The capacitor slows the source
* so that the gate, pulled down through the boost capacitor by the wide
* bottom reset, falls first, and it takes the kick of the hold edge, which
* lifted the source to 1.55 V at 1.32 V, -40 C without it.
Xdis_cas      gate         vdd       dis_mid    vss      sg13_lv_nmos w=1.0u  l=0.13u ng=1
Xdis_ref      dis_mid      hold      vdd        vdd      sg13_lv_pmos w=0.3u  l=0.13u ng=1
Xdis_pull     dis_mid      hold      vss        vss      sg13_lv_nmos w=0.15u l=0.39u ng=1
Xdis_cap      dis_mid      vss       cap_cmim w=2.6u l=2.6u

* ------------------------------------------------------------------------------
* Sampling switch
* ------------------------------------------------------------------------------

* R_on Ct near 4 ns at ss, -40 C against 20 ns; kept small for its charge
Xswitch       vout         gate      vin        vss      sg13_lv_nmos w=1.0u  l=0.13u ng=1

.ends sar_bootstrap
