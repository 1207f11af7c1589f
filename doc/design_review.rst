.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=============
Design review
=============

1 Findings of the architecture review
=====================================

The plan was reviewed before design work by working concrete cases through it.
The table below keeps each finding with its failing case, its severity, the fix
taken into the design and the test or run that covers it. A finding whose test
belongs to a part not built yet names that part, and the part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Top-plate sampling alone puts +0.9 V at 577 codes against a span of
       +-551.5, so conversion 2 clips from about 0.835 V.
     - serious
     - MSB split into 354 and 149 units, the 149-unit part joined to the input
       while tracking (atten), other capacitors in a balanced sampling pattern.
     - Bench ``adc`` converts +-0.89 V at every corner and prints
       ``end_code_conversions``, held to 0 by the row ``review_r1_end_codes``.
       The model cases ``r1_offset_plus`` and ``r1_offset_minus`` convert
       +-0.89 V 64 times with a comparator offset of +27 and -27 mV at the
       input, three times the spread of the extracted core, held to no end
       code by the row ``model_review_cases``. With the drawn arrays the
       top plate carries about 93 fF more to vss and both cases reach an end
       code at ff, the positive one at tt; they are listed misses of the
       bench (``r1_offset_range`` in ``signoff/pending``, three attempts in
       note 47 of ``doc/design_failures.rst``).
   * - R1 (gate)
     - At ss, -0.05 V after +0.9 V was held 0.65 LSB off the sampler's line.
     - serious
     - The split part's input gate is 2 um NMOS and 6 um PMOS (note 65).
     - Row ``sampler_sign_change`` at every corner.
   * - R2
     - A 1.14 um unit is 1.2996 um2, under the 1.30 um2 of rule MIM.f.
     - serious
     - 1.15 um units in every array and injection capacitor.
     - DRC of the drawn core in ``signoff/sar_core.toml``, whose injection
       and integration units are 1.15 um or larger, and of the drawn array
       in ``signoff/sar_dac.toml``, 1103 units of 1.15 um: 0 errors each.
   * - R3
     - Injection on the edge that opens the switch leaks 1 to 10 % of the step
       back to the source, signal-dependently.
     - serious
     - Injection moves to the falling edge of cycle 6.
     - Row ``injected_shift`` at every corner; bench ``adc`` prints
       ``injected_step_mv`` from the top plates.
   * - R4
     - At ff, 1.32 V a full-scale step puts about 2.1 V across the switch gate
       oxide and 1.45 to 1.6 V across the discharge cascode.
     - serious
     - Array back at the sampling pattern half a cycle before the switch closes;
       discharge path referred to stay within 1.65 V oxide and 1.5 V channel.
     - Bench ``sampler`` prints ``oxide_max_v`` and ``channel_max_v``, held by
       the rows ``review_r4_oxide`` and ``review_r4_channel`` at every corner,
       on the extracted switches and arrays.
   * - R5
     - With a whole-code S bit 11 differs only through noise, and W11 settles
       about 0.4 code low.
     - serious
     - W11 held at its design value, W0 to W10 adapt.
     - Row ``weight_error`` on the model at every corner, and the model case
       ``r5`` of the bench ``model_cases``, which prints every weight's error
       after 200000 samples of the tone and stops if W11 moves.
   * - R6
     - The MSB differs in 2 % of samples and S may be 2 codes off, so a large or
       truncated step size misses 0.5 code in 200000 samples.
     - serious
     - mu = 2^-6, 10 integer and 10 fraction bits, updates rounded to nearest.
     - Model cases ``r6_plus2`` and ``r6_minus2`` of the bench
       ``model_cases``: the tone over 200000 samples with the injected step
       2 codes above and below S, held to 0.5 code by the row
       ``model_review_cases``.
   * - R7
     - Returning the array on the edge that closes the switch adds to R4.
     - minor
     - The array returns on the falling edge of cycle 31.
     - Bench ``sampler`` drives the controller's sequence around the sampling
       edge; its device voltages are held by the R4 rows.
   * - R8
     - A change of shift_sel during the pipeline applies the new S to the old
       sample.
     - minor
     - S, cal_en and a valid bit travel with each sample.
     - Controller testbench ``tb/sar_ctrl_tb.sv`` toggles shift_sel and cal_en
       while converting.
   * - R9
     - The first output after reset does not exist, and a reset that holds the
       switch closed leaves the boost capacitor empty.
     - minor
     - Valid bit cleared by reset, sample held low during reset.
     - Icarus reset test ``tb/sar_ctrl_reset_tb.sv``; bench ``adc`` discards the
       first sample.
   * - R10
     - The last threshold sits half a code above its bin centre, so the mean
       reads about half a code low.
     - minor
     - A reconstruction constant in the output, chosen on the model.
     - Model case ``r10`` of the bench ``model_cases``: the mean output error
       over 4096 levels across +-0.88 V, with noise and mismatch off, held to
       0.05 code by the row ``model_review_cases``, and the constant that it
       implies. It runs on the design estimate of the model parameters, because
       the mean error of a simulated array also holds the array's own offset.
       The constant of one half code in the controller stands.

2 Findings of the second review
===============================

A second reading of the plan gave the case below. It held for the plan, and
the figures in the table come from the controller testbench
``tb/sar_ctrl_tb.sv`` (RTL with a behavioural array and comparator), run by
``sh scripts/logic_bench.sh``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - A constant input after convergence parks both conversions a quarter
       code below a threshold of the low bits, and the LMS fits those weights
       to the noise flips. In the controller testbench on the RTL before the
       fix (0.3 code of noise, S = 32, 0.1185 V held for 10000 samples) W9 fell from 2 to 0.557, W8
       from 4 to 2.634 and W10 from 1 to 0.325, a worst error of 1.443 code.
     - serious
     - First an update gate of 64 codes of output movement, which R12 showed
       to freeze the loop. Now W0 to W6 adapt and W7 to W10 follow their
       design share of W0 to W6, with no gate, because steps 7 to 11 have no
       redundancy left and a noise flip there enters eps and (b+ - b-)
       together.
     - The constant-input and two-level cases of ``tb/sar_ctrl_tb.sv`` after
       convergence on the tone, held to 0.5 code by the row
       ``controller_bench``: worst 0.107, 0.103 and 0.164 code (constant) and
       0.167, 0.103 and 0.164 code (two levels) with the injected step at S,
       2 codes above and 2 codes below.

3 Findings of the review of the first cut
=========================================

The first cut of the whole circuit, its controller and its benches was read
against the specification by working concrete cases through it. The weight
errors of R12 come from the controller testbench under Verilator, run by
``sh scripts/logic_bench.sh``, with a behavioural array whose weights are off
their design values, 0.3 code of comparator noise and S = 32. Each figure is
the worst weight error in codes against the array's true weights scaled to the
injected step, with that step at S, 2 codes above and 2 codes below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - The 64-code update gate of R11 lets a 100 Hz sine with the step 2 codes
       off S update W0 about 40 times in 200000 samples, a full-scale ramp 16
       times and an input within 64 codes of mid-scale never, so W0 ends up to
       33 codes off.
     - serious
     - The gate is removed. W7 to W10 follow the calibrated scale at their
       design ratio, which treats the cause of R11.
     - Before the start-up phase (R17 to R19), six cases of
       ``tb/sar_ctrl_tb.sv`` at three steps left eight listed misses of up to
       34 codes on slow or held inputs from reset, because each of W0 to W6
       adapts only while the input sits in its own window. The sine, ramp,
       mid-scale and R11 inputs now run from reset through the start-up phase
       in the controller testbench and as model cases at every corner; their
       figures are given under R18 and R23.
   * - R13
     - ``tb/adc.spice`` saved no dout, and its script rebuilt the codes from
       the comparator decisions, so a bit-order slip in the d_cosim wrapper
       would have passed every function row.
     - moderate
     - The bench brings dout, dout_valid and over_range out through dac
       bridges, runs until the word of the last sample (6.625 us at S = 32; at
       S = 16 the run converts +-0.89 V alone and ends at 3.625 us), and takes the
       function, offset and gain figures from dout.
     - Rows ``review_r13_dout_mismatch`` (words more than half a code from the
       decisions read with design weights, or flags that disagree) and
       ``review_r13_first_valid``, both held to 0 at every corner for S = 16
       and 32. In a copy of the project before the core was drawn, with dout
       bits 2 and 3 swapped in the
       wrapper, the first row read 1 at tt with every function row still
       met.
   * - R14
     - The comparator benches divided by 1.76 mV at the comparator, but an
       input code arrives there scaled by the sampled share of the top-plate
       capacitance, about 0.87, so the noise read about 13 % low.
     - minor
     - The benches measure the share with an .ac run of the whole converter
       netlist (``tb/top_plate_share.spice``) at the corner and refer noise,
       offset and the 0.5 LSB overdrive to the input through it.
     - Benches ``comparator`` and ``comparator_noise`` print
       ``top_plate_share``, and ``scripts/comparator_post.py`` fails unless
       both decision runs sit half an input LSB from the trip point.

4 Findings of the review of the monitor-channel plan
====================================================

The monitor-channel plan (start-up calibration, the output's rounding and
static linearity, drawn arrays and the input multiplexer) was reviewed by
working concrete cases through it on the model, with the block parameters of
a clean-clone sign-off run. R23 was found afterwards, in the model cases of
the start-up calibration at the slow and fast corners. Model figures come from
``signoff sim signoff/sar_adc.toml model_cases`` at each corner on the commit
that adds the one-unit dither (blocks characterised at the corner, core
extracted, switches and arrays as schematics), and controller figures from
``sh scripts/logic_bench.sh`` on the same RTL.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - With calibrated weights the mean of two conversions has a fraction
       that the half-code output rounds away, 0.14 code rms, so on the
       schematic arrays the loop-off converter showed 0.9 to 1.7 dB more SNDR
       than the calibrated one.
     - moderate
     - dout stays at half a code, as specified. The controller adds
       dout_fine, the unrounded mean to 1/32 code, and the model bench
       reports SNDR and SFDR from dout and from the unrounded sum, with the
       loop on and off, and the rounding as its own figure.
     - Rows ``sndr_unrounded``, ``sfdr_unrounded``, ``sndr_loop_off``,
       ``sfdr_loop_off`` and ``output_rounding`` at every corner (reported);
       ``tb/sar_ctrl_tb.sv`` checks dout_fine of every sample against exact
       arithmetic, held by ``controller_bench``.
   * - R16
     - The extracted core's offset sigma (9.0 mV) read twice the schematic's
       (4.4 mV), each from 8 samples.
     - moderate
     - None to the layout or sizes. With 32 samples each the extracted core
       reads 6.79 mV (95 % interval 5.44 to 9.02) and the schematic 5.94 mV
       (4.76 to 7.89); the 9.0 and 4.4 mV are the first eight samples of
       these runs. The latch gives 61 % and the input pair 39 % of the
       variance; the latch's w and l draws give 1.2 mV.
     - ``make offset-spread`` at tt, 32 samples for the schematic, the
       extracted core and each device group (``doc/offset_spread.rst``).
   * - R17
     - A change of dither pattern moves the floating top plates before the
       switch closes; +474 followed by -472 codes at +0.8 V takes a plate to
       1.73 V or -0.53 V.
     - serious
     - A new pattern is taken only when the jump from the last trial stays
       within 520 codes, computed from that trial with design weights;
       otherwise the last pattern is kept or the sampling pattern taken back.
     - The sampler bench holds the largest allowed jumps (517 codes at
       mid-scale, 516 codes at +0.9 and -0.9 V) and the phase's entry and
       exit, held by ``review_r4_oxide`` and ``review_r4_channel`` at every
       corner, and prints ``plate_min_v`` and ``plate_max_v``.
       ``tb/sar_ctrl_tb.sv`` checks every dithered sample's jump.
   * - R18
     - W0 never updates on a held input beyond about +-0.86 V, and keeps the
       design scale while W1 to W6 calibrate.
     - serious
     - The controller counts each of W0 to W6's updates in the phase and
       reports a weight left short on cal_short.
     - Start-up cases at -0.85, +0.85 and +-0.9 V (both shifts) end with
       cal_short set and no update of W0, in the controller testbench and in
       the model cases at every corner.
   * - R19
     - The pattern of a sample is set before the output of the sample before
       is known, so a sign rule acts two samples late and 5.6 to 8.2 % of
       samples went over range.
     - moderate
     - The held value is estimated from the last trial of the sample just
       converted, one sample late, and a pattern is taken only with the
       estimate within 510 codes of mid-scale.
     - ``tb/sar_ctrl_tb.sv`` checks the held value of every dithered sample
       of an unchanged input; the model cases print the over-range count of
       the phase (0 for the held inputs within reach, 1 at +0.85 V).
   * - R20
     - The sampling switch drags the multiplexer output down when it closes.
     - moderate
     - Waits for the multiplexer, which is not built yet.
     - None yet; the multiplexer's bench is to hold the device voltages of a
       full-scale channel change, a held +-0.9 V input and the largest dither
       jump at ff.
   * - R21
     - The clean-clone CI took 61 minutes against the specification's aim of
       30, before the work of the monitor channel.
     - moderate
     - Each bench's run time was measured; the whole-circuit stimulus at
       S = 16 converts only the end levels, and the DAC and injection
       controls reach the analog pins from their bridges through 300 ohm.
     - The clean-clone CI run of commit da42f36 took 33 minutes on 8 cores
       with the start-up, linearity and offset work in it. With the arrays
       and switches drawn and extracted in every bench, the array netlist
       merged by weight (``scripts/merge_units.py``) and the bench
       ``current`` added, the clean-clone run of commit 9ee8f94 took 38
       minutes. The new benches took about 20 s (``dac_settling``,
       ``switch_tracking``) and 4 to 7 minutes (``current``, tt alone) a
       corner. The rest over the specification's aim of 30 minutes stands in
       ``signoff/pending`` as ``ci_time``.
   * - R22
     - A code-density test of dout measures its half-code rounding, with
       53 empty half-code bins and a DNL of one half code either way.
     - moderate
     - DNL, INL and missing codes come from the unrounded sum, in bins of the
       converter's own step (one code with design weights), from a ramp of
       2^18 samples after calibration, with the rounding reported apart.
     - Rows ``dnl``, ``inl`` and ``missing_codes`` and their loop-off
       partners at every corner.
   * - R23
     - Every dither shift of the array is a whole number of codes, so a held
       input keeps its fraction of a code. Both conversions then end on fixed
       residues and the calibrated scale is biased by up to their difference
       over S: W0 ended 4.2 codes off on a held 0 V at ss and 4.5 codes at
       ff.
     - serious
     - The phase also flips the sampling state of the injection capacitors
       and of the two one-unit capacitors side by side, which shifts the
       held value by multiples of eight injection units and by half codes.
       A fraction of a quarter code or less needs a dither source that the
       array cannot give; the held cases at ff keep up to 0.87 code.
     - Model cases at every corner, each at S exact and 2 codes above and
       below (listed misses at ff up to 0.87 code and at tt up to 0.51 code,
       none at ss, in the clean-clone run of commit da42f36; in
       ``signoff/pending`` as ``startup_held_inputs``); three attempts are
       recorded in ``doc/design_failures.rst``.

5 Findings of the review of the start-up phase
==============================================

The start-up phase as first built was measured on the model with the block
parameters of a clean-clone sign-off run, on held levels and records that the
project's own cases did not use. R23 above is confirmed there and gains the
test below. The fixes are the sub-code dither block ``sar_dither`` and placed
patterns in the controller. The figures below come from the clean-clone run
of ``bash .ci/run`` on commit 29d89dd (benches ``model_cases``, ``model``,
``dither`` and ``logic``, the blocks extracted and characterised at each
corner, the dither blocks as schematics); the sign-off rows named hold them
in every run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R23 (test)
     - A held input keeps its fraction of a code on held levels other than
       the project's cases (W0 0.70 code off at ss on -0.37 V).
     - serious
     - Each side's ``sar_dither`` puts a capacitor of one unit (P) or two
       units (N) at one of eight string levels while the switch tracks and at
       vrefl from the hold, chosen by three random bits a side. The held
       value moves by about 1/16 code a level on P and 1/8 code on N, so the
       pairs cover more than one code in steps of at most 1/16 code and the
       fraction is spread evenly. The half-code flips stay.
     - Bench ``dither`` at every corner (rows ``dither_largest_step``,
       ``dither_span``, ``dither_settling``, ``dither_idle_current`` and the
       R4 rows ``review_r4_dither_oxide`` and ``review_r4_dither_channel``);
       the held grid of ``model_cases`` at -0.8 to +0.8 V in 0.2 V steps, at
       S exact and 2 codes off, at every corner, held by
       ``model_review_cases``.
   * - R24
     - A random pattern clusters the dither about zero, so a held input
       beyond about +-0.5 V seldom reaches W0's window and the phase took
       70000 to 148000 samples where it finished.
     - serious
     - Placed patterns: the controller takes the threshold window of a
       target weight and finds the pattern by a successive approximation of
       the dithered bits in design weights, one bit a cycle. The target
       weights are taken in turn (note 54), the threshold from a conversion
       of a random point within the next sample's reach (note 55), and the
       phase runs 2^15 samples at the larger steps before it counts updates
       (note 58). W0 counts only samples placed with the bits unsaturated
       (note 60), and the phase converts at S = 32 (note 61).
     - The held grid finishes within 40386 to 48928 samples at every corner
       with every weight within 0.38 code, held by ``model_review_cases``
       (the grid case fails beyond 65536 samples or 0.5 code); held inputs
       at +-0.85 and +-0.9 V end with cal_short set. The controller
       testbench prints samples, cal_short and refused patterns of held
       0.02, +-0.36, +-0.6 and +-0.8 V at S = 16 and 32.
   * - R25
     - The linearity rows held what the running loop does on the slow ramp,
       which more than doubled the code-density INL at ss.
     - serious
     - The code-density rows are kept apart for the loop running, the
       weights frozen after calibration and the loop off, and a static sweep
       of 8192 levels with noise off gives the transfer's INL with the
       calibrated weights frozen and with design weights. The monitor mode
       that updates only on calibration samples comes with the multiplexer.
     - Rows ``dnl``, ``inl`` (running), ``dnl_frozen``, ``inl_frozen``,
       ``missing_codes_frozen``, ``static_inl``, ``static_dnl`` and
       ``static_inl_loop_off`` at every corner, beside the loop-off rows. At
       ss the code-density INL is 0.44 code running and 0.39 frozen, and the
       static INL 0.16 code calibrated against 0.40 with design weights
       (note 63).
   * - R27
     - Placed targets with the accept-or-keep rule lock the phase: a target
       that takes the held value to one end of the span refuses W0's
       pattern for the rest of the phase.
     - serious
     - The target is clamped into the span and into the jump bound from the
       last trial, with a margin of 16 D units for the estimate and the
       placing error, so a placed pattern is seldom refused and never
       repeats a refused one. The next input is taken from the sample
       before, which also serves an input that alternates between two
       levels (R11).
     - The controller testbench counts refused patterns (at most 21 in a
       phase of the held cases, about 1550 on R11's two-level input, whose
       level changes every sample) and checks every dithered sample's span and
       jump; the model cases print ``refused_patterns`` for each start-up
       case.
