#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# adc_post.py  codes and figures of the whole-circuit bench
# ------------------------------------------------------------------------------
"""Reads the waveforms that tb/adc.spice writes and prints the bench figures.

The function, offset and gain figures come from the controller's output word.
The comparator decisions, taken at each falling edge of its clock and read with
design weights, give the injected shift and the end codes, and every word is
checked against them. The function levels are converted at S = 32 alone, the
shift at which their rows apply. In the start-up run the dither selects, read
at the hold edge, show whether the sub-code dither reached the converter.
"""

import os
import sys

import numpy as np

from waves import LSB_V, InputError, crossings, read_named

WEIGHTS = np.array([503, 274, 149, 81, 44, 24, 13, 7, 4, 2, 1, 1])
WEIGHT_SUM = int(WEIGHTS.sum())
DECISIONS = 12
# the controller's reconstruction constant, one half code
RECONSTRUCTION = 0.5
MAIN_LEVELS = (-0.8, 0.0, 0.8)
EDGE_LEVELS = (-0.89, 0.89)
FUNCTION_SHIFT = 32
LEVEL_TOLERANCE_V = 5e-3
# a start-up sample whose mean code sits further than this from its input is dithered
DITHER_CODES = 4

PERIOD = 31.25e-9
# The word of a sample is loaded 13 cycles after the next sample opens. It is
# read two cycles later, clear of the bridge edges.
WORD_DELAY = 13 * PERIOD
WORD_READ = 15 * PERIOD
WORD_BITS = 12
# a bit read back must sit within this share of the supply from a rail
LEVEL_MARGIN = 0.1

WORD_COLUMNS = ("word_valid", "word_over") + tuple(f"word{bit}" for bit in range(WORD_BITS - 1, -1, -1))
# sub-code dither selects of each side and its enable, at the converter's pins
DITHER_SELECTS = ("dith_p2", "dith_p1", "dith_p0", "dith_n2", "dith_n1", "dith_n0")
DITHER_COLUMNS = DITHER_SELECTS + ("dith_en",)
COLUMNS = (("time", "comp_clk", "comp", "sample", "vin_diff", "top_diff", "shift", "startup")
           + WORD_COLUMNS + DITHER_COLUMNS)


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def read_waves(path):
    waves = read_named(path, required=COLUMNS, min_rows=100)
    if np.any(np.diff(waves["time"]) < 0):
        raise InputError(f"{path}: time runs backwards")
    return waves


def value_at(time, value, when):
    return float(np.interp(when, time, value))


def logic_at(waves, name, when, supply):
    level = value_at(waves["time"], waves[name], when)
    if LEVEL_MARGIN * supply < level < (1 - LEVEL_MARGIN) * supply:
        raise InputError(f"{name} at {when * 1e9:.1f} ns is {level:.3f} V, neither low nor high")
    return int(level > supply / 2)


# ------------------------------------------------------------------------------
# Output word
# ------------------------------------------------------------------------------

def read_word(waves, when, supply):
    """dout in codes (two's complement half codes), dout_valid and over_range at one time."""
    if when > waves["time"][-1]:
        raise InputError(f"the run ends before the word due at {when * 1e9:.1f} ns")
    bits = [logic_at(waves, f"word{bit}", when, supply) for bit in range(WORD_BITS)]
    word = sum(bit << index for index, bit in enumerate(bits))
    if word >= 1 << (WORD_BITS - 1):
        word -= 1 << WORD_BITS
    return {
        "dout": word / 2,
        "valid": logic_at(waves, "word_valid", when, supply),
        "over": logic_at(waves, "word_over", when, supply),
    }


def first_sample_valid(waves, sample_rises, threshold):
    """1 where dout_valid is high at any time before the word of sample 1 is due."""
    if len(sample_rises) < 3:
        raise InputError("fewer than three samples, so the word of sample 0 is not seen whole")
    before = waves["time"] < sample_rises[2] + WORD_DELAY - PERIOD / 2
    return int(np.any(waves["word_valid"][before] > threshold))


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

def conversions(waves):
    """One record for each whole sample after the first: input, bits of both conversions, output word."""
    time = waves["time"]
    logic_high = float(np.max(waves["comp_clk"]))
    if logic_high < 0.5:
        raise InputError("comparator clock never goes high")
    threshold = logic_high / 2
    strobe_falls = crossings(time, waves["comp_clk"], threshold, rising=False)
    strobe_rises = crossings(time, waves["comp_clk"], threshold, rising=True)
    sample_rises = crossings(time, waves["sample"], threshold, rising=True)
    sample_falls = crossings(time, waves["sample"], threshold, rising=False)
    if len(sample_rises) < 2:
        raise InputError("fewer than two samples")

    records = []
    bounds = list(sample_rises) + [time[-1]]
    # the first sample after reset is discarded
    for start, stop in zip(bounds[1:-1], bounds[2:]):
        falls = strobe_falls[(strobe_falls > start) & (strobe_falls <= stop)]
        rises = strobe_rises[(strobe_rises > start) & (strobe_rises <= stop)]
        opened = sample_falls[(sample_falls > start) & (sample_falls <= stop)]
        if len(falls) != 2 * DECISIONS or len(rises) != 2 * DECISIONS or len(opened) != 1:
            if stop == time[-1]:
                continue
            raise InputError(f"sample at {start * 1e9:.1f} ns has {len(falls)} strobes")
        # read where the controller captures, just ahead of the falling edge
        bits = np.array([value_at(time, waves["comp"], when - 0.1e-9) > threshold for when in falls])
        settle = 1e-9
        record = {
            "start": start,
            "vin": value_at(time, waves["vin_diff"], opened[0]),
            # the controller clears the dither half a cycle after the hold edge
            "dither": {name: logic_at(waves, name, opened[0], logic_high) for name in DITHER_COLUMNS},
            "minus": bits[:DECISIONS].astype(int),
            "plus": bits[DECISIONS:].astype(int),
            "step_v": value_at(time, waves["top_diff"], rises[DECISIONS] - settle)
            - value_at(time, waves["top_diff"], rises[0] - settle),
        }
        record.update(read_word(waves, stop + WORD_READ, logic_high))
        records.append(record)
    if not records:
        raise InputError("no whole sample after the first")
    return records, first_sample_valid(waves, sample_rises, threshold)


def code(bits):
    return int(np.dot(WEIGHTS, bits))


def is_end_code(bits):
    return bool(np.all(bits == bits[0]))


def pick_level(records, level):
    chosen = [record for record in records if abs(record["vin"] - level) < LEVEL_TOLERANCE_V]
    if not chosen:
        raise InputError(f"no sample of {level:+.2f} V")
    return chosen


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def decided_code(record, shift):
    correction = 8 if shift == 16 else 0
    mean = (code(record["plus"]) + code(record["minus"])) / 2
    return mean - WEIGHT_SUM / 2 + correction + RECONSTRUCTION


def sub_code_dithered(record):
    """dith_en high and a level other than 0 on either side at the hold edge."""
    bits = record["dither"]
    return bool(bits["dith_en"]) and any(bits[name] for name in DITHER_SELECTS)


def phase_shift(record, shift):
    """A sample of the start-up phase (dith_en high at its hold edge) converts at S = 32."""
    return 32 if record["dither"]["dith_en"] else shift


def startup_figures(records, shift, first_valid):
    """Samples of the start-up phase: dithered, inside the span, S apart, flagged not valid."""
    if shift not in (16, 32):
        raise InputError(f"shift {shift} is neither 16 nor 32")
    dithered = [record for record in records
                if abs(decided_code(record, phase_shift(record, shift)) - record["vin"] / LSB_V) > DITHER_CODES]
    result = {
        "dithered_samples": len(dithered),
        "dither_shift_error_lsb": max((abs(code(record["plus"]) - code(record["minus"])
                                           - phase_shift(record, shift)) for record in dithered), default=0),
        "dither_end_code_conversions": sum(is_end_code(record["minus"]) + is_end_code(record["plus"])
                                           for record in dithered),
        "dither_valid_words": sum(record["valid"] for record in records),
        "dither_dout_mismatches": sum(abs(record["dout"] - decided_code(record, phase_shift(record, shift))) > 0.5
                                      for record in records),
        "dither_largest_shift_codes": max((abs(decided_code(record, phase_shift(record, shift))
                                               - record["vin"] / LSB_V) for record in dithered), default=0),
        "dither_levels_seen": sum(sub_code_dithered(record) for record in dithered),
        "first_sample_valid": first_valid,
    }
    return result


def figures(records, shift, first_valid):
    if shift not in (16, 32):
        raise InputError(f"shift {shift} is neither 16 nor 32")

    # every processed word must be valid and agree with the decisions
    mismatches = 0
    for record in records:
        over = is_end_code(record["minus"]) or is_end_code(record["plus"])
        mismatches += (abs(record["dout"] - decided_code(record, shift)) > 0.5
                       or not record["valid"] or record["over"] != over)

    result = {}
    result["shift_error_lsb"] = max(abs(code(record["plus"]) - code(record["minus"]) - shift)
                                    for record in records)
    result["injected_step_mv"] = float(np.mean([record["step_v"] for record in records])) * 1e3

    if shift == FUNCTION_SHIFT:
        level_codes = {}
        for level in MAIN_LEVELS:
            chosen = pick_level(records, level)
            level_codes[level] = float(np.mean([record["dout"] for record in chosen]))

        low, middle, high = (level_codes[level] for level in MAIN_LEVELS)
        ideal_span = (MAIN_LEVELS[2] - MAIN_LEVELS[0]) / LSB_V
        gain = (high - low) / ideal_span
        if gain <= 0:
            raise InputError("codes do not rise with the input")

        result["code_m0p8"] = low
        result["code_0"] = middle
        result["code_p0p8"] = high
        result["midscale_error_lsb"] = abs(middle - (low + high) / 2)
        result["gain_error_pct"] = (gain - 1) * 100
        result["offset_lsb"] = (low + high) / 2 / gain

    ends = 0
    for level in EDGE_LEVELS:
        for record in pick_level(records, level):
            ends += is_end_code(record["minus"]) + is_end_code(record["plus"])
            result[f"code_{'m' if level < 0 else 'p'}0p89_minus"] = code(record["minus"])
            result[f"code_{'m' if level < 0 else 'p'}0p89_plus"] = code(record["plus"])
    result["end_code_conversions"] = ends
    result["dout_mismatches"] = mismatches
    result["first_sample_valid"] = first_valid
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_waves(os.path.join(folder, "adc_wave.txt"))
        shift = int(round(float(np.median(waves["shift"]))))
        startup = float(np.median(waves["startup"])) > 0.5
        records, first_valid = conversions(waves)
        result = (startup_figures if startup else figures)(records, shift, first_valid)
    except InputError as error:
        print(f"adc_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
