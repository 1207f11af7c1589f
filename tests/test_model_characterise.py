# ------------------------------------------------------------------------------
# test_model_characterise.py  tests of the model characterisation
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

import model_characterise as mc
from tables import write_table
from waves import InputError

SUPPLY = 1.2
REFERENCE = 0.9
STEP = 0.1e-9
RAMP = 100e-12
SLOT = 30e-9
DITHER_SLOT = 60e-9

# shares as the array bench found them at the typical corner, rounded
SHARES = {"11a": 0.303, "11b": 0.1275, "10": 0.2344, "9": 0.1275, "8": 0.0693, "7": 0.0376,
          "6": 0.0205, "5": 0.0111, "4": 0.0060, "3": 0.0034, "2": 0.0017, "1": 0.00086,
          "0": 0.00085, "x": 0.01365, "y": 0.01366}
# one dither unit on P and two on N, unequal so that a swap of the sides shows
DITHER_SHARES = {"dither_p": 0.00074, "dither_n": 0.00151}
# P controls in the sampling pattern 1001 0110 1010, injection X +1 and Y -1
PATTERN = {f"dac_p{bit}": int(level) for bit, level in zip(range(11, -1, -1), "100101101010")}
PATTERN.update({"inj_p1": 0, "inj_p0": 1})


def ramp(time, centre, start, end):
    share = np.clip((time - centre) / RAMP + 0.5, 0, 1)
    return start + (end - start) * share


def settle(time, target, tau=0.5e-9):
    out = np.empty_like(target)
    out[0] = target[0]
    alpha = 1 - np.exp(-STEP / tau)
    for index in range(1, len(target)):
        out[index] = out[index - 1] + alpha * (target[index] - out[index - 1])
    return out


# ------------------------------------------------------------------------------
# Synthetic array run
# ------------------------------------------------------------------------------

def array_schedule():
    """Fall of atten, flip times of each P control and the dither slots, as the array bench orders them."""
    atten = 238.75e-9
    now = atten + SLOT
    flips = {}
    for name in [f"dac_p{bit}" for bit in range(11, -1, -1)] + ["inj_p1", "inj_p0"]:
        flips[name] = [now, now + SLOT]
        now += 2 * SLOT
    # dith_en rises, the select goes to level 7 and back, dith_en falls
    dither = {}
    for side in ("p", "n"):
        dither[side] = now
        now += 2 * SLOT + 2 * DITHER_SLOT
    return flips, atten, dither, now


def dither_controls(time, starts, enable=True, lazy_bit=None):
    waves = {"dith_en": np.zeros_like(time)}
    for side, start in starts.items():
        select = ramp(time, start + SLOT, 0, SUPPLY) - ramp(time, start + SLOT + DITHER_SLOT, 0, SUPPLY)
        for bit in (2, 1, 0):
            name = f"dith_{side}{bit}"
            waves[name] = np.zeros_like(time) if name == lazy_bit else select
        if enable:
            waves["dith_en"] = (waves["dith_en"] + ramp(time, start, 0, SUPPLY)
                                - ramp(time, start + SLOT + 2 * DITHER_SLOT, 0, SUPPLY))
    return waves


def array_waves(shares=SHARES, sign=1.0, drop_partner=None, skew=0.0, drift=2e-6, atten_sign=1.0,
                dither=DITHER_SHARES, dither_sign=1.0, enable=True, lazy_bit=None):
    flips, atten_fall, dither_starts, stop = array_schedule()
    time = np.arange(0, stop, STEP)
    waves = {"time": time}
    waves["sample"] = ramp(time, 20e-9, 0, SUPPLY) - ramp(time, 207.5e-9, 0, SUPPLY)
    waves["atten"] = ramp(time, atten_fall, SUPPLY, 0)

    # top_p - top_n, by group: a P control rising lowers it by 2 share Vr
    difference = np.zeros_like(time)
    for name, times in flips.items():
        level = np.full_like(time, float(PATTERN[name]))
        waves[name] = SUPPLY * level
        for when in times:
            waves[name] = waves[name] + ramp(time, when, 0, SUPPLY * (1 - 2 * level[-1]))
            level = np.where(time >= when, 1 - level, level)
        partner = mc.PARTNERS[name]
        waves[partner] = SUPPLY - np.interp(time - skew, time, waves[name])
        if partner == drop_partner:
            waves[partner] = np.full_like(time, SUPPLY * (1 - PATTERN[name]))

        group = mc.STEP_CONTROLS[name]
        weight = shares["11a"] + shares["11b"] if group == "11" else shares[group]
        difference -= sign * 2 * REFERENCE * weight * (level - PATTERN[name])

    # the 149-unit part leaves the input for vrefl on P and vrefh on N
    difference -= atten_sign * np.where(time >= atten_fall, shares["11b"] * REFERENCE, 0.0)

    # level 7 lifts a dither bottom plate by 7/8 Vr, on P raising top_p - top_n
    waves.update(dither_controls(time, dither_starts, enable, lazy_bit))
    for side, start in dither_starts.items():
        raised = (time >= start + SLOT) & (time < start + SLOT + DITHER_SLOT)
        lift = dither_sign * dither[f"dither_{side}"] * 7 / 8 * REFERENCE
        difference += np.where(raised, lift if side == "p" else -lift, 0.0)
    difference = settle(time, difference) + drift * time / time[-1]
    waves["top_p"] = 0.6 + difference / 2
    waves["top_n"] = 0.6 - difference / 2
    return waves


def test_array_shares_known_answer():
    found = mc.array_shares(array_waves(), SUPPLY, REFERENCE)
    assert set(found) == set(SHARES)
    for group, share in SHARES.items():
        assert found[group] == pytest.approx(share, rel=1e-3, abs=2e-6)


def test_array_share_scales_with_the_reference():
    found = mc.array_shares(array_waves(), SUPPLY, 2 * REFERENCE)
    assert found["10"] == pytest.approx(SHARES["10"] / 2, rel=1e-3)


def test_msb_parts_split_by_atten():
    shares = dict(SHARES, **{"11a": 0.45, "11b": 0.06})
    found = mc.array_shares(array_waves(shares), SUPPLY, REFERENCE)
    assert found["11a"] == pytest.approx(0.45, rel=1e-3)
    assert found["11b"] == pytest.approx(0.06, rel=1e-3)


def test_wrong_sign_fails():
    with pytest.raises(InputError, match="wrong way"):
        mc.array_shares(array_waves(sign=-1.0), SUPPLY, REFERENCE)


def test_partner_that_never_flips_fails():
    with pytest.raises(InputError, match="dac_n5"):
        mc.array_shares(array_waves(drop_partner="dac_n5"), SUPPLY, REFERENCE)


def test_late_partner_fails():
    with pytest.raises(InputError, match="against"):
        mc.array_shares(array_waves(skew=2e-9), SUPPLY, REFERENCE)


def test_group_without_steps_fails():
    waves = array_waves()
    waves["inj_p0"] = np.full_like(waves["time"], SUPPLY)
    waves["inj_n0"] = np.zeros_like(waves["time"])
    with pytest.raises(InputError, match="group y"):
        mc.array_shares(waves, SUPPLY, REFERENCE)


def test_msb_smaller_than_its_part_fails():
    shares = dict(SHARES, **{"11a": -0.01})
    with pytest.raises(InputError, match="149-unit"):
        mc.array_shares(array_waves(shares), SUPPLY, REFERENCE)


def test_atten_the_wrong_way_fails():
    with pytest.raises(InputError, match="atten"):
        mc.array_shares(array_waves(atten_sign=-1.0), SUPPLY, REFERENCE)


def test_atten_with_the_msb_the_other_way_fails():
    waves = array_waves()
    waves["dac_p11"], waves["dac_n11"] = waves["dac_n11"], waves["dac_p11"]
    with pytest.raises(InputError):
        mc.array_shares(waves, SUPPLY, REFERENCE)


def test_unequal_steps_out_and_back_fail():
    with pytest.raises(InputError, match="out and"):
        mc.array_shares(array_waves(drift=2e-3), SUPPLY, REFERENCE)


def test_dither_shares_known_answer():
    found = mc.dither_shares(array_waves(), SUPPLY, REFERENCE)
    assert set(found) == set(DITHER_SHARES)
    for group, share in DITHER_SHARES.items():
        assert found[group] == pytest.approx(share, rel=1e-3)


def test_dither_shares_follow_their_sides():
    swapped = {"dither_p": DITHER_SHARES["dither_n"], "dither_n": DITHER_SHARES["dither_p"]}
    found = mc.dither_shares(array_waves(dither=swapped), SUPPLY, REFERENCE)
    assert found["dither_p"] == pytest.approx(swapped["dither_p"], rel=1e-3)
    assert found["dither_n"] == pytest.approx(swapped["dither_n"], rel=1e-3)


def test_dither_wrong_sign_fails():
    with pytest.raises(InputError, match="wrong way"):
        mc.dither_shares(array_waves(dither_sign=-1.0), SUPPLY, REFERENCE)


def test_dither_without_enable_fails():
    with pytest.raises(InputError, match="dith_en"):
        mc.dither_shares(array_waves(enable=False), SUPPLY, REFERENCE)


def test_dither_select_bit_that_never_flips_fails():
    with pytest.raises(InputError, match="dith_n0"):
        mc.dither_shares(array_waves(lazy_bit="dith_n0"), SUPPLY, REFERENCE)


def test_dither_slot_missing_fails():
    waves = array_waves()
    for bit in (2, 1, 0):
        waves[f"dith_p{bit}"] = np.zeros_like(waves["time"])
    with pytest.raises(InputError, match="dith_p2"):
        mc.dither_shares(waves, SUPPLY, REFERENCE)


def test_dither_unequal_steps_out_and_back_fail():
    with pytest.raises(InputError, match="dither_.* out and"):
        mc.dither_shares(array_waves(drift=2e-3), SUPPLY, REFERENCE)


@pytest.mark.parametrize("column", ["dac_n3", "dith_n1", "dith_en"])
def test_array_file_missing_column_fails(tmp_path, column):
    waves = array_waves()
    del waves[column]
    write_table(tmp_path / "array_wave.txt", waves)
    with pytest.raises(InputError, match=column):
        mc.read_named(tmp_path / "array_wave.txt", required=mc.ARRAY_COLUMNS)


def test_top_capacitance_reader(tmp_path):
    path = tmp_path / "top_capacitance.txt"
    path.write_text("top_capacitance_f 2.85734E-12\n")
    assert mc.read_top_capacitance(path) == pytest.approx(2.85734e-12)
    path.write_text("top_capacitance_f nan\n")
    with pytest.raises(InputError):
        mc.read_top_capacitance(path)
    path.write_text("capacitance 2.8e-12\n")
    with pytest.raises(InputError):
        mc.read_top_capacitance(path)
    with pytest.raises(InputError):
        mc.read_top_capacitance(tmp_path / "missing.txt")


# ------------------------------------------------------------------------------
# Synthetic sampler run
# ------------------------------------------------------------------------------

def sampler_waves(levels=(0.8, -0.8, 0.0, 0.8), gain=0.97, offset=-2e-3):
    period = 312.5e-9
    time = np.arange(0, len(levels) * period, STEP)
    index = np.minimum((time / period).astype(int), len(levels) - 1)
    phase = time - index * period
    sample = np.where((phase > 20e-9) & (phase < 207.5e-9), SUPPLY, 0.0)
    inputs = np.array(levels)[index]
    # held value from the fall until the next sample, tracking the input otherwise
    held = np.where(sample > 0, inputs, gain * inputs + offset)
    return {"time": time, "sample": sample, "in_diff": inputs, "top_diff": held}


def test_sampler_known_answer():
    points = mc.held_levels(sampler_waves(), SUPPLY)
    assert [point[0] for point in points] == pytest.approx([-0.8, 0.0, 0.8])
    gain, offset = mc.sampler_line(points)
    assert gain == pytest.approx(0.97, rel=1e-9)
    assert offset == pytest.approx(-2e-3, abs=1e-9)


def test_sampler_sign_of_offset():
    gain, offset = mc.sampler_line(mc.held_levels(sampler_waves(offset=3e-3), SUPPLY))
    assert offset == pytest.approx(3e-3, abs=1e-9)


def test_sampler_without_levels_fails():
    with pytest.raises(InputError, match="samples"):
        mc.held_levels(sampler_waves(levels=(0.8, -0.8)), SUPPLY)


def test_sampler_levels_too_close_fail():
    with pytest.raises(InputError, match="span"):
        mc.sampler_line(mc.held_levels(sampler_waves(levels=(0.1, 0.0, 0.1, 0.2)), SUPPLY))


# ------------------------------------------------------------------------------
# Synthetic comparator runs
# ------------------------------------------------------------------------------

EDGES = (5e-9, 36.25e-9)


def comparator_waves(difference, delay, comp_rises, preset_right=True, resolves=True):
    time = np.arange(0, 51.85e-9, 20e-12)
    clock = sum(ramp(time, edge, 0, SUPPLY) - ramp(time, edge + 15.525e-9, 0, SUPPLY) for edge in EDGES)
    preset = 0.0 if comp_rises == preset_right else SUPPLY
    final = SUPPLY - preset
    comp = np.full_like(time, preset)
    if resolves:
        comp = ramp(time, EDGES[1] + delay, preset, final)
    before = np.where(time < 33e-9, -0.06 if comp_rises else 0.06, difference)
    # kickback after the edge must not enter the difference read
    before = before + np.where(time > EDGES[1], 5e-3, 0.0)
    return {"time": time, "clk": clock, "comp": comp,
            "inp": 0.6 + before / 2, "inn": 0.6 - before / 2}


def search_runs(trip, steps=15):
    low, high = -30e-3, 30e-3
    runs = []
    for _ in range(steps):
        middle = (low + high) / 2
        decided = middle > trip
        runs.append(comparator_waves(middle, 2e-9, comp_rises=True, resolves=decided))
        high, low = (middle, low) if decided else (high, middle)
    return runs


@pytest.mark.parametrize("trip", [-48.6e-6, 3.1e-3])
def test_trip_point_known_answer(trip):
    points = [mc.search_point(waves) for waves in search_runs(trip)]
    assert mc.trip_point(points) == pytest.approx(trip, abs=2e-6)


def test_trip_point_needs_both_decisions():
    with pytest.raises(InputError, match="both"):
        mc.trip_point([(1e-3, True), (2e-3, True)])


def test_trip_point_not_monotonic_fails():
    with pytest.raises(InputError, match="monotonic"):
        mc.trip_point([(1e-3, True), (2e-3, False)])


def test_decision_time_known_answer():
    difference, delay = mc.decision_run(comparator_waves(1.2e-3, 2.6e-9, comp_rises=True), comp_rises=True)
    assert difference == pytest.approx(1.2e-3, rel=1e-6)
    assert delay == pytest.approx(2.6e-9, abs=30e-12)
    difference, delay = mc.decision_run(comparator_waves(-1.2e-3, 2.9e-9, comp_rises=False), comp_rises=False)
    assert difference == pytest.approx(-1.2e-3, rel=1e-6)
    assert delay == pytest.approx(2.9e-9, abs=30e-12)


def test_decision_without_preset_fails():
    with pytest.raises(InputError, match="preset"):
        mc.decision_run(comparator_waves(1e-3, 2e-9, comp_rises=True, preset_right=False), comp_rises=True)


def test_decision_that_never_comes_fails():
    with pytest.raises(InputError, match="resolve"):
        mc.decision_run(comparator_waves(1e-3, 2e-9, comp_rises=True, resolves=False), comp_rises=True)


def test_decision_table_takes_the_slower_sign_in_both_orders():
    trip = -50e-6
    slow_rise = ((trip + 1e-3, 3.0e-9), (trip - 1.1e-3, 2.5e-9))
    slow_fall = ((trip + 1.1e-3, 2.5e-9), (trip - 1e-3, 3.0e-9))
    for pair in (slow_rise, slow_fall):
        (overdrive, delay), = mc.decision_table([pair], trip)
        assert overdrive == pytest.approx(1e-3)
        assert delay == 3.0e-9


def test_decision_table_pair_on_one_side_fails():
    with pytest.raises(InputError, match="both sides"):
        mc.decision_table([((1e-3, 2e-9), (0.5e-3, 2e-9))], 0.0)


def test_comparator_files(tmp_path):
    for index, waves in enumerate(search_runs(-48.6e-6)):
        write_table(tmp_path / f"search_{index}.txt", waves)
    overdrives = (0.1e-3, 1e-3, 10e-3)
    delays = (2.9e-9, 2.6e-9, 2.4e-9)
    (tmp_path / "overdrives.txt").write_text(
        "index overdrive\n" + "".join(f"{index} {value}\n" for index, value in enumerate(overdrives)))
    for index, (overdrive, delay) in enumerate(zip(overdrives, delays)):
        write_table(tmp_path / f"decision_{index}_rise.txt",
                    comparator_waves(-48.6e-6 + overdrive, delay - 0.1e-9, comp_rises=True))
        write_table(tmp_path / f"decision_{index}_fall.txt",
                    comparator_waves(-48.6e-6 - overdrive, delay, comp_rises=False))
    trip, table = mc.comparator_figures(tmp_path)
    assert trip == pytest.approx(-48.6e-6, abs=2e-6)
    assert [row[0] for row in table] == pytest.approx(overdrives, rel=0.01)
    assert [row[1] for row in table] == pytest.approx(delays, abs=30e-12)

    (tmp_path / "decision_2_fall.txt").unlink()
    with pytest.raises(InputError):
        mc.comparator_figures(tmp_path)


def test_overdrive_list_garbled_fails(tmp_path):
    path = tmp_path / "overdrives.txt"
    path.write_text("index overdrive\n0 1e-4\n2 1e-3\n3 1e-2\n")
    with pytest.raises(InputError):
        mc.read_overdrives(path)
    path.write_text("0 1e-4\n1 1e-3\n2 1e-2\n")
    with pytest.raises(InputError):
        mc.read_overdrives(path)


def test_noise_without_files_fails(tmp_path):
    with pytest.raises(InputError):
        mc.comparator_noise(tmp_path)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def parameter_values():
    values = {"temperature_k": 300.15, "vrefh_v": 1.05, "vrefl_v": 0.15,
              "top_capacitance_f": 2.857e-12, "sampler_gain": 0.9998, "sampler_offset_v": -1e-7,
              "comparator_offset_v": -4.86e-5, "comparator_noise_v": 1.55e-4, "decision_points": 3}
    values.update({f"share_{group}": share for group, share in SHARES.items()})
    values.update({f"share_{group}": share for group, share in DITHER_SHARES.items()})
    for index, (overdrive, delay) in enumerate(((1e-4, 2.85e-9), (1e-3, 2.62e-9), (5e-2, 2.06e-9))):
        values[f"decision_{index}_overdrive_v"] = overdrive
        values[f"decision_{index}_time_s"] = delay
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    path.write_text(mc.format_parameters(parameter_values(), "tt_1p20v_27c"))
    assert mc.read_parameters(path) == pytest.approx(parameter_values(), rel=1e-8)
    assert "decision_points        = 3\n" in path.read_text()


@pytest.mark.parametrize("key", ["share_7", "share_dither_n"])
def test_parameter_file_missing_key_fails(key):
    values = parameter_values()
    del values[key]
    with pytest.raises(mc.ParameterError, match=key):
        mc.format_parameters(values)


def test_design_parameters_read():
    values = mc.read_parameters(mc.ROOT / "model" / "design.params")
    assert values["share_dither_n"] > values["share_dither_p"] > 0


def test_parameter_file_unknown_key_fails():
    values = dict(parameter_values(), decision_3_time_s=2e-9)
    with pytest.raises(mc.ParameterError, match="decision_3_time_s"):
        mc.format_parameters(values)


def test_parameter_file_garbled_line_fails(tmp_path):
    path = tmp_path / "model.params"
    text = mc.format_parameters(parameter_values())
    path.write_text(text.replace("sampler_gain           = 0.9998", "sampler_gain = 0.99 98"))
    with pytest.raises(mc.ParameterError, match="not a number"):
        mc.read_parameters(path)
    path.write_text(text + "share_7 = 0.1\n")
    with pytest.raises(mc.ParameterError, match="twice"):
        mc.read_parameters(path)
    with pytest.raises(mc.ParameterError):
        mc.read_parameters(tmp_path / "missing.params")


def test_physical_ranges_pass():
    mc.check_ranges(parameter_values())


@pytest.mark.parametrize("key, value", [
    ("share_3", -0.0034),
    ("share_dither_p", 0.0),
    ("share_dither_n", 1.2),
    ("share_11a", 0.8),
    ("top_capacitance_f", 2.857e-15),
    ("sampler_gain", 0.5),
    ("comparator_offset_v", 0.2),
    ("comparator_noise_v", 0.0),
    ("decision_1_overdrive_v", 1e-5),
    ("decision_2_time_s", 4e-9),
    ("decision_0_time_s", 20e-9),
])
def test_physical_ranges_fail(key, value):
    with pytest.raises(mc.ParameterError):
        mc.check_ranges(dict(parameter_values(), **{key: value}))


# ------------------------------------------------------------------------------
# Decks and logs
# ------------------------------------------------------------------------------

def test_log_errors(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: model\nNo. of Data Rows : 3413\nNote: Simulation executed\n")
    assert mc.log_errors(path) == []
    path.write_text("Circuit: model\nError: no such vector comp\n")
    assert mc.log_errors(path) == ["Error: no such vector comp"]
    path.write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-07\n")
    assert len(mc.log_errors(path)) == 1
    with pytest.raises(InputError):
        mc.log_errors(tmp_path / "missing.log")


def write_netlist(folder, cells):
    path = folder / "cells.spice"
    path.write_text("* cells of the bench\n" + "".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    return path


def test_deck_takes_header_netlist_and_top_level(tmp_path):
    netlist = write_netlist(tmp_path, ["sar_bootstrap", "sar_dac", "sar_core"])
    text = mc.build_deck("model_array", "/run/header.spice", str(netlist), "/pdk")
    lines = text.splitlines()
    assert lines[0].startswith("model characterisation")
    assert lines[1:4] == [".include /run/header.spice", f".include {netlist}",
                          f".include /pdk/{mc.STDCELLS}"]
    assert ".subckt sar_adc" in text
    assert "$ROOT" not in text
    assert not any(line.startswith(".include") and "sar_" in line for line in lines)


def test_deck_takes_unlisted_blocks_from_their_schematics(tmp_path):
    netlist = write_netlist(tmp_path, ["sar_bootstrap", "sar_dac", "sar_core"])
    text = mc.build_deck("model_array", "/run/header.spice", str(netlist), "/pdk").lower()
    assert text.count(".subckt sar_dither") == 1
    assert ".subckt sar_core" not in text

    netlist = write_netlist(tmp_path, ["sar_bootstrap", "sar_dac", "sar_core", "sar_dither"])
    text = mc.build_deck("model_array", "/run/header.spice", str(netlist), "/pdk").lower()
    assert ".subckt sar_dither" not in text


def test_deck_without_netlist_fails(tmp_path):
    with pytest.raises(InputError):
        mc.build_deck("model_array", "/run/header.spice", str(tmp_path / "absent.spice"), "/pdk")


def test_every_deck_has_one_thread():
    for name in mc.DECKS:
        text = (mc.ROOT / "tb" / f"{name}.spice").read_text()
        assert "set num_threads=1" in text


def test_missing_environment_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert mc.main(["model_characterise.py", str(tmp_path / "out.params")]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert not (tmp_path / "out.params").exists()
