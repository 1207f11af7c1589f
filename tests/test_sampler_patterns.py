# ------------------------------------------------------------------------------
# test_sampler_patterns.py  tests of the sampler bench's pattern sources
# ------------------------------------------------------------------------------

import pytest

import sampler_patterns
from sampler_patterns import ROOT


def test_dither_of_the_extreme_patterns():
    # every bit that is low in the sampling pattern set, then every high one cleared
    assert sampler_patterns.dither_codes("11111111") == 474
    assert sampler_patterns.dither_codes("00000000") == -472
    assert sampler_patterns.dither_codes(sampler_patterns.SAMPLING) == 0


def test_dither_sign_of_one_bit():
    assert sampler_patterns.dither_codes("10010111") == 7
    assert sampler_patterns.dither_codes("00010110") == -354


@pytest.mark.parametrize("pattern", ["1001011", "100101102", ""])
def test_garbled_pattern_fails(pattern):
    with pytest.raises(sampler_patterns.PatternError):
        sampler_patterns.dither_codes(pattern)


def test_jumps_stay_within_the_bound_and_reach_it():
    jumps = sampler_patterns.jumps()
    assert max(abs(value) for value in jumps) <= 520.5
    assert max(jumps) > 510 and min(jumps) < -510


def test_a_jump_beyond_the_bound_is_refused(tmp_path):
    periods = ((0.0, "11111111"), (0.0, "00000000"))
    with pytest.raises(sampler_patterns.PatternError, match="beyond"):
        sampler_patterns.write(tmp_path / "patterns.spice", periods=periods)


def test_committed_sources_match_the_generator(tmp_path):
    text = sampler_patterns.write(tmp_path / "patterns.spice")
    assert (ROOT / "tb" / "sampler_patterns.spice").read_text() == text


def test_bit_falls_to_the_first_trial_and_returns():
    # bit 8: high in the sampling pattern, low in the first trial
    plan = [(0.5, sampler_patterns.SAMPLING)]
    points = sampler_patterns.breakpoints(sampler_patterns.bit_values(8, plan), 0.0, 10.0, 1.0)
    assert points == [(0.0, 1), (6.5, 1), (6.5 + sampler_patterns.EDGE, 0),
                      (9.5, 0), (9.5 + sampler_patterns.EDGE, 1)]


@pytest.mark.parametrize("level, low", [(-0.05, True), (0.05, False), (-0.9, True), (0.9, False)])
def test_msb_keeps_the_decision_of_its_sample(level, low):
    # bit 11 is high in the sampling pattern and the first trial, and falls
    # after the decision on a negative held value until the pattern returns
    plan = [(level, sampler_patterns.SAMPLING)]
    points = sampler_patterns.breakpoints(sampler_patterns.bit_values(11, plan), 0.0, 10.0, 1.0)
    if low:
        assert points == [(0.0, 1), (8.0, 1), (8.0 + sampler_patterns.EDGE, 0),
                          (9.5, 0), (9.5 + sampler_patterns.EDGE, 1)]
    else:
        assert points == [(0.0, 1)]


def test_msb_decision_counts_the_dither():
    # 0 V with the pattern -43 codes holds a negative value, +474 a positive one
    plan = [(0.0, "10001101"), (0.0, "11111111")]
    assert [value[2] for value in sampler_patterns.bit_values(11, plan)] == [0, 1]


def test_input_steps_after_the_read_and_keeps_a_repeated_level():
    plan = [(-0.9, "x"), (0.9, "x"), (0.9, "x"), (-0.05, "x")]
    points = sampler_patterns.input_points(plan, 0.0, 10.0, 1.0)
    edge = sampler_patterns.EDGE
    assert points == [(0.0, -0.9), (8.0, -0.9), (8.0 + edge, 0.9), (28.0, 0.9), (28.0 + edge, -0.05)]


def test_sign_change_samples_are_read():
    # each just-off-mid-scale level follows a full-scale level of the other sign
    levels = sampler_patterns.LEVELS
    pairs = [(levels[k - 1], levels[k]) for k in range(1, len(levels))]
    assert (0.9, -0.05) in pairs and (-0.9, 0.05) in pairs


def test_period_counts_are_written(tmp_path):
    text = sampler_patterns.write(tmp_path / "patterns.spice")
    count = 1 + len(sampler_patterns.LEVELS) + len(sampler_patterns.DITHER_PERIODS)
    assert f".param periods      = {count}" in text
    assert f".param read_periods = {len(sampler_patterns.LEVELS)}" in text
