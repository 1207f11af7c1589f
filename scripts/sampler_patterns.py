#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sampler_patterns.py  writes the dithered bit sources of the sampler bench
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "tb" / "sampler_patterns.spice"

# Dithered bits 11 to 4, bus order
BITS = (11, 10, 9, 8, 7, 6, 5, 4)
UNITS = {11: 354, 10: 274, 9: 149, 8: 81, 7: 44, 6: 24, 5: 13, 4: 7}
SAMPLING = "10010110"
FIRST_TRIAL = "10001000"

BASE_PERIODS = 20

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

EDGE = 100e-12


class PatternError(Exception):
    pass


def dither_codes(pattern):
    """Shift of the held value against the sampling pattern, in codes."""
    if len(pattern) != len(BITS) or set(pattern) - {"0", "1"}:
        raise PatternError(f"pattern '{pattern}' is not {len(BITS)} bits")
    return sum(UNITS[bit] * (int(new) - int(old)) for bit, new, old in zip(BITS, pattern, SAMPLING))


def jumps(periods=DITHER_PERIODS, code_v=1.8 / 1006):
    """Plate jump of each dithered period from the last trial, in codes."""
    previous_input = 0.4
    previous_dither = 0
    result = []
    for level, pattern in periods:
        dither = dither_codes(pattern)
        result.append(previous_input / code_v + previous_dither - dither)
        previous_input = level
        previous_dither = dither
    return result


def bit_values(index, periods):
    """Level of one bus bit in each period: sampling value, then first trial."""
    patterns = [SAMPLING] * BASE_PERIODS + [pattern for _, pattern in periods]
    position = BITS.index(index)
    return [(int(pattern[position]), int(FIRST_TRIAL[position])) for pattern in patterns]


def breakpoints(values, start, period, cycle):
    """PWL points: first trial 6.5 cycles into a period, next pattern at 9.5."""
    points = [(0.0, values[0][0])]
    for k, (sampling, trial) in enumerate(values):
        for when, level in ((start + k * period + 6.5 * cycle, trial),
                            (start + k * period + 9.5 * cycle, values[k + 1][0] if k + 1 < len(values) else sampling)):
            if level != points[-1][1]:
                points.append((when, points[-1][1]))
                points.append((when + EDGE, level))
    return points


def pwl(name, node, points, invert):
    if len(points) == 1:
        return f"{name} {node} 0 {chr(39) + 'vdd' + chr(39) if points[0][1] != invert else '0'}"
    terms = [f"{when * 1e9:.4f}n {chr(39) + 'vdd' + chr(39) if level != invert else '0'}"
             for when, level in points]
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(terms), 4):
        lines.append("+ " + "  ".join(terms[k:k + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


def write(path, start=20e-9, period=312.5e-9, cycle=31.25e-9, periods=DITHER_PERIODS):
    for value in jumps(periods):
        if abs(value) > 520.5:
            raise PatternError(f"a jump of {value:.1f} codes is beyond the controller's bound")
    out = [
        "* " + "-" * 78,
        "* sampler_patterns.spice  dithered bit sources of the sampler bench",
        "* " + "-" * 78,
        "",
        "* Written by scripts/sampler_patterns.py; edit that script, not this file.",
        f"* Periods 0 to {BASE_PERIODS - 1} keep the sampling pattern; periods {BASE_PERIODS} to "
        f"{BASE_PERIODS + len(periods) - 1} take",
        "* the start-up patterns. Each source drives a kit buffer through 100 ohm.",
        "",
    ]
    for index in BITS:
        points = breakpoints(bit_values(index, periods), start, period, cycle)
        for side, invert in (("p", False), ("n", True)):
            out.append(pwl(f"Vbit_{side}{index}", f"bit_{side}{index}_src", points, invert))
            out.append(f"Rbit_{side}{index} bit_{side}{index}_src bit_{side}{index}_in 100")
            out.append(f"Xbuf_{side}{index} dac_{side}{index} bit_{side}{index}_in vdd 0 sg13g2_buf_4")
            out.append("")
    text = "\n".join(out)
    Path(path).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the dithered bit sources of the sampler bench")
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
