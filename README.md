# kaito-sar

kaito-sar is a 10-bit, 1 MS/s fully differential successive-approximation ADC
hard macro in IHP SG13G2, for the monitor channel of an optical transceiver. It
is built from sg13_lv transistors and cap_cmim capacitors, and a SystemVerilog
controller sequences it. Each sample is held on two capacitor arrays and
converted twice, with a comparator shift S of 16 or 32 codes injected before
the second conversion. The output is the mean of both conversions, kept to half
a code, and an LMS loop in the controller trims the twelve digital weights in
the background until the two results differ by exactly S (offset double
conversion). A fine output word keeps the mean to 1/32 code for a monitor
channel that averages. After reset with cal_en high, or on a cal_start pulse,
a start-up calibration places the held value in the threshold windows of each
weight in turn and adds a sub-code dither, so that the weights calibrate on
any held input within +-0.8 V in at most 2^16 samples, and reports a weight
left short on cal_short.

## 1 Block diagram

The signal path is shown below. Each side has its own bootstrapped switch and
array of 1103 units (503, 274, 149, 81, 44, 24, 13, 7, 4, 2, 1, 1, with the MSB
split into 354 and 149 units). The comparator core holds the injection
capacitors on both inputs, and a sub-code dither block (`ip/sar_dither.spice`)
sits on each top plate. The core, the arrays and the switches are drawn
(`layout/sar_core.py`, `layout/sar_dac.py`, `layout/sar_bootstrap.py`), and
every bench simulates their extracted netlists. The controller and the dither
blocks are not drawn.

```
vinp ─┬─[sar_bootstrap]──── top_p ─┬─[sar_dac P]◄── dac_p[11:0], atten
      └──────────────────── vin ───┘      │
                                      [sar_core]─── comp ──► sar_ctrl ──► dout[11:0]
      ┌──────────────────── vin ───┐        │  ▲ comp_clk, inj_p[1:0], inj_n[1:0]
vinn ─┴─[sar_bootstrap]──── top_n ─┴─[sar_dac N]◄── dac_n[11:0], atten
              ▲ sample                        vrefh 1.05 V, vrefl 0.15 V
```

The drawn core measures 37.5 by 96.3 um (3611 um2). The input pair is split
into eight 2 um units in the order A B B A B A A B with a dummy at each end,
the latch devices are mirrored about the centre line, and the four 16-unit
injection capacitors share one 8 by 8 array with a dummy ring, in which X and
Y units alternate in every row and column. Each array measures 126.1 by
154.1 um (19428 um2): its 1103 units sit on a 34 by 33 grid inside a dummy
ring, every place and its half turn about the centre hold the same weight
except in the two middle columns, where the small weights sit low, mirrored about the vertical centre line, so that their
bottom-plate lines stay short, and the twelve drivers and the split part's
gate logic form a row under the array. The switch measures 28.1 by 35.6 um.
The layouts are shown in `doc/sar_core_layout.png`, `doc/sar_dac_layout.png`
and `doc/sar_bootstrap_layout.png`, which `make layout-image` draws from the
GDS.

## 2 Results

The datasheet, `doc/datasheet.rst`, gives every row with its figure at each
corner, its source and the run that made it (section 4), with the extracted
weights of the drawn array, the current by block and the figure of merit, and
the plots of the spectrum, the weight convergence, the static linearity, the
comparator's decision time and the drawn blocks. The figures below come from
the same run, `bash .ci/run` on a clean clone of commit 26429fd, which ends
`signoff run` of `signoff/sar_core.toml`, `signoff/sar_bootstrap.toml`,
`signoff/sar_dac.toml` and `signoff/sar_adc.toml` in `SIGNOFF PASS`, with
every planted fault caught. The corners are tt (1.20 V, 27 C), ss (1.08 V,
-40 C) and ff (1.32 V, 85 C), and the worst value over them is given. Every
figure on transistors comes from the extracted core, arrays and switches.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Calibrated SNDR, -1 dBFS near 49 kHz (sndr) | at least 57 dB | 61.1 dB | ff | model, bench model |
| Calibrated SFDR (sfdr, stretch) | at least 74 dB | 76.4 dB | ff | model, bench model |
| Weight error after 200000 samples (weight_error) | at most 0.5 LSB | 0.144 LSB | ff | model, bench model |
| SNDR from the unrounded sum, loop on and off (sndr_unrounded, sndr_loop_off) | reported | 62.8 and 59.6 dB | ff | model, bench model |
| DNL and INL, code density with the loop running (dnl, inl) | reported | 1.04 and 3.16 LSB | ff | model, bench model |
| Static INL within +-511 codes, calibrated and with design weights (static_inl, static_inl_loop_off) | reported | 0.22 and 0.48 LSB | ff | model, bench model |
| DNL and INL with the loop off (dnl_loop_off, inl_loop_off) | reported | 1.03 and 2.91 LSB | tt, ff | model, bench model |
| Missing codes, loop on and off (missing_codes, missing_codes_loop_off) | reported | 0 and 0 | every corner | model, bench model |
| Start-up and review cases outside their limit and not listed, the held grid of +-0.8 V within 2^16 samples included (model_review_cases) | 0 | 0 | every corner | model, bench model_cases |
| Sub-code dither: largest gap and span of the 64 level pairs (dither_largest_step, dither_span) | at most 0.0625 and at least 1 LSB | 0.056 and 1.15 LSB | ss, ff | schematic dither, extracted blocks, bench dither |
| Dither devices, oxide and channel voltage (review_r4_dither_oxide, review_r4_dither_channel) | at most 1.65 and 1.5 V | 1.35 and 1.39 V | ff | schematic dither, bench dither |
| Model against transistors at -0.8, 0, +0.8 V (model_agreement) | at most 1 LSB | 0.5 LSB | ss | model and extracted blocks, bench agreement |
| Comparator noise, estimated from .noise (comparator_noise) | at most 0.3 LSB rms | 0.136 LSB rms | ff | extracted core |
| Comparator decision time at 0.5 LSB (decision_time) | at most 10 ns | 2.84 ns | ss | extracted core |
| Array settling of the MSB and 7-unit steps (dac_settling_time) | at most 15.6 ns | 14.1 ns | ss | extracted array |
| Switch error 187.5 ns after a full-scale step (switch_tracking_error) | at most 0.25 LSB | 0.0001 LSB | ff | extracted switch |
| Injected shift against S (injected_shift) | within 2 LSB | 1 LSB | tt, ss | extracted blocks, bench adc |
| Dithered start-up samples, d+ - d- against S (startup_dither_shift) | within 2 LSB | 0 LSB | tt | extracted blocks, bench adc |
| Sampled value against a best-fit line (sampler_linearity) | at most 0.5 LSB | 0.23 LSB | ss | extracted switches and arrays |
| Switch oxide and channel voltage, start-up jumps included (review_r4_oxide, review_r4_channel) | at most 1.65 and 1.5 V | 1.39 and 1.42 V | ff | extracted switches and arrays |
| Supply plus reference current (supply_current) | at most 60 uA | 32.3 uA | tt | extracted blocks, bench adc |
| Current by block, power (current_arrays to power) | reported | arrays 25.0 uA, comparator 4.5 uA, 17.7 uW | tt | extracted blocks, bench current |
| Self-checking benches around the controller (controller_bench, logic_bench) | 0 failures | 0 and 0 | no corner | RTL, with the model in Icarus |
| Setup and hold slack, slow and fast, 5 % derate (setup_slack, hold_slack) | at least 0 ns | 0.24 and 0.13 ns | slow, fast | routed controller |
| Router violations (route_violations) | 0 | 0 | | routed controller |

The largest code-density DNL and INL sit in the last codes of the ramp,
beyond full scale; within +-511 codes the static sweep gives a calibrated INL
of 0.16 to 0.22 code against 0.40 to 0.48 code with design weights
(datasheet, section 5). The Walden figure of merit, with the model's SNDR at
tt and both conversions of a sample counted, is 17.4 fJ per step.

The model takes its array shares, injected step, sampler gain and comparator
offset, noise and decision time from block simulations that its bench makes at
the same corner on the extracted blocks, and draws the arrays' capacitor
mismatch itself. Comparator noise is an estimate: ngspice has no periodic
noise analysis and its devices are silent in transient, so the benches
integrate the preamplifier's `.noise` density over 1/(2 T_int).

Five items stay open in `signoff/pending`. The controller testbench keeps 15
listed misses of the start-up weight limit on its own mismatched array (up to
0.96 code, nearly all with the injected step 2 codes below S), while the
model cases on the extracted arrays hold every held input within +-0.8 V.
The drawn arrays put about 93 fF between each top plate and vss, so +-0.89 V
with a 27 mV comparator offset reaches an end code; those model cases are
listed misses. The input multiplexer and the monitor mode are not built. The
whole CI takes longer than the specification's aim of 30 minutes, and this
stands in `signoff/pending` as `ci_time`. A row starting with 'tool:' records
that signoff calls the netlist of the models configuration's deck rows
"schematic" although each run simulates the extracted blocks. The block
benches were last run at the corner crossings on commit aa6fcdb, before the
arrays and switches were drawn (`make crossings`, `doc/crossings.rst`).

## 3 Commands

The whole-circuit conversion at the typical corner, with the controller
co-simulated, prints its codes at -0.8, 0, +0.8 and +-0.89 V (347 s measured
on a shared 8-core machine):

    make convert

The real-number model is built by `make model` (Verilator). It runs on the
design estimate of its parameters, without the block simulations of a corner,
with

    python3 scripts/model_bench.py --params model/design.params
    python3 scripts/model_bench.py --params model/design.params --cases

which print the SNDR, SFDR and weight error of four seeds from dout and from
the unrounded sum with the loop on and off, the code-density linearity with the
loop running, frozen and off, and the static sweeps
(96 s), and the review and start-up cases (the bench model_cases took about
seven minutes at each corner in the CI run, its characterisation included).

The controller goes through the kit's stock OpenROAD flow in `build/flow` with
`make flow` (about 6 minutes on 2 cores). `make layout` writes the drawn
blocks to `build/gds`, with the Python that `$PYTHON_EXE` names (it needs the
klayout module), and the array's netlist to `build/extracted`: Magic's
extraction through `signoff extract`, with each weight's parallel units
merged into one instance by `scripts/merge_units.py`, because a cap_cmim
carries an internal node and 1122 separate units simulate about a hundred
times slower. The block benches at the corner crossings
run by `make crossings` (about an hour) and rewrite `doc/crossings.rst`. The
comparator's offset spread with 32 mismatch samples on the schematic, the
extracted core and each device group runs by `make offset-spread` (about an
hour, three simulations at a time) and is recorded in `doc/offset_spread.rst`.
`python3 scripts/sampler_patterns.py` writes `tb/sampler_patterns.spice`, the
start-up patterns of the sampler bench.
`make datasheet RUN="..."` rewrites the characteristics table of
`doc/datasheet.rst` and its plots from the last full sign-off run in
`build/signoff`.

The full check installs what it needs, builds the controller library and the
model, runs the measurement tests and the whole sign-off run, and prints the
open items of `signoff/pending` (30 to 47 minutes on 8 cores in the last two clean-clone runs):

    bash .ci/run

Both commands work on a fresh machine of this kind with nothing else set up.
The test command that `.ci/run` calls is `make test`.

## 4 Tools

The project needs the tools below. The Python packages are installed into
`build/venv` from `requirements.txt`.

| Tool | Used for |
|---|---|
| ngspice 45, with XSPICE d_cosim | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, standard cells and the flow's platform |
| Verilator (through `ngspice vlnggen`) | the controller library for co-simulation |
| Verilator (`--binary --timing`) | the controller testbench and the real-number model, whose cases run 200000 samples |
| Icarus Verilog | the controller reset test, which keeps unknowns, and the logic bench around the model |
| Yosys with read_slang | lint of the controller (`make lint`) |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD | the controller's flow (`flow/run.py`) |
| Python 3 with numpy, matplotlib and pytest | measurements, the datasheet's table and plots, and their tests |
| KLayout's Python module, with the kit's PCells | the layout scripts in `layout/` |
| KLayout, Magic and Netgen | DRC, extraction and LVS inside `signoff` |
| signoff | the project's sign-off |

`signoff` is the sign-off command of this machine. `signoff run
signoff/sar_core.toml`, `signoff/sar_dac.toml` and `signoff/sar_bootstrap.toml`
check the drawn blocks, each with one row on the block alone, and `signoff run
signoff/sar_adc.toml` runs every bench at the three corners, and all judge
each figure against their limits, the locked ones where the lock holds them. Only its last line `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, and CI accepts it while the work is incomplete.

## 5 Files

The project is arranged as follows.

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the analog top level `sar_adc.spice` |
| `layout/` | the layout scripts of the core, the array and the switch, their shared drawing primitives and the image script |
| `rtl/` | the controller `sar_ctrl.sv` and its co-simulation wrapper |
| `model/` | the real-number model of the analog part and the design estimate of its parameters |
| `flow/` | the controller's configuration, constraints and run script for the stock OpenROAD flow |
| `tb/` | ngspice benches and the SystemVerilog testbenches of the controller and the model |
| `scripts/` | bench commands, measurements that read the bench output, and the datasheet generator |
| `signoff/` | the four sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures, corner crossings, offset spread and the plots |
| `tests/` | tests of the measurements, test cases and planted faults |
