#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sampler_post.py  held-value linearity and switch device voltages
# ------------------------------------------------------------------------------

import os
import re
import sys

import numpy as np

from waves import LSB_V as LSB
from waves import InputError, read_named

MIN_LEVELS = 17

# A sample just off mid-scale after a full-scale sample of the other sign
NEAR_MIDSCALE_V = 0.1
FULL_SCALE_V = 0.8
SWITCH_CELL = "sar_bootstrap"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
WAVE_FILE = "sampler_wave.txt"
WINDOW_FILE = "sampler_windows.txt"
CELL_FILE = "cells.spice"


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_devices(path, cell):
    """MOS devices of one subcircuit as (name, model, drain, gate, source, bulk)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")

    # join continuation lines, drop comments
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices = []
    inside = False
    found = False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            inside = found = True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            break
        if keyword[0] not in "xm":
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        if not positional or positional[-1].lower() not in MOS_MODELS:
            continue
        if len(positional) != 5:
            raise InputError(f"{path}: {tokens[0]} does not have four terminals")
        devices.append((tokens[0], positional[-1], *[node.lower() for node in positional[:4]]))

    if not found:
        raise InputError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise InputError(f"{path}: {cell} holds no MOS device")
    return devices


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def window_mean(time, values, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise InputError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.linspace(start, stop, 64)
    return float(np.mean(np.interp(grid, time, values)))


def held_deviation(wave, windows):
    """Input of each read window and its held difference's deviation from the fitted line, in LSB at the input."""
    for name in ("time", "in_p", "in_n", "top_p", "top_n"):
        if name not in wave:
            raise InputError(f"{WAVE_FILE}: no column {name}")
    for name in ("in_start", "in_stop", "held_start", "held_stop"):
        if name not in windows:
            raise InputError(f"{WINDOW_FILE}: no column {name}")

    time = wave["time"]
    if np.any(np.diff(time) < 0):
        raise InputError(f"{WAVE_FILE}: time runs backwards")
    level = wave["in_p"] - wave["in_n"]
    held = wave["top_p"] - wave["top_n"]

    inputs = np.array([window_mean(time, level, a, b)
                       for a, b in zip(windows["in_start"], windows["in_stop"])])
    outputs = np.array([window_mean(time, held, a, b)
                        for a, b in zip(windows["held_start"], windows["held_stop"])])

    distinct = np.unique(np.round(inputs / (LSB / 2)))
    if distinct.size < MIN_LEVELS:
        raise InputError(f"only {distinct.size} distinct input levels, {MIN_LEVELS} needed")

    slope, offset = np.polyfit(inputs, outputs, 1)
    if abs(slope) < 1e-3:
        raise InputError("held difference does not follow the input")
    deviation = (outputs - (slope * inputs + offset)) / slope / LSB
    return inputs, deviation, float(slope)


def sign_change(inputs, deviation):
    """Largest |deviation| of a sample just off mid-scale read after a full-scale sample of the other sign.

    Both signs must be present, so that each side's input gate is seen
    approaching mid-scale from either reference.
    """
    worst = {}
    for k in range(1, len(inputs)):
        before, now = inputs[k - 1], inputs[k]
        if abs(now) <= NEAR_MIDSCALE_V and abs(before) >= FULL_SCALE_V and before * now < 0:
            sign = 1 if now > 0 else -1
            worst[sign] = max(worst.get(sign, 0.0), abs(deviation[k]))
    if set(worst) != {1, -1}:
        raise InputError("no sample just off mid-scale after a full-scale sample of the other sign"
                         " on " + ("either side" if not worst else "both sides"))
    return max(worst.values())


def switch_prefixes(wave):
    prefixes = sorted({match.group(1) for name in wave
                       for match in [re.match(r"(sw_[a-z0-9]+)_", name)] if match})
    if not prefixes:
        raise InputError(f"{WAVE_FILE}: no switch node columns (sw_<side>_<node>)")
    return prefixes


def device_stress(wave, devices):
    """Largest |Vgs| or |Vgd| and largest |Vds| over every switch and device."""
    oxide = (-1.0, "")
    channel = (-1.0, "")
    for prefix in switch_prefixes(wave):
        for name, _, drain, gate, source, _ in devices:
            nodes = {}
            for node in (drain, gate, source):
                column = f"{prefix}_{node}"
                if column not in wave:
                    raise InputError(f"{WAVE_FILE}: no column {column} for {name}")
                nodes[node] = wave[column]
            gate_source = np.max(np.abs(nodes[gate] - nodes[source]))
            gate_drain = np.max(np.abs(nodes[gate] - nodes[drain]))
            drain_source = np.max(np.abs(nodes[drain] - nodes[source]))
            where = f"{prefix} {name}"
            oxide = max(oxide, (gate_source, where + " gate-source"),
                        (gate_drain, where + " gate-drain"))
            channel = max(channel, (drain_source, where + " drain-source"))
    return oxide, channel


def plate_range(wave):
    """Lowest and highest voltage of either top plate over the run."""
    for name in ("top_p", "top_n"):
        if name not in wave:
            raise InputError(f"{WAVE_FILE}: no column {name}")
    plates = np.concatenate([wave["top_p"], wave["top_n"]])
    return float(np.min(plates)), float(np.max(plates))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = read_named(os.path.join(directory, WAVE_FILE))
        windows = read_named(os.path.join(directory, WINDOW_FILE))
        devices = read_devices(os.path.join(directory, CELL_FILE), SWITCH_CELL)
        inputs, deviation, slope = held_deviation(wave, windows)
        inl = float(np.max(np.abs(deviation)))
        after_sign_change = sign_change(inputs, deviation)
        oxide, channel = device_stress(wave, devices)
        lowest, highest = plate_range(wave)
    except InputError as error:
        print(f"sampler_post: {error}", file=sys.stderr)
        return 1

    print(f"held gain {slope:.5f}, largest oxide voltage on {oxide[1]}, "
          f"largest channel voltage on {channel[1]}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"sign_change_lsb = {after_sign_change:.4f}")
    print(f"oxide_max_v = {oxide[0]:.4f}")
    print(f"channel_max_v = {channel[0]:.4f}")
    print(f"plate_min_v = {lowest:.4f}")
    print(f"plate_max_v = {highest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
