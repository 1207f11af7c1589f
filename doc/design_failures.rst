.. ----------------------------------------------------------------------------
.. design_failures.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

===============
Design failures
===============

Each note below records a design or bench that did not work when it was first
simulated, its cause and the fix taken. Notes are kept in the order met. Their
figures are schematic figures from runs made while designing, with ``signoff
sim`` or with copies of the bench decks at the corner named, except where a
note says otherwise. Notes 4 to 6 and 18 to 19 come from the controller
testbench on the RTL, note 17 from a Python copy of its arithmetic, notes 23
and 24 from the core's extraction (``signoff extract``), and notes 26 and 27
from ``signoff sim`` runs in which the core is extracted and the other blocks
are schematics. Notes 28 to 31 come from ``signoff sim`` runs of the model
benches at the corner named, with the core extracted, notes 32 to 34 from
runs of the controller's flow (``flow/run.py``), and notes 35 to 37 from the
controller testbench and from runs of the model harness
(``build/model/model_tb``) on the design estimate of its parameters, note 38
from ``signoff sim`` runs of the bench ``model_cases``, notes 39 to 41 from
``signoff sim`` runs of the bench ``model`` at tt, and note 42 from the
clean-clone run of ``bash .ci/run`` on commit 7958181. Notes 43 to 47 come
from the array's extraction (``signoff extract``) and from ``signoff sim``
runs at tt, with every block extracted, of drawing states that were not
committed, and the figures of the drawing as committed, with notes 48 and 49,
from the clean-clone run of ``bash .ci/run`` on commit e89ba83. Notes 50 to
53 come from ``signoff sim signoff/sar_adc.toml dither`` at the corner named,
with the arrays, switches and core extracted and the dither blocks as
schematics, and notes 54 to 61 from runs of the model harness
(``build/model/model_tb``) with the parameter files that the bench
``model_cases`` wrote at each corner in the clean-clone run of commit f637ba7,
with the dither shares of ``model/design.params`` added, and from the
controller testbench. Notes 62 and 63 come from the clean-clone run of
``bash .ci/run`` on commit 29d89dd, and note 64 from ``signoff sim
signoff/sar_adc.toml adc --corner tt_1p20v_27c --at startup=1``.

1 Operating point of the whole-circuit bench
============================================

The first run of ``tb/adc.spice`` stopped in the operating point with every
node at NaN. Reset holds the sampling switches open, so both top plates are
joined to nothing but capacitors and the matrix is singular. The bench now
gives the two top plates an initial condition at the common mode, which ngspice
holds only while it solves the operating point.

2 Output width of the co-simulation library
===========================================

A single 65-bit output vector was planned for the d_cosim wrapper. The shim
that ``ngspice vlnggen`` compiles selects bits with a shift of an ``int``, so a
port wider than 32 bits cannot work. The wrapper has one 30-bit input and three
outputs of 14, 31 and 20 bits. Verilator orders them by width class, and
``make cosim`` stops when the generated order differs from the one the decks
use.

3 Silent failure of the library build
=====================================

``ngspice vlnggen`` exits with status 0 when Verilator fails, and a comment
that began with the word Verilator was read as a directive and stopped the
build. The comment was reworded, and ``make cosim`` now fails when the library
is missing.

4 Controller testbench level on a threshold
===========================================

A level of -0.45 V in ``tb/sar_ctrl_tb.sv`` lands exactly on a decision
threshold, and floating-point rounding gave d+ - d- = 33. The fixed levels were
moved off the thresholds.

5 Weights fitted to noise on a constant input
=============================================

With design weights, 0.3 code of comparator noise, S = 32 and a constant input
a quarter code below a threshold in both conversions (0.1185 V), the LMS pulled
W9 from 2 to 0.557, W8 from 4 to 2.634 and W10 from 1 to 0.325 within 10000
samples (worst error 1.443 code, controller testbench ``tb/sar_ctrl_tb.sv``
with its behavioural array). Noise flips always pass through the same low bits,
so the mean of eps (b+ - b-) sets those weights instead of the array. The
controller now updates the weights only when the output has moved at least 64
codes from the last sample that updated them, and the worst error in the same
case is 0.000 code. An input that alternates between two such levels still
passes the gate every sample. The testbench keeps it as a listed miss that does
not fail the bench (worst error 1.380 code after 4000 samples), and it stands in
``signoff/pending``.

6 Controller testbench too slow
===============================

The loop in ``next_trial`` and the twelve-way weight write made Icarus take
1.7 ms of CPU time per sample of the RTL. Both were rewritten without loops,
with the same behaviour, and the RTL simulates 4.5 times faster.

7 Sampler bench run time
========================

The first sampler run took 8 min 51 s, because a 50 ps print step also capped
the internal time step and forced 126000 time points. A 5 ns print step, with
the step left to the truncation error control, brought a run to about 35 s.
The whole-circuit bench was changed the same way.

8 Discharge cascode of the bootstrapped switch
==============================================

The cascode that discharges the boosted gate saw more than the 1.5 V channel
limit in four rounds. A strong pull-down gave 1.52 V at tt. A weaker one with
the cascode source floating gave 1.53 V at ss, -40 C. Holding the source at vdd
while tracking, with a still weaker pull-down, let the hold edge lift it to
1.55 V at 1.32 V, -40 C. The source now carries a 10 fF capacitor and the
boost-bottom reset is 1.0 um wide, so the gate falls first and the cascode sees
at most about 1.05 V.

9 Boost capacitor bottom below ground
=====================================

Released at once when sample rises, the bottom of the boost capacitor was
pulled 0.42 V below ground by charge sharing, which put 1.62 V across the oxide
of the pgate pull-up. It is now released 0.7 to 1.4 ns later, through a NAND of
sample and a delayed copy. The NAND first had its sample-gated device on top,
which left its middle node at -0.17 V and 1.50 V across the upper device at ss,
1.32 V, -40 C. The sample-gated device is now at the foot.

10 Delay inverters past the rails
=================================

The long-channel inverters of that delay kicked their outputs 0.35 to 0.43 V
past the rails. A short first stage and a capacitor on the second stage's
output removed the overshoot.

11 Switch gate-drain oxide on a rising step
===========================================

With a minimum-length device pulling the boost bottom up to the input, the
boosted gate rose faster than the top plate followed a full-scale rising step,
and the switch's gate-drain oxide saw 1.73 V at ff, 1.32 V, 85 C. That device
is now 0.15 um by 8 um, so the boost rises no faster than the top plate.

12 Comparator integration too short
===================================

The first preamplifier integrated for 0.2 ns and gave about 0.2 LSB rms of
noise, at the stretch limit. Two 8-unit integration capacitors on its outputs
and a long tail device stretch the integration to about 1.2 ns at tt, for
0.105 LSB rms.

13 Comparator latch tail and input pair
=======================================

A 2 um latch tail drew 60 % more current (7.4 against 4.6 uA with the clock
running continuously), because it fought the input devices while the preamp
outputs fell. It is now 0.3 um by 0.26 um. A 4 um input pair gave 5 mV of offset
sigma; doubling its width gave 3.86 mV over the eight fixed-seed samples.

14 Comparator bench operating point
===================================

The operating point stalled in two or three of the eight mismatch samples, with
every node at NaN. The output latch has no decided DC state, and the flip-flop
load and a transmission-gate input switch added to it. The bench now sets the
latch by an initial condition, holds the flip-flop in reset during the
operating point, uses an NMOS input switch and a 1e12 ohm shunt option, and 315
operating points over nine draws then all converged.

15 Vectors lost between analyses
================================

Vectors created in the control block after the first analysis vanished with
that analysis's plot. They are now created before the first analysis. The
same fault came back when the comparator bench gained the .ac run of the
top-plate share ahead of its bisection (``RHS "step + 1" invalid``), and was
mended the same way.

16 Measurement tests run alone
==============================

After the four measurement scripts moved their wrdata reader, crossing finder
and LSB into ``scripts/waves.py``, three of their test files failed when run
alone, because only the whole-circuit test put ``scripts/`` on the import
path. ``tests/conftest.py`` now does so for every test, and each test file
passes alone and in the full run.

17 Weight loop frozen on slow inputs
====================================

The 64-code update gate of R11 starved the loop on slow inputs. In a Python
copy of the controller's integer arithmetic with the testbench's behavioural
array (0.3 code of noise, S = 32), a full-scale ramp over 200000 samples got 16
updates, a constant near mid-scale from reset got none, and W0 ended 27 to 33
codes off on a 100 Hz sine with the injected step 2 codes off S. Gates of 1 and
4 codes that re-arm after reset starved the same cases. The cause of R11 lies
in steps 7 to 11, which have no redundancy left, so a noise flip there changes
the code and enters eps and (b+ - b-) together. The gate is removed, W0 to W6
adapt, and W7 to W10 follow their design share of W0 to W6. R11's constant and
two-level inputs now end within 0.17 code at all three injected steps.

18 Controller testbench too slow in Icarus
==========================================

Icarus took about 5.3 ms a sample, so the 200000-sample cases would have taken
hours. The calibration testbench now runs under Verilator (``verilator
--binary --timing``). On the testbench before the change both simulators gave
the same checks and figures. The reset test stays in Icarus, which keeps
unknowns.

19 Fault run without calibration figures
========================================

Under the planted sign slip the testbench stops on its thousandth failure and
prints no case figures, so the bench script's search for them failed the run
instead of reporting the failures. The script now requires the case figures
only when the testbench ran to its end.

20 TopMetal1 width over the unit capacitor
==========================================

The cmim PCell draws a 1.26 um TopMetal1 plate, under the 1.64 um minimum width
of rule TM1.a. Every top plate of the drawn core now sits on a 1.64 um finger,
spaced 1.64 um, on a 3.4 um unit pitch.

21 Input gates open in LVS
==========================

The Metal5 route to the input pair stopped short of its via stack, so LVS found
the gates of the pair unconnected. The route now runs past the stack.

22 Drain offset of the transistor PCell
=======================================

The drain position of the nmos and pmos PCells was taken 0.04 um wrong, which
broke M1.a, and the vias of the tie strips overlapped the supply vias (V1.a,
V1.b). The offset is corrected and the tie vias are removed, because the supply
stubs already join the ties to their tracks.

23 Offset of the first drawn core
=================================

The first extraction gave 2.3 mV of systematic offset at tt, because the wiring
of dn and dp differed by about 2 fF and inp and inn saw uneven couplings. Dummy
rows tied to vss, a symmetric integration array, symmetric pair tracks and
reordered gate tracks bring it to -0.05 mV. inp and inn carry 36.5 and 36.4 fF,
dn and dp 22.9 fF each.

24 Injected step of the drawn core
==================================

The fingers of the first drawn injection array added their edge capacitance to
each unit unevenly. Per 16-unit group, top plate to its own bottom plate minus
the cross term to the other side gave 9.07 fF for X and 5.40 fF for Y, so X rose
13 % and Y 7.8 % over their MIM, and S = 32 would have read about 35 codes
against the DAC's ideal units. Whole columns of X sat beside their own spine,
the spine's Metal5 coupled sideways to the end columns, and lines near a plate
edge picked up finger fringe. X and Y now alternate unit by unit in every row
and column, a vss wall stands between each spine and its end column, and the
lines moved inward. Own minus cross is now 6.61 fF for X and 6.63 fF for Y. A
wall first left unjoined floated without an LVS error, and a wall 0.21 um from
the plates broke M5.e; both are mended. The DAC schematic now carries the
array's mean wiring of 0.287 fF per unit from top to bottom plate, because its
units will be drawn the same way. The cost is bottom-plate load, which rose
from about 48 to about 123 fF for each injection driver. The DAC schematic's
bottom-plate loads to vss (1 to 8 fF a bit) were not raised to match, so the
line coupling that a DAC drawn this way would add to its drivers, about 7.7 fF
a unit by the same extraction, is not simulated.

25 Crossing table without figures
=================================

The first ``scripts/crossings.py doc`` stopped with "the log holds no figure
line", because ``signoff sim`` prints the whole-circuit bench's line with its
conditions (``adc CORNER shift=32.0: ...``). The reader now accepts
conditions after the corner, and a test holds it. Its first list of the
blocks run as schematics split the log's list at commas, which shortens long
lists to "... and 1 more", so sar_dac would have been named as extracted. The
drawn blocks now come from the configuration, and a drawn block that a log
names as a schematic fails the table.

26 Injected step at the slow corner
===================================

With the balanced array and the DAC's per-unit wiring, S = 32 read 31 codes at
tt and 30 at ss (both cap corners wcs) in the whole-circuit bench, at the edge
of the 2-code limit. The step of a group goes with its own coupling minus the
cross term to the other side's bottom plates, 0.207 fF per unit, while a DAC
unit carries 0.287 fF, so the step sat about 3 % low. The injection units are
now 1.17 um squares, centred on the 1.15 um grid, which puts the step back:
S = 32 reads 32 codes at tt and at ss.

27 Offset spread of the drawn pair
==================================

In the clean-clone run of commit aa6fcdb the comparator offset spread read
9.0 mV sigma at the input over eight samples (-8.4 to +14.2 mV), where a
``signoff sim`` run of the comparator bench at tt on the schematic, before the
core was drawn, gave 4.4 mV. The kit's MOS models draw width and length
mismatch as absolute values for each instance, and the drawn pair is eight
2 um instances where the schematic has one 8 um device, which is the likely
cause. It was not confirmed by a separate run, and there is no fix yet. The
offset has no limit, but a 3-sigma offset takes about 15 codes of range, so
the range at +-0.89 V with mismatch stands in ``signoff/pending`` as
``offset_range``.

28 Split MSB share at the slow corner
=====================================

The model's characterisation first read the 354-unit part of the MSB by
moving ctl11 with atten high, so that the 149-unit part followed the input.
At ss, 1.08 V, -40 C the bottom plate of that part settles through the input
transmission gate with a time constant of about 14 ns, so the step out and
the step back differed by 2 % and the run failed its own consistency check.
The 149-unit share is now read from the fall of atten, where both bottom
plates leave one input level for opposite references, and the 354-unit share
is the whole MSB step with atten low minus it. At tt the two ways agree within
3e-6 of the top plate. The gate still settles well inside the 187.5 ns of
tracking, so the circuit was left as it is.

29 Comparator preset in the characterisation bench
==================================================

The decision-time table of the model bench first preset the latch through the
input while a bench switch tracked. That left 1.5 mV unsettled at tt, and at
ss, -40 C the 4 um NMOS bench switch passing 0.6 V did not conduct at all, so
the search never saw both decisions. The input is now sampled at the operating
point as in ``tb/comparator.spice``, a 96-unit part of a bench array is lifted
on one side by a kit buffer to preset the latch with about 90 mV of the other
sign, and each overdrive is measured from the top-plate difference just before
the decision edge.

30 Mean output error on the simulated array
===========================================

The model case R10 read a mean output error of 0.081 code at tt on the
characterised blocks (``signoff sim`` of the bench ``model_cases``), against
the 0.05 code that sizes the reconstruction constant, where the design
estimate of the parameters gives 0.000. The simulated array's sampling
pattern does not balance exactly: the wire-load estimate of the 354-unit part
is 102 fF where its units carry 101.6 fF, about 0.16 unit, which is an offset
of the analog array and not of the reconstruction. R10 now runs on the design
estimate (``model/design.params``), and the array's offset stays in the offset
row, which is reported.

31 Slow inputs at the simulated injected step
=============================================

In the same run the ramp over 200000 samples and the constant near mid-scale,
both from reset with the step at S, missed the 0.5 code weight error at 1.347
and 1.470 code, where the controller testbench with an ideal step gives 0.795
and 1.112. The drawn injection units give 15.95 array units at tt, 0.3 % below
the design's 16, so the true weights sit that much above the design weights
that reset loads, about 1.5 codes on W0, and a slow input cannot move W0 to
W6 out of their own windows. This is the cause already listed as
``lms_slow_inputs``. Both cases are kept as listed misses of the bench, and
the tone, which the weight_error row holds, converges to 0.11 code.

32 Reset of the comparator clock gate in the flow
=================================================

Synthesis maps the enable latch of the comparator clock gate, whose reset
clears it, to a plain latch opened by nand(clk, rst_n). The timer then took
rst_n for a clock gate and reported a hold violation of -14.7 ns, and the
flow's hold repair put 46 delay buffers on rst_n and still ended at -11.8 ns.
A set_disable_inferred_clock_gating in the SDC was dropped when the flow
rewrote the SDC between its steps. The SDC now sets a hold false path from
rst_n to that gate, with the reason beside it: asserting reset only opens the
latch onto a zero, and reset release is still timed at the latch input and as
recovery at the registers.

33 Untimed comparator clock gate
================================

comp_clk drives only a pin of the macro, so the timer inferred no gating check
at the gate, and a late enable could have cut a strobe. Two data checks at the
gate now hold the latch output still while clk is high. As zero-cycle checks
they first gave a false -15 ns setup, and a multicycle of 1 for setup and -1
for hold puts them on the right edges. The glitch margin is 0.296 ns at the
fast corner.

34 Detailed routing of the controller
=====================================

The first flow setup left 2460 violations after the first pass of the
detailed router and was still running after 15 minutes. Area-oriented
synthesis (4729 cells instead of 5837), a placement density of 0.45 with one
free site beside each cell, global routing kept mostly off Metal2 and tracks
on the cells' grid (pin access 70 s instead of 479 s) bring the router to zero
violations in four passes and 219 s on two cores.

35 Start-up phase never started
===============================

The first cut of the start-up calibration armed the phase at reset and took
the decision on the falling edge of cycle 31. Reset parks the cycle counter on
31, so the first falling edge after reset release already looked like the end
of a sample, with the sample's cal_en still at its reset value of 0. It
consumed the arm and no phase ran in any model case. The decision now also
waits for the first sample boundary after reset (primed).

36 Start-up phase too short for the scale of W0
===============================================

With 512 updates of each of W0 to W6 at mu = 2^-6 the phase ended with W0 16.5
codes off on a held input of 20 mV and the injected step 2 codes above S, and
W1 to W4 off in the same ratio. A scale error reaches eps only through S, so it
settles with about 1000 updates of W0 at mu = 2^-6, where an error of a single
weight settles in about 64. With 2048 updates and mu = 2^-4 for the first 1024,
W0 still ended 0.44 code off; with 4096 the ramp over 200000 samples no longer
reached its count before it left W0's reach. The phase now takes its first
1024 updates of each weight at mu = 2^-3 and ends at 3072, which leaves 0.14 to
0.44 code in the model cases at tt on the design estimate. These figures come
from runs of ``build/model/model_tb`` with ``model/design.params``.

37 Controller testbench bounds against a mismatched array
=========================================================

The testbench checks the controller's two bounds on every dithered sample
with the true weights of its behavioural array. On the tone it first failed
the span bound by up to 250 codes, because the controller estimates the held
value from the last sample, and a 49 kHz tone moves 138 codes a sample. The
span check now uses the last sample's input, which is the estimate that the
controller can make; the jump bound, taken from the last trial itself, holds
for any input. With the mismatched array and 0.3 code of noise both checks
then failed by up to 13 units over their bounds, since the controller counts
in design weights from a last trial that still carries its trial bit. Both
now allow 16 units (8 codes), within the 80 codes that the 520-code jump
bound leaves below the rails.

38 Held inputs keep their fraction of a code
============================================

With the blocks characterised at the corner, the model cases of held inputs
missed by far more than on the design estimate: W0 ended 4.5 codes off on a
held 0 V at ss and 2.7 codes at ff, with W1 to W6 off in the same ratio. At
ss the injection unit is 1.08 % smaller than an array unit, so the true
weights sit 1.08 % above the design weights. Every dither shift of the array
is a whole number of codes, so a held input keeps its fraction of a code, both
conversions end on the same residues every time, and the difference of those
residues, not the scale, sets eps. Three attempts are recorded, each from the
model cases at tt, ss and ff.

1. Array dither alone (bits 11 to 4): W0 4.5 codes off at ss and 4.8 codes at
   ff on the held 20 mV input; the cases with the step 2 codes off S miss by as
   much.
2. The injection capacitors' sampling state flipped side by side as well,
   which shifts the held value by multiples of eight injection units: the
   off-step cases come within 0.3 code at ss, where the injection unit
   differs most from an array unit, and the held 0 V case at ss still ends
   4.2 codes off.
3. The two one-unit capacitors flipped on one side only as well, half a code
   each: every case at ss is met, tt misses by 0.51 code in two R11 cases,
   and ff keeps nine misses of up to 0.87 code (held 20 mV and the mid-scale
   constant).

The remaining fraction needs a dither finer than half a code, which the array
and the injection network cannot give. The misses are listed in the model
cases and stand in ``signoff/pending``.

39 Last ramp sample written twice
=================================

The first code-density case of the model testbench stopped with "stream
sample 262143 arrived as sample 262144": the ramp ended with its last tag
still set, so the capture took that sample's word a second time. One untagged
sample now follows the ramp.

40 Whole-code bins on the calibrated sum
========================================

Binned in whole codes, the calibrated sum gave a DNL of 0.90 and an INL of
0.62 code at tt, and 0.86 and 0.61 with the weights frozen through the ramp.
The calibrated weights are scaled to the injected step, which sits 0.3 %
below 16 array units, so the converter's own step is 1.0031 codes and a
whole-code bin holds two levels or none about every 330 codes. The code
density now bins on the step and phase that the record itself shows; with
design weights these are exactly one code centred on whole codes.

41 Code density on a converter that misses the ends of its span
================================================================

With the planted MSB count slip, the model bench stopped before printing any
figure, because the code-density measurement refused a record that reached
codes -469 to 578 only. The sndr row of that fault then had no value instead
of its 25 dB. The ramp is driven beyond full scale, so the measurement now
counts the inner codes that the record never reaches as missing codes, and
the fault reads 25.0 dB again at tt.

42 Agreement deck without the start-up column
=============================================

The first clean-clone CI run of this work failed the row model_agreement at
every corner: the whole-circuit reader, shared by ``scripts/adc_post.py`` and
``scripts/agreement_bench.py``, had gained a start-up column that only
``tb/adc.spice`` wrote. ``tb/agreement.spice`` now writes it, and a test
checks that both decks write every column that the reader needs.

43 Array pattern that spread every weight over every column
============================================================

The first drawn array spread the units of every weight over all 34 columns,
so five bottom-plate lines ran under each column 0.21 um apart. Magic
extracted 952 fF between bot10 and the two parts of the MSB, and the MSB step
of the bench ``dac_settling`` took 20 ns at tt to come within 0.25 code,
because bot10's driver had to recover from the kick. Columns 0 to 12 of each
half now hold one weight each, with the MSB parts grouped inside and bot10
and bot9 outside, and the smaller weights share columns 13 to 16. bot10 to
MSB fell to 12.5 fF and the step to 7.0 ns at tt and 14.4 ns at ss.

44 Bit 1 of the drawn array read 1.3 % heavy
=============================================

The top-plate spines run over the dummy columns, whose units are shorted to
them, so their Metal5 sat 1.05 um from the bottom plates of the end columns,
all of which hold bot10. bot10 then carried 0.297 fF of top-plate coupling a
unit against 0.265 fF for the MSB. The model bench at tt read W0 at 500.07
and W1 at 275.90 codes against 503 and 274, and the bench ``adc`` missed the
row injected_shift with 4 LSB at S = 32, because the design weights no longer
matched the drawn array where the two conversions part at the MSB. The spine
columns now stand 1.5 um further out than the grid, with a vss wall on
Metal5 between them and the end columns, and the exit of the top plate runs
over the left spine alone. bot10 reads 0.263 fF a unit, and the extraction
gives W0 and W1 as 502.98 and 273.68 mean units.

45 Reference current of the drawn arrays
=========================================

With the drawn arrays the bench ``current`` at tt read 28.9 uA of reference
current for both arrays, against 15.9 uA for the schematic arrays. Copies of
the run with parts of the extracted parasitics removed gave 13.7 uA with
none, 17.2 uA without the couplings between bottom-plate nets, and 23.7 uA
without the 122 fF of couplings among bot0 to bot7 alone. Those are the
centring bits of section 2.2 of the architecture, which toggle at every step
of a conversion and often against each other, and their lines from the buses
up to the centre rows of columns 16 and 17 held four to thirteen times their
own capacitance (bot3 61 fF against 8.7 fF). Placing their lines apart in
the column cut the reference current to 27.5 uA only. The small weights now
take the low rows of columns 16 and 17, mirrored about the vertical centre
line rather than turned about the centre, so their lines are short, and bot8
fills the top rows of both columns. bot3 now carries 23 fF and bot5 49 fF
instead of 106 fF, and the arrays took 25.0 uA in the clean-clone run of
commit 9ee8f94.

46 Charge of the extracted comparator
======================================

The extracted core drew 5.48 uA at tt in the bench ``current``, against
3.20 uA for its schematic in a copy of the same run. In the schematic run the
preamplifier reset took 1.76 uA, the latch 0.76 uA and the clock buffers
0.53 uA. The extraction puts 23 fF of wiring on each of dn and dp, more than
the 17 fF of integration capacitance drawn there, because the integration
array sits 30 um below the pair. The integration capacitors were halved to
four units a side, so that the wiring does most of the integrating. The
noise estimate at ff rose from 0.118 to 0.136 LSB rms against 0.3 (stretch
0.2), the decision time at ss fell from 3.15 to 2.84 ns, the core shrank
from 4121 to 3611 um2, and the core drew 4.55 uA in the clean-clone run of
commit 9ee8f94.

47 Top-plate capacitance of the drawn array
============================================

Magic extracts 109 fF between the top plate of the first drawn array and
vss, against the 20 fF that the schematic estimated, so the model bench at tt
measured 2.93 pF of top-plate capacitance against 2.85 pF. The code of a
full-scale input rises with it, and the review cases ``r1_offset_plus`` and
``r1_offset_minus`` of the bench ``model_cases`` (+-0.89 V with a 27 mV
comparator offset) reached an end code in 32 of their 64 conversions. Three
changes to the drawing were tried. The spine columns moved 1.5 um out and the
exit of the top plate was cut back to the left spine, which took the
extraction from 114 fF (with the wall of note 44) to 98 fF. The dummy rows
moved 1.5 um out as well, 93 fF. The spare places were shorted to the top
plate, with the fingers no longer broken round them, which gave 95 fF and
put 0.4 code of error on bit 3's weight, so that change was taken back. With
93 fF both cases still reach the end code at ff and the positive one at tt.
They are listed misses of the bench, and the pending list holds them. Most
of what remains lies under the fingers and spines, where the top plate faces
the substrate and the vss walls, and a lower figure needs a shield scheme or
a tighter ring rather than a change of placement.

48 Comparator preset of the model characterisation at ss
=========================================================

After the integration capacitors were halved (note 46), the model
characterisation stopped at ss with 'comp was not preset to the other
level'. Its deck lifted the preset capacitors on the first clock edge
itself, through a kit buffer, and the faster comparator decided before the
lift reached it. The preset now rises 3 ns before that edge, as it does in
the comparator bench.

49 Two planted faults drawing at once
=====================================

In the same run the planted fault msb_count_slip was not judged, because its
build stopped in the kit's PCell library with 'No such file or directory:
/tmp/via_stack_code_pre.py'. The library writes that file under a fixed name
in the temporary folder and removes it after use, and the copy of the fault
unbootstrapped_switch was drawing at the same moment. ``make layout`` now runs
the layout scripts with TMPDIR in the tree's own build folder, and both faults
were caught in the clean-clone run of commit 9ee8f94.

50 Gate kick in the dither selector
===================================

The first selector of ``sar_dither`` drove the true phase of its transmission
gates straight from the select pins and the inverted phase from a local
inverter. The inverter's delay let the tree's channel charge kick the inverted
phase 0.14 V below vss, and a device saw 1.46 V across its channel at ff
against the 1.5 V of R4. The true phase now passes through an always-on
transmission gate of matched delay, and the worst channel voltage is 1.39 V.

51 Leakage of a second inverter in the dither selector
======================================================

A second local inverter for the true phase also removed the kick (1.40 V),
but its off PMOS raised the current of both blocks with en low from 5 to
22 nA at ff. Gating both phases with en through a NAND and a NOR cut the
leakage and made the kick worse (1.49 V), through the slow en_b and the NOR's
series pull-up. The pass gate of note 50 replaced both.

52 Idle current of the dither read too early
============================================

The bench first read the idle current 1.5 cycles after en fell and found
10 nA at tt. The string's taps were still discharging (14 ns time constant)
and their junctions to the n-well drew from vdd. The bench now holds en low
after the last dithered sample and reads 5.5 cycles later, 0.11 nA.

53 Run time of the dither bench
===============================

A print step of 0.2 ns capped the simulator's internal step, and the bench
took 5.5 minutes at tt. A 5 ns print step gives the same shifts to four
digits in about 2.5 minutes.

54 Placed patterns that stay in W0's window
===========================================

The first placed patterns targeted the weight with the fewest updates, in the
window nearest the held value. A sample in W0's window splits both
conversions at the MSB and updates nearly every lower weight as well, so W0
stayed the weight with the fewest updates and every sample went to its
window. The phase ended after about 3100 samples, and with the injected step
2 codes below S the weights kept their design scale (W0 32 codes off at a
held 0 V). The target now moves on to the next weight short of updates each
sample.

55 Seven fixed places of the held value
=======================================

With the windows taken in turn but each at the threshold nearest the held
value, the held value cycled through seven fixed places. The few bit patterns
seen there were met by weights near their design values, and W0 still ended
33 codes off with the step 2 codes below S. The threshold now comes from a
conversion in design weights of a random point within the next sample's
reach, and W0 ended 0.76 code off.

56 Random point outside the reach
=================================

The random point was the low end of the reach plus the range times a random
fraction, and the range was cast to 11 bits before its extension. SystemVerilog
keeps the sign through a size cast, so a range above 1023 became negative and
the product ran to the top of the span, where every threshold was clamped
away. The range is now taken as unsigned before the product.

57 Target search reading past W6
================================

The search for the next weight added the cycle's offset with a three-bit
subtraction inside a four-bit cast, which Verilator evaluated at four bits, so
the target could become 7 and the phase ran to its end with W0 at 1024
updates. The offset is now formed in its own three-bit variable.

58 Counts that end the phase before the scale settles
=====================================================

Placed patterns reach each weight's count of 3072 updates within 8000 to
16000 samples, while the common scale of W0 to W6, which reaches eps only
through S, settles with a time constant of about 7000 samples at mu = 2^-3.
The scale stayed 6 % off with the step 2 codes off S. The phase now runs
2^14 samples at mu = 2^-2 and 2^14 at 2^-3 before it counts any update.

59 Far windows of a held input near full scale
==============================================

At -0.8 V the reach of the next sample covers only the lower part of the
span, and a target whose window lay beyond the span was clamped, never
reached and kept for good, so the phase stalled on one weight. A clamped
target is now kept for at most 16 samples while the held value walks toward
it, one outside the span is dropped at once, and the injection capacitors
take the state that extends the reach when the dithered bits alone cannot
meet a target.

60 Phases that finish beyond W0's reach
=======================================

With the reach extended, held inputs at +-0.85 and +-0.9 V finished the
phase with every count met and W0 1.2 to 4.1 codes off, because W0's window
was then met only at its edge, with the dithered bits saturated. W0 first
counted only samples placed in its own window, which left the tone of the
sndr row short of W0's count for the whole 2^18 samples (its input moves too
fast for the placement), so its record started inside the phase. W0 now
counts updates only from samples whose placed pattern was taken with the
dithered bits unsaturated: the tone finishes, and the held inputs beyond
W0's reach end with cal_short set.

61 Slow scale at S = 16
=======================

In the controller testbench the held inputs at S = 16 with the step 2 codes
off ended 1.7 to 8.3 codes off. eps carries half the scale signal at S = 16,
and the scale settles four times more slowly. The phase now converts at
S = 32 whatever shift_sel asks, as its words are not valid anyway, and the
weights keep the scale of the 32-code step.

62 Planted fault lost to the static sweep
=========================================

In the clean-clone run of commit 29d89dd the planted fault msb_count_slip
was not caught. The bench ``model`` stopped with 'static_seed1.txt: the inner
steps reach codes -436.5 to 514.8, short of +-511', so the faulty converter
gave no SNDR at all rather than a failing one (27.2 dB, read from the same
run's records afterwards). A static sweep that never reaches the span is a
property of the converter, not a broken record, so the bench now leaves the
static rows of such a sweep without a figure, which fails them, and prints
the rest.

63 Static INL set by slivers of the mean
========================================

In the same run the static sweep gave a calibrated INL of 0.46, 0.43 and
0.51 code at tt, ss and ff, no better than the 0.44, 0.40 and 0.48 code with
design weights. The largest values all sat on output levels held over one or
two of the sweep's levels: with calibrated weights the mean of two
conversions takes a value between its main steps over a sliver of input,
whose middle does not place it on the transfer. Read over the levels held for
at least half a step, with the line fitted to those, the same records give
0.20, 0.16 and 0.22 code calibrated, and the design weights keep their
0.44, 0.40 and 0.48 code.

64 Start-up run at S = 16 judged at the pin's step
==================================================

Once the phase converted at S = 32 whatever shift_sel asks (note 61), the
whole-circuit start-up run at S = 16 read a dither shift error of 16 codes
and two dout mismatches, because ``scripts/adc_post.py`` judged every sample
at the step of the shift pin. A sample whose dith_en is high at its hold edge
belongs to the phase, and the post script now judges it at S = 32, with a
test that takes the same samples with dith_en low at the pin's S = 16.


65 Split MSB gate short of its input near mid-scale
===================================================

At ss a sample just off mid-scale after a full-scale sample of the other
sign was held 0.65 LSB off the sampler's best-fit line, against 0.5 LSB
(bench ``sampler`` of commit dc31e89 at ss, extracted blocks: -0.654 LSB at
+0.05 V after -0.9 V and +0.631 LSB at -0.05 V after +0.9 V). Bit 11 leaves
the bottom plate of the 149-unit part at vrefl on the side whose input lies
just below 0.6 V. Through a gate of 1 um NMOS and 2 um PMOS the plate reached
0.45 V when the switch closed, the falling top plate pulled it back to
0.41 V, and it was still 7 mV short of its 0.575 V input at the hold edge. At
ss, -40 C that gate has up to 125 kohm near 0.54 V, where both devices sit
near threshold. The bench had reached mid-scale only in 0.1 V steps, and on
the schematic the same case read 0.062 LSB: the drawn plate carries another
110 fF to bot11a, 40 fF to the top plate and 26 fF to vss.

The gate is now 2 um NMOS and 6 um PMOS, drawn as single fingers. On the
schematic, 4, 6 and 8 um of PMOS each brought the case under 0.001 LSB. On
the extracted blocks of commit f36977c the bench reads at most 0.0022 LSB
at every corner, and 0.019 LSB over 8 mismatch samples at ss. The MSB step
of the array settles in 14.3 ns at ss, against 14.1 ns before.
