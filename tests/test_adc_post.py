# ------------------------------------------------------------------------------
# test_adc_post.py  tests of the whole-circuit bench measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import adc_post

PERIOD = 31.25e-9
IDEAL_SPAN = 1.6 / (1.8 / 1024)
VDD = 1.2


def bits_of(value):
    """Greedy split of a code over the redundant weights."""
    bits = []
    for weight in adc_post.WEIGHTS:
        take = value >= weight
        bits.append(int(take))
        value -= weight * take
    assert value == 0
    return bits


def synthesise(samples, shift=32, path=None, step_v=0.05):
    """Waveforms of a run: (vin, code of conversion 1, code of conversion 2) per sample."""
    # reset: everything low before the first sample
    points = [(-5e-9, 0.0, 0.0, 0.0, samples[0][0], 0.0, shift)]
    top_diff_before, top_diff_after = 0.0, step_v
    for index, (vin, minus, plus) in enumerate(samples):
        start = index * 32 * PERIOD
        decisions = bits_of(minus) + bits_of(plus)
        strobes = list(range(7, 19)) + list(range(20, 32))
        for cycle in range(32):
            rise = start + cycle * PERIOD
            fall = rise + PERIOD / 2
            sample = 1.0 if cycle < 6 else 0.0
            strobe = cycle in strobes
            comp = 0.0
            if strobe:
                comp = float(decisions[strobes.index(cycle)])
            top = top_diff_after if cycle >= 19 else top_diff_before
            for when, clk_level in ((rise + 1e-12, 0.0), (rise + 0.1e-9, 1.0 if strobe else 0.0),
                                    (fall, 1.0 if strobe else 0.0), (fall + 0.1e-9, 0.0)):
                points.append((when, clk_level * VDD, comp * VDD, sample * VDD, vin, top, shift))
    data = np.array(points)
    if path is not None:
        with open(path, "w") as handle:
            handle.write(" ".join(adc_post.COLUMNS) + "\n")
            for row in data:
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return {name: data[:, index] for index, name in enumerate(adc_post.COLUMNS)}


def standard(minus_at_zero=535, shift=32, span=910):
    """A run whose mean codes lie on an exact line of the given span over 1.6 V."""
    half = shift // 2
    centre = minus_at_zero + half
    rows = [(-0.8, 100, 100 + shift)]
    for vin in (-0.8, 0.0, 0.8):
        mean = centre + round(vin / 1.6 * span)
        rows.append((vin, mean - half, mean + half))
    rows += [(-0.89, 30, 30 + shift), (0.89, 1040, 1040 + shift)]
    return rows


def test_known_line():
    result = adc_post.figures(adc_post.conversions(synthesise(standard())), 32)
    assert result["midscale_error_lsb"] == pytest.approx(0.0, abs=0.51)
    assert result["shift_error_lsb"] == 0
    assert result["gain_error_pct"] == pytest.approx((910 / IDEAL_SPAN - 1) * 100, abs=1e-6)
    assert result["end_code_conversions"] == 0
    assert result["injected_step_mv"] == pytest.approx(50.0, rel=1e-3)


def test_offset_sign_and_size():
    # the standard run reads 0 with the reconstruction constant, so 20 codes more reads +20
    result = adc_post.figures(adc_post.conversions(synthesise(standard(minus_at_zero=555))), 32)
    assert result["offset_lsb"] == pytest.approx(20 * IDEAL_SPAN / 910, abs=1e-6)
    result = adc_post.figures(adc_post.conversions(synthesise(standard(minus_at_zero=515))), 32)
    assert result["offset_lsb"] == pytest.approx(-20 * IDEAL_SPAN / 910, abs=1e-6)


def test_gain_factor_of_two():
    result = adc_post.figures(adc_post.conversions(synthesise(standard(span=454.5))), 32)
    assert result["gain_error_pct"] == pytest.approx((455 / IDEAL_SPAN - 1) * 100, abs=0.2)


def test_midscale_error():
    rows = standard()
    vin, minus, plus = rows[2]
    rows[2] = (vin, minus + 3, plus + 3)
    result = adc_post.figures(adc_post.conversions(synthesise(rows)), 32)
    assert result["midscale_error_lsb"] == pytest.approx(3.0, abs=0.51)


def test_worst_shift_in_both_orders():
    for first, second in ((1, 3), (3, 1)):
        rows = standard()
        vin, minus, plus = rows[1]
        rows[1] = (vin, minus, plus + first)
        vin, minus, plus = rows[3]
        rows[3] = (vin, minus, plus + second)
        result = adc_post.figures(adc_post.conversions(synthesise(rows)), 32)
        assert result["shift_error_lsb"] == 3


def test_swapped_conversions():
    rows = [(vin, plus, minus) for vin, minus, plus in standard()]
    result = adc_post.figures(adc_post.conversions(synthesise(rows)), 32)
    assert result["shift_error_lsb"] == 64


def test_shift_sixteen_correction():
    result = adc_post.figures(adc_post.conversions(synthesise(standard(shift=16), shift=16)), 16)
    assert result["shift_error_lsb"] == 0
    assert result["offset_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_end_codes_counted():
    rows = standard()
    rows[4] = (-0.89, 0, 32)
    rows[5] = (0.89, 1071, 1103)
    result = adc_post.figures(adc_post.conversions(synthesise(rows)), 32)
    assert result["end_code_conversions"] == 2


def test_falling_codes_fail():
    rows = standard(span=-910)
    with pytest.raises(adc_post.InputError):
        adc_post.figures(adc_post.conversions(synthesise(rows)), 32)


def test_missing_level_fails():
    rows = [row for row in standard() if row[0] != 0.0]
    with pytest.raises(adc_post.InputError):
        adc_post.figures(adc_post.conversions(synthesise(rows)), 32)


def test_file_round_trip(tmp_path):
    synthesise(standard(), path=tmp_path / "adc_wave.txt")
    assert adc_post.main(["adc_post.py", str(tmp_path)]) == 0


def test_missing_file_fails(tmp_path):
    assert adc_post.main(["adc_post.py", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "adc_wave.txt"
    synthesise(standard(), path=path)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert adc_post.main(["adc_post.py", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "adc_wave.txt"
    synthesise(standard(), path=path)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("top_diff", "other")
    path.write_text("\n".join(lines) + "\n")
    assert adc_post.main(["adc_post.py", str(tmp_path)]) == 1
