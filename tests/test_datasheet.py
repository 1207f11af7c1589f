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
        (tmp_path / f"codes_seed{seed}.txt").write_text("".join(f"{int(code)}\n" for code in codes))
    seed, sndr, _ = datasheet.worst_record(str(tmp_path))
    assert seed == noisy_seed
    assert sndr < 45


def test_worst_record_needs_every_seed(tmp_path):
    with pytest.raises(InputError):
        datasheet.worst_record(str(tmp_path))
