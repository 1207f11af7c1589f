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
capacitors on both inputs.

```
vinp ─┬─[sar_bootstrap]──── top_p ─┬─[sar_dac P]◄── dac_p[11:0], atten
      └──────────────────── vin ───┘      │
                                      [sar_core]─── comp ──► sar_ctrl ──► dout[11:0]
      ┌──────────────────── vin ───┐      │  ▲ comp_clk, inj_p[1:0], inj_n[1:0]
vinn ─┴─[sar_bootstrap]──── top_n ─┴─[sar_dac N]◄── dac_n[11:0], atten
              ▲ sample                        vrefh 1.05 V, vrefl 0.15 V
```

## 2 Results

The figures below come from the run of `signoff run signoff/sar_adc.toml` made
by `bash .ci/run` on a clean clone of commit eb9bd7c, at the corners tt
(1.20 V, 27 C), ss (1.08 V, -40 C) and ff (1.32 V, 85 C). Every one is a
schematic figure, simulated with estimated wire loads, because no block is
drawn yet. The worst value over the corners is given,
and the mismatch rows use eight fixed-seed samples at tt.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Mid-scale error, controller co-simulated (function_typical, function) | at most 1 LSB | 0 LSB | every corner, S = 16 and 32 | schematic, bench adc |
| Injected shift d+ - d- against S (injected_shift) | within 2 LSB | 0 LSB | every corner, S = 16 and 32 | schematic, bench adc |
| Supply plus reference current (supply_current) | at most 60 uA | 19.0 uA | tt, S = 32 | schematic, bench adc |
| Offset, untrimmed (offset) | reported | 0 LSB | every corner | schematic, bench adc |
| Gain error against 1.76 mV per code (gain_error) | reported | -1.78 % | every corner | schematic, bench adc |
| Conversions of +-0.89 V at an end code (review R1) | 0 | 0 | every corner | schematic, bench adc |
| Sampled value against a best-fit line (sampler_linearity) | at most 0.5 LSB | 0.020 LSB | ss | schematic, bench sampler |
| The same with device mismatch (sampler_linearity_mismatch) | at most 0.5 LSB | 0.0017 LSB | tt | schematic, bench sampler |
| Switch gate oxide, full-scale step (review R4) | at most 1.65 V | 1.41 V | ff | schematic, bench sampler |
| Switch channel, full-scale step (review R4) | at most 1.5 V | 1.42 V | ff | schematic, bench sampler |
| Comparator decision time at 0.5 LSB (decision_time) | at most 10 ns | 2.04 ns | ss | schematic, bench comparator |
| Comparator offset spread (offset_sigma) | reported | 3.86 mV sigma | tt | schematic, bench comparator |
| Comparator noise, estimated from .noise (comparator_noise) | at most 0.3 LSB rms | 0.1235 LSB rms | ff | schematic, bench comparator_noise |
| Controller reset test in Icarus (logic_reset) | 0 unknown bits | 0 | no corner | RTL, bench logic |
| Controller testbench (controller_bench) | 0 failures | 0 | no corner | RTL, bench logic |

The calibrated SNDR, SFDR and weight error, the model's agreement with the
transistors, the bench around the model and the controller's flow are not built
yet. They stand in `signoff/pending` with the other open items, and `signoff
run` ends in `SIGNOFF OPEN`.

The comparator noise is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so the bench takes the input-referred
density of the preamplifier from `.noise` at its integration operating point
and integrates it over 1/(2 T_int), with T_int from a transient of the same
bench. The latch's own noise is not in the figure.

## 3 Commands

The whole-circuit conversion at the typical corner, with the controller
co-simulated, prints its codes at -0.8, 0, +0.8 and +-0.89 V (about 10 minutes):

    make convert

The full check installs what it needs, builds the controller library, runs the
measurement tests and the whole sign-off run, and prints the open items of
`signoff/pending` (about 15 minutes on 8 cores):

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
| Icarus Verilog | the controller testbench and reset test |
| Yosys with read_slang | lint of the controller (`make lint`) |
| Python 3 with numpy and pytest | measurements and their tests |
| signoff | the project's sign-off |

`signoff` is the sign-off command of this machine. `signoff run
signoff/sar_adc.toml` runs every bench at the three corners and judges each
figure against the locked limits. Only its last line `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, and CI accepts it while the work is incomplete.

## 5 Files

The project is arranged as follows.

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the analog top level `sar_adc.spice` |
| `rtl/` | the controller `sar_ctrl.sv` and its co-simulation wrapper |
| `tb/` | ngspice benches and the controller's SystemVerilog testbenches |
| `scripts/` | measurements that read the bench output, and the logic bench script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design failures |
| `tests/` | tests of the measurements, test cases and planted faults |
