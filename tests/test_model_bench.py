# ------------------------------------------------------------------------------
# test_model_bench.py  tests of the model bench's reading and worst-picking
# ------------------------------------------------------------------------------

import stat
import sys
import textwrap

import pytest

import model_bench

# ------------------------------------------------------------------------------
# Array weights from the shares
# ------------------------------------------------------------------------------

def design_shares(scale=1e-3):
    values = {f"share_{group}": units * scale for group, units in model_bench.GROUP_UNITS.items()}
    values["share_x"] = values["share_y"] = 16 * scale
    return values


def weight_figures(values):
    return model_bench.parse_figures("\n".join(model_bench.array_weight_lines(values)))


def test_design_shares_give_design_weights():
    figures = weight_figures(design_shares())
    for group, units in model_bench.GROUP_UNITS.items():
        assert figures[f"array_weight_{group}_codes"] == pytest.approx(units, abs=1e-4)
    assert figures["array_weight_11_codes"] == pytest.approx(503, abs=1e-4)
    assert figures["injected_step_units"] == pytest.approx(32, abs=1e-4)


def test_weights_scale_to_the_injected_step():
    values = design_shares()
    values["share_x"] *= 2
    values["share_y"] *= 2
    figures = weight_figures(values)
    assert figures["array_weight_10_codes"] == pytest.approx(137, abs=1e-4)
    assert figures["injected_step_units"] == pytest.approx(64, abs=1e-4)


def test_one_heavy_group_moves_its_weight_alone():
    values = design_shares()
    values["share_4"] *= 1.1
    figures = weight_figures(values)
    assert figures["array_weight_4_codes"] == pytest.approx(7.7, abs=1e-4)
    assert figures["array_weight_5_codes"] == pytest.approx(13, abs=1e-4)


@pytest.mark.parametrize("change", [{"share_x": 0.0}, {"share_7": -1e-3}])
def test_weights_refuse_a_share_that_is_not_positive(change):
    values = design_shares()
    values.update(change)
    with pytest.raises(model_bench.BenchError):
        model_bench.array_weight_lines(values)


def test_weights_refuse_a_missing_share():
    values = design_shares()
    del values["share_0"]
    with pytest.raises(model_bench.BenchError, match="share_0"):
        model_bench.array_weight_lines(values)


# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------

RUN_TEXT = """\
weight_0 = 515072
weight_error_lsb = 0.0519
miss r12_ramp_s_plus2 worst_lsb = 0.8000
- tb/model_tb.sv:509: Verilog $finish
"""


def test_parse_figures_reads_name_number_lines():
    figures = model_bench.parse_figures(RUN_TEXT, ("weight_error_lsb",))
    assert figures == {"weight_0": 515072.0, "weight_error_lsb": 0.0519}


def test_parse_figures_missing_line_fails():
    with pytest.raises(model_bench.BenchError, match="sndr_db"):
        model_bench.parse_figures(RUN_TEXT, ("weight_error_lsb", "sndr_db"))


@pytest.mark.parametrize("text", ["weight_error_lsb = abc\n", "weight_error_lsb = nan\n",
                                  "weight_error_lsb = 1\nweight_error_lsb = 2\n"])
def test_parse_figures_garbled_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_figures(text, ("weight_error_lsb",))


@pytest.mark.parametrize("values", [[57.5, 61.2], [61.2, 57.5]])
def test_worst_lowest_in_both_orders(values):
    assert model_bench.worst(values, lowest=True) == 57.5


@pytest.mark.parametrize("values", [[0.12, 0.48], [0.48, 0.12]])
def test_worst_highest_in_both_orders(values):
    assert model_bench.worst(values, lowest=False) == 0.48


def test_worst_of_nothing_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.worst([], lowest=True)


# ------------------------------------------------------------------------------
# Whole bench on a stand-in model
# ------------------------------------------------------------------------------

# Prints what model_tb prints. The sndr record of seed NOISY_SEED carries more
# noise with the loop on, that of OFF_NOISY_SEED with the loop off, and seed
# HEAVY_SEED has the largest weight error. The loop-on ramp has levels 1.003
# codes apart and code 100 half as wide again; the loop-off ramp misses code
# -37.
STAND_IN = """\
    import re
    import sys

    import numpy as np

    arguments = dict(re.match(r"\\+(\\w+)=(.*)", item).groups() for item in sys.argv[1:])
    seed = int(arguments["seed"])
    case = arguments["case"]
    off = arguments.get("loop") == "off"
    frozen = arguments.get("loop") == "frozen"

    def write(total):
        dout = total if off else np.floor(total + 0.5)
        with open(arguments["codes"], "w") as handle:
            handle.write("".join(f"{int(code)} {value:.10f}\\n" for code, value in zip(dout, total)))

    if case == "sndr":
        phase = 2 * np.pi * 401 * np.arange(8192) / 8192
        sigma = 6.0 if seed == (OFF_NOISY_SEED if off else NOISY_SEED) else 0.2
        total = 900 * np.sin(phase) + np.random.default_rng(seed).normal(0, sigma, 8192)
        write(np.round(total) if off else np.round(total * 1024) / 1024)
        print("record_samples = 8192")
        if not DROP_LINE:
            print("over_range_samples = 0")
    elif case == "density":
        codes = np.arange(-525, 526)
        widths = np.ones(codes.size)
        widths[codes == (-37 if off else 100)] = 0.0 if off else 1.5
        if frozen:
            widths[codes == 100] = 1.0
        transitions = np.concatenate(([0.0], np.cumsum(widths)))
        position = (np.arange(RAMP) + 0.5) * transitions[-1] / RAMP
        index = np.searchsorted(transitions, position, side="right") - 1
        write(2.0 * codes[index] * (1.0 if off else 1.003))
        print(f"ramp_samples = {RAMP}")
        print("over_range_samples = 0")
    elif case == "static":
        levels = np.linspace(-0.92, 0.92, 8192)
        codes = np.floor(levels * 560 / 0.92)
        if SHORT_STATIC:
            codes = np.maximum(codes, -436)
        total = 2.0 * codes + np.where(codes == 100, 0.6 if off else 0.0, 0.0)
        with open(arguments["codes"], "w") as handle:
            handle.write("".join(f"{level:.9f} {int(round(value))} {value:.10f}\\n"
                                 for level, value in zip(levels, total)))
        print("static_levels = 8192")
        print("over_range_samples = 0")
    elif case == "weights":
        print(f"weight_error_lsb = {0.3 if seed == HEAVY_SEED else 0.1}")
    else:
        worst = 0.9 if case.endswith("s_plus2") else 0.05
        print(f"{case}_worst_lsb = {worst}")
        if case.startswith(("r11_", "r12_", "startup_")):
            print(f"{case}_cal_short = {int(case.startswith('startup_held_p0p9'))}")
            print(f"{case}_fewest_updates = 3072")
            print(f"{case}_phase_samples = 40000")
            print(f"{case}_refused_patterns = 0")
        if worst > 0.5:
            print(f"miss {case} worst_lsb = {worst}")
        print(f"misses = {int(worst > 0.5)}")
    sys.exit(EXIT)
"""


def stand_in(tmp_path, noisy_seed=1, heavy_seed=4, off_noisy_seed=2, drop_line=False, exit_code=0,
             ramp=model_bench.RAMP_LENGTH, short_static=False):
    path = tmp_path / "model_tb"
    body = textwrap.dedent(STAND_IN)
    for name, value in (("OFF_NOISY_SEED", off_noisy_seed), ("NOISY_SEED", noisy_seed),
                        ("HEAVY_SEED", heavy_seed), ("DROP_LINE", drop_line), ("EXIT", exit_code),
                        ("RAMP", ramp), ("SHORT_STATIC", short_static)):
        body = body.replace(name, repr(value))
    path.write_text(f"#!{sys.executable}\n{body}")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    params = tmp_path / "model.params"
    params.write_text("# stand-in\n")
    return path, params


def figures_of(lines):
    return model_bench.parse_figures("\n".join(lines))


@pytest.mark.parametrize("noisy_seed, heavy_seed", [(1, 4), (4, 1)])
def test_seeds_bench_picks_the_worst_seed(tmp_path, noisy_seed, heavy_seed):
    binary, params = stand_in(tmp_path, noisy_seed, heavy_seed, off_noisy_seed=heavy_seed)
    figures = figures_of(model_bench.seeds_bench(binary, params, tmp_path))
    assert figures["sndr_db"] == figures[f"sndr_db_seed{noisy_seed}"]
    others = [figures[f"sndr_db_seed{seed}"] for seed in model_bench.SEEDS if seed != noisy_seed]
    assert figures["sndr_db"] < min(others) - 10
    assert figures["weight_error_lsb"] == pytest.approx(0.3)
    assert figures[f"weight_error_lsb_seed{heavy_seed}"] == pytest.approx(0.3)
    assert "sfdr_db" in figures

    # loop off, its noisy seed the other one
    assert figures["sndr_off_db"] == figures[f"sndr_off_db_seed{heavy_seed}"]
    assert figures["sndr_off_sum_db"] == figures["sndr_off_db"]
    others = [figures[f"sndr_off_db_seed{seed}"] for seed in model_bench.SEEDS if seed != heavy_seed]
    assert figures["sndr_off_db"] < min(others) - 10
    assert figures["sndr_sum_db"] == figures[f"sndr_sum_db_seed{noisy_seed}"]
    for name in ("sfdr_sum_db", "sfdr_off_db", "sfdr_off_sum_db"):
        assert figures[name] == min(figures[f"{name}_seed{seed}"] for seed in model_bench.SEEDS)


def test_seeds_bench_sum_beats_rounded_dout(tmp_path):
    binary, params = stand_in(tmp_path)
    figures = figures_of(model_bench.seeds_bench(binary, params, tmp_path))
    quiet = 3
    assert figures[f"sndr_sum_db_seed{quiet}"] > figures[f"sndr_db_seed{quiet}"] + 0.5
    assert figures[f"sndr_off_sum_db_seed{quiet}"] == figures[f"sndr_off_db_seed{quiet}"]


def test_seeds_bench_code_density(tmp_path):
    binary, params = stand_in(tmp_path)
    figures = figures_of(model_bench.seeds_bench(binary, params, tmp_path))
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=0.01)
    assert 0.2 < figures["inl_lsb"] < 0.35
    assert figures["missing_codes"] == 0
    assert figures["step_lsb"] == pytest.approx(1.003, abs=1e-5)
    assert figures["rounding_rms_lsb"] == pytest.approx(0.5 / 12 ** 0.5, rel=0.03)
    assert figures["rounding_peak_lsb"] == pytest.approx(0.25, abs=0.005)
    assert figures["dnl_off_lsb"] == pytest.approx(1.0, abs=0.01)
    assert figures["missing_codes_off"] == 1
    assert figures["step_off_lsb"] == 1.0
    assert figures["rounding_off_rms_lsb"] == 0.0


def test_seeds_bench_keeps_frozen_and_running_apart(tmp_path):
    binary, params = stand_in(tmp_path)
    figures = figures_of(model_bench.seeds_bench(binary, params, tmp_path))
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=0.01)
    assert figures["dnl_frozen_lsb"] < 0.05
    assert figures["missing_codes_frozen"] == 0


def test_seeds_bench_static_sweeps(tmp_path):
    binary, params = stand_in(tmp_path)
    figures = figures_of(model_bench.seeds_bench(binary, params, tmp_path))
    assert figures["static_inl_lsb"] < 0.1
    assert figures["static_inl_off_lsb"] == pytest.approx(0.3, abs=0.1)
    assert figures["static_levels"] == 8192


def test_seeds_bench_keeps_its_other_figures_when_the_sweep_falls_short(tmp_path, capsys):
    # a converter that never reaches -511 codes, as the planted MSB slip does
    binary, params = stand_in(tmp_path, short_static=True)
    figures = figures_of(model_bench.seeds_bench(binary, params, tmp_path))
    assert "static_inl_lsb" not in figures and "static_inl_off_lsb" not in figures
    assert "sndr_db" in figures and "dnl_frozen_lsb" in figures
    assert "short of +-511" in capsys.readouterr().err


def test_seeds_bench_fails_on_a_missing_static_record(tmp_path):
    binary, params = stand_in(tmp_path)
    text = binary.read_text().replace('print("static_levels = 8192")',
                                      '__import__("os").remove(arguments["codes"]); print("static_levels = 8192")')
    binary.write_text(text)
    with pytest.raises(model_bench.BenchError, match="static"):
        model_bench.seeds_bench(binary, params, tmp_path)


def test_seeds_bench_fails_on_a_short_ramp(tmp_path):
    binary, params = stand_in(tmp_path, ramp=model_bench.RAMP_LENGTH - 1)
    with pytest.raises(model_bench.BenchError, match="expected"):
        model_bench.seeds_bench(binary, params, tmp_path)


def test_seeds_bench_fails_on_a_missing_line(tmp_path):
    binary, params = stand_in(tmp_path, drop_line=True)
    with pytest.raises(model_bench.BenchError, match="over_range_samples"):
        model_bench.seeds_bench(binary, params, tmp_path)


def test_seeds_bench_fails_when_the_model_fails(tmp_path):
    binary, params = stand_in(tmp_path, exit_code=1)
    with pytest.raises(model_bench.BenchError, match="exited"):
        model_bench.seeds_bench(binary, params, tmp_path)


def test_cases_bench_counts_listed_misses(tmp_path):
    binary, params = stand_in(tmp_path)
    cases = ["r5", "r12_ramp_s_plus2", "r12_sine_100hz_s_plus2"]
    lines, details = model_bench.cases_bench(binary, params, tmp_path, cases,
                                             listed={"r12_ramp_s_plus2", "r12_sine_100hz_s_plus2"})
    figures = figures_of(lines)
    assert figures["listed_misses"] == 2
    assert figures["failures"] == 0
    assert figures["r5_worst_lsb"] == pytest.approx(0.05)
    assert figures["r12_ramp_s_plus2_worst_lsb"] == pytest.approx(0.9)
    assert details == ["listed_miss r12_ramp_s_plus2_worst_lsb = 0.9000",
                       "listed_miss r12_sine_100hz_s_plus2_worst_lsb = 0.9000"]
    assert figures["r12_ramp_s_plus2_fewest_updates"] == 3072
    assert figures["r12_ramp_s_plus2_cal_short"] == 0
    assert figures["r12_ramp_s_plus2_phase_samples"] == 40000
    assert figures["r12_ramp_s_plus2_refused_patterns"] == 0


def test_cases_bench_reads_the_short_flag_of_a_start_up_case(tmp_path):
    binary, params = stand_in(tmp_path)
    cases = ["startup_held_p0p9_s32_s_exact", "startup_held_0_s_exact"]
    lines, _ = model_bench.cases_bench(binary, params, tmp_path, cases, listed=set())
    figures = figures_of(lines)
    assert figures["startup_held_p0p9_s32_s_exact_cal_short"] == 1
    assert figures["startup_held_0_s_exact_cal_short"] == 0
    assert "r5_cal_short" not in figures


def test_cases_bench_fails_when_a_start_up_case_drops_its_short_flag(tmp_path):
    binary, params = stand_in(tmp_path)
    text = binary.read_text().replace('print(f"{case}_cal_short', 'print(f"{case}_cal_shrt')
    binary.write_text(text)
    with pytest.raises(model_bench.BenchError, match="cal_short"):
        model_bench.cases_bench(binary, params, tmp_path, ["startup_held_0_s_exact"], listed=set())


def test_cases_bench_fails_a_miss_that_is_not_listed(tmp_path):
    binary, params = stand_in(tmp_path)
    cases = ["r11_constant_s_plus2", "r12_ramp_s_plus2", "r12_ramp_s_exact"]
    lines, details = model_bench.cases_bench(binary, params, tmp_path, cases,
                                             listed={"r12_ramp_s_plus2", "r12_ramp_s_exact"})
    figures = figures_of(lines)
    assert figures["failures"] == 1
    assert figures["listed_misses"] == 1
    assert "FAIL r11_constant_s_plus2_worst_lsb = 0.9000" in details
    assert "listed case r12_ramp_s_exact is now within its limit" in details


def test_command_fails_without_the_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model_bench, "BINARY", tmp_path / "absent")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    params = tmp_path / "model.params"
    params.write_text("# stand-in\n")
    assert model_bench.main(["--params", str(params)]) == 1
    assert capsys.readouterr().out == ""
