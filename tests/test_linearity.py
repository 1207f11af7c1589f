# ------------------------------------------------------------------------------
# test_linearity.py  tests of the code-density measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import linearity

FIRST = -530
LAST = 530


# ------------------------------------------------------------------------------
# Ramp records
# ------------------------------------------------------------------------------

def ramp_sums(widths=None, step=1.0, phase=0.0, hits=64):
    """Unrounded sums in half codes of a noiseless ramp through codes FIRST to
    LAST, each code widths[k] steps wide and read as phase + k step, with
    exactly hits samples a step."""
    codes = np.arange(FIRST, LAST + 1)
    if widths is None:
        widths = {}
    width = np.array([widths.get(int(code), 1.0) for code in codes])
    transitions = np.concatenate(([0.0], np.cumsum(width)))
    samples = int(round(hits * transitions[-1]))
    position = (np.arange(samples) + 0.5) / hits
    index = np.searchsorted(transitions, position, side="right") - 1
    return 2.0 * (phase + codes[index] * step)


def rounded(total):
    return np.floor(total + 0.5)


def write_record(tmp_path, dout, total, name="record.txt"):
    path = tmp_path / name
    path.write_text("".join(f"{int(code)} {value:.10f}\n" for code, value in zip(dout, total)))
    return str(path)


def at(figures, code):
    return float(figures["dnl"][np.searchsorted(figures["codes"], code)])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_ramp():
    total = ramp_sums()
    figures = linearity.analyse(rounded(total), total)
    assert figures["step"] == 1.0
    assert figures["phase"] == pytest.approx(0.0, abs=1e-12)
    assert figures["codes"][0] == FIRST + 1 and figures["codes"][-1] == LAST - 1
    assert figures["dnl_max"] < 0.02
    assert figures["inl_max"] < 0.02
    assert figures["missing"].size == 0
    assert figures["rounding"] == {"rms": 0.0, "peak": 0.0}


def test_calibrated_step_found_and_whole_codes_alias():
    # levels 1.003 codes apart, as with the injected step 0.3 % below 16 units
    total = ramp_sums(step=1.003, phase=0.21)
    figures = linearity.analyse(rounded(total), total)
    assert figures["step"] == pytest.approx(1.003, abs=2e-6)
    assert figures["phase"] == pytest.approx(0.21, abs=1e-3)
    assert figures["dnl_max"] < 0.02
    assert figures["inl_max"] < 0.02
    # one whole-code bin in about 330 takes two levels and one takes none
    assert figures["whole_codes"]["dnl_max"] == pytest.approx(1.0, abs=0.02)
    assert figures["whole_codes"]["missing"].size >= 2


def test_rounding_of_fractional_sums():
    # fractions spread evenly over a half code: rms 0.5 / sqrt(12), peak 0.25
    total = ramp_sums(step=1.003, phase=0.21)
    rounding = linearity.rounding(rounded(total), total)
    assert rounding["rms"] == pytest.approx(0.5 / np.sqrt(12), rel=0.03)
    assert rounding["peak"] == pytest.approx(0.25, abs=0.005)


# ------------------------------------------------------------------------------
# Planted codes
# ------------------------------------------------------------------------------

def test_wide_code_found_where_it_is():
    total = ramp_sums({137: 2.0})
    figures = linearity.code_density(total)
    inner = figures["codes"].size
    assert at(figures, 137) == pytest.approx(2 * inner / (inner + 1) - 1, abs=0.01)
    assert figures["dnl_max"] == pytest.approx(at(figures, 137))
    assert abs(at(figures, 136)) < 0.01 and abs(at(figures, 138)) < 0.01


def test_missing_code_found_where_it_is():
    total = ramp_sums({-37: 0.0})
    figures = linearity.code_density(total)
    assert list(figures["missing"]) == [-37]
    assert at(figures, -37) == pytest.approx(-1.0, abs=0.01)


def test_narrow_code_is_negative_and_inl_steps_up_after_a_wide_one():
    figures = linearity.code_density(ramp_sums({-200: 0.5, 200: 1.5}))
    assert at(figures, -200) == pytest.approx(-0.5, abs=0.01)
    assert at(figures, 200) == pytest.approx(0.5, abs=0.01)
    transitions = figures["transition_codes"]
    rise = lambda code: (figures["inl"][np.searchsorted(transitions, code + 1)]
                         - figures["inl"][np.searchsorted(transitions, code)])
    assert rise(200) == pytest.approx(0.5, abs=0.01)
    assert rise(-200) == pytest.approx(-0.5, abs=0.01)


def test_doubled_span_is_not_one_code():
    # sums in codes, not half codes, would reach only half the span, and the
    # other half reads as missing codes
    figures = linearity.code_density(ramp_sums() / 2.0)
    assert figures["missing"].size > 450
    assert figures["dnl_max"] == pytest.approx(1.0)


@pytest.mark.parametrize("wide, narrow", [(-300, 250), (250, -300)])
def test_worst_dnl_in_both_orders(wide, narrow):
    figures = linearity.code_density(ramp_sums({wide: 1.6, narrow: 0.2}))
    assert figures["dnl_max"] == pytest.approx(0.8, abs=0.01)
    assert at(figures, narrow) == pytest.approx(-0.8, abs=0.01)


@pytest.mark.parametrize("left, right, sign", [(1.625, 0.375, 1.0), (0.375, 1.625, -1.0)])
def test_worst_inl_in_both_orders(left, right, sign):
    # A step of 0.625 at -260 undone at +260 lifts 520 of 1060 transitions,
    # so the best-fit line sits 0.625 * 520 / 1060 above the rest: 0.3184
    # inside against 0.3066 outside.
    figures = linearity.code_density(ramp_sums({-260: left, 260: right}))
    middle = figures["inl"][np.searchsorted(figures["transition_codes"], 0)]
    end = figures["inl"][0]
    assert middle == pytest.approx(sign * 0.625 * 540 / 1060, abs=1e-6)
    assert end == pytest.approx(-sign * 0.625 * 520 / 1060, abs=1e-6)
    assert figures["inl_max"] == pytest.approx(abs(middle))


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def test_record_round_trip(tmp_path):
    total = ramp_sums(step=1.003, phase=0.21)
    dout, read = linearity.read_record(write_record(tmp_path, rounded(total), total), total.size)
    assert np.allclose(read, total, rtol=0, atol=1e-9)
    assert np.array_equal(dout, rounded(total))


def test_short_record_fails(tmp_path):
    total = ramp_sums(hits=4)
    with pytest.raises(linearity.LinearityError, match="hits a code"):
        linearity.code_density(total)
    path = write_record(tmp_path, rounded(total), total)
    with pytest.raises(linearity.LinearityError, match="expected"):
        linearity.read_record(path, total.size + 1)


@pytest.mark.parametrize("side", [1, -1])
def test_codes_never_reached_at_an_end_are_missing(side):
    # a converter whose output stops short of one end of the span
    total = ramp_sums()
    kept = total[side * total < 1000]
    figures = linearity.code_density(kept)
    missing = figures["missing"]
    assert missing.size > 0
    assert np.all(side * missing > 0)
    assert side * missing.min() >= 499 if side > 0 else side * missing.max() >= 499
    assert figures["dnl_max"] == pytest.approx(1.0)


@pytest.mark.parametrize("text, message", [
    ("", "no samples"),
    ("12 12.0\n13\n", "fields"),
    ("12 12.0\n13 x\n", "not an integer"),
    ("12 12.0\n13.5 13.5\n", "not an integer"),
    ("12 12.0\n13 nan\n", "not finite"),
    ("12 12.0\n15 13.0\n", "from its sum"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.read_record(str(path))


def test_missing_record_fails(tmp_path):
    with pytest.raises(linearity.LinearityError):
        linearity.read_record(str(tmp_path / "absent.txt"))


def test_sums_on_no_step_fail():
    total = 2.0 * np.random.default_rng(3).uniform(FIRST, LAST, 2 ** 16)
    with pytest.raises(linearity.LinearityError, match="no step"):
        linearity.own_grid(total)


def test_command(tmp_path, capsys):
    total = ramp_sums({-37: 0.0})
    path = write_record(tmp_path, rounded(total), total)
    assert linearity.main([path, "--length", str(total.size)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["missing_codes"] == "1"
    assert float(figures["dnl_lsb"]) == pytest.approx(1.0, abs=0.01)
    assert linearity.main([path, "--length", "100"]) == 1


# ------------------------------------------------------------------------------
# Static sweeps
# ------------------------------------------------------------------------------

# Eight levels a code over +-530 codes, each level 1/16 code from the nearest
# half code, so that every transition of a whole-code quantiser falls exactly
# halfway between two levels
FINE = 8
EDGE = 530


def sweep_inputs(per_code=FINE, edge=EDGE):
    """Inputs in codes, ascending, per_code levels a code."""
    count = 2 * edge * per_code
    return (np.arange(count) - count / 2 + 0.5) / per_code


def quantise(inputs, thresholds=None, first=-EDGE - 1):
    """Output code of each input; code k runs from thresholds[k - first - 1]
    to the next, half a code either side of k unless moved."""
    if thresholds is None:
        thresholds = np.arange(first, EDGE + 1) + 0.5
    return first + np.searchsorted(thresholds, inputs, side="right")


def sweep(values, inputs, code_volts=1.76e-3):
    """Levels in volts and sums in half codes."""
    return inputs * code_volts, 2.0 * values


def step_at(figures, value):
    return int(np.argmin(np.abs(figures["values"] - value)))


def write_static(tmp_path, levels, total, name="static.txt"):
    path = tmp_path / name
    path.write_text("".join(f"{level:.9f} {int(np.floor(value + 0.5))} {value:.10f}\n"
                            for level, value in zip(levels, total)))
    return str(path)


def test_static_ideal_quantiser():
    inputs = sweep_inputs()
    figures = linearity.static_analyse(*sweep(quantise(inputs), inputs))
    assert figures["inl_max"] < 1e-9
    assert figures["dnl_max"] < 1e-9
    assert figures["values"][0] == -EDGE + 1 and figures["values"][-1] == EDGE - 1
    assert figures["steps"] == 2 * EDGE - 1
    assert figures["reversals"] == 0
    assert figures["gain"] == pytest.approx(1 / 1.76e-3)
    assert figures["level_codes"] == pytest.approx(1 / FINE)


def test_static_ideal_quantiser_off_the_level_grid():
    # 8192 levels over +-0.92 V, as the model sweeps: transitions fall
    # anywhere between levels, and each edge is good to half a level
    inputs = np.linspace(-0.92, 0.92, 8192) / 1.76e-3
    figures = linearity.static_analyse(*sweep(quantise(inputs), inputs))
    assert figures["level_codes"] == pytest.approx(0.1276, abs=1e-4)
    assert figures["inl_max"] < figures["level_codes"] / 2
    assert figures["dnl_max"] < figures["level_codes"] * 1.01


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_static_displaced_output_value(shift):
    # one output value moved off its step, the step itself in place
    inputs = sweep_inputs()
    values = quantise(inputs).astype(float)
    values[values == 137] += shift
    figures = linearity.static_analyse(*sweep(values, inputs))
    at = step_at(figures, 137 + shift)
    assert figures["inl"][at] == pytest.approx(shift, abs=1e-3)
    assert abs(figures["inl"][at - 1]) < 1e-3 and abs(figures["inl"][at + 1]) < 1e-3
    assert figures["inl_max"] == pytest.approx(abs(shift), abs=1e-3)
    assert figures["dnl_max"] < 1e-9
    assert figures["missing"].size == 0


def test_static_wide_step():
    # the transition from 200 to 201 moved up half a code: 200 is 1.5 codes
    # wide and 201 half a code, and both midpoints move up a quarter code
    inputs = sweep_inputs()
    thresholds = np.arange(-EDGE - 1, EDGE + 1) + 0.5
    thresholds[np.searchsorted(thresholds, 200.5)] += 0.5
    figures = linearity.static_analyse(*sweep(quantise(inputs, thresholds), inputs))
    at = step_at(figures, 200)
    assert figures["dnl"][at] == pytest.approx(0.5, abs=1e-3)
    assert figures["dnl"][at + 1] == pytest.approx(-0.5, abs=1e-3)
    assert figures["inl"][at] == pytest.approx(-0.25, abs=2e-3)
    assert figures["inl"][at + 1] == pytest.approx(-0.25, abs=2e-3)
    assert figures["inl_max"] == pytest.approx(0.25, abs=2e-3)


def test_static_missing_code():
    inputs = sweep_inputs()
    thresholds = np.arange(-EDGE - 1, EDGE + 1) + 0.5
    thresholds[np.searchsorted(thresholds, -36.5)] -= 1.0
    figures = linearity.static_analyse(*sweep(quantise(inputs, thresholds), inputs))
    assert list(figures["missing"]) == [-37]
    assert figures["dnl"][np.searchsorted(figures["codes"], -37)] == pytest.approx(-1.0, abs=1e-3)
    assert figures["dnl"][np.searchsorted(figures["codes"], -36)] == pytest.approx(1.0, abs=1e-3)
    assert -37 not in figures["values"]


def test_static_half_code_slivers_are_no_dnl():
    # The mean of two conversions 0.2 code apart: a sliver at k + 0.5, a
    # quarter code wide and centred on each transition. Neither the INL nor
    # the DNL of whole codes sees it, while a width of each value against
    # their mean would read +-0.5.
    inputs = sweep_inputs()
    values = (quantise(inputs + 0.1) + quantise(inputs - 0.1)) / 2.0
    assert np.unique(values[values % 1 == 0.5]).size == 2 * EDGE
    figures = linearity.static_analyse(*sweep(values, inputs))
    assert figures["steps"] == 2 * (2 * EDGE - 1) + 1
    assert figures["inl_max"] < 1e-9
    assert figures["dnl_max"] < 1e-9
    assert figures["missing"].size == 0


def test_static_sliver_off_the_line_is_counted_apart():
    # conversions 0.2 code apart, the sliver values between them moved 0.4
    # code down: the slivers sit 0.4 code off the line and stay out of the
    # fit and of the largest INL, while the main steps stay on the line
    inputs = sweep_inputs()
    values = (quantise(inputs + 0.1) + quantise(inputs - 0.1)) / 2.0
    values = np.where(values % 1 == 0.5, values - 0.4, values)
    figures = linearity.static_analyse(*sweep(values, inputs))
    assert 2 * EDGE - 2 <= figures["slivers"] <= 2 * EDGE
    assert figures["inl_all_max"] == pytest.approx(0.4, abs=0.02)
    assert figures["inl_max"] < 1e-9


def test_static_calibrated_step():
    # output values one calibrated step of 1.003 codes apart, off phase
    inputs = np.linspace(-0.92, 0.92, 8192) / 1.76e-3
    values = 0.21 + 1.003 * np.floor((inputs - 0.21) / 1.003 + 0.5)
    figures = linearity.static_analyse(*sweep(values, inputs))
    assert figures["step"] == pytest.approx(1.003, abs=2e-6)
    assert figures["inl_max"] < figures["level_codes"] / 2
    assert figures["dnl_max"] < figures["level_codes"] * 1.01
    assert figures["missing"].size == 0


@pytest.mark.parametrize("bow", [1.5, -1.5])
def test_static_bowed_transfer(bow):
    # bow (u^2 - 1/3) over u = +-1 has no straight part, so the INL is the
    # bow itself: 2 bow / 3 at the ends and -bow / 3 at mid-scale
    inputs = sweep_inputs(per_code=64)
    bend = bow * ((inputs / EDGE) ** 2 - 1 / 3)
    figures = linearity.static_analyse(*sweep(quantise(inputs + bend), inputs))
    ends = figures["inl"][[0, -1]]
    middle = figures["inl"][np.argmin(np.abs(figures["middle"]))]
    assert ends == pytest.approx([2 * bow / 3] * 2, abs=0.02)
    assert middle == pytest.approx(-bow / 3, abs=0.02)
    assert figures["inl_max"] == pytest.approx(2 * abs(bow) / 3, abs=0.02)


def test_static_steps_beyond_the_span_left_out():
    # a bend of 3 codes in the last 19 codes either side stays out of the
    # figures when the limit ends before it
    inputs = sweep_inputs()
    bend = np.where(np.abs(inputs) > 511.5, 3.0 * np.sign(inputs), 0.0)
    figures = linearity.static_analyse(*sweep(quantise(inputs + bend), inputs), limit=511)
    assert figures["values"][0] == -511 and figures["values"][-1] == 511
    assert figures["inl_max"] < 1e-9 and figures["dnl_max"] < 1e-9
    assert linearity.static_analyse(*sweep(quantise(inputs + bend), inputs))["inl_max"] > 1.0


def test_static_reversal_counted():
    inputs = sweep_inputs()
    values = quantise(inputs)
    low, high = values == 40, values == 41
    values[low], values[high] = 41, 40
    figures = linearity.static_analyse(*sweep(values, inputs))
    assert figures["reversals"] == 1
    assert figures["steps"] == 2 * EDGE - 1


def test_static_record_round_trip(tmp_path):
    inputs = np.linspace(-0.92, 0.92, 8192) / 1.76e-3
    levels, total = sweep(quantise(inputs) + 0.21, inputs)
    read_levels, dout, read_total = linearity.read_static_record(write_static(tmp_path, levels, total), 8192)
    assert np.allclose(read_levels, levels, rtol=0, atol=1e-9)
    assert np.allclose(read_total, total, rtol=0, atol=1e-9)
    assert np.array_equal(dout, np.floor(total + 0.5))


@pytest.mark.parametrize("count", [8191, 100])
def test_short_sweep_fails(count):
    inputs = np.linspace(-0.92, 0.92, count) / 1.76e-3
    with pytest.raises(linearity.LinearityError, match="at least 8192"):
        linearity.static_analyse(*sweep(quantise(inputs), inputs))


@pytest.mark.parametrize("low, high", [(-0.5, 0.92), (-0.92, 0.5)])
def test_sweep_short_of_the_span_fails(low, high):
    inputs = np.linspace(low, high, 8192) / 1.76e-3
    with pytest.raises(linearity.LinearityError, match="short of"):
        linearity.static_analyse(*sweep(quantise(inputs), inputs))


def test_non_ascending_sweep_fails(tmp_path):
    inputs = sweep_inputs()
    levels, total = sweep(quantise(inputs), inputs)
    levels[[3000, 3001]] = levels[[3001, 3000]]
    with pytest.raises(linearity.LinearityError, match="ascend"):
        linearity.static_analyse(levels, total)
    with pytest.raises(linearity.LinearityError, match="line 3002 does not ascend"):
        linearity.read_static_record(write_static(tmp_path, levels, total))


def test_flat_sweep_fails():
    inputs = sweep_inputs()
    with pytest.raises(linearity.LinearityError, match="output values"):
        linearity.static_analyse(*sweep(np.zeros(inputs.size), inputs))


@pytest.mark.parametrize("text, message", [
    ("", "no levels"),
    ("-0.9 12 12.0\n-0.8 13\n", "fields"),
    ("-0.9 12 12.0\n-0.8 13 13.0 1\n", "fields"),
    ("-0.9 12 12.0\n-0.8 x 13.0\n", "not a number"),
    ("-0.9 12 12.0\n-0.8 13.5 13.5\n", "not a number"),
    ("-0.9 12 12.0\n-0.8 13 nan\n", "not finite"),
    ("-0.9 12 12.0\ninf 13 13.0\n", "not finite"),
    ("-0.9 12 12.0\n-0.9 13 13.0\n", "ascend"),
    ("-0.9 12 12.0\n-0.8 15 13.0\n", "from its sum"),
])
def test_garbled_static_record_fails(tmp_path, text, message):
    path = tmp_path / "static.txt"
    path.write_text(text)
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.read_static_record(str(path))


def test_static_record_of_the_wrong_length_fails(tmp_path):
    inputs = sweep_inputs()
    path = write_static(tmp_path, *sweep(quantise(inputs), inputs))
    with pytest.raises(linearity.LinearityError, match="expected 8192"):
        linearity.read_static_record(path, 8192)


def test_missing_static_record_fails(tmp_path):
    with pytest.raises(linearity.LinearityError):
        linearity.read_static_record(str(tmp_path / "absent.txt"))


def test_static_figure_lines_and_command(tmp_path, capsys):
    inputs = sweep_inputs()
    values = quantise(inputs).astype(float)
    values[values == -37] -= 0.3
    path = write_static(tmp_path, *sweep(values, inputs))
    figures = linearity.static_analyse(*linearity.read_static_record(path)[::2])
    lines = dict(line.split(" = ") for line in linearity.static_figure_lines(figures, "_off"))
    assert float(lines["static_inl_off_lsb"]) == pytest.approx(0.3, abs=1e-3)
    assert lines["static_levels_off"] == str(inputs.size)
    assert float(lines["static_dnl_off_lsb"]) < 1e-3
    assert lines["static_missing_codes_off"] == "0"
    assert lines["static_reversals_off"] == "0"

    assert linearity.main([path, "--static", "--length", str(inputs.size)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["static_inl_lsb"]) == pytest.approx(0.3, abs=1e-3)
    assert linearity.main([path, "--static", "--length", "8192"]) == 1
