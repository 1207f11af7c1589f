# ------------------------------------------------------------------------------
# test_adc_post.py  tests of the whole-circuit bench measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import adc_post

PERIOD = 31.25e-9
IDEAL_SPAN = 1.6 / (1.8 / 1024)
VDD = 1.2
STROBES = list(range(7, 19)) + list(range(20, 32))


def bits_of(value):
    """Greedy split of a code over the redundant weights."""
    bits = []
    for weight in adc_post.WEIGHTS:
        take = value >= weight
        bits.append(int(take))
        value -= weight * take
    assert value == 0
    return bits


def word_of(minus, plus, shift, index):
    """The controller's output for one sample: dout in half codes, dout_valid, over_range."""
    half_codes = minus + plus - adc_post.WEIGHT_SUM + 1 + (16 if shift == 16 else 0)
    ends = (0, adc_post.WEIGHT_SUM)
    return half_codes, int(index > 0), int(minus in ends or plus in ends)


def word_levels(word):
    half_codes, valid, over = word
    pattern = half_codes & 0xFFF
    bits = [(pattern >> bit) & 1 for bit in range(11, -1, -1)]
    return [valid * VDD, over * VDD] + [bit * VDD for bit in bits]


def synthesise(samples, shift=32, path=None, step_v=0.05, words=None, tail_cycles=20, startup=0,
               dither=None):
    """Waveforms of a run: (vin, code of conversion 1, code of conversion 2) per sample.

    words maps a sample index to its own (half codes, valid, over) in place of
    the controller's; a trailing sample of tail_cycles carries the last word.
    dither maps a sample index to its bits dith_p2..0, dith_n2..0, dith_en,
    set half a cycle before the sample opens and cleared half a cycle after
    the hold edge.
    """
    words = words or {}
    dither = dither or {}

    def dither_at(index, cycle, late):
        if cycle == 31 and late:
            index, cycle = index + 1, -1
        held = cycle < 6 or (cycle == 6 and not late)
        return [bit * VDD for bit in dither.get(index, (0,) * 7)] if held else [0.0] * 7
    due = []
    for index, (vin, minus, plus) in enumerate(samples):
        word = words.get(index, word_of(minus, plus, shift, index))
        due.append(((index + 1) * 32 * PERIOD + 13 * PERIOD, word))

    def word_at(when):
        current = (0, 0, 0)
        for time, word in due:
            if when >= time:
                current = word
        return word_levels(current)

    # reset: everything low before the first sample
    points = [[-5e-9, 0.0, 0.0, 0.0, samples[0][0], 0.0, shift, startup] + word_at(-5e-9)
              + dither_at(0, -1, False)]
    top_diff_before, top_diff_after = 0.0, step_v
    cycles = [(index, cycle) for index in range(len(samples)) for cycle in range(32)]
    cycles += [(len(samples), cycle) for cycle in range(tail_cycles)]
    for index, cycle in cycles:
        vin, minus, plus = samples[min(index, len(samples) - 1)]
        decisions = bits_of(minus) + bits_of(plus)
        rise = (index * 32 + cycle) * PERIOD
        fall = rise + PERIOD / 2
        sample = 1.0 if cycle < 6 else 0.0
        strobe = cycle in STROBES and index < len(samples)
        comp = float(decisions[STROBES.index(cycle)]) if strobe else 0.0
        top = top_diff_after if cycle >= 19 else top_diff_before
        for when, clk_level in ((rise + 1e-12, 0.0), (rise + 0.1e-9, 1.0 if strobe else 0.0),
                                (fall, 1.0 if strobe else 0.0), (fall + 0.1e-9, 0.0)):
            points.append([when, clk_level * VDD, comp * VDD, sample * VDD, vin, top, shift, startup]
                          + word_at(when) + dither_at(index, cycle, when > fall))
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


def edge_only(shift=16):
    """The short run at S = 16: sample 0 and the two end levels."""
    return [(-0.89, 30, 30 + shift), (-0.89, 30, 30 + shift), (0.89, 1040, 1040 + shift)]


def run(rows, shift=32, **options):
    records, first_valid = adc_post.conversions(synthesise(rows, shift=shift, **options))
    return adc_post.figures(records, shift, first_valid)


# ------------------------------------------------------------------------------
# Figures from the output word
# ------------------------------------------------------------------------------

def test_known_line():
    result = run(standard())
    assert result["midscale_error_lsb"] == pytest.approx(0.0, abs=0.51)
    assert result["shift_error_lsb"] == 0
    assert result["gain_error_pct"] == pytest.approx((910 / IDEAL_SPAN - 1) * 100, abs=1e-6)
    assert result["end_code_conversions"] == 0
    assert result["injected_step_mv"] == pytest.approx(50.0, rel=1e-3)
    assert result["dout_mismatches"] == 0
    assert result["first_sample_valid"] == 0


def test_negative_word_decoded():
    # -0.8 V: mean code 551 - 455 = 96, so dout = 2 * 96 - 1103 + 1 = -910 half codes
    result = run(standard())
    assert result["code_m0p8"] == pytest.approx(-455.0)
    assert result["code_p0p8"] == pytest.approx(455.0)


def test_offset_sign_and_size():
    # the standard run reads 0 with the reconstruction constant, so 20 codes more reads +20
    result = run(standard(minus_at_zero=555))
    assert result["offset_lsb"] == pytest.approx(20 * IDEAL_SPAN / 910, abs=1e-6)
    result = run(standard(minus_at_zero=515))
    assert result["offset_lsb"] == pytest.approx(-20 * IDEAL_SPAN / 910, abs=1e-6)


def test_gain_factor_of_two():
    result = run(standard(span=454.5))
    assert result["gain_error_pct"] == pytest.approx((455 / IDEAL_SPAN - 1) * 100, abs=0.2)


def test_midscale_error():
    rows = standard()
    vin, minus, plus = rows[2]
    rows[2] = (vin, minus + 3, plus + 3)
    result = run(rows)
    assert result["midscale_error_lsb"] == pytest.approx(3.0, abs=0.51)
    assert result["dout_mismatches"] == 0


def test_figures_follow_the_word_not_the_decisions():
    # a word 3 codes high at 0 V with unchanged decisions moves the figure and is a mismatch
    rows = standard()
    half_codes, valid, over = word_of(rows[2][1], rows[2][2], 32, 2)
    result = run(rows, words={2: (half_codes + 6, valid, over)})
    assert result["midscale_error_lsb"] == pytest.approx(3.0, abs=1e-9)
    assert result["dout_mismatches"] == 1


def test_word_within_half_a_code_passes():
    rows = standard()
    half_codes, valid, over = word_of(rows[3][1], rows[3][2], 32, 3)
    assert run(rows, words={3: (half_codes + 1, valid, over)})["dout_mismatches"] == 0
    assert run(rows, words={3: (half_codes - 1, valid, over)})["dout_mismatches"] == 0
    assert run(rows, words={3: (half_codes + 2, valid, over)})["dout_mismatches"] == 1
    assert run(rows, words={3: (half_codes - 2, valid, over)})["dout_mismatches"] == 1


def test_bit_order_slip_caught():
    rows = standard()
    words = {}
    for index, (_, minus, plus) in enumerate(rows):
        half_codes, valid, over = word_of(minus, plus, 32, index)
        pattern = half_codes & 0xFFF
        reversed_pattern = int(f"{pattern:012b}"[::-1], 2)
        words[index] = (reversed_pattern - 4096 if reversed_pattern >= 2048 else reversed_pattern, valid, over)
    result = run(rows, words=words)
    assert result["dout_mismatches"] >= 4


def test_first_sample_flagged_valid():
    rows = standard()
    half_codes, _, over = word_of(rows[0][1], rows[0][2], 32, 0)
    result = run(rows, words={0: (half_codes, 1, over)})
    assert result["first_sample_valid"] == 1
    assert result["dout_mismatches"] == 0


def test_later_sample_not_valid_is_a_mismatch():
    rows = standard()
    half_codes, _, over = word_of(rows[2][1], rows[2][2], 32, 2)
    assert run(rows, words={2: (half_codes, 0, over)})["dout_mismatches"] == 1


def test_over_range_flag_both_ways():
    rows = standard()
    rows[4] = (-0.89, 0, 32)
    half_codes, valid, _ = word_of(0, 32, 32, 4)
    result = run(rows)
    assert result["end_code_conversions"] == 1
    assert result["dout_mismatches"] == 0
    assert run(rows, words={4: (half_codes, valid, 0)})["dout_mismatches"] == 1
    half_codes, valid, _ = word_of(rows[5][1], rows[5][2], 32, 5)
    assert run(rows, words={5: (half_codes, valid, 1)})["dout_mismatches"] == 1


# ------------------------------------------------------------------------------
# Figures from the decisions
# ------------------------------------------------------------------------------

def test_worst_shift_in_both_orders():
    for first, second in ((1, 3), (3, 1)):
        rows = standard()
        vin, minus, plus = rows[1]
        rows[1] = (vin, minus, plus + first)
        vin, minus, plus = rows[3]
        rows[3] = (vin, minus, plus + second)
        assert run(rows)["shift_error_lsb"] == 3


def test_swapped_conversions():
    rows = [(vin, plus, minus) for vin, minus, plus in standard()]
    assert run(rows)["shift_error_lsb"] == 64


def test_shift_read_at_every_sample():
    # an error at an end level counts as much as one at a function level
    for shift, rows in ((32, standard()), (16, edge_only())):
        vin, minus, plus = rows[-1]
        rows[-1] = (vin, minus, plus + 3)
        assert run(rows, shift=shift)["shift_error_lsb"] == 3
        rows[-1] = (vin, minus, plus - 2)
        assert run(rows, shift=shift)["shift_error_lsb"] == 2


def test_shift_sixteen_correction():
    result = run(edge_only(), shift=16)
    assert result["shift_error_lsb"] == 0
    assert result["end_code_conversions"] == 0
    assert result["dout_mismatches"] == 0
    assert result["first_sample_valid"] == 0


def test_shift_sixteen_has_no_function_figures():
    # the function levels are converted at S = 32 alone
    result = run(edge_only(), shift=16)
    for name in ("code_0", "midscale_error_lsb", "gain_error_pct", "offset_lsb"):
        assert name not in result
    assert "midscale_error_lsb" in run(standard())


def test_shift_sixteen_word_without_correction_caught():
    rows = edge_only()
    words = {}
    for index, (_, minus, plus) in enumerate(rows):
        half_codes, valid, over = word_of(minus, plus, 16, index)
        words[index] = (half_codes - 16, valid, over)
    assert run(rows, shift=16, words=words)["dout_mismatches"] == len(rows) - 1


def test_shift_sixteen_first_sample_flagged_valid():
    rows = edge_only()
    half_codes, _, over = word_of(rows[0][1], rows[0][2], 16, 0)
    assert run(rows, shift=16, words={0: (half_codes, 1, over)})["first_sample_valid"] == 1


def test_end_codes_counted():
    rows = standard()
    rows[4] = (-0.89, 0, 32)
    rows[5] = (0.89, 1071, 1103)
    assert run(rows)["end_code_conversions"] == 2


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_falling_codes_fail():
    rows = standard(span=-910)
    with pytest.raises(adc_post.InputError):
        run(rows)


def test_missing_level_fails():
    rows = [row for row in standard() if row[0] != 0.0]
    with pytest.raises(adc_post.InputError, match="no sample of"):
        run(rows)


def test_shift_sixteen_missing_end_level_fails():
    rows = edge_only()[:2]
    with pytest.raises(adc_post.InputError, match="no sample of"):
        run(rows, shift=16)


def test_shift_thirty_two_without_function_levels_fails():
    with pytest.raises(adc_post.InputError, match="no sample of"):
        run(edge_only(shift=32))


def test_run_ending_before_the_last_word_fails():
    with pytest.raises(adc_post.InputError, match="before the word"):
        run(standard(), tail_cycles=12)


def test_bit_at_mid_level_fails():
    waves = synthesise(standard())
    waves["word5"] = np.full_like(waves["word5"], VDD / 2)
    with pytest.raises(adc_post.InputError, match="neither low nor high"):
        adc_post.conversions(waves)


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


@pytest.mark.parametrize("column", ["top_diff", "word_valid", "word0", "dith_p0", "dith_en"])
def test_missing_column_fails(tmp_path, column):
    path = tmp_path / "adc_wave.txt"
    synthesise(standard(), path=path)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    names[names.index(column)] = "other"
    lines[0] = " ".join(names)
    path.write_text("\n".join(lines) + "\n")
    assert adc_post.main(["adc_post.py", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Start-up phase
# ------------------------------------------------------------------------------

def dithered(shift=32, offsets=(300, -200), errors=(0, 0)):
    """Sample 0 at mid-scale, then samples at 0 V held with a dither of OFFSETS codes."""
    centre = 551
    rows = [(0.0, centre - shift // 2, centre + shift // 2)]
    for offset, error in zip(offsets, errors):
        minus = centre + offset - shift // 2
        rows.append((0.0, minus, minus + shift + error))
    return rows


def startup_run(rows, shift=32, valid=False, dither=None):
    words = {index: (*word_of(minus, plus, shift, index)[:1], int(valid and index > 0),
                     word_of(minus, plus, shift, index)[2])
             for index, (_, minus, plus) in enumerate(rows)}
    waves = synthesise(rows, shift=shift, words=words, startup=1, dither=dither)
    records, first_valid = adc_post.conversions(waves)
    return adc_post.startup_figures(records, shift, first_valid)


# dith_p2..0, dith_n2..0, dith_en
LEVEL_5_ON_P = (1, 0, 1, 0, 0, 0, 1)
LEVEL_6_ON_N = (0, 0, 0, 1, 1, 0, 1)
LEVEL_0_BOTH = (0, 0, 0, 0, 0, 0, 1)


def test_startup_dithered_samples_read_their_shift():
    result = startup_run(dithered())
    assert result["dithered_samples"] == 2
    assert result["dither_shift_error_lsb"] == 0
    assert result["dither_end_code_conversions"] == 0
    assert result["dither_valid_words"] == 0
    assert result["dither_dout_mismatches"] == 0
    assert result["dither_largest_shift_codes"] == pytest.approx(300.5, abs=0.6)


@pytest.mark.parametrize("errors", [(1, 3), (3, 1)])
def test_startup_worst_shift_error_in_either_order(errors):
    assert startup_run(dithered(errors=errors))["dither_shift_error_lsb"] == 3


def test_startup_at_s16():
    result = startup_run(dithered(shift=16, errors=(-2, 0)), shift=16)
    assert result["dither_shift_error_lsb"] == 2
    assert result["dithered_samples"] == 2


def test_startup_phase_converts_at_s32_whatever_the_pin():
    # pin at S = 16, phase samples 32 apart with dith_en high, sample 0 before the phase
    rows = dithered(shift=32)
    rows[0] = (0.0, 551 - 8, 551 + 8)
    words = {index: (*word_of(minus, plus, 32 if index else 16, index)[:1], 0,
                     word_of(minus, plus, 32 if index else 16, index)[2])
             for index, (_, minus, plus) in enumerate(rows)}
    waves = synthesise(rows, shift=16, words=words, startup=1, dither={1: LEVEL_5_ON_P, 2: LEVEL_6_ON_N})
    records, first_valid = adc_post.conversions(waves)
    result = adc_post.startup_figures(records, 16, first_valid)
    assert result["dither_shift_error_lsb"] == 0
    assert result["dither_dout_mismatches"] == 0
    assert result["dithered_samples"] == 2

    # the same samples without dith_en are judged at the pin's S = 16
    waves = synthesise(rows, shift=16, words=words, startup=1)
    records, first_valid = adc_post.conversions(waves)
    assert adc_post.startup_figures(records, 16, first_valid)["dither_shift_error_lsb"] == 16


def test_startup_sample_at_its_input_is_not_dithered():
    result = startup_run(dithered(offsets=(300, 0)))
    assert result["dithered_samples"] == 1


def test_startup_valid_words_are_counted():
    assert startup_run(dithered(), valid=True)["dither_valid_words"] == 2


def test_startup_dither_levels_seen():
    assert startup_run(dithered(), dither={1: LEVEL_5_ON_P, 2: LEVEL_6_ON_N})["dither_levels_seen"] == 2
    assert startup_run(dithered())["dither_levels_seen"] == 0


def test_startup_dither_level_zero_is_not_seen():
    assert startup_run(dithered(), dither={1: LEVEL_0_BOTH, 2: LEVEL_6_ON_N})["dither_levels_seen"] == 1


def test_startup_dither_without_enable_is_not_seen():
    selects_alone = LEVEL_5_ON_P[:6] + (0,)
    assert startup_run(dithered(), dither={1: selects_alone, 2: LEVEL_6_ON_N})["dither_levels_seen"] == 1


def test_startup_dither_read_at_the_hold_edge():
    # the next sample's bits arrive half a cycle before it opens, and must not count here
    assert startup_run(dithered(), dither={3: LEVEL_5_ON_P})["dither_levels_seen"] == 0
    assert startup_run(dithered(), dither={2: LEVEL_5_ON_P})["dither_levels_seen"] == 1


def test_startup_dither_on_a_sample_at_its_input_is_not_counted():
    rows = dithered(offsets=(300, 0))
    assert startup_run(rows, dither={1: LEVEL_5_ON_P, 2: LEVEL_6_ON_N})["dither_levels_seen"] == 1


def test_startup_dither_bit_at_mid_level_fails():
    rows = dithered()
    waves = synthesise(rows, startup=1, dither={1: LEVEL_5_ON_P})
    waves["dith_n1"] = np.full_like(waves["dith_n1"], VDD / 2)
    with pytest.raises(adc_post.InputError, match="dith_n1"):
        adc_post.conversions(waves)


def test_startup_end_code_is_counted():
    rows = dithered(offsets=(300, 535))
    rows[2] = (0.0, rows[2][1], adc_post.WEIGHT_SUM)
    result = startup_run(rows)
    assert result["dither_end_code_conversions"] == 1


def test_wave_without_startup_column_fails(tmp_path):
    path = tmp_path / "adc_wave.txt"
    synthesise(standard(), path=path)
    lines = path.read_text().splitlines()
    drop = lines[0].split().index("startup")
    path.write_text("\n".join(" ".join(field for index, field in enumerate(line.split()) if index != drop)
                              for line in lines) + "\n")
    with pytest.raises(adc_post.InputError, match="startup"):
        adc_post.read_waves(path)


# ------------------------------------------------------------------------------
# Decks that the measurement reads
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", ["adc.spice", "agreement.spice"])
def test_deck_writes_every_column_the_measurement_reads(deck):
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "tb" / deck).read_text()
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("wrdata"))
    written = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        written += line[1:].split()
    missing = [name for name in adc_post.COLUMNS if name != "time" and name not in written]
    assert missing == []
