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
