.. ----------------------------------------------------------------------------
.. datasheet.rst  datasheet of the kaito-sar converter macro
.. ----------------------------------------------------------------------------

=========================================
kaito-sar 10-bit 1 MS/s SAR ADC datasheet
=========================================

1 Description
=============

kaito-sar is a 10-bit, 1 MS/s fully differential successive-approximation ADC
hard macro in IHP SG13G2, built from sg13_lv transistors and cap_cmim
capacitors. It digitises the monitor channel of an optical transceiver. Each
sample is held on two capacitor arrays of redundant radix-1.84 weights and
converted twice, with a comparator shift of S = 16 or 32 codes injected before
the second conversion. An LMS loop in the controller trims the twelve digital
weights in the background until the two results differ by exactly S (offset
double conversion), with no test signal. A start-up calibration after reset
takes the weights from their design values to within half a code on any held
input within +-0.8 V, and the background loop then tracks them on the
converted signal. The output is the mean of both conversions, kept to half a
code. The comparator
core, the capacitor arrays and the sampling switches are drawn, and every
figure on transistors comes from their extracted netlists.

The table below gives the main operating conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Parameter
     - Value
   * - Resolution
     - 10 bits, output in half codes (12 bits)
   * - Sample rate
     - 1 MS/s from a 32 MHz clock, 32 cycles a sample
   * - Full scale
     - +-0.9 V differential about 0.6 V, references 0.15 and 1.05 V
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Weights
     - 503, 274, 149, 81, 44, 24, 13, 7, 4, 2, 1, 1 units of 2.17 fF
   * - Input source
     - 50 ohm per side in every bench. The figures hold only for a source
       that settles a full-scale step on each top plate within the 187.5 ns
       of tracking.

2 Block diagram and pins
========================

The signal path is shown below. Each side has a bootstrapped switch
(``sar_bootstrap``) and an array of 1103 units (``sar_dac``) whose MSB is split
into 354 and 149 units. During tracking the 149-unit part is joined to the
input of its side, which scales the input by (Ct - 149 Cu) / Ct and keeps
full scale inside the span of the array. The comparator core (``sar_core``)
holds a double-tail comparator with an SR output latch and the injection
network, two 16-unit capacitors (X and Y) on each input. A sub-code dither
block (``sar_dither``) on each top plate adds a random fraction of a code to
the held value during the start-up calibration (3.4). The controller
(``sar_ctrl``) sequences both conversions, forms the output and runs the LMS
loop.

::

    vinp ─┬─[sar_bootstrap]──── top_p ─┬─[sar_dac P]◄── dac_p[11:0], atten
          └──────────────────── vin ───┘      │
                                          [sar_core]─── comp ──► sar_ctrl ──► dout[11:0]
          ┌──────────────────── vin ───┐      │  ▲ comp_clk, inj_p[1:0], inj_n[1:0]
    vinn ─┴─[sar_bootstrap]──── top_n ─┴─[sar_dac N]◄── dac_n[11:0], atten
                  ▲ sample                        vrefh 1.05 V, vrefl 0.15 V

The pins of the macro are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 52

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - analog in
     - differential input, sampled on the top plates
   * - vrefh, vrefl
     - analog in
     - references, 1.05 and 0.15 V, feeding the array and injection drivers
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - clk
     - in
     - 32 MHz clock
   * - rst_n
     - in
     - asynchronous reset, low active; loads the design weights
   * - shift_sel
     - in
     - injected shift, 1 for S = 32 and 0 for S = 16, taken at a sample boundary
   * - cal_en
     - in
     - 1 lets the LMS loop update the weights, taken at a sample boundary
   * - cal_start
     - in
     - 1 for at least one clock cycle requests a start-up calibration (3.4)
   * - dout[11:0]
     - out
     - output in two's complement half codes
   * - dout_fine[15:0]
     - out
     - the same mean unrounded to 1/16 half code (1/32 code), two's complement,
       loaded with dout
   * - dout_valid
     - out
     - dout holds a converted sample; low for the first sample after reset and
       for every sample of a start-up calibration
   * - cal_busy
     - out
     - high from the first sample of a start-up calibration until the weight
       updates of its last sample (cycle 24 of the next sample)
   * - cal_short
     - out
     - set at the end of a start-up calibration that left one of W0 to W6
       short of its update count; cleared when a calibration starts
   * - over_range
     - out
     - either conversion of the sample ended at an end code
   * - w_addr[3:0], w_wdata[19:0], w_we
     - in
     - weight port, written on the rising clock edge
   * - w_rdata[19:0]
     - out
     - weight port read data

3 Operation
===========

3.1 Timing of one sample
------------------------

A sample takes 32 clock cycles. The comparator evaluates while comp_clk is
high, the controller takes the decision on the falling edge and sets the next
trial, and the array settles while the clock is low (15.6 ns). The events of
one sample are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 40 40

   * - Cycle
     - Rising edge
     - Falling edge
   * - 0 to 5
     - switch closed, the top plates track the input (187.5 ns)
     -
   * - 6
     - sample low, the switch opens
     - atten low, array to the first trial, injection to conversion 1
   * - 7 to 18
     - decisions 0 to 11 of conversion 1
     - decision taken, next trial; after decision 11 the array returns to the
       first trial and the injection moves to conversion 2
   * - 19
     - spare settling cycle, no strobe
     -
   * - 20 to 31
     - decisions 0 to 11 of conversion 2
     - decision taken, next trial; after decision 11 the array and injection
       return to the sampling pattern and atten rises

The output word and the weight update of a sample are formed serially, one
weight a cycle, during the next sample. dout, dout_valid and over_range change
on the rising edge of cycle 12 of the following sample, so the latency is
about 1.4 us.

3.2 Two conversions and the output
----------------------------------

Every trial sets its own bit and a fixed centring set of lower bits, so that
a decision error of either sign within the redundancy of steps 0 to 6 is
corrected later. With calibrated weights W, a conversion reads
d = sum of W_k b_k over its twelve bits b_k. Conversion 1 is taken with the
injection at -16 codes and conversion 2 at +16 codes (S = 32) or 0 codes
(S = 16), so d+ - d- equals S when the weights are right.

The output is dout = d+ + d- - sum of W, plus 8 codes for S = 16 and half a
code of reconstruction constant, in half codes. A sample whose conversion
ends at an end code (all bits equal) is flagged over_range and does not
update the weights.

3.3 Calibration and modes
-------------------------

With cal_en high every valid sample that is not over range updates W0 to W6
by W_k = W_k - 2^-6 eps (b+_k - b-_k), with eps = d+ - d- - S, rounded to
nearest in 10 fraction bits. W7 to W10 follow their design share of W0 to W6
(7, 4, 2 and 1 over 1088), because steps 7 to 11 have no redundancy left and
a noise flip there would enter eps and (b+ - b-) together. W11 is held at its
design value. shift_sel and cal_en are taken at a sample boundary and travel
with the sample, so a change never applies the new S to an old sample.

3.4 Start-up calibration
------------------------

Each weight W_k learns only from samples whose two conversions differ in bit
k, which happens while the held value sits within about S/2 codes of one of
bit k's thresholds. A held or slowly moving input visits few thresholds, so
the controller runs a start-up calibration in which it places the held value
in the threshold windows of each weight in turn. The sampling pattern of the
354-unit part of the MSB and of bits 10 to 4 is replaced by a placed pattern,
applied to both sides in opposition, which shifts the held value by -472 to
+474 codes. Both conversions see the same held value, so eps is unchanged,
and every weight meets its thresholds whatever the input.

For each sample the controller takes the next weight of W0 to W6 still short
of updates, converts a random point within the reach of the next sample in
design weights, one step a cycle, and takes that conversion's trial at the
weight's step as the threshold. The target is the middle of the threshold's
window, clamped into two bounds computed from the last trial of the sample
just converted with design weights. The held value, estimated as the input
of the sample before plus the new shift, must stay within 510 codes of
mid-scale, leaving room for S/2 and a 3-sigma comparator offset in the span
of 551.5 codes. The jump from the last trial to the new pattern, which moves
the floating top plates before the switch closes, must stay within 520
codes, so that every plate stays between vss and vdd at 1.08 V. Both are
clamped with a margin of 8 codes, and the pattern is then found by a
successive approximation of the dithered bits in design weights, one bit a
cycle, to within 3 codes. A target that the jump bound clamps is kept for up
to 16 samples while the held value walks toward it. The exact bounds are
checked again on the last trial, and a pattern that fails them is refused:
the last pattern is kept, or the sampling pattern is taken back.

The sampling states of the X and Y injection capacitors and of the two
one-unit capacitors are flipped at random, side by side, which shifts the
held value by multiples of eight injection units and by half codes, and each
side's ``sar_dither`` moves it by a fraction of a code. Its capacitor of one
unit (P) or two units (N) sits at one of eight string levels between vrefl
and vrefh while the switch tracks, chosen by three random bits a side, and at
vrefl from the hold edge. The two sides together cover more than one code in
steps of at most 1/16 code (section 7), so a held input no longer keeps its
fraction of a code and both conversions do not end on fixed residues. The
injection capacitors take the state that extends the reach when the
dithered bits alone cannot meet a target. Samples of the phase are
converted at S = 32 whatever shift_sel asks, and are flagged not valid; an
over-range sample does not update.

A common scale error of W0 to W6 reaches eps only through S, so the phase
takes its first 2^14 samples with mu = 2^-2 and the next 2^14 with mu = 2^-3
before it counts any update. It then counts the updates of each of W0 to W6,
those of W0 only in samples placed with the dithered bits unsaturated, and
ends once each weight has had 3072 updates, or after 2^18 samples, and
cal_short reports a weight left short. On the model, in the run of section
4, held inputs within +-0.8 V finish within 2^16 samples at every corner, and
held inputs at +-0.85 and +-0.9 V, where W0's window lies beyond the reach of
the dither, end with cal_short set (section 5). The events that start, stop or touch the phase are
given below.

.. list-table::
   :header-rows: 1
   :widths: 34 56

   * - Event
     - Effect
   * - reset, with cal_en high at the first sample
     - the phase starts with the second sample after reset; with cal_en low
       there, no phase runs until cal_start
   * - cal_start pulse
     - taken at the next sample boundary; it waits for a sample with cal_en
       high
   * - cal_start during the phase
     - restarts the phase, with the update counts, the sample count and
       cal_short cleared
   * - cal_en falling during the phase
     - ends the phase after the sample that takes cal_en low; the weights keep their
       values and cal_short is set when a weight is short, as it then will be
   * - weight-port write during the phase
     - lands as at any time and wins over an update of the same weight; the
       phase goes on from the written value

3.5 Weight port
---------------

The weights are read and written through the port below. A write takes
w_wdata into the weight at w_addr on the rising clock edge while w_we is
high, and wins over an update of the same weight. Reads are combinational.
Weights should be written with cal_en low, to avoid an update between two
writes. The fine word dout_fine keeps the fraction of the mean that dout
rounds away; a monitor channel that averages many samples should read it.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 46

   * - w_addr
     - Weight
     - Reset value
     - Format
   * - 0
     - W0
     - 503 x 1024
     - unsigned, 10 integer and 10 fraction bits, in codes
   * - 1 to 6
     - W1 to W6
     - 274, 149, 81, 44, 24, 13 x 1024
     - as W0, updated by the LMS loop
   * - 7 to 10
     - W7 to W10
     - 7, 4, 2, 1 x 1024
     - as W0, set from W0 to W6 after each update
   * - 11
     - W11
     - 1 x 1024
     - as W0, never updated
   * - 12 to 15
     - none
     - reads 0
     - writes are ignored

4 Electrical characteristics
============================

The table below gives every row of the four sign-off configurations
(``signoff/sar_core.toml``, ``signoff/sar_bootstrap.toml``,
``signoff/sar_dac.toml`` and ``signoff/sar_adc.toml``) with its limit and its
worst figure at each corner, from the run named in it. The corners are tt
(1.20 V, 27 C), ss (1.08 V, -40 C) and ff (1.32 V, 85 C). A dash marks a
corner at which the row is not held, and a row with samples gives the worst of
its fixed-seed mismatch samples at tt. The source names where the figure comes
from: the model runs on parameters that its bench simulates at the corner,
and the core, the arrays and the switches are extracted layouts in every
bench that holds them. The top-level wiring between the blocks is still an
estimate (``ip/sar_adc.spice``).

.. begin generated characteristics

.. Generated by scripts/datasheet.py from the clean-clone run of commit 26429fd. Do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 32

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - core_decision_time
     - <= 10 ns
     - 2.234
     - 2.84
     - 2.013
     - extracted core, bench ``comparator``
   * - switch_tracking_error
     - <= 0.25 LSB
     - 4.002e-06
     - 5.402e-06
     - 9.03e-05
     - extracted switch, bench ``switch_tracking``
   * - dac_settling_time
     - <= 15.6 ns
     - 6.815
     - 14.11
     - 5.126
     - extracted array, bench ``dac_settling``
   * - sndr
     - >= 57 dB
     - 61.61
     - 61.98
     - 61.03
     - model, extracted blocks simulated at the corner, bench ``model``
   * - sfdr (stretch)
     - >= 74 dB
     - 77.11
     - 76.9
     - 76.43
     - model, extracted blocks simulated at the corner, bench ``model``
   * - weight_error
     - <= 0.5 LSB
     - 0.1151
     - 0.1137
     - 0.1435
     - model, extracted blocks simulated at the corner, bench ``model``
   * - model_agreement
     - <= 1 LSB
     - 0.5
     - 0.5
     - 0
     - model against extracted blocks, bench ``agreement``
   * - comparator_noise
     - <= 0.3 LSB rms
     - 0.1169
     - 0.0935
     - 0.1357
     - extracted core, bench ``comparator_noise``
   * - comparator_noise_stretch (stretch)
     - <= 0.2 LSB rms
     - 0.1169
     - 0.0935
     - 0.1357
     - extracted core, bench ``comparator_noise``
   * - decision_time
     - <= 10 ns
     - 2.232
     - 2.837
     - 2.011
     - extracted core, bench ``comparator``
   * - offset_sigma, 8 samples
     - reported
     - 8.533
     - \-
     - \-
     - extracted core, bench ``comparator``
   * - sampler_linearity
     - <= 0.5 LSB
     - 0.0014
     - 0.2325
     - 0.0018
     - extracted switches and arrays, bench ``sampler``
   * - sampler_linearity_mismatch, 8 samples
     - <= 0.5 LSB
     - 0.0018
     - \-
     - \-
     - extracted switches and arrays, bench ``sampler``
   * - injected_shift
     - <= 2 LSB
     - 0
     - 1
     - 0
     - extracted blocks, bench ``adc``
   * - function_typical
     - <= 1 LSB
     - 0
     - \-
     - \-
     - extracted blocks, bench ``adc``
   * - function
     - <= 1 LSB
     - 0
     - 0.25
     - 0.5
     - extracted blocks, bench ``adc``
   * - supply_current
     - <= 60 uA
     - 32.28
     - \-
     - \-
     - extracted blocks, bench ``adc``
   * - offset
     - reported
     - -0.9745
     - -0.7337
     - -1.454
     - extracted blocks, bench ``adc``
   * - gain_error
     - reported
     - 2.612
     - 2.228
     - 3.162
     - extracted blocks, bench ``adc``
   * - logic_bench
     - <= 0
     - 0
     - \-
     - \-
     - RTL, bench ``logic``
   * - logic_reset
     - <= 0
     - 0
     - \-
     - \-
     - RTL, bench ``logic``
   * - setup_slack
     - >= 0 ns
     - 0.2412
     - \-
     - \-
     - routed controller, bench ``flow``
   * - hold_slack
     - >= 0 ns
     - 0.1306
     - \-
     - \-
     - routed controller, bench ``flow``
   * - route_violations
     - <= 0
     - 0
     - \-
     - \-
     - routed controller, bench ``flow``
   * - controller_bench
     - <= 0
     - 0
     - \-
     - \-
     - RTL, bench ``logic``
   * - model_review_cases
     - <= 0
     - 0
     - 0
     - 0
     - model, extracted blocks simulated at the corner, bench ``model_cases``
   * - review_r1_end_codes
     - <= 0
     - 0
     - 0
     - 0
     - extracted blocks, bench ``adc``
   * - review_r13_dout_mismatch
     - <= 0
     - 0
     - 0
     - 0
     - extracted blocks, bench ``adc``
   * - review_r13_first_valid
     - <= 0
     - 0
     - 0
     - 0
     - extracted blocks, bench ``adc``
   * - decision_time_mismatch, 8 samples
     - <= 10 ns
     - 2.258
     - \-
     - \-
     - extracted core, bench ``comparator``
   * - comparator_noise_mismatch, 8 samples
     - <= 0.3 LSB rms
     - 0.1175
     - \-
     - \-
     - extracted core, bench ``comparator_noise``
   * - review_r4_oxide
     - <= 1.65 V
     - 1.274
     - 1.187
     - 1.388
     - extracted switches and arrays, bench ``sampler``
   * - review_r4_channel
     - <= 1.5 V
     - 1.282
     - 1.168
     - 1.418
     - extracted switches and arrays, bench ``sampler``
   * - dither_largest_step
     - <= 0.0625 LSB
     - 0.05513
     - 0.05556
     - 0.05459
     - schematic dither blocks, other blocks extracted, bench ``dither``
   * - dither_span
     - >= 1 LSB
     - 1.157
     - 1.167
     - 1.146
     - schematic dither blocks, other blocks extracted, bench ``dither``
   * - dither_settling
     - <= 0.015625 LSB
     - 8.588e-05
     - 4.943e-05
     - 0.0001395
     - schematic dither blocks, other blocks extracted, bench ``dither``
   * - dither_idle_current
     - <= 10 nA
     - 0.115
     - 0.02425
     - 5.383
     - schematic dither blocks, other blocks extracted, bench ``dither``
   * - review_r4_dither_oxide
     - <= 1.65 V
     - 1.257
     - 1.211
     - 1.352
     - schematic dither blocks, other blocks extracted, bench ``dither``
   * - review_r4_dither_channel
     - <= 1.5 V
     - 1.294
     - 1.2
     - 1.391
     - schematic dither blocks, other blocks extracted, bench ``dither``
   * - sndr_unrounded
     - reported
     - 63.13
     - 63.48
     - 62.84
     - model, extracted blocks simulated at the corner, bench ``model``
   * - sfdr_unrounded
     - reported
     - 85.2
     - 87.09
     - 86.09
     - model, extracted blocks simulated at the corner, bench ``model``
   * - sndr_loop_off
     - reported
     - 60.09
     - 60.8
     - 59.59
     - model, extracted blocks simulated at the corner, bench ``model``
   * - sfdr_loop_off
     - reported
     - 65.8
     - 66.59
     - 65.43
     - model, extracted blocks simulated at the corner, bench ``model``
   * - dnl
     - reported
     - 0.9907
     - 0.7548
     - 1.044
     - model, extracted blocks simulated at the corner, bench ``model``
   * - dnl_loop_off
     - reported
     - 1.027
     - 0.3096
     - 1.033
     - model, extracted blocks simulated at the corner, bench ``model``
   * - inl
     - reported
     - 1.202
     - 0.4361
     - 3.155
     - model, extracted blocks simulated at the corner, bench ``model``
   * - inl_loop_off
     - reported
     - 1.988
     - 0.4061
     - 2.907
     - model, extracted blocks simulated at the corner, bench ``model``
   * - missing_codes
     - reported
     - 0
     - 0
     - 0
     - model, extracted blocks simulated at the corner, bench ``model``
   * - missing_codes_loop_off
     - reported
     - 0
     - 0
     - 0
     - model, extracted blocks simulated at the corner, bench ``model``
   * - dnl_frozen
     - reported
     - 0.9908
     - 0.5687
     - 1.044
     - model, extracted blocks simulated at the corner, bench ``model``
   * - inl_frozen
     - reported
     - 1.254
     - 0.3889
     - 3.183
     - model, extracted blocks simulated at the corner, bench ``model``
   * - missing_codes_frozen
     - reported
     - 0
     - 0
     - 0
     - model, extracted blocks simulated at the corner, bench ``model``
   * - static_inl
     - reported
     - 0.2
     - 0.1643
     - 0.2218
     - model, extracted blocks simulated at the corner, bench ``model``
   * - static_inl_loop_off
     - reported
     - 0.4359
     - 0.402
     - 0.4807
     - model, extracted blocks simulated at the corner, bench ``model``
   * - static_dnl
     - reported
     - 0.7364
     - 0.7384
     - 0.6026
     - model, extracted blocks simulated at the corner, bench ``model``
   * - output_rounding
     - reported
     - 0.1469
     - 0.1664
     - 0.1477
     - model, extracted blocks simulated at the corner, bench ``model``
   * - startup_dither_shift
     - <= 2 LSB
     - 0
     - \-
     - \-
     - extracted blocks, bench ``adc``
   * - startup_dithered_samples
     - >= 1
     - 1
     - \-
     - \-
     - extracted blocks, bench ``adc``
   * - startup_dither_span
     - <= 0
     - 0
     - \-
     - \-
     - extracted blocks, bench ``adc``
   * - startup_words_not_valid
     - <= 0
     - 0
     - \-
     - \-
     - extracted blocks, bench ``adc``
   * - startup_dither_levels
     - >= 1
     - 1
     - \-
     - \-
     - extracted blocks, bench ``adc``
   * - current_arrays
     - reported
     - 24.99
     - \-
     - \-
     - extracted blocks, bench ``current``
   * - current_array_logic
     - reported
     - 0.1484
     - \-
     - \-
     - extracted blocks, bench ``current``
   * - current_comparator
     - reported
     - 4.549
     - \-
     - \-
     - extracted blocks, bench ``current``
   * - current_injection
     - reported
     - 1.127
     - \-
     - \-
     - extracted blocks, bench ``current``
   * - current_switches
     - reported
     - 0.2994
     - \-
     - \-
     - extracted blocks, bench ``current``
   * - current_dither
     - reported
     - 0.000665
     - \-
     - \-
     - extracted blocks, bench ``current``
   * - current_total
     - reported
     - 31.1
     - \-
     - \-
     - extracted blocks, bench ``current``
   * - power
     - reported
     - 17.75
     - \-
     - \-
     - extracted blocks, bench ``current``

The table below sets the calibrated converter (loop on) beside the same model
with its loop off from reset, which keeps the design weights. The spectra are the
worst of four seeds. DNL and INL come from a code-density test of the unrounded
sum on one ramp of 2^18 samples at seed 1, in bins one step of the converter
wide (one code with design weights), and INL is read against the best-fit line.
All figures come from the model in the clean-clone run of commit 26429fd.

.. list-table::
   :header-rows: 1
   :widths: 40 10 12 12 12

   * - Figure
     - Loop
     - tt
     - ss
     - ff
   * - SNDR from dout (dB)
     - on
     - 61.61
     - 61.98
     - 61.03
   * - SNDR from dout (dB)
     - off
     - 60.09
     - 60.8
     - 59.59
   * - SNDR from the unrounded sum (dB)
     - on
     - 63.13
     - 63.48
     - 62.84
   * - SFDR from dout (dB)
     - on
     - 77.11
     - 76.9
     - 76.43
   * - SFDR from dout (dB)
     - off
     - 65.8
     - 66.59
     - 65.43
   * - SFDR from the unrounded sum (dB)
     - on
     - 85.2
     - 87.09
     - 86.09
   * - Largest abs(DNL) (LSB)
     - on
     - 0.9907
     - 0.7548
     - 1.044
   * - Largest abs(DNL) (LSB)
     - off
     - 1.027
     - 0.3096
     - 1.033
   * - Largest abs(INL) (LSB)
     - on
     - 1.202
     - 0.4361
     - 3.155
   * - Largest abs(INL) (LSB)
     - off
     - 1.988
     - 0.4061
     - 2.907
   * - Missing codes
     - on
     - 0
     - 0
     - 0
   * - Missing codes
     - off
     - 0
     - 0
     - 0
   * - dout against the unrounded sum (LSB rms)
     - on
     - 0.1469
     - 0.1664
     - 0.1477

The table below gives the linearity of the unrounded sum at each corner. All
figures come from the model, in the bench ``model`` of the clean-clone run of commit 26429fd. The code-density
figures come from a ramp of 2^18 samples at seed 1 with noise on, run with the
loop running through the ramp, with the weights frozen after calibration, and
with the loop off from reset (design weights). The static figures come from a
sweep of the levels given, one conversion a level with noise off, on the weights
frozen after calibration or on the design weights. Static INL is the distance of
each output value from the best-fit line at the centre of the inputs that give
it, and static DNL is the width of the inputs of each code against their mean.

.. list-table::
   :header-rows: 1
   :widths: 40 22 10 10 10

   * - Figure
     - Weights
     - tt
     - ss
     - ff
   * - Code density, largest abs(DNL) (LSB)
     - loop running
     - 0.9907
     - 0.7548
     - 1.044
   * - Code density, largest abs(INL) (LSB)
     - loop running
     - 1.202
     - 0.4361
     - 3.155
   * - Code density, missing codes
     - loop running
     - 0
     - 0
     - 0
   * - Code density, largest abs(DNL) (LSB)
     - frozen after calibration
     - 0.9908
     - 0.5687
     - 1.044
   * - Code density, largest abs(INL) (LSB)
     - frozen after calibration
     - 1.254
     - 0.3889
     - 3.183
   * - Code density, missing codes
     - frozen after calibration
     - 0
     - 0
     - 0
   * - Code density, largest abs(DNL) (LSB)
     - design (loop off)
     - 1.027
     - 0.3096
     - 1.033
   * - Code density, largest abs(INL) (LSB)
     - design (loop off)
     - 1.988
     - 0.4061
     - 2.907
   * - Code density, missing codes
     - design (loop off)
     - 0
     - 0
     - 0
   * - Static sweep, largest abs(INL) (LSB)
     - frozen after calibration
     - 0.2
     - 0.1643
     - 0.2218
   * - Static sweep, largest abs(DNL) (LSB)
     - frozen after calibration
     - 0.7364
     - 0.7384
     - 0.6026
   * - Static sweep, input levels
     - frozen after calibration
     - 8192
     - 8192
     - 8192
   * - Static sweep, largest abs(INL) (LSB)
     - design (loop off)
     - 0.4359
     - 0.402
     - 0.4807
   * - Static sweep, largest abs(DNL) (LSB)
     - design (loop off)
     - 0.4749
     - 0.3463
     - 0.5829
   * - Static sweep, input levels
     - design (loop off)
     - 8192
     - 8192
     - 8192

The table below gives each weight of the extracted array in codes, scaled to the
injected step as the loop finds it, with the injected step in mean array units,
from the parameters that the model bench simulated at each corner in the clean-clone run of commit 26429fd.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 14

   * - Weight
     - Design
     - tt
     - ss
     - ff
   * - W0
     - 503
     - 500.083
     - 498.993
     - 501.384
   * - W0, 354-unit part
     - 354
     - 351.790
     - 351.034
     - 352.693
   * - W0, 149-unit part
     - 149
     - 148.293
     - 147.959
     - 148.690
   * - W1
     - 274
     - 272.102
     - 271.521
     - 272.782
   * - W2
     - 149
     - 148.458
     - 148.078
     - 148.872
   * - W3
     - 81
     - 80.415
     - 80.246
     - 80.613
   * - W4
     - 44
     - 43.708
     - 43.626
     - 43.818
   * - W5
     - 24
     - 24.000
     - 23.937
     - 24.074
   * - W6
     - 13
     - 12.962
     - 12.931
     - 12.999
   * - W7
     - 7
     - 6.973
     - 6.957
     - 6.992
   * - W8
     - 4
     - 3.954
     - 3.947
     - 3.962
   * - W9
     - 2
     - 2.037
     - 2.029
     - 2.046
   * - W10
     - 1
     - 0.986
     - 0.985
     - 0.988
   * - W11
     - 1
     - 0.983
     - 0.982
     - 0.985
   * - Injected step (array units)
     - 32
     - 32.185
     - 32.256
     - 32.101

The table below breaks the current at tt down by block, from the bench
``current`` in the clean-clone run of commit 26429fd, with the figure of merit from its power and the model's
SNDR at tt. Both conversions of a sample are counted in the power.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Block
     - tt
   * - Both arrays, reference (uA)
     - 24.99
   * - Both arrays, gate logic (uA)
     - 0.1484
   * - Comparator core (uA)
     - 4.549
   * - Injection network, reference (uA)
     - 1.127
   * - Both switches (uA)
     - 0.2994
   * - Supply plus reference current (uA)
     - 31.1
   * - Power, reference charge once (uW)
     - 17.75
   * - Walden figure of merit, model SNDR (fJ/step)
     - 18.1

The table below gives the shift of the held value at each level of sar_dither,
with the rest of its bench's figures, at each corner. The figures come from the
bench ``dither`` in the clean-clone run of commit 26429fd (schematic dither blocks, other blocks extracted).

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12

   * - Figure
     - tt
     - ss
     - ff
   * - Shift at level 1, P side (codes)
     - -0.05511
     - -0.05552
     - -0.05459
   * - Shift at level 1, N side (codes)
     - 0.1101
     - 0.111
     - 0.1091
   * - Shift at level 2, P side (codes)
     - -0.1102
     - -0.1111
     - -0.1092
   * - Shift at level 2, N side (codes)
     - 0.2203
     - 0.2222
     - 0.2182
   * - Shift at level 3, P side (codes)
     - -0.1654
     - -0.1668
     - -0.1638
   * - Shift at level 3, N side (codes)
     - 0.3305
     - 0.3332
     - 0.3273
   * - Shift at level 4, P side (codes)
     - -0.2205
     - -0.2223
     - -0.2184
   * - Shift at level 4, N side (codes)
     - 0.4407
     - 0.4443
     - 0.4364
   * - Shift at level 5, P side (codes)
     - -0.2756
     - -0.2779
     - -0.273
   * - Shift at level 5, N side (codes)
     - 0.5508
     - 0.5554
     - 0.5455
   * - Shift at level 6, P side (codes)
     - -0.3307
     - -0.3335
     - -0.3276
   * - Shift at level 6, N side (codes)
     - 0.661
     - 0.6665
     - 0.6546
   * - Shift at level 7, P side (codes)
     - -0.3859
     - -0.389
     - -0.3821
   * - Shift at level 7, N side (codes)
     - 0.7712
     - 0.7775
     - 0.7638
   * - Span of the shift (codes)
     - 1.157
     - 1.167
     - 1.146
   * - Largest step between levels (codes)
     - 0.05513
     - 0.05556
     - 0.05459
   * - Settling error at the end of tracking (codes)
     - 8.588e-05
     - 4.943e-05
     - 0.0001395
   * - Current when idle (nA)
     - 0.115
     - 0.02425
     - 5.383
   * - Largest oxide voltage (V)
     - 1.257
     - 1.211
     - 1.352
   * - Largest channel voltage (V)
     - 1.294
     - 1.2
     - 1.391

The table below gives the start-up phase from reset on held inputs over +-0.8 V
at each corner. Each line is the worst of three runs, with the injected step at S
and 2 codes above and below: the most phase samples, the largest weight error at
the end, whether a weight was left short and the most refused patterns. The
figures come from the model, in the bench ``model_cases`` of the clean-clone run of commit 26429fd.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 18 12 16

   * - Held input (V)
     - Corner
     - Phase samples
     - Weight error (LSB)
     - Left short
     - Refused patterns
   * - -0.8
     - tt
     - 48411
     - 0.2231
     - no
     - 0
   * - -0.6
     - tt
     - 42425
     - 0.153
     - no
     - 0
   * - -0.4
     - tt
     - 40704
     - 0.0937
     - no
     - 0
   * - -0.2
     - tt
     - 40587
     - 0.3758
     - no
     - 0
   * - 0
     - tt
     - 40465
     - 0.2136
     - no
     - 0
   * - +0.2
     - tt
     - 40632
     - 0.3035
     - no
     - 0
   * - +0.4
     - tt
     - 40538
     - 0.1411
     - no
     - 0
   * - +0.6
     - tt
     - 42443
     - 0.1072
     - no
     - 0
   * - +0.8
     - tt
     - 48928
     - 0.1766
     - no
     - 0
   * - -0.8
     - ss
     - 47817
     - 0.3102
     - no
     - 0
   * - -0.6
     - ss
     - 42384
     - 0.3598
     - no
     - 0
   * - -0.4
     - ss
     - 40653
     - 0.1166
     - no
     - 0
   * - -0.2
     - ss
     - 40565
     - 0.2592
     - no
     - 0
   * - 0
     - ss
     - 40462
     - 0.2806
     - no
     - 0
   * - +0.2
     - ss
     - 40627
     - 0.1517
     - no
     - 0
   * - +0.4
     - ss
     - 40556
     - 0.2575
     - no
     - 0
   * - +0.6
     - ss
     - 42474
     - 0.2653
     - no
     - 0
   * - +0.8
     - ss
     - 48822
     - 0.2477
     - no
     - 0
   * - -0.8
     - ff
     - 48421
     - 0.0734
     - no
     - 2
   * - -0.6
     - ff
     - 42461
     - 0.1935
     - no
     - 0
   * - -0.4
     - ff
     - 40632
     - 0.2345
     - no
     - 0
   * - -0.2
     - ff
     - 40595
     - 0.1501
     - no
     - 0
   * - 0
     - ff
     - 40480
     - 0.2531
     - no
     - 0
   * - +0.2
     - ff
     - 40636
     - 0.1872
     - no
     - 0
   * - +0.4
     - ff
     - 40558
     - 0.1105
     - no
     - 0
   * - +0.6
     - ff
     - 42404
     - 0.1345
     - no
     - 0
   * - +0.8
     - ff
     - 48809
     - 0.1374
     - no
     - 0

Every case finishes the phase within 65536 samples and leaves every weight
within 0.5 code.

.. end generated characteristics

The table and the plots of sections 5 and 6 are written by
``scripts/datasheet.py`` (``make datasheet``) from the folders that this run
left in ``build/signoff``. The layout pictures of section 7 are drawn by
``layout/image.py`` (``make layout-image``) from the GDS that
``make layout`` writes.

4.1 Current and figure of merit
-------------------------------

The bench ``current`` runs the whole converter at tt with the controller
co-simulated, every block on its own ammeters after the board decoupling, and
averages over three samples at -0.8, 0 and +0.8 V. The breakdown is the
current table of section 4. The arrays take most of the current: their
reference charge is the bottom-plate switching of both conversions and their
returns, set by the architecture, plus what the drawn wiring adds. The figure
of merit counts both conversions of every sample, because both are in the
power of one sample.

The first drawn arrays and the comparator as first drawn drew more than the
table shows. The table below gives that run and the run of section 4, both
at tt on extracted blocks; the first comes from a ``signoff sim`` run of the
bench on the first drawn arrays, a drawing that was not committed, before the
changes of notes 44 to 46 of ``doc/design_failures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Block (uA)
     - First drawn
     - Section 4
   * - Both arrays, reference
     - 28.86
     - 24.98
   * - Both arrays, gate logic
     - 0.15
     - 0.15
   * - Comparator core
     - 5.48
     - 4.55
   * - Injection network, reference
     - 1.13
     - 1.13
   * - Both switches
     - 0.30
     - 0.30
   * - Supply plus reference current
     - 35.90
     - 31.10
   * - Power (uW)
     - 20.61
     - 17.75

The lines of the small weights, which toggle at every step of a conversion,
had held four to thirteen times their own capacitance; placed low in the
middle columns they cut the arrays' reference current by 3.9 uA. Halving the
comparator's integration capacitors, whose work the drawn wiring of dn and dp
now does, saved 0.9 uA. Every row kept its margin: the comparator noise
estimate at ff rose from 0.118 to 0.136 LSB rms against 0.3. The schematic
arrays drew 15.9 uA of reference current in a ``signoff sim`` run of the same
bench at tt before they were drawn,
so the bottom-plate wiring of the drawn arrays still costs about 9 uA, which
a further round can take up.

5 Calibration
=============

The weights are calibrated in the background on the signal itself. From
reset with cal_en high the start-up calibration runs first. With the -1 dBFS
tone near 49 kHz and S = 32 the phase takes much longer than on a held input,
because a placed pattern aims from the sample before, and it ends within the
200000 samples that precede the record of section 4. The background loop then
holds the weights within 0.1 code after 200000 samples (0.094 code at worst,
at tt, over four mismatch seeds). The plot below shows the errors of W0 to W6 for the seed
with the lowest SNDR of the run of section 4. W7 to W10 follow W0 to W6 at
their design ratio and W11 is held.

.. image:: datasheet_weights.png
   :alt: weight errors against samples

The weights of the same seed after 200000 samples are listed below, in
codes, against the true weights of its array, which hold the drawn array's
shares and the model's capacitor mismatch. The true weights sit about 0.2 %
below the design values, because the injected step of the drawn core is
32.10 mean units of the drawn array at ff rather than 32: the drawn units
carry less wiring than the estimate that sized the injection units.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 14

   * - Weight
     - Design
     - Calibrated
     - True
     - Error
   * - W0
     - 503
     - 502.078
     - 502.145
     - -0.067
   * - W1
     - 274
     - 273.335
     - 273.400
     - -0.065
   * - W2
     - 149
     - 149.149
     - 149.126
     - 0.023
   * - W3
     - 81
     - 80.827
     - 80.802
     - 0.025
   * - W4
     - 44
     - 43.959
     - 43.962
     - -0.004
   * - W5
     - 24
     - 24.044
     - 24.078
     - -0.034
   * - W6
     - 13
     - 13.075
     - 13.058
     - 0.017
   * - W7
     - 7
     - 6.993
     - 7.028
     - -0.034
   * - W8
     - 4
     - 3.996
     - 3.954
     - 0.042
   * - W9
     - 2
     - 1.998
     - 2.053
     - -0.055
   * - W10
     - 1
     - 0.999
     - 0.984
     - 0.015
   * - W11
     - 1
     - 1.000
     - 0.995
     - 0.005

The calibrated weights are not whole numbers, so the output rounding to half
a code leaves a fixed error pattern of about a quarter code (0.14 code rms,
row output_rounding). This pattern, not the comparator or kT/C noise, sets
the SFDR of dout, which lies between 75.2 and 80.4 dB over the corners and
seeds, against 85.4 to 88.3 dB from the unrounded sum. The spectrum below is
the record with the lowest SNDR of the run, seed 2 at ff (61.1 dB).

.. image:: datasheet_spectrum.png
   :alt: output spectrum of the model

The loop needs the input to visit the window of every bit. A slow or held
input from reset therefore goes through the start-up calibration of section
3.4 first. In the model cases of the run of section 4 every held input of the
grid from -0.8 to +0.8 V in steps of 0.2 V, with the injected step at S and
2 codes above and below, finishes the phase in 40386 to 48928 samples at
every corner with every weight within 0.38 code of its true value (0.38 at
tt, 0.36 at ss, 0.25 at ff). The ramp over 200000 samples, the 100 Hz sine,
R11's constant and two-level inputs and the mid-scale constant stay within
0.45 code. Held inputs at +-0.85 and +-0.9 V, where W0's window lies beyond
the reach of the dither, end the phase after 2^18 samples with cal_short
set. At +-0.9 V the held value is beyond the 510-code span before any
dither, so every placed pattern is refused and only W5 and W6 update. The
generated part of section 4 tables the grid at each corner.

The drawn arrays carry real weight errors. Read against the injected step,
their extracted weights stand up to 2.9 codes from design at tt (W0 at 500.1
and W1 at 272.1, the table of section 4), most of it a common scale that the
injected step sets, and the rest a few tenths of a code between weights. With
the loop off the model keeps the design weights, and its SNDR from dout falls
to 59.6 to 60.7 dB at the three corners against 61.1 to 62.0 dB calibrated
(row sndr_loop_off against sndr), so the calibration gains 1.3 to 1.8 dB on
dout and more on the unrounded sum (62.8 to 63.5 dB). SFDR from dout rises
from 65.2 to 66.6 dB with the loop off to 75.2 to 76.1 dB calibrated.

The linearity is read in three ways at every corner, all from the unrounded
sum in the model: code density on a ramp of 2^18 samples with the loop
running through it, the same ramp with the calibrated weights frozen, and a
static sweep of 8192 levels with noise off, one conversion a level, whose
transfer INL is each output level against a least-squares line through the
middles of its input intervals, within +-511 codes. With calibrated weights
the mean of two conversions also takes values held over a sliver of input
between its main steps, whose middle says little about the transfer; the
static INL is therefore read over the levels held for at least half a step,
and the largest over every level is printed apart (static_inl_all). The
code-density rows have their largest values in the last codes of the ramp,
which runs to +-0.92 V and meets the end of the span beyond full scale (up to
3.2 codes at ff, frozen or running alike), so the static sweep is the
converter's own figure within full scale. There the calibrated INL is 0.20,
0.16 and 0.22 code at tt, ss and ff, against 0.44, 0.40 and 0.48 code with
design weights, whose errors show as a smooth pattern of +-0.4 code over the
span. The slivers reach 0.46 to 0.55 code. The running loop no longer raises
the INL at ss (0.44 code running against 0.39 frozen by code density). No code is missing at any corner, calibrated or
with design weights. The curves below are the code-density DNL and INL of
the running loop at the corner with the largest INL (ff), calibrated and with
design weights, and the last is the static INL at tt.

.. image:: datasheet_dnl.png
   :alt: DNL against code, calibrated and with design weights

.. image:: datasheet_inl.png
   :alt: INL against code, calibrated and with design weights

.. image:: datasheet_static_inl.png
   :alt: static INL against output level, calibrated and with design weights

6 Comparator
============

The comparator is a double-tail dynamic latch with an SR output latch, on an
input pair of eight 2 um units. It decides within 2.9 ns at 0.5 LSB of
overdrive at every corner, against the 15.6 ns high phase of the clock. A
decision that is not finished when the clock falls leaves the SR latch as it
was, and the model treats it so. The plot shows the decision time against the
overdrive at the comparator inputs, as characterised on the extracted core by
the model bench of the run of section 4.

.. image:: datasheet_decision_time.png
   :alt: decision time against overdrive

The offset row samples eight fixed seeds, which swing by a factor of two from
one set to another. With 32 samples at tt (``make offset-spread`` on commit c8bdfb5, section 3
of ``doc/offset_spread.rst``), the extracted core's offset sigma is 6.8 mV at
the converter input (95 % interval 5.4 to 9.0 mV, 3.9 codes) against 5.9 mV
for the schematic. The latch gives 61 % of the variance and the input pair
39 %. That study ran on the core with eight integration units a side; the
core now has four (note 46 of ``doc/design_failures.rst``), and the study was
not run again.

The noise figure is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so the benches take the input-referred
density of the preamplifier from ``.noise`` at its integration operating
point and integrate it over 1/(2 T_int). The latch's own noise is not in the
figure.

7 Drawn blocks
==============

The comparator core, the arrays and the switches are drawn by short KLayout
scripts from the kit's PCells (``layout/sar_core.py``, ``layout/sar_dac.py``
and ``layout/sar_bootstrap.py``), and each passes the kit's DRC and an LVS
match in its own sign-off configuration, with one row of the project on the
block alone. Every bench that holds a drawn block simulates its extracted
netlist. The pictures are drawn by ``make layout-image``.

The core measures 37.5 by 96.3 um (3611 um2). The input pair is split into
eight 2 um units in the order A B B A B A A B with a dummy at each end, the
latch devices are mirrored about the centre line, and the four 16-unit
injection capacitors share one 8 by 8 array with a dummy ring, in which X and
Y units alternate in every row and column. The injection units are 1.17 um
squares, so that their step matches 16 array units once the drawn coupling is
counted. Its row is the decision time (core_decision_time).

.. image:: sar_core_layout.png
   :alt: layout of the comparator core

One array measures 126.1 by 154.1 um (19428 um2) and is used for both sides.
Its 1103 units sit on a 34 by 33 grid of 3.4 um pitch, set by the width and
space of TopMetal1, inside a dummy ring that stands 1.5 um beyond the pitch.
Every place and its half turn about the centre hold the same weight, so each
weight is centred on the array, except the 26 places of the small weights
and the 26 of bot8 in the two middle columns, which are mirrored about the
vertical centre line. Columns 0 to 12 of each half hold one weight
each (bot10 and bot9 outside, the two parts of the MSB inside), and the
middle columns hold the rest. The small weights, whose lines toggle at every
step of a conversion, sit in the low rows of the two middle columns, mirrored
about the vertical centre line, so that their lines from the buses stay
short. Each column carries the Metal4 lines of its weights under the bottom
plates. The top plate is a TopMetal1 finger over every row, joined by two
spines over the dummy columns. A vss wall on Metal4 and Metal5 stands between
each spine and the end column. The twelve drivers, sized as in the schematic,
and the split part's delay chain, gates and transmission gate form a row
under the array. Its row is the settling of the MSB and 7-unit steps within
the 15.6 ns low phase (dac_settling_time), on a top plate loaded with the
injection capacitors and the 45-unit budget of the rest. The transmission
gate, which joins the 149-unit part to the input while tracking, has 2 um of
NMOS and 6 um of PMOS in single fingers. Near mid-scale at ss, -40 C both its
devices sit near threshold, and after a full-scale sample of the other sign
its bottom plate starts from the far reference, so it is sized to reach the
input within tracking in that case (row sampler_sign_change).

.. image:: sar_dac_layout.png
   :alt: layout of one capacitor array

The switch measures 28.1 by 35.6 um. The switch device sits at the right edge
next to vout, which leaves on TopMetal1 toward the array's top plate, and vin
arrives on Metal5 at the same edge. The two devices whose body is the boosted
node sit in their own n-well tied to boost_t. Its row is the tracking error
187.5 ns after the switch closes on a full-scale step (switch_tracking_error).

.. image:: sar_bootstrap_layout.png
   :alt: layout of the sampling switch

The array is given to the sign-off as Magic's extraction with the parallel
units of each weight merged into one instance (``scripts/merge_units.py``),
every parasitic kept. A cap_cmim carries an internal node, so 1122 units one
by one simulate about a hundred times slower than a few instances with m.
The controller is not drawn, and the wiring between the blocks in
``ip/sar_adc.spice`` keeps its estimated loads.

The sub-code dither blocks (``ip/sar_dither.spice``) are not drawn either,
and every bench simulates their schematic beside the extracted blocks. Each
holds a cap_cmim of the array's unit size (one on P, two on N), a string of
eight rhigh segments of 100 kohm at tt between vrefl and vrefh, a binary tree
of transmission gates that selects a tap, and a PMOS switch at the vrefh end
that leaves the string without current while en is low. The bench ``dither``
holds the whole converter at a held 0 V and reads each level's shift of the
held value against the injected step of the same run. In the run of section
4 a level moves the held value by 0.055 code on P and 0.110 code on N at tt,
about 12 % less than 1/16 and 1/8 code, because the bare capacitor carries
none of the wiring of a drawn unit. The 64 pairs of levels span 1.15 to
1.17 codes with no gap above 0.056 code (rows dither_span and
dither_largest_step), the bottom plate leaves at most 1.4e-4 code of error at
the hold edge, the blocks draw 5.4 nA at ff with en low, and their devices
see at most 1.35 V across the oxide and 1.39 V across the channel at ff.

8 Controller implementation
===========================

The controller goes through the kit's stock OpenROAD flow (``flow/run.py``)
at 32 MHz, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners and a 5 % early and late derate. The comparator clock gate carries
two data checks that keep its enable still while the clock is high. The
routed results of the run of section 4 are given below, timed on the flow's
own parasitic extraction.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - 0.358
     - 0.181
   * - fast
     - 1.563
     - 0.119

The router leaves no violations. The worst setup path is a falling-edge
register that drives a DAC control, which the constraints give 12.9 ns before
the next rising edge for the array to settle. KLayout's DRC and LVS of the
routed controller were not run, and both corners are timed on the one nominal
extraction.

9 Not yet met
=============

The open items stand in ``signoff/pending``. Every binding row of the
specification is met in the run of section 4. What remains is listed below.

* The controller testbench keeps 15 listed misses of the 0.5 code weight
  limit on its own mismatched array, 14 of them with the injected step 2
  codes below S (up to 0.96 code). The cause is not isolated. The model cases
  on the extracted arrays hold every held input within +-0.8 V.
* The range with a 3-sigma comparator offset (R1). The drawn arrays add about
  93 fF between each top plate and vss, so +-0.89 V with a 27 mV offset
  reaches an end code on the positive side at every corner and on the
  negative side at ff. These model cases are listed misses.
* The input multiplexer (R20) and the monitor mode are not built.
* Offset and gain error are untrimmed and reported only.
* The whole CI took 30 and 47 minutes in the last two clean-clone runs,
  against the specification's aim of 30 minutes (``ci_time``).
* The wiring between the blocks is an estimate, and the controller and the
  dither blocks are not drawn.
