#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# linearity.py  code-density and static DNL, INL and output rounding
# ------------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

# Codes of +-0.9 V that a ramp record must hold as inner codes
SPAN = 511

# Fewer hits a code than this leave the DNL at the level of its own counting
# noise, so such a record is too short to read
MIN_HITS = 16

# dout is the unrounded sum rounded to half codes, so the two never differ by
# more than half a half code; a small margin allows for the printed digits
ROUNDING_MARGIN = 1e-6


class LinearityError(Exception):
    pass


class SpanError(LinearityError):
    """A complete sweep whose converter never reaches the span."""


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record_lines(path, items):
    """Lines of a record file; a file that cannot be read or is empty fails."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LinearityError(f"{path}: {error.strerror}")
    if not lines:
        raise LinearityError(f"{path}: no {items}")
    return lines


def read_record(path, length=None):
    """dout and the unrounded sum of every line, both in half codes."""
    lines = record_lines(path, "samples")

    dout = np.empty(len(lines))
    total = np.empty(len(lines))
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2:
            raise LinearityError(f"{path}: line {number} holds {len(fields)} fields, expected dout and sum")
        try:
            dout[number - 1] = int(fields[0])
            total[number - 1] = float(fields[1])
        except ValueError:
            raise LinearityError(f"{path}: line {number} is not an integer and a number")
        if not math.isfinite(total[number - 1]):
            raise LinearityError(f"{path}: line {number} has a sum that is not finite")
    if length is not None and dout.size != length:
        raise LinearityError(f"{path}: {dout.size} samples, expected {length}")

    apart = np.abs(dout - total)
    if apart.max() > 0.5 + ROUNDING_MARGIN:
        number = int(np.argmax(apart)) + 1
        raise LinearityError(f"{path}: line {number} has dout {apart.max():.3f} half codes from its sum")
    return dout, total


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------

# Step search: coarse over +-2 %, then fine about the best coarse step
COARSE_STEPS = 1.0 + 1e-4 * np.arange(-200, 201)
FINE_OFFSETS = 1e-6 * np.arange(-100, 101)

# A sum whose values line up on no step this well is no converter output
MIN_COHERENCE = 0.1


def coherence(values, counts, step):
    """Length and angle of the mean phasor of the values on a grid of step."""
    phasor = np.sum(counts * np.exp(2j * np.pi * values / step)) / counts.sum()
    return abs(phasor), np.angle(phasor)


def own_grid(total):
    """Step and phase, in codes, of the levels that the unrounded sum takes.

    With design weights every level is a whole code, so this gives exactly
    (1, 0). Calibrated weights are scaled to the injected step, and the
    array's own step is then a little more or less than one such code. Bins
    of one whole code would then take two levels or none every few hundred
    codes, which measures the binning and not the converter.
    """
    values, counts = np.unique(np.asarray(total, dtype=float) / 2.0, return_counts=True)
    if values.size == 0:
        raise LinearityError("no samples")

    coarse = [coherence(values, counts, step)[0] for step in COARSE_STEPS]
    best = COARSE_STEPS[int(np.argmax(coarse))]
    fine_steps = best + FINE_OFFSETS
    fine = [coherence(values, counts, step)[0] for step in fine_steps]
    step = float(fine_steps[int(np.argmax(fine))])

    length, angle = coherence(values, counts, step)
    if length < MIN_COHERENCE:
        raise LinearityError(f"the sums line up on no step (coherence {length:.3f})")
    return step, float(angle / (2 * np.pi) * step)


def code_density(total, span=SPAN, grid=(1.0, 0.0)):
    """DNL of each inner code and INL at each transition, from the unrounded
    sum in half codes of a ramp that is uniform over the codes it crosses.

    Bins are one step of the grid wide and centred on its levels, code k
    holding sums within half a step of phase + k step. The first and last
    codes hit hold the ends of the ramp and are left out; inner codes of the
    span that are never hit count as missing. INL is read against the
    best-fit line through the transition levels.
    """
    total = np.asarray(total, dtype=float)
    if total.size == 0:
        raise LinearityError("no samples")
    if not np.all(np.isfinite(total)):
        raise LinearityError("a sum is not finite")

    step, phase = grid
    code = np.floor((total / 2.0 - phase) / step + 0.5).astype(int)

    # The ramp is driven beyond full scale, so an inner code that the record
    # never reaches is a missing code at the end of the span.
    first = min(int(code.min()), -span - 1)
    last = max(int(code.max()), span + 1)

    counts = np.bincount(code - first, minlength=last - first + 1)
    inner = counts[1:-1].astype(float)
    codes = np.arange(first + 1, last)
    mean = inner.mean()
    if mean < MIN_HITS:
        raise LinearityError(f"{mean:.1f} hits a code, a record needs at least {MIN_HITS}")

    # Widths in steps, their mean being one step
    dnl = inner / mean - 1.0

    # Transition below each inner code and above the last, best-fit line
    transitions = np.concatenate(([0.0], np.cumsum(inner / mean)))
    steps = np.arange(transitions.size, dtype=float)
    slope, intercept = np.polyfit(steps, transitions, 1)
    inl = transitions - (slope * steps + intercept)

    return {
        "codes": codes,
        "dnl": dnl,
        "transition_codes": np.append(codes, last),
        "inl": inl,
        "dnl_max": float(np.abs(dnl).max()),
        "inl_max": float(np.abs(inl).max()),
        "missing": codes[inner == 0],
        "hits_per_code": float(mean),
        "step": step,
        "phase": phase,
    }


def rounding(dout, total):
    """dout against the unrounded sum, rms and peak in codes."""
    error = (np.asarray(dout, dtype=float) - np.asarray(total, dtype=float)) / 2.0
    if error.size == 0:
        raise LinearityError("no samples")
    return {"rms": float(np.sqrt(np.mean(error ** 2))), "peak": float(np.abs(error).max())}


def analyse(dout, total, span=SPAN):
    """Code density on the converter's own step, the same on whole codes,
    and the rounding of dout."""
    figures = code_density(total, span, own_grid(total))
    figures["whole_codes"] = code_density(total, span)
    figures["rounding"] = rounding(dout, total)
    return figures


# ------------------------------------------------------------------------------
# Static sweep
# ------------------------------------------------------------------------------

# The model sweeps 8192 levels over +-0.92 V, about eight a code
MIN_LEVELS = 8192


def read_static_record(path, length=None):
    """Level in volts, dout and the unrounded sum in half codes of every line
    of a static sweep."""
    lines = record_lines(path, "levels")

    levels = np.empty(len(lines))
    dout = np.empty(len(lines))
    total = np.empty(len(lines))
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 3:
            raise LinearityError(f"{path}: line {number} holds {len(fields)} fields, expected level, dout and sum")
        try:
            levels[number - 1] = float(fields[0])
            dout[number - 1] = int(fields[1])
            total[number - 1] = float(fields[2])
        except ValueError:
            raise LinearityError(f"{path}: line {number} is not a number, an integer and a number")
        if not (math.isfinite(levels[number - 1]) and math.isfinite(total[number - 1])):
            raise LinearityError(f"{path}: line {number} has a level or sum that is not finite")
        if number > 1 and levels[number - 1] <= levels[number - 2]:
            raise LinearityError(f"{path}: line {number} does not ascend from the level before")
    if length is not None and levels.size != length:
        raise LinearityError(f"{path}: {levels.size} levels, expected {length}")

    apart = np.abs(dout - total)
    if apart.max() > 0.5 + ROUNDING_MARGIN:
        number = int(np.argmax(apart)) + 1
        raise LinearityError(f"{path}: line {number} has dout {apart.max():.3f} half codes from its sum")
    return levels, dout, total


def static_analyse(levels, sums, span=SPAN, min_levels=MIN_LEVELS, limit=None):
    """INL and DNL of the transfer from a static sweep, one conversion a level.

    levels are the input levels in volts, ascending, and sums the unrounded
    sums in half codes. Each run of equal sums is one step of the transfer,
    its output value the sum in codes. The step's input interval runs between
    the transitions either side, each placed halfway between the last level
    of one step and the first of the next, so an edge is good to half a level
    spacing (1/16 code at eight levels a code). The first and last steps of
    the sweep hold its ends and are left out, as the end codes of the code
    density are, and the steps left must reach +-span codes.

    A straight line of output value against the interval's midpoint is fitted
    by least squares over the steps, each step counting once, and INL is each
    output value's distance from that line in codes, along the output axis.
    With a limit, only the steps within +-limit codes count in either figure,
    because beyond the specified span one of the two conversions can reach
    its end code.
    It is the error of the converter for an input at the middle of each step,
    whatever the spacing of the output values. With calibrated weights the
    mean of two conversions also takes values held over a sliver of input
    between its main steps, whose middle says little about the transfer, so
    the line is fitted and the largest INL taken over the steps at least half
    a step wide, and the largest over every step and the count of slivers
    are given apart.

    The mean of two conversions takes up to two values a code, one of them
    often held over a sliver of input, so a width of each value is no DNL.
    The steps are binned instead on the converter's own step as the code
    density bins them, and DNL is each inner code's input width against the
    mean, and a code with no step is missing. Widths are good to a level spacing.

    A value that comes back after a later one (a transfer that is not
    monotonic) makes a step of each run, and each such step counts as a
    reversal.
    """
    levels = np.asarray(levels, dtype=float)
    sums = np.asarray(sums, dtype=float)
    if levels.shape != sums.shape or levels.ndim != 1:
        raise LinearityError("the levels and the sums differ in length")
    if levels.size < min_levels:
        raise LinearityError(f"{levels.size} levels, a sweep needs at least {min_levels}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(sums))):
        raise LinearityError("a level or sum is not finite")
    if np.any(np.diff(levels) <= 0):
        raise LinearityError("the levels do not ascend")

    # Runs of one output value
    values = sums / 2.0
    starts = np.concatenate(([0], np.flatnonzero(np.diff(values) != 0) + 1))
    if starts.size < 4:
        raise LinearityError(f"the sweep crosses {starts.size} output values")
    ends = np.append(starts[1:] - 1, values.size - 1)
    transitions = (levels[ends[:-1]] + levels[starts[1:]]) / 2.0

    # Inner steps, between the end steps
    output = values[starts[1:-1]]
    lower = transitions[:-1]
    upper = transitions[1:]
    middle = (lower + upper) / 2.0
    width = upper - lower
    if output.min() > -span or output.max() < span:
        raise SpanError(f"the inner steps reach codes {output.min():.1f} to {output.max():.1f}, "
                        f"short of +-{span}")

    # INL along the output axis, within the limit
    inside = np.abs(output) <= (limit if limit is not None else np.inf)
    output = output[inside]
    middle = middle[inside]
    width = width[inside]
    # The line is fitted again over the steps that are no slivers
    step, phase = own_grid(sums)
    slope, intercept = np.polyfit(middle, output, 1)
    sliver = width * slope < 0.5 * step
    if np.count_nonzero(~sliver) < 2:
        raise LinearityError("the sweep holds fewer than two steps of half a step or more")
    slope, intercept = np.polyfit(middle[~sliver], output[~sliver], 1)
    inl = output - (slope * middle + intercept)

    # DNL of whole steps of the grid, the codes of the end steps left out, or
    # the first and last codes within the limit, whose steps may run past it
    code = np.floor((values[starts] - phase) / step + 0.5).astype(int)
    inner = code[1:-1][inside]
    first, last = (code[0], code[-1]) if limit is None else (inner.min(), inner.max())
    if last - first < 2:
        raise LinearityError("the sweep crosses no inner code")
    kept = (inner > first) & (inner < last)
    widths = np.bincount(inner[kept] - first - 1, weights=width[kept], minlength=last - first - 1)
    codes = np.arange(first + 1, last)
    dnl = widths / widths.mean() - 1.0

    return {
        "values": output,
        "middle": middle,
        "width": width,
        "inl": inl,
        "inl_max": float(np.abs(inl[~sliver]).max()),
        "inl_all_max": float(np.abs(inl).max()),
        "slivers": int(np.count_nonzero(sliver)),
        "codes": codes,
        "dnl": dnl,
        "dnl_max": float(np.abs(dnl).max()),
        "missing": codes[widths == 0],
        "step": step,
        "phase": phase,
        "levels": int(levels.size),
        "steps": int(output.size),
        "reversals": int(np.count_nonzero(np.diff(values[starts]) < 0)),
        "gain": float(slope),
        "level_codes": float(slope * (levels[-1] - levels[0]) / (levels.size - 1)),
    }


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def figure_lines(figures, suffix=""):
    whole = figures["whole_codes"]
    return [
        f"dnl{suffix}_lsb = {figures['dnl_max']:.4f}",
        f"inl{suffix}_lsb = {figures['inl_max']:.4f}",
        f"missing_codes{suffix} = {figures['missing'].size}",
        f"step{suffix}_lsb = {figures['step']:.6f}",
        f"dnl_whole_codes{suffix}_lsb = {whole['dnl_max']:.4f}",
        f"inl_whole_codes{suffix}_lsb = {whole['inl_max']:.4f}",
        f"rounding{suffix}_rms_lsb = {figures['rounding']['rms']:.4f}",
        f"rounding{suffix}_peak_lsb = {figures['rounding']['peak']:.4f}",
    ]


def static_figure_lines(figures, suffix=""):
    return [
        f"static_inl{suffix}_lsb = {figures['inl_max']:.4f}",
        f"static_inl_all{suffix}_lsb = {figures['inl_all_max']:.4f}",
        f"static_slivers{suffix} = {figures['slivers']}",
        f"static_dnl{suffix}_lsb = {figures['dnl_max']:.4f}",
        f"static_missing_codes{suffix} = {figures['missing'].size}",
        f"static_levels{suffix} = {figures['levels']}",
        f"static_steps{suffix} = {figures['steps']}",
        f"static_reversals{suffix} = {figures['reversals']}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="code-density DNL and INL of a ramp record, "
                                                 "or INL and DNL of a static sweep")
    parser.add_argument("record", help="file of dout and unrounded sum, in half codes, one sample a line; "
                                       "with --static, the level in volts first")
    parser.add_argument("--static", action="store_true", help="the record is a static sweep")
    parser.add_argument("--length", type=int, help="samples or levels that the record must hold")
    parser.add_argument("--span", type=int, default=SPAN, help="inner codes that the record must cross, +-")
    args = parser.parse_args(argv)

    try:
        if args.static:
            levels, _, total = read_static_record(args.record, args.length)
            figures = static_analyse(levels, total, args.span)
        else:
            dout, total = read_record(args.record, args.length)
            figures = analyse(dout, total, args.span)
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    if args.static:
        for line in static_figure_lines(figures):
            print(line)
        print(f"level_codes = {figures['level_codes']:.4f}")
        return 0

    for line in figure_lines(figures):
        print(line)
    print(f"codes = {figures['codes'].size}")
    print(f"hits_per_code = {figures['hits_per_code']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
