#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# comparator_noise_post.py  comparator noise over the integration bandwidth
# ------------------------------------------------------------------------------

# The density comes from .noise at the integration operating point, because
# ngspice has no periodic noise analysis. It is integrated from F_LOW up to
# 1/(2 T_int), so flicker noise down to F_LOW is counted.

import math
import os
import sys

import numpy

from waves import LSB_V, InputError, read_share

INTEGRATION_FILE = "integration.txt"
OPERATING_POINT_FILE = "operating_point.txt"
DENSITY_FILE = "density.txt"
SHARE_FILE = "share.txt"

F_LOW = 1e3

# preamplifier outputs must sit partway down, as a share of the supply
HOLD_RANGE = (0.5, 0.95)


class MeasurementError(Exception):
    pass


def load(path, columns):
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})")
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled ({error})")

    if data.shape[1] != columns or data.shape[0] < 1:
        raise MeasurementError(f"{path}: expected {columns} columns")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasurementError(f"{path}: not a number")
    return data


def integration_time(path):
    # wrdata pairs: time clk time dn time dp
    data = load(path, 6)
    time, clock = data[:, 0], data[:, 1]
    if data.shape[0] < 10 or numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError(f"{path}: time column broken")
    supply = clock.max()
    if supply - clock.min() < 0.5:
        raise MeasurementError(f"{path}: clock does not swing")
    half = supply / 2
    middle = (data[:, 3] + data[:, 5]) / 2

    rising = numpy.nonzero((clock[:-1] <= half) & (clock[1:] > half))[0]
    if not len(rising):
        raise MeasurementError(f"{path}: no rising clock edge")
    index = rising[0]
    edge = time[index] + (half - clock[index]) / (clock[index + 1] - clock[index]) * (
        time[index + 1] - time[index])
    if middle[index] < 0.9 * supply:
        raise MeasurementError(f"{path}: preamplifier not reset before the edge")

    falling = numpy.nonzero((middle[:-1] > half) & (middle[1:] <= half) & (time[1:] > edge))[0]
    if not len(falling):
        raise MeasurementError(f"{path}: preamplifier outputs never fall halfway")
    index = falling[0]
    crossing = time[index] + (half - middle[index]) / (middle[index + 1] - middle[index]) * (
        time[index + 1] - time[index])
    return crossing - edge


def check_operating_point(path):
    # wrdata pairs of one point: clk dn dp
    data = load(path, 6)
    clock, outputs = data[0, 1], (data[0, 3], data[0, 5])
    low, high = HOLD_RANGE
    for level in outputs:
        if not low * clock < level < high * clock:
            raise MeasurementError(
                f"{path}: preamplifier output {level:.3f} V not partway down from {clock:.3f} V")


def integrated_noise(path, bandwidth):
    data = load(path, 2)
    frequency, density = data[:, 0], data[:, 1]
    if numpy.any(numpy.diff(frequency) <= 0) or numpy.any(frequency <= 0):
        raise MeasurementError(f"{path}: frequency column broken")
    if numpy.any(density < 0):
        raise MeasurementError(f"{path}: negative density")
    if frequency[0] > F_LOW or frequency[-1] < bandwidth:
        raise MeasurementError(
            f"{path}: spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, needs {F_LOW:.3g} to {bandwidth:.3g} Hz")

    # trapezoids of S f over ln f suit a log-spaced sweep
    log_frequency = numpy.log(frequency)
    power = density ** 2 * frequency
    ends = numpy.log([F_LOW, bandwidth])
    inside = (log_frequency > ends[0]) & (log_frequency < ends[1])
    grid = numpy.concatenate(([ends[0]], log_frequency[inside], [ends[1]]))
    values = numpy.interp(grid, log_frequency, power)
    variance = numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(grid))
    return math.sqrt(variance)


def main(directory):
    try:
        t_int = integration_time(os.path.join(directory, INTEGRATION_FILE))
        check_operating_point(os.path.join(directory, OPERATING_POINT_FILE))
        sigma = integrated_noise(os.path.join(directory, DENSITY_FILE), 1 / (2 * t_int))
        share = read_share(os.path.join(directory, SHARE_FILE))
    except (MeasurementError, InputError) as error:
        print(f"comparator_noise_post: {error}", file=sys.stderr)
        return 1

    # an input LSB arrives at the comparator scaled by the share
    print(f"t_int_ns = {t_int * 1e9:.4f}")
    print(f"top_plate_share = {share:.5f}")
    print(f"noise_lsb = {sigma / (share * LSB_V):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
