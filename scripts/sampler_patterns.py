#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sampler_patterns.py  writes the input and bit sources of the sampler bench
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "tb" / "sampler_patterns.spice"

# Driven bits 11 to 4, bus order
BITS = (11, 10, 9, 8, 7, 6, 5, 4)
UNITS = {11: 354, 10: 274, 9: 149, 8: 81, 7: 44, 6: 24, 5: 13, 4: 7}
SAMPLING = "10010110"
FIRST_TRIAL = "10001000"

# Differential levels of the periods read for linearity, after the warm-up
# period 0 at -0.9 V. Full-scale steps both ways come first, then a sample
# just off mid-scale after a full-scale sample of the other sign, on each
# side, then the span in 0.1 V steps.
WARM_UP = -0.9
LEVELS = (0.9, -0.9, 0.05, 0.9, -0.05) + tuple(round(-0.8 + 0.1 * k, 2) for k in range(17))

# Periods after the level sweep: input in volts and the dithered pattern of
# bits 11 to 4. Each jump is the largest that the controller allows there.
DITHER_PERIODS = (
    (0.0,  "11111111"),   # phase entry, +474 codes
    (0.0,  "10001101"),   # -43 codes, jump of 517 codes at mid-scale
    (0.9,  "10010111"),   # +7 codes, held value 510 codes
    (0.9,  "10010101"),   # -6 codes, jump of 516 codes at +0.9 V
    (-0.9, "10010101"),   # full-scale change with the pattern kept
    (-0.9, "10010111"),   # +7 codes, jump of 516 codes at -0.9 V
    (-0.9, SAMPLING),     # phase exit
)

CODE_V = 1.8 / 1006
EDGE = 100e-12

# Times within a period, in clock cycles: first trial, the MSB decision after
# the held value is read, the input step and the next sampling pattern
TRIAL_AT = 6.5
DECISION_AT = 8.0
STEP_AT = 8.0
PATTERN_AT = 9.5


class PatternError(Exception):
    pass


def dither_codes(pattern):
    """Shift of the held value against the sampling pattern, in codes."""
    if len(pattern) != len(BITS) or set(pattern) - {"0", "1"}:
        raise PatternError(f"pattern '{pattern}' is not {len(BITS)} bits")
    return sum(UNITS[bit] * (int(new) - int(old)) for bit, new, old in zip(BITS, pattern, SAMPLING))


def schedule(levels=LEVELS, periods=DITHER_PERIODS):
    """Input level and pattern of every period, warm-up included."""
    return [(WARM_UP, SAMPLING)] + [(level, SAMPLING) for level in levels] + list(periods)


def jumps(levels=LEVELS, periods=DITHER_PERIODS):
    """Plate jump of each dithered period from the last trial, in codes."""
    previous_input = levels[-1]
    previous_dither = 0
    result = []
    for level, pattern in periods:
        dither = dither_codes(pattern)
        result.append(previous_input / CODE_V + previous_dither - dither)
        previous_input = level
        previous_dither = dither
    return result


def bit_values(index, plan):
    """Level of one bus bit in each period: sampling value, first trial, after the MSB decision.

    Bit 11 keeps the sample's own MSB decision, high for a held value at or
    above mid-scale, until the next sampling pattern, as the controller leaves
    it after conversion 2.
    """
    position = BITS.index(index)
    values = []
    for level, pattern in plan:
        trial = int(FIRST_TRIAL[position])
        held = level / CODE_V + dither_codes(pattern)
        decided = int(held >= 0) if index == 11 else trial
        values.append((int(pattern[position]), trial, decided))
    return values


def breakpoints(values, start, period, cycle):
    """PWL points of one bit over the periods."""
    points = [(0.0, values[0][0])]
    for k, (_, trial, decided) in enumerate(values):
        following = values[k + 1][0] if k + 1 < len(values) else values[k][0]
        for at, level in ((TRIAL_AT, trial), (DECISION_AT, decided), (PATTERN_AT, following)):
            when = start + k * period + at * cycle
            if level != points[-1][1]:
                points.append((when, points[-1][1]))
                points.append((when + EDGE, level))
    return points


def input_points(plan, start, period, cycle):
    """PWL points of the differential input, stepped after each held value is read."""
    points = [(0.0, plan[0][0])]
    for k in range(1, len(plan)):
        if plan[k][0] != plan[k - 1][0]:
            when = start + (k - 1) * period + STEP_AT * cycle
            points.append((when, plan[k - 1][0]))
            points.append((when + EDGE, plan[k][0]))
    return points


def pwl(name, node, terms):
    if len(terms) == 1:
        return f"{name} {node} 0 {terms[0].split()[1]}"
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(terms), 4):
        lines.append("+ " + "  ".join(terms[k:k + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


def bit_terms(points, invert):
    return [f"{when * 1e9:.4f}n {chr(39) + 'vdd' + chr(39) if level != invert else '0'}"
            for when, level in points]


def input_terms(points, sign):
    return [f"{when * 1e9:.4f}n 'vcm{sign * level / 2 + 0.0:+.3f}'" for when, level in points]


def write(path, start=20e-9, period=312.5e-9, cycle=31.25e-9, levels=LEVELS, periods=DITHER_PERIODS):
    for value in jumps(levels, periods):
        if abs(value) > 520.5:
            raise PatternError(f"a jump of {value:.1f} codes is beyond the controller's bound")
    plan = schedule(levels, periods)
    out = [
        "* " + "-" * 78,
        "* sampler_patterns.spice  input and bit sources of the sampler bench",
        "* " + "-" * 78,
        "",
        "* Written by scripts/sampler_patterns.py; edit that script, not this file.",
        f"* Period 0 warms up, periods 1 to {len(levels)} are read for linearity and",
        f"* periods {len(levels) + 1} to {len(plan) - 1} take the start-up patterns.",
        "",
        f".param periods      = {len(plan)}",
        f".param read_periods = {len(levels)}",
        ".csparam periods      = 'periods'",
        ".csparam read_periods = 'read_periods'",
        "",
        "* The held top plates float, which leaves the operating point singular;",
        "* they start at the first level, as if that level had been sampled before.",
        f".ic v(xadc.top_p)='vcm{WARM_UP / 2:+.3f}' v(xadc.top_n)='vcm{-WARM_UP / 2:+.3f}'",
        "",
    ]
    points = input_points(plan, start, period, cycle)
    for side, sign in (("p", 1), ("n", -1)):
        out.append(pwl(f"Vsrc_{side}", f"src_{side}", input_terms(points, sign)))
        out.append("")
    for index in BITS:
        points = breakpoints(bit_values(index, plan), start, period, cycle)
        for side, invert in (("p", False), ("n", True)):
            out.append(pwl(f"Vbit_{side}{index}", f"bit_{side}{index}_src", bit_terms(points, invert)))
            out.append(f"Rbit_{side}{index} bit_{side}{index}_src bit_{side}{index}_in 100")
            out.append(f"Xbuf_{side}{index} dac_{side}{index} bit_{side}{index}_in vdd 0 sg13g2_buf_4")
            out.append("")
    text = "\n".join(out)
    Path(path).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the input and bit sources of the sampler bench")
    parser.add_argument("output", nargs="?", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        write(args.output)
    except PatternError as error:
        print(f"sampler_patterns: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
