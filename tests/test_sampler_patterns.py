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
    points = sampler_patterns.breakpoints(sampler_patterns.bit_values(8, ()), 0.0, 10.0, 1.0)
    assert points[0] == (0.0, 1)
    assert points[1:5] == [(6.5, 1), (6.5 + sampler_patterns.EDGE, 0),
                           (9.5, 0), (9.5 + sampler_patterns.EDGE, 1)]
