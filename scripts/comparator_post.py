#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# comparator_post.py  comparator trip point and decision time
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy

from waves import LSB_V, InputError, crossings, read_fields, read_share

SEARCH_FILE = "search.txt"
RISE_FILE = "decision_rise.txt"
FALL_FILE = "decision_fall.txt"
SHARE_FILE = "share.txt"
OVERDRIVE_FILE = "overdrive.txt"

# bracket left by the bisection, well below 0.1 mV
RESOLUTION_LIMIT = 20e-6

# the decision runs must sit half an input LSB, referred to the comparator,
# from the trip point; ngspice echoes six digits
OVERDRIVE_TOLERANCE = 0.01


class MeasurementError(Exception):
    pass


def read_search(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})")

    if not lines or lines[0].split() != ["vd", "decision"]:
        raise MeasurementError(f"{path}: no header")

    steps = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2 or fields[1] not in ("0", "1"):
            raise MeasurementError(f"{path}:{number}: garbled line '{line}'")
        try:
            difference = float(fields[0])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled line '{line}'")
        if not math.isfinite(difference):
            raise MeasurementError(f"{path}:{number}: not a number")
        steps.append((difference, fields[1] == "1"))
    return steps


def trip_point(steps):
    lows = [difference for difference, high in steps if not high]
    highs = [difference for difference, high in steps if high]
    if not lows or not highs:
        raise MeasurementError("the search never saw both decisions")

    below, above = max(lows), min(highs)
    if below >= above:
        raise MeasurementError(
            f"decisions not monotonic: low at {below:.6g} V, high at {above:.6g} V")
    if above - below > RESOLUTION_LIMIT:
        raise MeasurementError(
            f"search bracket {above - below:.3g} V wider than {RESOLUTION_LIMIT:.3g} V")
    return (below + above) / 2


def read_overdrive(path):
    """The differences of the two decision runs, as the bench wrote them."""
    lines = read_fields(path)
    if not lines or lines[0] != ["edge", "vd"]:
        raise MeasurementError(f"{path}: no header")
    found = {}
    for fields in lines[1:]:
        if len(fields) != 2 or fields[0] not in ("rise", "fall") or fields[0] in found:
            raise MeasurementError(f"{path}: garbled line '{' '.join(fields)}'")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}: garbled line '{' '.join(fields)}'")
    if set(found) != {"rise", "fall"}:
        raise MeasurementError(f"{path}: needs one rise and one fall line")
    return found["rise"], found["fall"]


def check_overdrive(rise, fall, trip, share):
    expected = share * LSB_V / 2
    for name, overdrive in (("rise", rise - trip), ("fall", trip - fall)):
        if abs(overdrive - expected) > OVERDRIVE_TOLERANCE * expected:
            raise MeasurementError(
                f"{name} run {overdrive * 1e3:.4f} mV from the trip point, "
                f"expected {expected * 1e3:.4f} mV")


def read_waveform(path):
    # wrdata writes time and value pairs: time clk time comp
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})")
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled ({error})")

    if data.shape[1] != 4 or data.shape[0] < 10:
        raise MeasurementError(f"{path}: expected 4 columns of at least 10 rows")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasurementError(f"{path}: not a number")
    time = data[:, 0]
    if not numpy.array_equal(time, data[:, 2]) or numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError(f"{path}: time column broken")
    return time, data[:, 1], data[:, 3]


def decision_time(path, comp_rises):
    time, clock, comp = read_waveform(path)
    low, high = clock.min(), clock.max()
    if high - low < 0.5:
        raise MeasurementError(f"{path}: clock does not swing")
    half = (low + high) / 2

    edges = crossings(time, clock, half, rising=True)
    if len(edges) < 2:
        raise MeasurementError(f"{path}: expected a preset and a decision clock edge")
    edge = edges[-1]

    before = comp[time <= edge]
    if (before[-1] > half) == comp_rises:
        raise MeasurementError(f"{path}: comp was not preset to the other level")

    wrong = [t for t in crossings(time, comp, half, not comp_rises) if t > edge]
    right = [t for t in crossings(time, comp, half, comp_rises) if t > edge]
    if not right:
        raise MeasurementError(f"{path}: comp did not resolve within the high phase")
    if wrong and wrong[0] < right[0]:
        raise MeasurementError(f"{path}: comp moved the wrong way first")
    return right[0] - edge


def main(directory):
    try:
        share = read_share(os.path.join(directory, SHARE_FILE))
        trip = trip_point(read_search(os.path.join(directory, SEARCH_FILE)))
        check_overdrive(*read_overdrive(os.path.join(directory, OVERDRIVE_FILE)), trip, share)
        rise = decision_time(os.path.join(directory, RISE_FILE), comp_rises=True)
        fall = decision_time(os.path.join(directory, FALL_FILE), comp_rises=False)
    except (MeasurementError, InputError) as error:
        print(f"comparator_post: {error}", file=sys.stderr)
        return 1

    # offset and overdrive referred to the converter input
    print(f"top_plate_share = {share:.5f}")
    print(f"decision_ns = {max(rise, fall) * 1e9:.4f}")
    print(f"offset_mv = {trip / share * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
