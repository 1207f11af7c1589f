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
