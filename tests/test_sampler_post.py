# ------------------------------------------------------------------------------
# test_sampler_post.py  tests of the sampler bench measurement
# ------------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from tables import write_table

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "sampler_cells.spice"

spec = importlib.util.spec_from_file_location("sampler_post", ROOT / "scripts" / "sampler_post.py")
sampler_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sampler_post)

LSB = 1.8 / 1024
PERIOD = 100e-9
# full-scale steps, a sample just off mid-scale after a full-scale sample of
# the other sign on each side, then the span; symmetric about mid-scale
LEVELS = np.concatenate([[-0.9, 0.9, -0.9, 0.05, 0.9, -0.05], np.round(np.linspace(-0.8, 0.8, 17), 4)])


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def make_run(directory, levels=LEVELS, slope=0.87, bow_lsb=0.0, shape=None, switch=None):
    """Staircase input, tracking top plates, then a held value for each level.

    The bow shape is orthogonal to the best-fit line over symmetric levels, so
    the expected result is exactly its largest magnitude.
    """
    if shape is None:
        shape = levels**2 - np.mean(levels**2)
    bow = bow_lsb * LSB / np.max(np.abs(shape)) * shape if bow_lsb else np.zeros_like(levels)
    held_values = slope * (levels + bow) + 0.01

    time = np.arange(len(levels) * 100 + 1) * (PERIOD / 100)
    index = np.minimum((time / PERIOD).astype(int), len(levels) - 1)
    phase = time / PERIOD - index
    level = levels[index]
    # tracking copies the input, the held phase (0.7 to 1.0) holds the value
    held = np.where(phase >= 0.7, held_values[index], level)

    wave = {"time": time,
            "in_p": 0.6 + level / 2, "in_n": 0.6 - level / 2,
            "top_p": 0.6 + held / 2, "top_n": 0.6 - held / 2}
    for prefix, nodes in (switch or quiet_switch(time)).items():
        for node, values in nodes.items():
            wave[f"{prefix}_{node}"] = values
    write_table(directory / "sampler_wave.txt", wave)

    start = np.arange(len(levels)) * PERIOD
    write_table(directory / "sampler_windows.txt",
                {"period": np.arange(1, len(levels) + 1),
                 "in_start": start + 0.5 * PERIOD, "in_stop": start + 0.6 * PERIOD,
                 "held_start": start + 0.75 * PERIOD, "held_stop": start + 0.95 * PERIOD})
    shutil.copy(CELLS, directory / "cells.spice")


def quiet_switch(time, override=None):
    """Both sides with every node at 0.5 V unless overridden as (prefix, node)."""
    nodes = ("vin", "vout", "gate", "boost", "vdd", "vss")
    switch = {prefix: {node: np.full_like(time, 0.5) for node in nodes}
              for prefix in ("sw_p", "sw_n")}
    for (prefix, node), values in (override or {}).items():
        switch[prefix][node] = values
    return switch


def run(directory, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    code = sampler_post.main()
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return code, figures


def pulse(time, at, height):
    return np.where(np.abs(time - at) < 1e-12, height, 0.0)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def test_straight_line_reads_zero(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["inl_lsb"] < 1e-3


@pytest.mark.parametrize("slope", [0.87, 0.435, -0.87])
def test_bow_is_referred_to_the_input(tmp_path, monkeypatch, capsys, slope):
    make_run(tmp_path, slope=slope, bow_lsb=0.3)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["inl_lsb"] == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_larger_end_wins_in_either_order(tmp_path, monkeypatch, capsys, sign):
    # even bow plus an odd cubic orthogonal to the line: the ends differ, 1.0 and 0.6
    even = LEVELS**2 - np.mean(LEVELS**2)
    odd = LEVELS**3 - np.sum(LEVELS**4) / np.sum(LEVELS**2) * LEVELS
    top, bottom = np.argmax(LEVELS), np.argmin(LEVELS)
    odd = odd / abs(odd[top]) * 0.2 * abs(even[top])
    shape = even + sign * odd
    ends = sorted(abs(shape[[bottom, top]]))
    assert ends[0] / ends[1] == pytest.approx(0.8 / 1.2)
    make_run(tmp_path, bow_lsb=0.45, shape=shape)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["inl_lsb"] == pytest.approx(0.45, rel=0.01)


def test_windows_are_not_swapped(tmp_path, monkeypatch, capsys):
    # read in the tracking windows the top plates copy the input, so a swap reads zero
    make_run(tmp_path, bow_lsb=0.8)
    windows = sampler_post.read_named(tmp_path / "sampler_windows.txt")
    swapped = dict(windows)
    swapped["in_start"], swapped["held_start"] = windows["held_start"], windows["in_start"]
    swapped["in_stop"], swapped["held_stop"] = windows["held_stop"], windows["in_stop"]
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert figures["inl_lsb"] == pytest.approx(0.8, rel=0.01)
    write_table(tmp_path / "sampler_windows.txt", swapped)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert figures["inl_lsb"] < 0.8 / 2


def test_sign_change_reads_the_planted_step(tmp_path, monkeypatch, capsys):
    # held values of +0.05 and -0.05 V pulled toward the previous full-scale sample
    held_error = np.zeros_like(LEVELS)
    held_error[3], held_error[5] = -0.7 * LSB, +0.35 * LSB
    make_run(tmp_path, shape=held_error, bow_lsb=0.7)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["sign_change_lsb"] == pytest.approx(0.7, abs=0.05)
    assert figures["inl_lsb"] == pytest.approx(figures["sign_change_lsb"])


@pytest.mark.parametrize("first, second", [(0.62, 0.31), (0.31, 0.62)])
def test_sign_change_takes_the_worse_side_in_either_order(first, second):
    inputs = np.array([0.9, -0.9, 0.05, 0.9, -0.05, 0.2])
    deviation = np.array([0.0, 0.0, -first, 0.0, second, 0.0])
    assert sampler_post.sign_change(inputs, deviation) == pytest.approx(0.62)


def test_sign_change_ignores_a_sample_after_its_own_sign():
    inputs = np.array([0.9, 0.05, -0.9, 0.05, 0.9, -0.05, -0.9, -0.05])
    deviation = np.array([0.0, 0.9, 0.0, 0.2, 0.0, 0.3, 0.0, 0.8])
    assert sampler_post.sign_change(inputs, deviation) == pytest.approx(0.3)


@pytest.mark.parametrize("inputs", [[0.9, -0.05, 0.8, 0.05], [0.3, 0.05, -0.3, -0.05], [0.9, -0.2, -0.9, 0.2]])
def test_sign_change_missing_on_a_side_fails(inputs):
    with pytest.raises(sampler_post.InputError):
        sampler_post.sign_change(np.array(inputs), np.zeros(len(inputs)))


def test_run_without_sign_change_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, levels=np.round(np.linspace(-0.9, 0.9, 19), 4))
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


def test_too_few_levels_fail(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, levels=np.round(np.linspace(-0.9, 0.9, 16), 4))
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "inl_lsb" not in figures


# ------------------------------------------------------------------------------
# Device voltages
# ------------------------------------------------------------------------------

def stress_case(first, second):
    """Gate-drain of Xswitch on sw_p (vout falls) and gate-source of Xcharge on sw_n (vdd falls)."""
    time = np.arange(len(LEVELS) * 100 + 1) * (PERIOD / 100)
    quiet = np.full_like(time, 0.5)
    return quiet_switch(time, {("sw_p", "vout"): quiet - pulse(time, 3e-7, first),
                               ("sw_n", "vdd"): quiet - pulse(time, 9e-7, second)})


@pytest.mark.parametrize("first, second", [(1.2, 1.6), (1.6, 1.2)])
def test_stress_picks_the_largest_in_either_order(tmp_path, monkeypatch, capsys, first, second):
    make_run(tmp_path, switch=stress_case(first, second))
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["oxide_max_v"] == pytest.approx(max(first, second), abs=1e-6)
    assert figures["channel_max_v"] == pytest.approx(max(first, second), abs=1e-6)


def test_channel_reads_drain_to_source_with_sign(tmp_path, monkeypatch, capsys):
    time = np.arange(len(LEVELS) * 100 + 1) * (PERIOD / 100)
    quiet = np.full_like(time, 0.5)
    switch = quiet_switch(time, {("sw_p", "vout"): quiet - pulse(time, 5e-7, 1.45),
                                   ("sw_n", "vin"): quiet + pulse(time, 7e-7, 0.7)})
    make_run(tmp_path, switch=switch)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["channel_max_v"] == pytest.approx(1.45, abs=1e-6)
    assert figures["oxide_max_v"] == pytest.approx(1.45, abs=1e-6)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sampler_wave.txt", "sampler_windows.txt", "cells.spice"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("damage", ["word", "nan", "short_row", "header_only"])
def test_garbled_wave_fails(tmp_path, monkeypatch, capsys, damage):
    make_run(tmp_path)
    path = tmp_path / "sampler_wave.txt"
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[40] = lines[40].replace("e", "x", 1)
    elif damage == "nan":
        fields = lines[40].split()
        fields[3] = "nan"
        lines[40] = " ".join(fields)
    elif damage == "short_row":
        lines[40] = " ".join(lines[40].split()[:-1])
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


def test_missing_switch_node_fails(tmp_path, monkeypatch, capsys):
    time = np.arange(len(LEVELS) * 100 + 1) * (PERIOD / 100)
    switch = quiet_switch(time)
    del switch["sw_n"]["boost"]
    make_run(tmp_path, switch=switch)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


def test_cell_without_switch_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    text = (tmp_path / "cells.spice").read_text().replace("sar_bootstrap", "sar_other")
    (tmp_path / "cells.spice").write_text(text)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


def test_window_outside_run_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    windows = sampler_post.read_named(tmp_path / "sampler_windows.txt")
    windows["held_stop"] = windows["held_stop"] + 1e-6
    write_table(tmp_path / "sampler_windows.txt", windows)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


def test_subcircuit_devices_are_read():
    devices = sampler_post.read_devices(CELLS, "sar_bootstrap")
    assert [device[0] for device in devices] == ["Xswitch", "Xcharge"]
    assert devices[0][2:] == ("vout", "gate", "vin", "vss")


# ------------------------------------------------------------------------------
# Top-plate range
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["top_p", "top_n"])
def test_plate_range_finds_either_plate(tmp_path, side):
    time = np.linspace(0, 1e-6, 101)
    wave = {"top_p": np.full_like(time, 0.6), "top_n": np.full_like(time, 0.6)}
    wave[side] = wave[side] + pulse(time, time[40], 0.47) - pulse(time, time[70], 0.62)
    lowest, highest = sampler_post.plate_range(wave)
    assert lowest == pytest.approx(-0.02)
    assert highest == pytest.approx(1.07)


def test_plate_range_reads_the_run(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    # the staircase reaches +-0.9 V, so each plate spans 0.6 -+ 0.45 V
    assert figures["plate_max_v"] == pytest.approx(1.05, abs=1e-3)
    assert figures["plate_min_v"] == pytest.approx(0.15, abs=1e-3)


def test_plate_range_without_a_plate_fails():
    with pytest.raises(sampler_post.InputError, match="top_n"):
        sampler_post.plate_range({"top_p": np.zeros(3)})
