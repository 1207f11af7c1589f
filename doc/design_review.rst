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
       code by the row ``model_review_cases``.
   * - R2
     - A 1.14 um unit is 1.2996 um2, under the 1.30 um2 of rule MIM.f.
     - serious
     - 1.15 um units in every array and injection capacitor.
     - DRC of the drawn core in ``signoff/sar_core.toml``, whose injection
       and integration units are 1.15 um or larger: 0 errors.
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
       the rows ``review_r4_oxide`` and ``review_r4_channel`` at every corner.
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
     - Six cases of ``tb/sar_ctrl_tb.sv`` at three steps, the tone, sine and
       ramp over 200000 samples, the mid-scale constant over 20000 and R11's
       inputs over 10000 after the tone: tone near 49 kHz 0.107, 0.103 and 0.164; 100 Hz sine 0.107, 1.146 and
       2.172; ramp over 200000 samples 0.795, 27.157 and 32.634; constant
       20 mV from mid-scale from reset 1.112, 28.506 and 34.052; R11's
       constant and two-level inputs as in R11. The eight figures above
       0.5 code are listed misses of the testbench and stand in
       ``signoff/pending`` as ``lms_slow_inputs``. Each of W0 to W6 adapts only
       while the input sits in its own window, so a slow or held input keeps
       the scale error of an off-S step. The same inputs run as model cases of
       the bench ``model_cases`` at tt, on the simulated blocks, and its
       misses are listed there too.
   * - R13
     - ``tb/adc.spice`` saved no dout, and its script rebuilt the codes from
       the comparator decisions, so a bit-order slip in the d_cosim wrapper
       would have passed every function row.
     - moderate
     - The bench brings dout, dout_valid and over_range out through dac
       bridges, runs until the word of the last sample (6.7 us), and takes the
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
