.. ----------------------------------------------------------------------------
.. offset_spread.rst  comparator offset spread by device group
.. ----------------------------------------------------------------------------

========================
Comparator offset spread
========================

1 Mismatch in the comparator core
=================================

The offset of sar_core comes from device mismatch alone, because the drawn
core is symmetric (its nominal offset is -0.06 mV at the converter input). The
kit's mismatch libraries (``mos_tt_mismatch`` and ``cap_typ_mismatch``, which
``signoff`` loads for every sample) draw each device instance once. The model
figures below were read from the kit's ngspice model files.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Device
     - Parameter
     - One sigma
   * - sg13_lv_nmos
     - threshold shift (delvto)
     - 3.9 mV um over the root of m w l
   * - sg13_lv_nmos
     - mobility factor (factuo)
     - 0.5 % um over the root of m w l
   * - sg13_lv_pmos
     - threshold shift (delvto)
     - 2.2 mV um over the root of m w l
   * - sg13_lv_pmos
     - mobility factor (factuo)
     - 0.33 % um over the root of m w l
   * - both
     - drawn w and l
     - 4 nm and 2 nm an instance, whatever its area
   * - cap_cmim
     - capacitance
     - 1 % um over the root of one unit's w l, one draw an instance

Copies made with m share one draw of w, l and capacitance. Each input device
(8 by 0.26 um) has a threshold sigma of 2.70 mV, whether it is one instance
or the four 2 um units of the drawing, which gives 4.38 mV at the converter
input through the top-plate share of 0.8725. A latch NMOS of 0.5 by 0.13 um
has 15.3 mV and a latch PMOS of 1.0 by 0.13 um has 6.1 mV. The 2 nm draw of l
is 1.5 % of a 0.13 um device.

2 Method
========

The comparator bench (``tb/comparator.spice``) finds the trip point by
bisection and ``scripts/comparator_post.py`` refers it to the converter input
as ``offset_mv``. ``signoff sim`` runs sample k with ``.option seed=k``, so
every case below uses the seeds 1 to 32, the first eight of which are the
seeds of the offset_sigma row. A draw does not stay with its device from one
netlist to the next, so the cases are compared by their variances and not
sample by sample.

The whole core was run as the schematic and as Magic's extraction with the
sign-off configuration ``signoff/sar_adc.toml``. For each device group,
``scripts/offset_spread.py`` copies the extracted netlist with ``mm_ok=0`` on
every device of sar_core outside the group and runs it through a copy of that
configuration. The groups are told apart by the nets on each device's
terminals, so the schematic and the extraction split the same way. Every
device stays a kit transistor or cap_cmim. The groups are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Group
     - Devices
   * - pair
     - Xpre_in_p and Xpre_in_n, eight 2 um units
   * - latch
     - Xlat_in, Xlat_up, Xlat_dn and the latch tail Xlat_tail
   * - integration
     - Xint_dn and Xint_dp, eight units a side
   * - injection
     - the four 16-unit injection capacitors and their drivers
   * - preamp
     - preamplifier tail and reset devices, clock inverters
   * - output
     - the NOR latch and the output inverter

Each case was run at tt_1p20v_27c with 32 samples, three simulations at a
time, by ``make offset-spread`` on commit c8bdfb5 (this branch's run of
2026-12-21), whose recipe then held these runs alone. It took 60 min 18 s of
wall time on 8 cores shared with other simulations. The sigma is the sample standard deviation, and its
95 % interval is taken from the chi-square distribution with n - 1 degrees of
freedom.

3 Results
=========

The table below gives the offset at the converter input for each case. The
sigmas of the two whole-core cases equal those that ``signoff`` printed for
the offset_sigma row of the same runs.

.. list-table::
   :header-rows: 1
   :widths: 22 24 12 20 11 11

   * - Case
     - Netlist of sar_core
     - Sigma (mV)
     - 95 % interval (mV)
     - Mean (mV)
     - Range (mV)
   * - whole core
     - schematic
     - 5.94
     - 4.76 to 7.89
     - -0.49
     - -12.9 to 9.7
   * - whole core
     - extracted
     - 6.79
     - 5.44 to 9.02
     - -0.04
     - -11.1 to 14.2
   * - pair
     - extracted
     - 4.62
     - 3.71 to 6.14
     - 0.15
     - -11.5 to 10.4
   * - latch
     - extracted
     - 5.77
     - 4.63 to 7.67
     - -1.14
     - -12.6 to 11.1
   * - integration
     - extracted
     - 0.111
     - 0.089 to 0.147
     - -0.06
     - -0.31 to 0.15
   * - injection
     - extracted
     - 0.028
     - 0.023 to 0.037
     - -0.05
     - -0.12 to 0.01
   * - preamp
     - extracted
     - 0.034
     - 0.027 to 0.045
     - -0.05
     - -0.11 to 0.02
   * - output
     - extracted
     - 0.039
     - 0.031 to 0.051
     - -0.05
     - -0.13 to 0.02

The first eight samples of the two whole-core runs give 4.44 mV (2.94 to
9.04) on the schematic and 9.01 mV (5.96 to 18.33) extracted, which are the
figures of the offset_sigma row. Over 32 samples the extracted sigma is 1.14
times the schematic's, with a 95 % interval of 0.80 to 1.64 from the F
distribution.

The bench's own devices outside sar_core (the held arrays, the clock and
control buffers and the share network) keep their draws in every case, so the
figures of about 0.03 mV for the injection, preamp and output groups are
upper bounds for those groups. The latch gives 61 % and the input pair 39 % of
the summed group variances.
Their root sum, 7.39 mV, agrees with the 6.79 mV of the whole extracted core
within the intervals. The pair's 4.62 mV agrees with the 4.38 mV that its
threshold draws give in section 1.

The latch's share was split further with mismatch off, on the schematic. Each
size of one device of each latch pair was moved by one draw, and the offset
was compared with that of the unmoved core (``python3 scripts/offset_spread.py
latch`` on commit 223d37e, now the second step of ``make offset-spread``, in
1 min 35 s). The mirrored device gets an independent draw of the same size, so the
root sum is taken over both sides. The results are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25

   * - Device
     - Size moved
     - Offset change (uV)
   * - Xlat_in_p
     - w + 4 nm
     - +240
   * - Xlat_in_p
     - l + 2 nm
     - +383
   * - Xlat_up_p
     - w + 4 nm
     - -120
   * - Xlat_up_p
     - l + 2 nm
     - +707
   * - Xlat_dn_p
     - w + 4 nm or l + 2 nm
     - -2, one step of the bisection

Together the w and l draws of the latch give 1.20 mV, about 4 % of the
latch's variance. The rest comes from the threshold and mobility draws of its
small devices.

4 Conclusion
============

The extracted spread is not twice the schematic's. With 32 samples each, the
two sigmas differ by a ratio whose interval holds 1, and the row's 9.0 and
4.4 mV are the first eight samples of these runs. No layout cause was found,
and the layout and sizes were left unchanged.

The offset spread of the drawn core is 6.8 mV sigma (5.4 to 9.0 mV), or 3.9
codes of 1.76 mV. It is set about equally by the input pair and by the
threshold draws of the 0.13 um latch devices (Xlat_in and Xlat_up), which are
referred to the input through the preamplifier's gain. The capacitors, the
preamplifier's tail and reset devices and the output stage add less than
0.2 mV. A smaller spread would need larger latch devices or more preamplifier
gain ahead of the latch, and either would change the decision time, the noise
and the drawn latch columns.
