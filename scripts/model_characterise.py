#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_characterise.py  block parameters of the converter model
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import comparator_noise_post as noise_post
import comparator_post
from waves import InputError, crossings, read_fields, read_named

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "ip" / "sar_adc.spice"
TOP_INCLUDE = ".include $ROOT/ip/sar_adc.spice"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
DECKS = ("model_array", "model_sampler", "model_comparator", "model_noise")
PARALLEL = 2

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

ARRAY_GROUPS = ("11a", "11b", "10", "9", "8", "7", "6", "5", "4", "3", "2", "1", "0")
INJECTION_GROUPS = ("x", "y")
DITHER_GROUPS = ("dither_p", "dither_n")
SHARE_KEYS = tuple(f"share_{group}" for group in ARRAY_GROUPS + INJECTION_GROUPS + DITHER_GROUPS)
FIXED_KEYS = (("temperature_k", "vrefh_v", "vrefl_v") + SHARE_KEYS
              + ("top_capacitance_f", "sampler_gain", "sampler_offset_v",
                 "comparator_offset_v", "comparator_noise_v", "decision_points"))
MIN_DECISION_POINTS = 3


class ParameterError(Exception):
    pass


def decision_keys(points):
    keys = []
    for index in range(points):
        keys += [f"decision_{index}_overdrive_v", f"decision_{index}_time_s"]
    return tuple(keys)


def parameter_keys(values):
    points = values.get("decision_points")
    if points is None or points != int(points) or points < MIN_DECISION_POINTS:
        raise ParameterError(f"decision_points must be an integer of at least {MIN_DECISION_POINTS}")
    return FIXED_KEYS + decision_keys(int(points))


def check_key_set(values):
    keys = parameter_keys(values)
    missing = [key for key in keys if key not in values]
    unknown = [key for key in values if key not in keys]
    if missing:
        raise ParameterError(f"missing keys: {' '.join(missing)}")
    if unknown:
        raise ParameterError(f"unknown keys: {' '.join(unknown)}")
    return keys


def format_parameters(values, corner=""):
    keys = check_key_set(values)
    for key in keys:
        if not math.isfinite(values[key]):
            raise ParameterError(f"{key} is not finite")
    width = max(len(key) for key in keys)
    lines = [f"# model parameters from block simulations{' at ' + corner if corner else ''}"]
    for key in keys:
        value = values[key]
        text = str(int(value)) if key == "decision_points" else f"{value:.9g}"
        lines.append(f"{key:<{width}} = {text}")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}")
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue
        fields = [field.strip() for field in content.split("=")]
        if len(fields) != 2 or not fields[0] or " " in fields[0]:
            raise ParameterError(f"{path}:{number}: not 'name = value'")
        if fields[0] in values:
            raise ParameterError(f"{path}:{number}: {fields[0]} given twice")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ParameterError(f"{path}:{number}: {fields[1]} is not a number")
    check_key_set(values)
    return values


# ------------------------------------------------------------------------------
# Physical ranges
# ------------------------------------------------------------------------------

TOP_CAPACITANCE_RANGE = (0.5e-12, 20e-12)
SAMPLER_GAIN_RANGE = (0.8, 1.05)
OFFSET_LIMIT_V = 0.05
NOISE_RANGE_V = (1e-7, 5e-3)
# a decision must fall within the high phase of the 32 MHz clock
DECISION_LIMIT_S = 15.625e-9
# a faster decision at a smaller overdrive beyond this share is not physical
DECISION_ORDER_TOLERANCE = 0.05


def check_ranges(values):
    for key in SHARE_KEYS:
        if not 0 < values[key] < 1:
            raise ParameterError(f"{key} = {values[key]:.6g} is outside 0 to 1")
    array_total = sum(values[f"share_{group}"] for group in ARRAY_GROUPS)
    if array_total >= 1:
        raise ParameterError(f"array shares add up to {array_total:.6g}, not below 1")
    if not values["vrefh_v"] > values["vrefl_v"]:
        raise ParameterError("vrefh_v is not above vrefl_v")
    if not values["temperature_k"] > 0:
        raise ParameterError("temperature_k is not positive")

    low, high = TOP_CAPACITANCE_RANGE
    if not low < values["top_capacitance_f"] < high:
        raise ParameterError(f"top_capacitance_f = {values['top_capacitance_f']:.6g} outside {low:g} to {high:g}")
    low, high = SAMPLER_GAIN_RANGE
    if not low < values["sampler_gain"] < high:
        raise ParameterError(f"sampler_gain = {values['sampler_gain']:.6g} outside {low} to {high}")
    for key in ("sampler_offset_v", "comparator_offset_v"):
        if abs(values[key]) > OFFSET_LIMIT_V:
            raise ParameterError(f"{key} = {values[key]:.6g} beyond {OFFSET_LIMIT_V} V")
    low, high = NOISE_RANGE_V
    if not low < values["comparator_noise_v"] < high:
        raise ParameterError(f"comparator_noise_v = {values['comparator_noise_v']:.6g} outside {low:g} to {high:g}")

    points = int(values["decision_points"])
    overdrives = [values[f"decision_{index}_overdrive_v"] for index in range(points)]
    times = [values[f"decision_{index}_time_s"] for index in range(points)]
    if overdrives[0] <= 0 or any(b <= a for a, b in zip(overdrives, overdrives[1:])):
        raise ParameterError("decision overdrives are not positive and ascending")
    if any(not 0 < value < DECISION_LIMIT_S for value in times):
        raise ParameterError("a decision time is outside the high phase")
    for index, (slower, faster) in enumerate(zip(times, times[1:])):
        if faster > slower * (1 + DECISION_ORDER_TOLERANCE):
            raise ParameterError(f"decision {index + 1} is slower than decision {index} at a smaller overdrive")


# ------------------------------------------------------------------------------
# Top-plate steps
# ------------------------------------------------------------------------------

# A level is the mean over WINDOW, ending GUARD before the next control edge.
WINDOW_S = 4e-9
GUARD_S = 1e-9
# an N control must flip within this time of its P control, the other way
PARTNER_SKEW_S = 1e-9
# the step back must match the step out, within a share of the step plus a floor
STEP_MATCH_SHARE = 0.01
STEP_MATCH_FLOOR_V = 20e-6

STEP_CONTROLS = {f"dac_p{bit}": str(bit) for bit in range(12)}
STEP_CONTROLS.update({"inj_p1": "x", "inj_p0": "y"})
PARTNERS = {f"dac_p{bit}": f"dac_n{bit}" for bit in range(12)}
PARTNERS.update({"inj_p1": "inj_n1", "inj_p0": "inj_n0"})

# Each dither slot moves one side's select from level 0 to level 7 and back
# while dith_en is high. The top bit is timed, the lower two flip with it.
DITHER_CONTROLS = {"dith_p2": "dither_p", "dith_n2": "dither_n"}
DITHER_PARTNERS = {"dith_p2": ("dith_p1", "dith_p0"), "dith_n2": ("dith_n1", "dith_n0")}
DITHER_ENABLE = "dith_en"
DITHER_LEVEL_SHARE = 7 / 8

BOUNDARY_CONTROLS = ("sample", "atten", DITHER_ENABLE)
DITHER_COLUMNS = tuple(DITHER_CONTROLS) + tuple(bit for bits in DITHER_PARTNERS.values() for bit in bits)
ARRAY_COLUMNS = (("time", "top_p", "top_n") + BOUNDARY_CONTROLS
                 + tuple(STEP_CONTROLS) + tuple(PARTNERS.values()) + DITHER_COLUMNS)
# edges that bound the level windows
TIMED_CONTROLS = tuple(STEP_CONTROLS) + BOUNDARY_CONTROLS + tuple(DITHER_CONTROLS)


def window_mean(time, value, end):
    inside = (time > end - WINDOW_S) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise InputError(f"fewer than two points in the window ending at {end * 1e9:.2f} ns")
    return float(np.mean(value[inside]))


def control_edges(time, value, threshold):
    rises = crossings(time, value, threshold, rising=True)
    falls = crossings(time, value, threshold, rising=False)
    return sorted([(edge, True) for edge in rises] + [(edge, False) for edge in falls])


def level_step(time, difference, edge, boundaries, name):
    """Change of the settled difference across one control edge."""
    earlier = [t for t in boundaries if t < edge]
    later = [t for t in boundaries if t > edge]
    start = edge - GUARD_S
    stop = (later[0] if later else time[-1] + GUARD_S) - GUARD_S
    if earlier and earlier[-1] > start - WINDOW_S:
        raise InputError(f"{name} at {edge * 1e9:.1f} ns follows another edge too closely")
    if stop - WINDOW_S < edge:
        raise InputError(f"{name} at {edge * 1e9:.1f} ns is followed by another edge too closely")
    return window_mean(time, difference, stop) - window_mean(time, difference, start)


def group_steps(waves, supply):
    """Differential top-plate steps by group, at each P control edge and at the fall of atten (11b)."""
    time = waves["time"]
    difference = waves["top_p"] - waves["top_n"]
    threshold = supply / 2

    edges = {name: control_edges(time, waves[name], threshold) for name in TIMED_CONTROLS}
    boundaries = sorted(edge for found in edges.values() for edge, _ in found)

    steps = {}
    for name, group in STEP_CONTROLS.items():
        partner = control_edges(time, waves[PARTNERS[name]], threshold)
        if len(partner) != len(edges[name]):
            raise InputError(f"{PARTNERS[name]} does not flip with {name}")
        for (edge, rising), (partner_edge, partner_rising) in zip(edges[name], partner):
            if abs(edge - partner_edge) > PARTNER_SKEW_S or rising == partner_rising:
                raise InputError(f"{PARTNERS[name]} does not flip against {name} at {edge * 1e9:.1f} ns")
            step = level_step(time, difference, edge, boundaries, name)
            # a rising P control lowers its bottom plate, and so top_p - top_n
            if (step < 0) != rising:
                raise InputError(f"{name} at {edge * 1e9:.1f} ns moves the top plates the wrong way")
            steps.setdefault(group, []).append(abs(step))

    # The 149-unit part leaves the input, equal on both sides, for the low
    # reference on the P side and the high one on the N side.
    for edge, rising in edges["atten"]:
        if rising:
            continue
        if not (np.interp(edge, time, waves["dac_p11"]) > threshold > np.interp(edge, time, waves["dac_n11"])):
            raise InputError(f"atten falls at {edge * 1e9:.1f} ns with the MSB controls not at P 1, N 0")
        step = level_step(time, difference, edge, boundaries, "atten")
        if step >= 0:
            raise InputError(f"atten at {edge * 1e9:.1f} ns moves the top plates the wrong way")
        steps.setdefault("11b", []).append(-step)
    return steps


def array_shares(waves, supply, reference):
    """Share of every group, one side: the differential step over twice the reference span."""
    steps = group_steps(waves, supply)
    shares = {}
    for key in ("11",) + ARRAY_GROUPS[2:] + INJECTION_GROUPS:
        found = steps.get(key, [])
        if len(found) != 2:
            raise InputError(f"group {key} has {len(found)} steps, expected one each way")
        if abs(found[0] - found[1]) > STEP_MATCH_SHARE * max(found) + STEP_MATCH_FLOOR_V:
            raise InputError(f"group {key} steps {found[0]:.6g} V out and {found[1]:.6g} V back")
        shares[key] = float(np.mean(found)) / (2 * reference)

    # the two bottom plates leave one input level for opposite references
    found = steps.get("11b", [])
    if len(found) != 1:
        raise InputError(f"atten falls {len(found)} times, expected once")
    shares["11b"] = found[0] / reference
    shares["11a"] = shares.pop("11") - shares["11b"]
    if shares["11a"] <= 0:
        raise InputError("the MSB moves less than its 149-unit part alone")
    return shares


def dither_shares(waves, supply, reference):
    """Share of each side's dither capacitor: the differential step over 7/8 of the reference span."""
    time = waves["time"]
    difference = waves["top_p"] - waves["top_n"]
    threshold = supply / 2

    boundaries = sorted(edge for name in TIMED_CONTROLS
                        for edge, _ in control_edges(time, waves[name], threshold))

    shares = {}
    for name, group in DITHER_CONTROLS.items():
        found = control_edges(time, waves[name], threshold)
        if len(found) != 2 or not found[0][1] or found[1][1]:
            raise InputError(f"{name} has {len(found)} edges, expected a rise and a fall")
        for partner in DITHER_PARTNERS[name]:
            partner_edges = control_edges(time, waves[partner], threshold)
            if len(partner_edges) != len(found) or any(
                    abs(edge - partner_edge) > PARTNER_SKEW_S or rising != partner_rising
                    for (edge, rising), (partner_edge, partner_rising) in zip(found, partner_edges)):
                raise InputError(f"{partner} does not flip with {name}")
        others = [bit for other in DITHER_CONTROLS if other != name
                  for bit in (other,) + DITHER_PARTNERS[other]]
        steps = []
        for edge, rising in found:
            if not np.interp(edge, time, waves[DITHER_ENABLE]) > threshold:
                raise InputError(f"{DITHER_ENABLE} is low when {name} flips at {edge * 1e9:.1f} ns")
            if any(np.interp(edge, time, waves[other]) > threshold for other in others):
                raise InputError(f"the other side's dither is not at level 0 when {name} flips")
            step = level_step(time, difference, edge, boundaries, name)
            # a higher level on P raises top_p - top_n, on N it lowers it
            if (step > 0) != (rising == (group == "dither_p")):
                raise InputError(f"{name} at {edge * 1e9:.1f} ns moves the top plates the wrong way")
            steps.append(abs(step))
        if abs(steps[0] - steps[1]) > STEP_MATCH_SHARE * max(steps) + STEP_MATCH_FLOOR_V:
            raise InputError(f"group {group} steps {steps[0]:.6g} V out and {steps[1]:.6g} V back")
        shares[group] = float(np.mean(steps)) / (DITHER_LEVEL_SHARE * reference)
    return shares


def read_top_capacitance(path):
    lines = read_fields(path)
    if len(lines) != 1 or len(lines[0]) != 2 or lines[0][0] != "top_capacitance_f":
        raise InputError(f"{path}: expected one line 'top_capacitance_f VALUE'")
    try:
        value = float(lines[0][1])
    except ValueError:
        raise InputError(f"{path}: the capacitance is not a number")
    if not math.isfinite(value):
        raise InputError(f"{path}: the capacitance is not finite")
    return value


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------

# held value read over this window after sample falls, before atten would fall
HELD_FROM_S = 4e-9
HELD_TO_S = 12e-9
SAMPLER_COLUMNS = ("time", "sample", "in_diff", "top_diff")
MIN_INPUT_SPAN_V = 0.5


def held_levels(waves, supply):
    """Input difference and held top-plate difference at every sample after the first."""
    time = waves["time"]
    falls = crossings(time, waves["sample"], supply / 2, rising=False)
    if len(falls) < 3:
        raise InputError(f"{len(falls)} samples, expected a warm-up and at least two levels")
    points = []
    for fall in falls[1:]:
        if fall + HELD_TO_S > time[-1]:
            raise InputError(f"the run ends inside the hold at {fall * 1e9:.1f} ns")
        inside = (time >= fall + HELD_FROM_S) & (time <= fall + HELD_TO_S)
        if np.count_nonzero(inside) < 2:
            raise InputError(f"fewer than two points in the hold at {fall * 1e9:.1f} ns")
        points.append((float(np.interp(fall, time, waves["in_diff"])),
                       float(np.mean(waves["top_diff"][inside]))))
    return points


def sampler_line(points):
    inputs = np.array([point[0] for point in points])
    held = np.array([point[1] for point in points])
    if inputs.max() - inputs.min() < MIN_INPUT_SPAN_V:
        raise InputError(f"input levels span {inputs.max() - inputs.min():.3f} V, not {MIN_INPUT_SPAN_V} V")
    gain, offset = np.polyfit(inputs, held, 1)
    return float(gain), float(offset)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

COMPARATOR_COLUMNS = ("time", "clk", "comp", "inp", "inn")
# the input difference is read this long before the decision edge
DIFFERENCE_LEAD_S = 0.5e-9


def read_comparator_run(path):
    waves = read_named(path, required=COMPARATOR_COLUMNS, min_rows=10)
    if np.any(np.diff(waves["time"]) <= 0):
        raise InputError(f"{path}: time column broken")
    return waves


def decision_edge(waves):
    """Second rising clock edge and the input difference just before it."""
    clock = waves["clk"]
    if clock.max() - clock.min() < 0.5:
        raise InputError("clock does not swing")
    half = (clock.max() + clock.min()) / 2
    edges = crossings(waves["time"], clock, half, rising=True)
    if len(edges) != 2:
        raise InputError(f"{len(edges)} rising clock edges, expected a preset and a decision")
    difference = waves["inp"] - waves["inn"]
    return edges[1], float(np.interp(edges[1] - DIFFERENCE_LEAD_S, waves["time"], difference)), half


def search_point(waves):
    """Input difference at the decision edge, and whether comp ended high."""
    edge, difference, half = decision_edge(waves)
    comp = waves["comp"]
    if comp[waves["time"] <= edge][-1] > half:
        raise InputError("comp was not preset low before the search decision")
    return difference, bool(comp[-1] > half)


def trip_point(points):
    """Trip point of a search, as the comparator bench takes it."""
    try:
        return comparator_post.trip_point(points)
    except comparator_post.MeasurementError as error:
        raise InputError(str(error))


def decision_run(waves, comp_rises):
    """Input difference before the decision edge and the time from that edge to comp crossing half the supply."""
    edge, difference, half = decision_edge(waves)
    time, comp = waves["time"], waves["comp"]
    if (comp[time <= edge][-1] > half) == comp_rises:
        raise InputError("comp was not preset to the other level")
    right = [t for t in crossings(time, comp, half, comp_rises) if t > edge]
    if not right:
        raise InputError("comp did not resolve within the run")
    return difference, right[0] - edge


def decision_table(runs, trip):
    """Ascending overdrives and the slower decision of the two signs at each.

    runs holds (rise, fall) pairs of (difference, time) in ascending nominal overdrive.
    """
    table = []
    for index, (rise, fall) in enumerate(runs):
        rise_overdrive, fall_overdrive = rise[0] - trip, trip - fall[0]
        if rise_overdrive <= 0 or fall_overdrive <= 0:
            raise InputError(f"decision pair {index} is not on both sides of the trip point")
        table.append((rise_overdrive, rise[1]) if rise[1] >= fall[1] else (fall_overdrive, fall[1]))
    return table


def read_overdrives(path):
    lines = read_fields(path)
    if not lines or lines[0] != ["index", "overdrive"]:
        raise InputError(f"{path}: no header")
    indices = []
    for fields in lines[1:]:
        if len(fields) != 2 or not fields[0].isdigit():
            raise InputError(f"{path}: garbled line '{' '.join(fields)}'")
        indices.append(int(fields[0]))
    if indices != list(range(len(indices))) or len(indices) < MIN_DECISION_POINTS:
        raise InputError(f"{path}: expected indices 0 to at least {MIN_DECISION_POINTS - 1}")
    return indices


def comparator_figures(folder):
    searches = sorted(folder.glob("search_*.txt"), key=lambda path: int(path.stem.split("_")[1]))
    if not searches:
        raise InputError(f"{folder}: no search runs")
    trip = trip_point([search_point(read_comparator_run(path)) for path in searches])

    runs = []
    for index in read_overdrives(folder / "overdrives.txt"):
        rise = decision_run(read_comparator_run(folder / f"decision_{index}_rise.txt"), comp_rises=True)
        fall = decision_run(read_comparator_run(folder / f"decision_{index}_fall.txt"), comp_rises=False)
        runs.append((rise, fall))
    return trip, decision_table(runs, trip)


# ------------------------------------------------------------------------------
# Comparator noise
# ------------------------------------------------------------------------------

def comparator_noise(folder):
    """Input-referred rms noise at top_p - top_n, from the .noise density."""
    try:
        t_int = noise_post.integration_time(str(folder / "integration.txt"))
        noise_post.check_operating_point(str(folder / "operating_point.txt"))
        return noise_post.integrated_noise(str(folder / "density.txt"), 1 / (2 * t_int))
    except noise_post.MeasurementError as error:
        raise InputError(str(error))


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def subcircuits(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    return {line.split()[1].lower() for line in lines
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def top_level_text(netlist):
    # The leaf blocks that the bench lists come from the netlist that signoff
    # writes. A block it does not list is taken from its schematic, as signoff
    # does for a plain deck.
    provided = subcircuits(netlist)
    text = []
    for line in TOP_LEVEL.read_text().splitlines():
        if not line.lower().startswith(".include"):
            text.append(line)
            continue
        block = TOP_LEVEL.parent / line.split()[1]
        if not subcircuits(block) <= provided:
            text += block.read_text().splitlines()
    return "\n".join(text)


def build_deck(name, header, netlist, pdk_root):
    lines = (ROOT / "tb" / f"{name}.spice").read_text().splitlines()
    top_level = top_level_text(netlist)
    body = []
    for line in lines[1:]:
        body.append(top_level if line.strip() == TOP_INCLUDE else line)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      f".include {Path(pdk_root) / STDCELLS}"] + body) + "\n"
    return text.replace("$ROOT", str(ROOT))


def spice_init(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def log_errors(path):
    """Lines of an ngspice log that void its run."""
    marks = ("error", "timestep too small", "aborted", "fatal")
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    return [line for line in text.splitlines() if any(mark in line.lower() for mark in marks)]


def run_decks(work, names, environment):
    pending = list(names)
    running = {}
    failures = []
    while pending or running:
        while pending and len(running) < PARALLEL:
            name = pending.pop(0)
            folder = work / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(spice_init(environment["pdk_root"]))
            (folder / "run.sp").write_text(build_deck(name, environment["header"],
                                                       environment["netlist"], environment["pdk_root"]))
            log = open(folder / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            running[name] = (process, log, time.monotonic())
        time.sleep(1)
        for name, (process, log, start) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[name]
            errors = log_errors(work / name / "run.log")
            minutes = (time.monotonic() - start) / 60
            print(f"model_characterise: {name} ran {minutes:.1f} min, exit {process.returncode}",
                  file=sys.stderr)
            if process.returncode != 0 or errors:
                failures.append(f"{name}: exit {process.returncode}" + "".join(f"\n  {line}" for line in errors[:5]))
    if failures:
        raise InputError("ngspice failed\n" + "\n".join(failures))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def environment_settings():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_VREFH", "SIGNOFF_VREFL", "SIGNOFF_TEMP", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise InputError(f"environment lacks {' '.join(missing)}")
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "pdk_root": os.environ["PDK_ROOT"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vrefh": float(os.environ["SIGNOFF_VREFH"]),
            "vrefl": float(os.environ["SIGNOFF_VREFL"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except ValueError as error:
        raise InputError(f"corner setting is not a number ({error})")


def measure(work, settings):
    reference = settings["vrefh"] - settings["vrefl"]
    supply = settings["vdd"]
    values = {
        "temperature_k": settings["temp"] + 273.15,
        "vrefh_v": settings["vrefh"],
        "vrefl_v": settings["vrefl"],
    }

    array = read_named(work / "model_array" / "array_wave.txt", required=ARRAY_COLUMNS, min_rows=100)
    for group, share in array_shares(array, supply, reference).items():
        values[f"share_{group}"] = share
    for group, share in dither_shares(array, supply, reference).items():
        values[f"share_{group}"] = share
    values["top_capacitance_f"] = read_top_capacitance(work / "model_array" / "top_capacitance.txt")

    sampler = read_named(work / "model_sampler" / "sampler_wave.txt", required=SAMPLER_COLUMNS, min_rows=100)
    values["sampler_gain"], values["sampler_offset_v"] = sampler_line(held_levels(sampler, supply))

    trip, table = comparator_figures(work / "model_comparator")
    values["comparator_offset_v"] = trip
    values["comparator_noise_v"] = comparator_noise(work / "model_noise")
    values["decision_points"] = len(table)
    for index, (overdrive, delay) in enumerate(table):
        values[f"decision_{index}_overdrive_v"] = overdrive
        values[f"decision_{index}_time_s"] = delay

    check_ranges(values)
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: model_characterise.py OUT.params", file=sys.stderr)
        return 2
    try:
        settings = environment_settings()
        work = settings["folder"] / "characterise"
        run_decks(work, DECKS, settings)
        values = measure(work, settings)
        text = format_parameters(values, settings["corner"])
    except (InputError, ParameterError, OSError) as error:
        print(f"model_characterise: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
