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
   * - R2
     - A 1.14 um unit is 1.2996 um2, under the 1.30 um2 of rule MIM.f.
     - serious
     - 1.15 um units in every array and injection capacitor.
     - DRC of the drawn core (core layout not built yet).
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
     - Row ``weight_error`` on the model (LMS and model not built yet).
   * - R6
     - The MSB differs in 2 % of samples and S may be 2 codes off, so a large or
       truncated step size misses 0.5 code in 200000 samples.
     - serious
     - mu = 2^-6, 10 integer and 10 fraction bits, updates rounded to nearest.
     - Model cases with the injected step 2 codes above and below S (model not
       built yet).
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
     - Model check of the mean error (model not built yet); the controller holds
       a constant of one half code until then.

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
     - An update is allowed only when the output has moved at least 64 codes
       from the last sample that updated the weights. The same case then ends
       with a worst error of 0.000 code.
     - The constant-input case of ``tb/sar_ctrl_tb.sv``, held to 0.5 code by
       the row ``controller_bench``. An input alternating between two such
       levels still drifts (1.380 code after 4000 samples); the testbench keeps
       it as a listed miss and it stands in ``signoff/pending``. The model's
       weight_error cases will add a long constant input (model not built yet).
