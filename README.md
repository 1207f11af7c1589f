# kaito-sar

kaito-sar is a 10-bit, 1 MS/s fully differential successive-approximation ADC
hard macro in IHP SG13G2, for the monitor channel of an optical transceiver. It
is built from sg13_lv transistors and cap_cmim capacitors, and a SystemVerilog
controller sequences it. Each sample is held on two capacitor arrays and
converted twice, with a comparator shift S of 16 or 32 codes injected before
the second conversion. The output is the mean of both conversions, kept to half
a code, and an LMS loop in the controller trims the twelve digital weights in
the background until the two results differ by exactly S (offset double
conversion).

## 1 Block diagram

The signal path is shown below. Each side has its own bootstrapped switch and
array of 1103 units (503, 274, 149, 81, 44, 24, 13, 7, 4, 2, 1, 1, with the MSB
split into 354 and 149 units). The comparator core holds the injection
capacitors on both inputs. The core is drawn (`layout/sar_core.py`), and the
switches, arrays and controller are not drawn yet.

```
vinp ─┬─[sar_bootstrap]──── top_p ─┬─[sar_dac P]◄── dac_p[11:0], atten
      └──────────────────── vin ───┘      │
                                      [sar_core]─── comp ──► sar_ctrl ──► dout[11:0]
      ┌──────────────────── vin ───┐  drawn │  ▲ comp_clk, inj_p[1:0], inj_n[1:0]
vinn ─┴─[sar_bootstrap]──── top_n ─┴─[sar_dac N]◄── dac_n[11:0], atten
              ▲ sample                        vrefh 1.05 V, vrefl 0.15 V
```

The drawn core measures 37.5 by 109.9 um (4121 um2). The input pair is split
into eight 2 um units in the order A B B A B A A B with a dummy at each end,
the latch devices are mirrored about the centre line, and the four 16-unit
injection capacitors share one 8 by 8 array with a dummy ring, in which X and
Y units alternate in every row and column. The layout is shown in
`doc/sar_core_layout.png`, which `make layout-image` draws from the GDS.

## 2 Results

The figures below come from `bash .ci/run` on a clean clone of commit aa6fcdb,
which runs `signoff run` on `signoff/sar_core.toml` and
`signoff/sar_adc.toml` at the corners tt (1.20 V, 27 C), ss (1.08 V, -40 C)
and ff (1.32 V, 85 C). Both configurations simulate the comparator core from
its extracted layout (Magic, capacitance only). The switches and arrays are
schematics with estimated wire loads, so a figure marked "extracted core"
comes from a netlist in which only the core is extracted. The worst value over
the corners is given, and the mismatch rows use eight fixed-seed samples at
tt.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Drawn core: DRC errors, LVS | 0, match | 0, match | | layout, `sar_core.toml` |
| Core decision time at 0.5 LSB (core_decision_time) | at most 10 ns | 3.15 ns | ss | extracted core, bench comparator, `sar_core.toml` |
| Mid-scale error, controller co-simulated (function_typical, function) | at most 1 LSB | 0 LSB | every corner, S = 16 and 32 | extracted core, bench adc |
| Injected shift d+ - d- against S (injected_shift) | within 2 LSB | 0 LSB | every corner, S = 16 and 32 | extracted core, bench adc |
| Supply plus reference current (supply_current) | at most 60 uA | 23.7 uA | tt, S = 32 | extracted core, bench adc |
| Offset, untrimmed (offset) | reported | 0 LSB | every corner | extracted core, bench adc |
| Gain error against 1.76 mV per code (gain_error) | reported | -0.68 % | ss | extracted core, bench adc |
| Conversions of +-0.89 V at an end code (review R1) | 0 | 0 | every corner | extracted core, bench adc |
| dout against the decisions, flags (review R13) | 0 | 0 | every corner | extracted core, bench adc |
| dout_valid on the first sample (review R13) | 0 | 0 | every corner | extracted core, bench adc |
| Sampled value against a best-fit line (sampler_linearity) | at most 0.5 LSB | 0.026 LSB | ss | schematic, bench sampler |
| The same with device mismatch (sampler_linearity_mismatch) | at most 0.5 LSB | 0.0018 LSB | tt | schematic, bench sampler |
| Switch gate oxide, full-scale step (review R4) | at most 1.65 V | 1.41 V | ff | schematic, bench sampler |
| Switch channel, full-scale step (review R4) | at most 1.5 V | 1.42 V | ff | schematic, bench sampler |
| Comparator decision time at 0.5 LSB (decision_time) | at most 10 ns | 3.15 ns | ss | extracted core, bench comparator |
| The same with device mismatch (decision_time_mismatch) | at most 10 ns | 2.73 ns | tt | extracted core, bench comparator |
| Comparator offset spread at the input (offset_sigma) | reported | 9.0 mV sigma | tt | extracted core, bench comparator |
| Comparator noise, estimated from .noise (comparator_noise) | at most 0.3 LSB rms | 0.118 LSB rms | ff | extracted core, bench comparator_noise |
| The same with device mismatch (comparator_noise_mismatch) | at most 0.3 LSB rms | 0.102 LSB rms | tt | extracted core, bench comparator_noise |
| Controller reset test in Icarus (logic_reset) | 0 unknown bits | 0 | no corner | RTL, bench logic |
| Controller testbench (controller_bench) | 0 failures | 0 | no corner | RTL, bench logic |

Comparator figures are referred to the converter input through the sampled
share of the top-plate capacitance, 0.8725 at tt, which the benches measure
with an .ac run of the whole converter netlist. The planted faults are caught:
the injection unit wired to the wrong input fails LVS, the unbootstrapped
switch fails sampler_linearity and the LMS sign slip fails controller_bench.

The offset spread rose from 4.4 mV, in a `signoff sim` run of the comparator
bench at tt on the schematic before the core was drawn, to 9.0 mV on the
extracted core in the run above, over eight samples (offsets from -8.4 to +14.2 mV). The kit's MOS models
draw their width and length mismatch as absolute values for each instance, so
the eight 2 um units of the drawn pair scatter more than the one 8 um device
of the schematic. The cause was not confirmed by a separate run. The range
check of review R1 runs without mismatch, so whether +-0.89 V avoids the end
codes with a 3-sigma offset was not simulated, and this stands in
`signoff/pending`.

The arrays are simulated without capacitor mismatch, because copies made with
`m` share one draw. The array's capacitor mismatch stays with the real-number
model. That model, and with it the calibrated SNDR, SFDR and weight error, the
model's agreement with the transistors and the bench around it, is not built
yet, nor is the controller's flow. They stand in `signoff/pending` with the
other open items, and `signoff run signoff/sar_adc.toml` ends in `SIGNOFF
OPEN`.

The comparator noise is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so the bench takes the input-referred
density of the preamplifier from `.noise` at its integration operating point
and integrates it over 1/(2 T_int), with T_int from a transient of the same
bench. The latch's own noise is not in the figure.

The block benches were also run once at the corner crossings that the
specification's ranges allow, outside CI, by `make crossings` on commit
aa6fcdb, with the core extracted. Every binding row was met at all six
crossings, the worst being a decision time of 3.90 ns at ss, 1.08 V, 85 C and
an injected shift of 1 LSB at ss, 1.32 V, -40 C. While the run went on, the
comparator's post script took its file reader from `scripts/waves.py`, which
left its measurement unchanged. The table is `doc/crossings.rst`.

## 3 Commands

The whole-circuit conversion at the typical corner, with the controller
co-simulated, prints its codes at -0.8, 0, +0.8 and +-0.89 V (about 10 minutes):

    make convert

The drawn core is written to `build/gds/sar_core.gds` by `make layout`, with
the Python that `$PYTHON_EXE` names (it needs the klayout module). The block
benches at the corner crossings run by `make crossings` (about an hour) and
rewrite `doc/crossings.rst`.

The full check installs what it needs, builds the controller library, runs the
measurement tests and the whole sign-off run, and prints the open items of
`signoff/pending` (about 30 minutes on 8 cores):

    bash .ci/run

Both commands work on a fresh machine of this kind with nothing else set up.
The test command that `.ci/run` calls is `make test`.

## 4 Tools

The project needs the tools below. The Python packages are installed into
`build/venv` from `requirements.txt`.

| Tool | Used for |
|---|---|
| ngspice 45, with XSPICE d_cosim | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and standard cells |
| Verilator (through `ngspice vlnggen`) | the controller library for co-simulation |
| Verilator (`--binary --timing`) | the controller testbench, whose cases run 200000 samples |
| Icarus Verilog | the controller reset test, which keeps unknowns |
| Yosys with read_slang | lint of the controller (`make lint`) |
| Python 3 with numpy and pytest | measurements and their tests |
| KLayout's Python module, with the kit's PCells | the layout script `layout/sar_core.py` |
| KLayout, Magic and Netgen | DRC, extraction and LVS inside `signoff` |
| signoff | the project's sign-off |

`signoff` is the sign-off command of this machine. `signoff run
signoff/sar_core.toml` checks the drawn core and `signoff run
signoff/sar_adc.toml` runs every bench at the three corners, and both judge
each figure against the locked limits. Only its last line `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, and CI accepts it while the work is incomplete.

## 5 Files

The project is arranged as follows.

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the analog top level `sar_adc.spice` |
| `layout/` | the layout script of the comparator core and its image script |
| `rtl/` | the controller `sar_ctrl.sv` and its co-simulation wrapper |
| `tb/` | ngspice benches and the controller's SystemVerilog testbenches |
| `scripts/` | measurements that read the bench output, and the logic bench script |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | design review table, design failures, corner crossings and the layout image |
| `tests/` | tests of the measurements, test cases and planted faults |
