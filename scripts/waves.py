# ------------------------------------------------------------------------------
# waves.py  shared readers for the bench measurements
# ------------------------------------------------------------------------------

import numpy as np

# 1.8 V over 1024 codes, the LSB of the specification for voltages
LSB_V = 1.8 / 1024


class InputError(Exception):
    pass


def read_fields(path):
    """Fields of every line of a text file that is not blank."""
    try:
        with open(path) as handle:
            return [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")


def read_named(path, required=(), min_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = read_fields(path)
    if len(lines) < min_rows + 1:
        raise InputError(f"{path}: fewer than {min_rows} data rows")

    names = lines[0]
    if len(set(names)) != len(names):
        raise InputError(f"{path}: repeated column name")
    missing = [name for name in required if name not in names]
    if missing:
        raise InputError(f"{path}: missing columns {' '.join(missing)}")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise InputError(f"{path}: line {number} does not match the {len(names)} column names")
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise InputError(f"{path}: a value is not a number")
    if not np.all(np.isfinite(rows)):
        raise InputError(f"{path}: a value is not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# An input step reaches the top plates scaled by this share of the top-plate
# capacitance. Outside these bounds the .ac that measures it has gone wrong.
SHARE_RANGE = (0.5, 1.0)


def read_share(path):
    """Sampled share of the top plates, from the line 'share VALUE' that a bench writes."""
    lines = read_fields(path)
    if len(lines) != 1 or len(lines[0]) != 2 or lines[0][0] != "share":
        raise InputError(f"{path}: expected one line 'share VALUE'")
    try:
        share = float(lines[0][1])
    except ValueError:
        raise InputError(f"{path}: the share is not a number")
    low, high = SHARE_RANGE
    if not low < share < high:
        raise InputError(f"{path}: share {share:.6g} outside {low} to {high}")
    return share
