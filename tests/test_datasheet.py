# ------------------------------------------------------------------------------
# test_datasheet.py  tests of the datasheet table generator
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

import datasheet
from waves import InputError

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ------------------------------------------------------------------------------
# Worst value of a row
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[2.0, 3.5], [3.5, 2.0]])
def test_worst_under_a_max_is_the_highest(values):
    assert datasheet.worst({"max": 10}, values) == 3.5


@pytest.mark.parametrize("values", [[58.1, 61.0], [61.0, 58.1]])
def test_worst_over_a_min_is_the_lowest(values):
    assert datasheet.worst({"min": 57}, values) == 58.1


@pytest.mark.parametrize("values", [[-0.68, 0.25], [0.25, -0.68]])
def test_reported_row_takes_the_largest_magnitude(values):
    assert datasheet.worst({}, values) == -0.68


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_corners_and_conditions(tmp_path):
    path = write(tmp_path, "values.csv", HEADER
                 + "decision_time,tt_1p20v_27c,2.64,ns,schematic\n"
                 + "decision_time,ss_1p08v_m40c,3.15,ns,schematic\n"
                 + "injected_shift,ff_1p32v_85c shift=16,1.0,LSB,schematic\n"
                 + "injected_shift,ff_1p32v_85c shift=32,0.0,LSB,schematic\n")
    rows = [{"name": "decision_time", "figure": "comparator.decision_ns", "max": 10, "unit": "ns"},
            {"name": "injected_shift", "figure": "adc.shift_error_lsb", "max": 2, "unit": "LSB"},
            {"name": "sndr", "figure": "model.sndr_db", "min": 57, "unit": "dB"}]
    table = datasheet.characteristics(rows, datasheet.read_values(path))
    assert table[0][:5] == ["decision_time", "<= 10 ns", "2.64", "3.15", "-"]
    assert table[1][2:5] == ["-", "-", "1"]
    assert table[2][1:5] == [">= 57 dB", "open", "open", "open"]


def test_unknown_bench_fails(tmp_path):
    rows = [{"name": "x", "figure": "nobench.figure", "max": 1}]
    with pytest.raises(InputError):
        datasheet.characteristics(rows, {})


def test_garbled_values_fail(tmp_path):
    path = write(tmp_path, "values.csv", HEADER + "decision_time,tt_1p20v_27c,fast,ns,schematic\n")
    with pytest.raises(InputError):
        datasheet.read_values(path)


def test_wrong_columns_fail(tmp_path):
    path = write(tmp_path, "values.csv", "row,value\ndecision_time,2.6\n")
    with pytest.raises(InputError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(InputError):
        datasheet.read_values(str(tmp_path / "values.csv"))


def test_unknown_corner_fails():
    with pytest.raises(InputError):
        datasheet.corner_of("nokit_1p80v_25c")


def test_section_needs_one_pair_of_markers():
    text = f"a\n{datasheet.BEGIN}\nold\n{datasheet.END}\nb\n"
    assert datasheet.replace_section(text, "new") == "a\nnew\nb\n"
    with pytest.raises(InputError):
        datasheet.replace_section("a\nb\n", "new")


# ------------------------------------------------------------------------------
# Plot inputs
# ------------------------------------------------------------------------------

DESIGN_PARAMS = Path(__file__).resolve().parents[1] / "model" / "design.params"


def test_parameter_file_and_decision_table():
    overdrive, time = datasheet.decision_table(datasheet.read_params(DESIGN_PARAMS))
    assert len(overdrive) == len(time) >= 3
    assert all(later > earlier for earlier, later in zip(overdrive, overdrive[1:]))
    assert 1e-9 < time[0] < 10e-9


@pytest.mark.parametrize("edit", [("decision_points", "decision_points two"),
                                  ("decision_points ", "decision_time ")])
def test_garbled_parameter_file_fails(tmp_path, edit):
    text = DESIGN_PARAMS.read_text().replace(*edit, 1)
    with pytest.raises(InputError):
        datasheet.read_params(write(tmp_path, "model.params", text))


def test_short_decision_table_fails(tmp_path):
    lines = [line for line in DESIGN_PARAMS.read_text().splitlines()
             if not line.startswith("decision_2_time_s")]
    with pytest.raises(InputError):
        datasheet.read_params(write(tmp_path, "model.params", "\n".join(lines) + "\n"))


@pytest.mark.parametrize("order", [(58.2, 61.0), (61.0, 58.2)])
def test_worst_corner_has_the_lowest_sndr(order):
    values = {"sndr": [("ss_1p08v_m40c", order[0], "model"), ("ff_1p32v_85c", order[1], "model")]}
    expected = "ss_1p08v_m40c" if order[0] < order[1] else "ff_1p32v_85c"
    assert datasheet.worst_corner(values) == expected


def test_worst_corner_needs_an_sndr_figure():
    with pytest.raises(InputError):
        datasheet.worst_corner({})


@pytest.mark.parametrize("noisy_seed", [1, 4])
def test_worst_record_is_the_noisiest_seed(tmp_path, noisy_seed):
    import numpy as np
    phase = 2 * np.pi * datasheet.TONE_BIN * np.arange(datasheet.RECORD_LENGTH) / datasheet.RECORD_LENGTH
    for seed in datasheet.SEEDS:
        sigma = 8.0 if seed == noisy_seed else 1.0
        codes = np.round(900 * np.sin(phase) + np.random.default_rng(seed).normal(0, sigma, phase.size))
        (tmp_path / f"codes_seed{seed}.txt").write_text("".join(f"{int(code)} {code:.10f}\n" for code in codes))
    seed, sndr, _ = datasheet.worst_record(str(tmp_path))
    assert seed == noisy_seed
    assert sndr < 45


def test_worst_record_needs_every_seed(tmp_path):
    with pytest.raises(InputError):
        datasheet.worst_record(str(tmp_path))


@pytest.mark.parametrize("order", [(0.21, 0.35), (0.35, 0.21)])
def test_worst_corner_by_the_highest_inl(order):
    values = {"inl": [("tt_1p20v_27c", order[0], "model"), ("ff_1p32v_85c", order[1], "model")]}
    expected = "tt_1p20v_27c" if order[0] > order[1] else "ff_1p32v_85c"
    assert datasheet.worst_corner(values, "inl", lowest=False) == expected


def ramp_record(path, step, missing=None):
    import numpy as np
    codes = np.arange(-525, 526)
    codes = codes[codes != missing]
    index = np.arange(datasheet.RAMP_LENGTH) * codes.size // datasheet.RAMP_LENGTH
    total = 2.0 * step * codes[index]
    path.write_text("".join(f"{int(code)} {value:.10f}\n" for code, value in zip(np.floor(total + 0.5), total)))


def test_density_curves_of_both_loops(tmp_path):
    ramp_record(tmp_path / "density_seed1.txt", 1.003)
    ramp_record(tmp_path / "density_off_seed1.txt", 1.0, missing=-37)
    curves = datasheet.density_curves(str(tmp_path))
    assert curves["on"]["step"] == pytest.approx(1.003, abs=1e-5)
    assert curves["on"]["missing"].size == 0
    assert curves["on"]["rounding"]["rms"] > 0.1
    assert list(curves["off"]["missing"]) == [-37]
    assert curves["off"]["rounding"]["rms"] == 0.0


def test_density_curves_need_both_records(tmp_path):
    ramp_record(tmp_path / "density_seed1.txt", 1.003)
    with pytest.raises(InputError):
        datasheet.density_curves(str(tmp_path))


LOOP_CONFIG_ROWS = [{"name": name, "figure": f"model.{name}", "stretch": True}
                    for _, _, name in datasheet.LOOP_ROWS if name not in ("sndr", "sfdr")]
LOOP_CONFIG_ROWS += [{"name": "sndr", "figure": "model.sndr_db", "min": 57},
                     {"name": "sfdr", "figure": "model.sfdr_db", "min": 74, "stretch": True}]


def test_loop_table_places_each_loop_and_corner(tmp_path):
    path = write(tmp_path, "values.csv", HEADER
                 + "sndr,tt_1p20v_27c,60.93,dB,model\n"
                 + "sndr,ss_1p08v_m40c,62.66,dB,model\n"
                 + "sndr_loop_off,tt_1p20v_27c,62.19,dB,model\n"
                 + "inl,ff_1p32v_85c,0.18,LSB,model\n"
                 + "inl_loop_off,ff_1p32v_85c,0.14,LSB,model\n"
                 + "missing_codes_loop_off,tt_1p20v_27c,0,,model\n")
    table = datasheet.loop_table(LOOP_CONFIG_ROWS, datasheet.read_values(path))
    rows = {(record[0], record[1]): record[2:] for record in table}
    assert len(table) == len(datasheet.LOOP_ROWS)
    assert rows["SNDR from dout (dB)", "on"] == ["60.93", "62.66", "open"]
    assert rows["SNDR from dout (dB)", "off"] == ["62.19", "open", "open"]
    assert rows["Largest abs(INL) (LSB)", "on"] == ["open", "open", "0.18"]
    assert rows["Largest abs(INL) (LSB)", "off"] == ["open", "open", "0.14"]
    assert rows["Missing codes", "off"] == ["0", "open", "open"]
    section = datasheet.rst_table([], "this run", table)
    assert "come from the model in this run." in section


def test_loop_table_needs_its_rows():
    rows = [row for row in LOOP_CONFIG_ROWS if row["name"] != "inl_loop_off"]
    with pytest.raises(InputError, match="inl_loop_off"):
        datasheet.loop_table(rows, {})


# ------------------------------------------------------------------------------
# Current table and figure of merit
# ------------------------------------------------------------------------------

def test_walden_figure_of_merit():
    # 61.96 dB is ten effective bits, 2^10 steps at 1 MS/s
    assert datasheet.walden_fom_fj(10.24, 61.96) == pytest.approx(10.0, rel=1e-6)
    assert datasheet.walden_fom_fj(20.48, 61.96) == pytest.approx(20.0, rel=1e-6)
    assert datasheet.walden_fom_fj(10.24, 61.96 + 6.02) == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("power", [0.0, -1.0])
def test_walden_figure_of_merit_needs_power(power):
    with pytest.raises(InputError):
        datasheet.walden_fom_fj(power, 60.0)


CURRENT_VALUES = "".join(f"{name},tt_1p20v_27c,{value},uA,extracted\n" for name, value in (
    ("current_arrays", 15.9), ("current_array_logic", 0.07), ("current_comparator", 5.49),
    ("current_injection", 1.13), ("current_switches", 0.22), ("current_total", 22.8),
    ("power", 10.24), ("sndr", 61.96)))


def test_current_table_takes_the_typical_figures(tmp_path):
    values = datasheet.read_values(write(tmp_path, "values.csv", HEADER + CURRENT_VALUES
                                         + "sndr,ss_1p08v_m40c,58.0,dB,model\n"))
    table = datasheet.current_table(values)
    assert table[0] == ["Both arrays, reference (uA)", "15.9"]
    assert table[2] == ["Comparator core (uA)", "5.49"]
    assert table[-1] == ["Walden figure of merit, model SNDR (fJ/step)", "10.0"]


def test_current_table_needs_every_row(tmp_path):
    text = HEADER + CURRENT_VALUES.replace("current_switches", "other_row")
    with pytest.raises(InputError, match="current_switches"):
        datasheet.current_table(datasheet.read_values(write(tmp_path, "values.csv", text)))


# ------------------------------------------------------------------------------
# Weight table
# ------------------------------------------------------------------------------

def write_corner_params(folder, corner, share_4_scale):
    params = datasheet.read_params(DESIGN_PARAMS)
    params["share_4"] *= share_4_scale
    path = folder / "spec" / "model" / corner / "model.params"
    path.parent.mkdir(parents=True)
    lines = [f"{key} = {int(value) if key == 'decision_points' else repr(value)}" for key, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def test_weight_table_scales_each_corner(tmp_path):
    for corner, scale in zip(datasheet.CORNERS, (1.0, 1.1, 0.9)):
        write_corner_params(tmp_path, corner, scale)
    table = {line[0]: line[1:] for line in datasheet.weight_table(str(tmp_path))}
    design = datasheet.read_params(DESIGN_PARAMS)
    w7 = 32 * design["share_4"] / (design["share_x"] + design["share_y"])
    assert table["W7"][0] == "7"
    assert [float(cell) for cell in table["W7"][1:]] == pytest.approx([w7, 1.1 * w7, 0.9 * w7], abs=1e-3)
    assert table["W0"][0] == "503"
    assert "W0, 354-unit part" in table and "Injected step (array units)" in table


def test_weight_table_needs_every_corner(tmp_path):
    write_corner_params(tmp_path, datasheet.CORNERS[0], 1.0)
    with pytest.raises(InputError):
        datasheet.weight_table(str(tmp_path))


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def write_bench(run_folder, bench, corner, lines, log="command.log"):
    folder = run_folder / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text("".join(f"{line}\n" for line in lines))
    return str(folder)


def test_bench_figures_read_past_other_lines(tmp_path):
    folder = write_bench(tmp_path, "model_cases", "tt_1p20v_27c",
                         (CASES / "model_cases_command.log").read_text().splitlines())
    figures = datasheet.bench_figures(folder, ["startup_held_m0p8_s_plus2_worst_lsb",
                                               "startup_held_m0p8_s_plus2_phase_samples",
                                               "r1_offset_plus_end_code_conversions"])
    assert figures == {"startup_held_m0p8_s_plus2_worst_lsb": 0.531,
                       "startup_held_m0p8_s_plus2_phase_samples": 262144,
                       "r1_offset_plus_end_code_conversions": 32}


def test_bench_figures_of_a_deck(tmp_path):
    folder = write_bench(tmp_path, "dither", "tt_1p20v_27c",
                         (CASES / "dither_run.log").read_text().splitlines(), log="run.log")
    figures = datasheet.bench_figures(folder, ["shift_p_1_codes", "shift_n_1_codes", "idle_current_na"])
    assert figures == {"shift_p_1_codes": pytest.approx(0.06211402),
                       "shift_n_1_codes": pytest.approx(0.1243018),
                       "idle_current_na": pytest.approx(0.312)}


@pytest.mark.parametrize("name, message", [
    ("oxide_max_v", "printed 2 times"),
    ("channel_max_v", "printed 0 times"),
    ("settle_error_codes", "not a number"),
])
def test_bench_figures_must_be_printed_once_as_numbers(tmp_path, name, message):
    folder = write_bench(tmp_path, "dither", "tt_1p20v_27c",
                         (CASES / "dither_run.log").read_text().splitlines(), log="run.log")
    with pytest.raises(InputError, match=message):
        datasheet.bench_figures(folder, ["shift_p_1_codes", name])


def test_bench_figures_from_the_script_beside_the_deck(tmp_path):
    folder = write_bench(tmp_path, "dither", "tt_1p20v_27c", ["Doing analysis at TEMP = 27.0"], log="run.log")
    write_bench(tmp_path, "dither", "tt_1p20v_27c", ["span_codes = 1.31"], log="post.log")
    assert datasheet.bench_figures(folder, ["span_codes"]) == {"span_codes": 1.31}


def test_bench_figures_need_a_log(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt_1p20v_27c"
    folder.mkdir(parents=True)
    with pytest.raises(InputError, match="no command.log"):
        datasheet.bench_figures(str(folder), ["dnl_lsb"])


def test_bench_folder_is_found_in_one_run_folder(tmp_path):
    first, second = tmp_path / "sar_adc", tmp_path / "sar_dither"
    write_bench(second, "dither", "ss_1p08v_m40c", ["span_codes = 1.3"])
    found = datasheet.bench_folder([str(first), str(second)], "dither", "ss_1p08v_m40c")
    assert found == str(second / "spec" / "dither" / "ss_1p08v_m40c")
    with pytest.raises(InputError, match="no run of bench dither at tt_1p20v_27c"):
        datasheet.bench_folder([str(first), str(second)], "dither", "tt_1p20v_27c")
    write_bench(first, "dither", "ss_1p08v_m40c", ["span_codes = 1.3"])
    with pytest.raises(InputError, match="more than one"):
        datasheet.bench_folder([str(first), str(second)], "dither", "ss_1p08v_m40c")


# ------------------------------------------------------------------------------
# Linearity, dither and start-up tables
# ------------------------------------------------------------------------------

def corner_value(corner, base):
    """A distinct value at each corner: base, base + 0.1 and base + 0.2."""
    return base + 0.1 * datasheet.CORNERS.index(corner)


def write_model_runs(run_folder, leave_out=None):
    for corner in datasheet.CORNERS:
        lines = ["model_characterise: model_sampler ran 0.3 min, exit 0", "sndr_db = 61.5"]
        for number, (_, _, name) in enumerate(datasheet.LINEARITY_ROWS):
            if (corner, name) != leave_out:
                value = 8192 if name.startswith("static_levels") else corner_value(corner, number)
                lines.append(f"{name} = {value:.4f}")
        write_bench(run_folder, "model", corner, lines)


def test_linearity_table_places_each_figure_and_corner(tmp_path):
    write_model_runs(tmp_path / "sar_adc")
    table = datasheet.linearity_table([str(tmp_path / "sar_core"), str(tmp_path / "sar_adc")])
    rows = {(record[0], record[1]): record[2:] for record in table}
    assert len(table) == len(datasheet.LINEARITY_ROWS)
    assert rows["Code density, largest abs(INL) (LSB)", "loop running"] == ["1", "1.1", "1.2"]
    assert rows["Code density, largest abs(INL) (LSB)", datasheet.CALIBRATED] == ["4", "4.1", "4.2"]
    assert rows["Code density, missing codes", datasheet.DESIGN] == ["8", "8.1", "8.2"]
    assert rows["Static sweep, largest abs(INL) (LSB)", datasheet.CALIBRATED] == ["9", "9.1", "9.2"]
    assert rows["Static sweep, largest abs(DNL) (LSB)", datasheet.DESIGN] == ["13", "13.1", "13.2"]
    assert rows["Static sweep, input levels", datasheet.DESIGN] == ["8192"] * 3


@pytest.mark.parametrize("corner", ["tt_1p20v_27c", "ff_1p32v_85c"])
def test_linearity_table_needs_every_figure(tmp_path, corner):
    write_model_runs(tmp_path, leave_out=(corner, "static_inl_off_lsb"))
    with pytest.raises(InputError, match=f"{corner}.*static_inl_off_lsb printed 0 times"):
        datasheet.linearity_table([str(tmp_path)])


def write_dither_runs(run_folder, corners=datasheet.CORNERS):
    for corner in corners:
        lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
        lines += [f"{name:<20}=  {corner_value(corner, number):.6e}"
                  for number, (_, name) in enumerate(datasheet.DITHER_ROWS)]
        write_bench(run_folder, "dither", corner, lines, log="run.log")


def test_dither_table_places_each_level_and_corner(tmp_path):
    write_dither_runs(tmp_path / "sar_dither")
    table = datasheet.dither_table([str(tmp_path / "sar_adc"), str(tmp_path / "sar_dither")])
    rows = {record[0]: record[1:] for record in table}
    assert len(table) == 20
    assert rows["Shift at level 1, P side (codes)"] == ["0", "0.1", "0.2"]
    assert rows["Shift at level 1, N side (codes)"] == ["1", "1.1", "1.2"]
    assert rows["Shift at level 7, N side (codes)"] == ["13", "13.1", "13.2"]
    assert rows["Largest channel voltage (V)"] == ["19", "19.1", "19.2"]


def test_dither_table_needs_every_corner(tmp_path):
    write_dither_runs(tmp_path, datasheet.CORNERS[:2])
    with pytest.raises(InputError, match="ff_1p32v_85c"):
        datasheet.dither_table([str(tmp_path)])


def write_startup_runs(run_folder, changes=None):
    """Every start-up case within its limits, 30000 samples and 0.2 code,
    apart from the figures given as {(corner, case, figure): value}."""
    for corner in datasheet.CORNERS:
        lines = ["r5_worst_lsb = 0.1644"]
        for stem, _ in datasheet.STARTUP_LEVELS:
            for step in datasheet.STARTUP_STEPS:
                case = datasheet.startup_case(stem, step)
                figures = {"phase_samples": 30000, "worst_lsb": 0.2, "cal_short": 0, "refused_patterns": 5}
                for figure in figures:
                    value = (changes or {}).get((corner, case, figure), figures[figure])
                    lines.append(f"{case}_{figure} = {value:g}")
        write_bench(run_folder, "model_cases", corner, lines + ["failures = 0"])


def startup_row(table, volts, corner):
    return next(record[2:] for record in table if record[:2] == [volts, corner])


def test_startup_table_within_limits(tmp_path):
    write_startup_runs(tmp_path)
    table, notes = datasheet.startup_table([str(tmp_path)])
    assert len(table) == 27
    assert [record[:2] for record in table[:2]] == [["-0.8", "tt"], ["-0.6", "tt"]]
    assert startup_row(table, "+0.8", "ff") == ["30000", "0.2", "no", "5"]
    assert " ".join(notes) == "Every case finishes the phase within 65536 samples and leaves every weight within 0.5 code."


@pytest.mark.parametrize("worse, better", [("s_plus2", "s_minus2"), ("s_minus2", "s_plus2")])
def test_startup_table_takes_the_worst_step(tmp_path, worse, better):
    corner = "ss_1p08v_m40c"
    changes = {
        (corner, f"startup_held_m0p4_{worse}", "phase_samples"): 52000,
        (corner, f"startup_held_m0p4_{better}", "phase_samples"): 41000,
        (corner, f"startup_held_m0p4_{worse}", "worst_lsb"): -0.41,
        (corner, f"startup_held_m0p4_{better}", "worst_lsb"): 0.33,
        (corner, f"startup_held_m0p4_{worse}", "refused_patterns"): 61,
        (corner, f"startup_held_m0p4_{better}", "refused_patterns"): 17,
    }
    write_startup_runs(tmp_path, changes)
    table, notes = datasheet.startup_table([str(tmp_path)])
    assert startup_row(table, "-0.4", "ss") == ["52000", "-0.41", "no", "61"]
    assert startup_row(table, "-0.4", "tt") == ["30000", "0.2", "no", "5"]
    assert startup_row(table, "-0.2", "ss") == ["30000", "0.2", "no", "5"]
    assert notes[0].startswith("Every case")


def test_startup_table_names_each_case_over_a_limit(tmp_path):
    changes = {
        ("tt_1p20v_27c", "startup_held_p0p6_s_exact", "phase_samples"): 65537,
        ("ff_1p32v_85c", "startup_held_m0p8_s_plus2", "phase_samples"): 262144,
        ("ff_1p32v_85c", "startup_held_m0p8_s_plus2", "cal_short"): 1,
        ("ff_1p32v_85c", "startup_held_m0p8_s_plus2", "worst_lsb"): 0.71,
        ("ss_1p08v_m40c", "startup_held_0_s_minus2", "worst_lsb"): -0.52,
        ("ss_1p08v_m40c", "startup_held_0_s_plus2", "worst_lsb"): 0.5,
        ("ss_1p08v_m40c", "startup_held_p0p2_s_exact", "phase_samples"): 65536,
    }
    write_startup_runs(tmp_path, changes)
    table, notes = datasheet.startup_table([str(tmp_path)])
    assert startup_row(table, "-0.8", "ff") == ["262144", "0.71", "yes", "5"]
    assert startup_row(table, "0", "ss") == ["30000", "-0.52", "no", "5"]
    assert " ".join(notes) == (
        "The cases over 65536 phase samples or 0.5 code are "
        "``startup_held_p0p6_s_exact`` at tt (65537 samples, 0.2 code), "
        "``startup_held_0_s_minus2`` at ss (30000 samples, -0.52 code) and "
        "``startup_held_m0p8_s_plus2`` at ff (262144 samples, 0.71 code, left short).")
    assert max(len(line) for line in notes) <= 80


def test_startup_table_needs_every_case(tmp_path):
    write_startup_runs(tmp_path)
    log = tmp_path / "spec" / "model_cases" / "ss_1p08v_m40c" / "command.log"
    log.write_text(log.read_text().replace("startup_held_p0p4_s_minus2_refused_patterns", "other"))
    with pytest.raises(InputError, match="startup_held_p0p4_s_minus2_refused_patterns"):
        datasheet.startup_table([str(tmp_path)])


def test_startup_table_needs_a_flag_for_cal_short(tmp_path):
    write_startup_runs(tmp_path, {("tt_1p20v_27c", "startup_held_0_s_exact", "cal_short"): 0.5})
    with pytest.raises(InputError, match="not 0 or 1"):
        datasheet.startup_table([str(tmp_path)])


def test_new_tables_name_their_run_and_the_model(tmp_path):
    write_model_runs(tmp_path)
    write_dither_runs(tmp_path)
    write_startup_runs(tmp_path, {("tt_1p20v_27c", "startup_held_p0p6_s_exact", "phase_samples"): 70000})
    folders = [str(tmp_path)]
    section = datasheet.rst_table([], "this run", linearity=datasheet.linearity_table(folders),
                                  dither=datasheet.dither_table(folders), startup=datasheet.startup_table(folders))
    text = " ".join(section.split())
    assert "All figures come from the model, in the bench ``model`` of this run." in text
    assert "from the bench ``dither`` in this run (schematic dither blocks, other blocks extracted)." in text
    assert "The figures come from the model, in the bench ``model_cases`` of this run." in text
    assert "Static INL is the distance of each output value from the best-fit line" in text
    assert "``startup_held_p0p6_s_exact`` at tt (70000 samples, 0.2 code)." in text
    assert text.index("``model_cases``") < text.index("``startup_held_p0p6_s_exact`` at tt")
    assert section.count(".. list-table::") == 4


# ------------------------------------------------------------------------------
# Static sweep plot
# ------------------------------------------------------------------------------

def static_record(path, shift=0.0):
    """A whole-code quantiser over +-0.92 V at eight levels a code, with
    code 100 moved by shift."""
    import numpy as np
    inputs = (np.arange(8 * 1046) - 8 * 523 + 0.5) / 8
    values = np.floor(inputs + 0.5)
    values[values == 100] += shift
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{level * 1.76e-3:.9f} {int(np.floor(2 * value + 0.5))} {2 * value:.10f}\n"
                            for level, value in zip(inputs, values)))


def test_static_curves_of_both_weights(tmp_path):
    static_record(tmp_path / "static_seed1.txt", 0.25)
    static_record(tmp_path / "static_off_seed1.txt", -0.4)
    curves = datasheet.static_curves(str(tmp_path))
    assert curves["on"]["inl_max"] == pytest.approx(0.25, abs=1e-3)
    assert curves["off"]["inl"][curves["off"]["values"].tolist().index(99.6)] == pytest.approx(-0.4, abs=1e-3)
    assert curves["on"]["levels"] == 8368


@pytest.mark.parametrize("present", ["static_seed1.txt", "static_off_seed1.txt"])
def test_static_curves_need_both_records(tmp_path, present):
    static_record(tmp_path / present)
    with pytest.raises(InputError):
        datasheet.static_curves(str(tmp_path))


def test_static_plot_at_tt(tmp_path):
    model = tmp_path / "run" / "spec" / "model" / "tt_1p20v_27c"
    static_record(model / "static_seed1.txt", 0.25)
    static_record(model / "static_off_seed1.txt")
    path = datasheet.static_plot(str(tmp_path / "run"), str(tmp_path), "this run")
    assert Path(path).name == "datasheet_static_inl.png"
    assert Path(path).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_static_plot_needs_its_records(tmp_path):
    model = tmp_path / "run" / "spec" / "model" / "tt_1p20v_27c"
    static_record(model / "static_seed1.txt")
    static_record(tmp_path / "run" / "spec" / "model" / "ss_1p08v_m40c" / "static_off_seed1.txt")
    with pytest.raises(InputError, match="static_off_seed1.txt"):
        datasheet.static_plot(str(tmp_path / "run"), str(tmp_path), "this run")
    assert not (tmp_path / "datasheet_static_inl.png").exists()


def test_dash_cell_stays_a_dash():
    # "- -" would read as an empty bullet list, "- -0.8" is text
    lines = datasheet.list_table(["Row", "tt"], [["decision_time", "-"], ["offset", "-0.8"]], "50 50")
    assert lines[-3:] == ["     - \\-", "   * - offset", "     - -0.8"]
