#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py  characteristics table and plots of the datasheet
# ------------------------------------------------------------------------------

import argparse
import csv
import os
import re
import sys
import textwrap
import tomllib

import numpy as np

import linearity
import model_bench
import model_characterise
import spectrum
from waves import InputError, read_named

CORNERS = ["tt_1p20v_27c", "ss_1p08v_m40c", "ff_1p32v_85c"]

BEGIN = ".. begin generated characteristics"
END = ".. end generated characteristics"

# Netlist of each bench's figure. Every analog block is drawn, and every
# bench that holds one simulates its extracted netlist.
SOURCE = {
    "model":            "model, extracted blocks simulated at the corner",
    "agreement":        "model against extracted blocks",
    "adc":              "extracted blocks",
    "current":          "extracted blocks",
    "comparator":       "extracted core",
    "comparator_noise": "extracted core",
    "sampler":          "extracted switches and arrays",
    "switch_tracking":  "extracted switch",
    "dac_settling":     "extracted array",
    "model_cases":      "model, extracted blocks simulated at the corner",
    "dither":           "schematic dither blocks, other blocks extracted",
    "logic":            "RTL",
    "flow":             "routed controller",
}

SAMPLE_RATE_HZ = 1e6


# ------------------------------------------------------------------------------
# Configuration and figures
# ------------------------------------------------------------------------------

def load_rows(config):
    """Every [[spec]] row of a configuration and its included limits, in order."""
    rows = []
    seen = set()

    def visit(path):
        if path in seen:
            raise InputError(f"{path}: included twice")
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise InputError(f"{path}: {error.strerror}")
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"{path}: {error}")
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            visit(name)
        rows.extend(data.get("spec", []))

    visit(config)
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise InputError(f"{config}: a row has no name or figure")
    return rows


def read_values(path):
    """Values of a sign-off run by row, each as (where, value, netlist)."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise InputError(f"{path}: unexpected columns {reader.fieldnames}")
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise InputError(f"{path}: line {number} has no number")
                values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    return values


def corner_of(where):
    match = re.match(r"([a-z]{2}_[0-9a-z]+_[0-9a-z]+c)\b", where)
    if not match or match.group(1) not in CORNERS:
        raise InputError(f"no corner in '{where}'")
    return match.group(1)


def worst(row, values):
    """The worst value of a row: highest under a max, lowest over a min, else largest magnitude."""
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    return max(values, key=abs)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    if "max" in row:
        return f"<= {row['max']:g}{unit}"
    return "reported"


def number_text(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def characteristics(rows, values):
    """Table lines: row, limit, tt, ss, ff, source."""
    table = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"], [])
        cells = []
        for corner in CORNERS:
            at_corner = [value for where, value, _ in found if corner_of(where) == corner]
            if at_corner:
                cells.append(number_text(worst(row, at_corner)))
            elif found or row.get("corners"):
                cells.append("-")
            else:
                cells.append("open")
        bounded = "min" in row or "max" in row
        name = row["name"] + (" (stretch)" if row.get("stretch") and bounded else "")
        if row.get("samples"):
            name += f", {row['samples']} samples"
        if bench not in SOURCE:
            raise InputError(f"row {row['name']}: no source known for bench {bench}")
        table.append([name, limit_text(row)] + cells + [f"{SOURCE[bench]}, bench ``{bench}``"])
    return table


# Rows of the loop table: figure, loop, sign-off row
LOOP_ROWS = [
    ("SNDR from dout (dB)",                      "on",  "sndr"),
    ("SNDR from dout (dB)",                      "off", "sndr_loop_off"),
    ("SNDR from the unrounded sum (dB)",         "on",  "sndr_unrounded"),
    ("SFDR from dout (dB)",                      "on",  "sfdr"),
    ("SFDR from dout (dB)",                      "off", "sfdr_loop_off"),
    ("SFDR from the unrounded sum (dB)",         "on",  "sfdr_unrounded"),
    ("Largest abs(DNL) (LSB)",                   "on",  "dnl"),
    ("Largest abs(DNL) (LSB)",                   "off", "dnl_loop_off"),
    ("Largest abs(INL) (LSB)",                   "on",  "inl"),
    ("Largest abs(INL) (LSB)",                   "off", "inl_loop_off"),
    ("Missing codes",                            "on",  "missing_codes"),
    ("Missing codes",                            "off", "missing_codes_loop_off"),
    ("dout against the unrounded sum (LSB rms)", "on",  "output_rounding"),
]


def loop_table(rows, values):
    """Table lines of the loop comparison: figure, loop, tt, ss, ff."""
    known = {row["name"]: row for row in rows}
    table = []
    for figure, loop, name in LOOP_ROWS:
        if name not in known:
            raise InputError(f"the configuration has no row {name}")
        found = values.get(name, [])
        cells = []
        for corner in CORNERS:
            at_corner = [value for where, value, _ in found if corner_of(where) == corner]
            cells.append(number_text(worst(known[name], at_corner)) if at_corner else "open")
        table.append([figure, loop] + cells)
    return table


# Rows of the current table at the typical corner: figure, sign-off row
CURRENT_ROWS = [
    ("Both arrays, reference (uA)",          "current_arrays"),
    ("Both arrays, gate logic (uA)",         "current_array_logic"),
    ("Comparator core (uA)",                 "current_comparator"),
    ("Injection network, reference (uA)",    "current_injection"),
    ("Both switches (uA)",                   "current_switches"),
    ("Supply plus reference current (uA)",   "current_total"),
    ("Power, reference charge once (uW)",    "power"),
]
TYPICAL = CORNERS[0]


def walden_fom_fj(power_uw, sndr_db, rate_hz=SAMPLE_RATE_HZ):
    """Energy per conversion step, P / (2^ENOB fs), in fJ."""
    if not power_uw > 0 or not rate_hz > 0:
        raise InputError("the figure of merit needs a positive power and rate")
    enob = (sndr_db - 1.76) / 6.02
    return power_uw * 1e-6 / (2 ** enob * rate_hz) * 1e15


def typical_value(values, name):
    found = [value for where, value, _ in values.get(name, []) if corner_of(where) == TYPICAL]
    if len(found) != 1:
        raise InputError(f"row {name} has {len(found)} figures at {TYPICAL}, expected one")
    return found[0]


def current_table(values):
    """Table lines of the current by block at tt, and the figure of merit."""
    table = [[figure, number_text(typical_value(values, name))] for figure, name in CURRENT_ROWS]
    fom = walden_fom_fj(typical_value(values, "power"), typical_value(values, "sndr"))
    table.append(["Walden figure of merit, model SNDR (fJ/step)", f"{fom:.1f}"])
    return table


WEIGHT_GROUPS = ("11", "11a", "11b", "10", "9", "8", "7", "6", "5", "4", "3", "2", "1", "0")


def weight_table(folder):
    """Each array weight in codes, scaled to the injected step, at every corner."""
    figures = {}
    for corner in CORNERS:
        params = read_params(os.path.join(folder, "spec", "model", corner, "model.params"))
        try:
            figures[corner] = model_bench.parse_figures("\n".join(model_bench.array_weight_lines(params)))
        except model_bench.BenchError as error:
            raise InputError(f"{corner}: {error}")
    table = []
    for group in WEIGHT_GROUPS:
        design = sum(model_bench.GROUP_UNITS[part] for part in ("11a", "11b")) if group == "11" \
            else model_bench.GROUP_UNITS[group]
        name = "W0" if group == "11" else f"W0, {design}-unit part" if group.startswith("11") \
            else f"W{11 - int(group)}"
        table.append([name, str(design)] + [f"{figures[corner][f'array_weight_{group}_codes']:.3f}"
                                            for corner in CORNERS])
    table.append(["Injected step (array units)", str(model_bench.INJECTION_UNITS)]
                 + [f"{figures[corner]['injected_step_units']:.3f}" for corner in CORNERS])
    return table


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

# Figures that have no row are read from the logs that a run leaves in its
# bench's folder: the command's output, or the deck's and its script's.
BENCH_LOGS = ("command.log", "post.log", "run.log")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def bench_folder(run_folders, bench, corner):
    """The one folder of a bench at a corner among the run folders."""
    found = [os.path.join(folder, "spec", bench, corner) for folder in run_folders]
    found = [folder for folder in found if os.path.isdir(folder)]
    if not found:
        raise InputError(f"no run of bench {bench} at {corner} in {', '.join(run_folders)}")
    if len(found) > 1:
        raise InputError(f"bench {bench} at {corner} ran in more than one folder: {', '.join(found)}")
    return found[0]


def bench_figures(folder, names):
    """Each named figure, printed exactly once in the logs of a bench's run."""
    logs = [os.path.join(folder, name) for name in BENCH_LOGS if os.path.isfile(os.path.join(folder, name))]
    if not logs:
        raise InputError(f"{folder}: no {', '.join(BENCH_LOGS)}")
    wanted = set(names)
    printed = {name: [] for name in names}
    for log in logs:
        try:
            with open(log, errors="replace") as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise InputError(f"{log}: {error.strerror}")
        for number, line in enumerate(lines, start=1):
            match = FIGURE.match(line)
            if match and match.group(1) in wanted:
                printed[match.group(1)].append((log, number, match.group(2)))

    figures = {}
    for name in names:
        if len(printed[name]) != 1:
            raise InputError(f"{folder}: {name} printed {len(printed[name])} times, expected once")
        log, number, text = printed[name][0]
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{log}: line {number}: {name} is '{text}', not a number")
        if not np.isfinite(value):
            raise InputError(f"{log}: line {number}: {name} is not finite")
        figures[name] = value
    return figures


def corner_figures(run_folders, bench, names):
    return {corner: bench_figures(bench_folder(run_folders, bench, corner), names) for corner in CORNERS}


# ------------------------------------------------------------------------------
# Linearity, dither and start-up tables
# ------------------------------------------------------------------------------

# Rows of the linearity table: figure, weights, figure of bench model
CALIBRATED = "frozen after calibration"
DESIGN = "design (loop off)"
LINEARITY_ROWS = [
    ("Code density, largest abs(DNL) (LSB)", "loop running", "dnl_lsb"),
    ("Code density, largest abs(INL) (LSB)", "loop running", "inl_lsb"),
    ("Code density, missing codes",          "loop running", "missing_codes"),
    ("Code density, largest abs(DNL) (LSB)", CALIBRATED,     "dnl_frozen_lsb"),
    ("Code density, largest abs(INL) (LSB)", CALIBRATED,     "inl_frozen_lsb"),
    ("Code density, missing codes",          CALIBRATED,     "missing_codes_frozen"),
    ("Code density, largest abs(DNL) (LSB)", DESIGN,         "dnl_off_lsb"),
    ("Code density, largest abs(INL) (LSB)", DESIGN,         "inl_off_lsb"),
    ("Code density, missing codes",          DESIGN,         "missing_codes_off"),
    ("Static sweep, largest abs(INL) (LSB)", CALIBRATED,     "static_inl_lsb"),
    ("Static sweep, largest abs(DNL) (LSB)", CALIBRATED,     "static_dnl_lsb"),
    ("Static sweep, input levels",           CALIBRATED,     "static_levels"),
    ("Static sweep, largest abs(INL) (LSB)", DESIGN,         "static_inl_off_lsb"),
    ("Static sweep, largest abs(DNL) (LSB)", DESIGN,         "static_dnl_off_lsb"),
    ("Static sweep, input levels",           DESIGN,         "static_levels_off"),
]


def linearity_table(run_folders):
    """Table lines of the code-density and static linearity: figure, weights, tt, ss, ff."""
    figures = corner_figures(run_folders, "model", [name for _, _, name in LINEARITY_ROWS])
    return [[figure, weights] + [number_text(figures[corner][name]) for corner in CORNERS]
            for figure, weights, name in LINEARITY_ROWS]


DITHER_LEVELS = range(1, 8)
DITHER_ROWS = [(f"Shift at level {level}, {side.upper()} side (codes)", f"shift_{side}_{level}_codes")
               for level in DITHER_LEVELS for side in ("p", "n")] + [
    ("Span of the shift (codes)",                     "span_codes"),
    ("Largest step between levels (codes)",           "largest_step_codes"),
    ("Settling error at the end of tracking (codes)", "settle_error_codes"),
    ("Current when idle (nA)",                        "idle_current_na"),
    ("Largest oxide voltage (V)",                     "oxide_max_v"),
    ("Largest channel voltage (V)",                   "channel_max_v"),
]


def dither_table(run_folders):
    """Table lines of the dither block at each corner: figure, tt, ss, ff."""
    figures = corner_figures(run_folders, "dither", [name for _, name in DITHER_ROWS])
    return [[figure] + [number_text(figures[corner][name]) for corner in CORNERS]
            for figure, name in DITHER_ROWS]


# Held levels of the start-up grid, each run with the injected step at S and
# 2 codes above and below
STARTUP_LEVELS = [("m0p8", "-0.8"), ("m0p6", "-0.6"), ("m0p4", "-0.4"), ("m0p2", "-0.2"), ("0", "0"),
                  ("p0p2", "+0.2"), ("p0p4", "+0.4"), ("p0p6", "+0.6"), ("p0p8", "+0.8")]
STARTUP_STEPS = ("s_exact", "s_plus2", "s_minus2")
STARTUP_FIGURES = ("phase_samples", "worst_lsb", "cal_short", "refused_patterns")

# The phase must finish within 2^16 samples and leave every weight within
# 0.5 code of its true value
PHASE_SAMPLES_LIMIT = 2 ** 16
WEIGHT_ERROR_LIMIT = 0.5


def startup_case(stem, step):
    return f"startup_held_{stem}_{step}"


def startup_table(run_folders):
    """Table lines of the start-up phase on the held grid, each level the worst
    of its three steps: level, corner, phase samples, weight error, left short,
    refused patterns; and the cases over the limits."""
    names = [f"{startup_case(stem, step)}_{figure}"
             for stem, _ in STARTUP_LEVELS for step in STARTUP_STEPS for figure in STARTUP_FIGURES]
    figures = corner_figures(run_folders, "model_cases", names)

    table = []
    over = []
    for corner in CORNERS:
        for stem, volts in STARTUP_LEVELS:
            cases = []
            for step in STARTUP_STEPS:
                case = startup_case(stem, step)
                phase, error, short, refused = (figures[corner][f"{case}_{figure}"] for figure in STARTUP_FIGURES)
                if short not in (0, 1):
                    raise InputError(f"{corner}: {case}_cal_short is {short:g}, not 0 or 1")
                cases.append((phase, error, short, refused))
                if phase > PHASE_SAMPLES_LIMIT or abs(error) > WEIGHT_ERROR_LIMIT:
                    note = ", left short" if short else ""
                    over.append(f"``{case}`` at {corner[:2]} ({number_text(phase)} samples, "
                                f"{number_text(error)} code{note})")
            table.append([volts, corner[:2],
                          number_text(max(case[0] for case in cases)),
                          number_text(max((case[1] for case in cases), key=abs)),
                          "yes" if any(case[2] for case in cases) else "no",
                          number_text(max(case[3] for case in cases))])

    if over:
        listed = ", ".join(over[:-1]) + (" and " if len(over) > 1 else "") + over[-1]
        notes = f"The cases over {PHASE_SAMPLES_LIMIT} phase samples or {WEIGHT_ERROR_LIMIT} code are {listed}."
    else:
        notes = (f"Every case finishes the phase within {PHASE_SAMPLES_LIMIT} samples and leaves every "
                 f"weight within {WEIGHT_ERROR_LIMIT} code.")
    return table, textwrap.wrap(notes, 80, break_on_hyphens=False)


def list_table(header, table, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for record in [header] + table:
        # A lone dash would open a bullet list in its cell
        cells = ["\\-" if cell == "-" else cell for cell in record]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines


def rst_table(table, run, loops=None, weights=None, currents=None, linearity=None, dither=None, startup=None):
    lines = [BEGIN, "", f".. Generated by scripts/datasheet.py from {run}. Do not edit by hand.", ""]
    lines += list_table(["Row", "Limit", "tt", "ss", "ff", "Source"], table, "26 12 10 10 10 32")
    startup_rows, startup_notes = startup if startup is not None else (None, [])
    extra = [
        (loops, [
            "The table below sets the calibrated converter (loop on) beside the same model",
            "with its loop off from reset, which keeps the design weights. The spectra are the",
            "worst of four seeds. DNL and INL come from a code-density test of the unrounded",
            "sum on one ramp of 2^18 samples at seed 1, in bins one step of the converter",
            "wide (one code with design weights), and INL is read against the best-fit line.",
            f"All figures come from the model in {run}.",
        ], ["Figure", "Loop", "tt", "ss", "ff"], "40 10 12 12 12"),
        (linearity, [
            "The table below gives the linearity of the unrounded sum at each corner. All",
            f"figures come from the model, in the bench ``model`` of {run}. The code-density",
            "figures come from a ramp of 2^18 samples at seed 1 with noise on, run with the",
            "loop running through the ramp, with the weights frozen after calibration, and",
            "with the loop off from reset (design weights). The static figures come from a",
            "sweep of the levels given, one conversion a level with noise off, on the weights",
            "frozen after calibration or on the design weights. Static INL is the distance of",
            "each output value from the best-fit line at the centre of the inputs that give",
            "it, and static DNL is the width of the inputs of each code against their mean.",
        ], ["Figure", "Weights", "tt", "ss", "ff"], "40 22 10 10 10"),
        (weights, [
            "The table below gives each weight of the extracted array in codes, scaled to the",
            "injected step as the loop finds it, with the injected step in mean array units,",
            f"from the parameters that the model bench simulated at each corner in {run}.",
        ], ["Weight", "Design", "tt", "ss", "ff"], "30 12 14 14 14"),
        (currents, [
            "The table below breaks the current at tt down by block, from the bench",
            f"``current`` in {run}, with the figure of merit from its power and the model's",
            "SNDR at tt. Both conversions of a sample are counted in the power.",
        ], ["Block", "tt"], "50 20"),
        (dither, [
            "The table below gives the shift of the held value at each level of sar_dither,",
            "with the rest of its bench's figures, at each corner. The figures come from the",
            f"bench ``dither`` in {run} ({SOURCE['dither']}).",
        ], ["Figure", "tt", "ss", "ff"], "46 12 12 12"),
        (startup_rows, [
            "The table below gives the start-up phase from reset on held inputs over +-0.8 V",
            "at each corner. Each line is the worst of three runs, with the injected step at S",
            "and 2 codes above and below: the most phase samples, the largest weight error at",
            "the end, whether a weight was left short and the most refused patterns. The",
            f"figures come from the model, in the bench ``model_cases`` of {run}.",
        ], ["Held input (V)", "Corner", "Phase samples", "Weight error (LSB)", "Left short",
            "Refused patterns"], "14 10 16 18 12 16", startup_notes),
    ]
    for rows, intro, header, widths, *after in extra:
        if rows is not None:
            lines += [""] + intro + [""] + list_table(header, rows, widths)
            if after and after[0]:
                lines += [""] + after[0]
    lines += ["", END]
    return "\n".join(lines)


def replace_section(text, section):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise InputError("the datasheet needs exactly one pair of generated-section markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + section + tail


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

TONE_BIN = 401
RECORD_LENGTH = 8192
SEEDS = (1, 2, 3, 4)


def read_params(path):
    """Parameter file of the model, read as the characterisation writes it."""
    try:
        return model_characterise.read_parameters(path)
    except model_characterise.ParameterError as error:
        raise InputError(str(error))


def decision_table(params):
    """Overdrive (V) and decision time (s) of the characterised comparator."""
    if "decision_points" not in params:
        raise InputError("no decision_points in the parameters")
    count = int(params["decision_points"])
    try:
        overdrive = np.array([params[f"decision_{k}_overdrive_v"] for k in range(count)])
        time = np.array([params[f"decision_{k}_time_s"] for k in range(count)])
    except KeyError as error:
        raise InputError(f"decision table: no {error.args[0]}")
    return overdrive, time


def worst_record(folder):
    """Seed, SNDR and codes of the seed with the lowest SNDR in a model run folder."""
    records = []
    for seed in SEEDS:
        path = os.path.join(folder, f"codes_seed{seed}.txt")
        try:
            codes, _ = linearity.read_record(path, RECORD_LENGTH)
            sndr = spectrum.analyse(codes, TONE_BIN)["sndr_db"]
        except (linearity.LinearityError, spectrum.SpectrumError) as error:
            raise InputError(str(error))
        records.append((sndr, seed, codes))
    sndr, seed, codes = min(records, key=lambda record: record[0])
    return seed, sndr, codes


def worst_corner(values, row="sndr", lowest=True):
    """Corner with the lowest (or highest) figure of a row."""
    found = [(value, corner_of(where)) for where, value, _ in values.get(row, [])]
    if not found:
        raise InputError(f"the run holds no {row} figure")
    return min(found)[1] if lowest else max(found)[1]


DENSITY_SEED = 1
RAMP_LENGTH = 2 ** 18


def density_curves(folder):
    """Code-density figures of the calibrated ramp and of the loop-off ramp."""
    curves = {}
    for loop, stem in (("on", "density"), ("off", "density_off")):
        path = os.path.join(folder, f"{stem}_seed{DENSITY_SEED}.txt")
        try:
            dout, total = linearity.read_record(path, RAMP_LENGTH)
            curves[loop] = linearity.analyse(dout, total)
        except linearity.LinearityError as error:
            raise InputError(str(error))
    return curves


STATIC_SEED = 1


def static_curves(folder):
    """Static-sweep figures with the weights frozen after calibration and with design weights."""
    curves = {}
    for loop, stem in (("on", "static"), ("off", "static_off")):
        path = os.path.join(folder, f"{stem}_seed{STATIC_SEED}.txt")
        try:
            levels, _, total = linearity.read_static_record(path)
            curves[loop] = linearity.static_analyse(levels, total, limit=linearity.SPAN)
        except linearity.LinearityError as error:
            raise InputError(str(error))
    return curves


def static_plot(folder, out, run):
    """Static INL at tt, calibrated and with design weights."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = static_curves(os.path.join(folder, "spec", "model", TYPICAL))
    labels = {"on": "calibrated, weights frozen", "off": "design weights (loop off)"}
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for panel, loop in zip(axes, ("on", "off")):
        curve = curves[loop]
        wide = curve["width"] * curve["gain"] >= 0.5 * curve["step"]
        panel.plot(curve["values"][wide], curve["inl"][wide], linewidth=0.5)
        panel.plot(curve["values"][~wide], curve["inl"][~wide], ".", markersize=1.5, color="0.6")
        panel.set_ylabel("INL (LSB)")
        panel.set_title(f"{labels[loop]}: largest {curve['inl_max']:.2f} LSB, "
                        f"slivers (grey) {curve['inl_all_max']:.2f} LSB", fontsize="medium")
        panel.grid(alpha=0.3)
    axes[-1].set_xlabel("Output value (codes)")
    figure.suptitle(f"Model, {TYPICAL}, seed {STATIC_SEED}: static sweep of {curves['on']['levels']} levels")
    figure.tight_layout()
    path = os.path.join(out, "datasheet_static_inl.png")
    save(figure, path, run)
    plt.close(figure)
    return path


def save(figure, path, run):
    figure.savefig(path, dpi=100, metadata={"Comment": f"Generated by scripts/datasheet.py from {run}"})


def plots_command(arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = arguments.run_folder
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    corner = worst_corner(values)
    model_folder = os.path.join(folder, "spec", "model", corner)
    seed, sndr, codes = worst_record(model_folder)

    # Spectrum of the worst record
    power = spectrum.one_sided_power(codes)
    decibels = 10 * np.log10(np.maximum(power / power[TONE_BIN], 1e-20))
    frequency = np.arange(power.size) / RECORD_LENGTH * 1e3
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(frequency[1:], decibels[1:], linewidth=0.6)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Model, {corner}, seed {seed}: SNDR {sndr:.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, os.path.join(arguments.out, "datasheet_spectrum.png"), arguments.run)
    plt.close(figure)

    # Weight convergence of the same seed
    trace = read_named(os.path.join(model_folder, f"trace_seed{seed}.txt"),
                       required=["sample"] + [f"weight_error_{k}" for k in range(12)])
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for step in range(7):
        axes.plot(trace["sample"] / 1e3, trace[f"weight_error_{step}"], linewidth=0.8, label=f"W{step}")
    axes.axhline(0.5, color="grey", linewidth=0.6, linestyle="--")
    axes.axhline(-0.5, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("Samples (thousands)")
    axes.set_ylabel("Weight error (codes)")
    axes.set_title(f"Model, {corner}, seed {seed}: -1 dBFS tone, S = 32")
    axes.legend(ncol=4, fontsize="small")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, os.path.join(arguments.out, "datasheet_weights.png"), arguments.run)
    plt.close(figure)

    # Decision time against overdrive at each corner
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for name in CORNERS:
        overdrive, time = decision_table(read_params(os.path.join(folder, "spec", "model", name, "model.params")))
        axes.semilogx(overdrive * 1e3, time * 1e9, marker="o", markersize=3, label=name)
    axes.set_xlabel("Overdrive at the comparator inputs (mV)")
    axes.set_ylabel("Decision time (ns)")
    axes.set_title("Extracted core, characterised by the model bench")
    axes.legend(fontsize="small")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    save(figure, os.path.join(arguments.out, "datasheet_decision_time.png"), arguments.run)
    plt.close(figure)

    # DNL and INL, calibrated and with design weights, at the corner of the largest INL
    corner = worst_corner(values, "inl", lowest=False)
    curves = density_curves(os.path.join(folder, "spec", "model", corner))
    labels = {"on": "calibrated", "off": "design weights (loop off)"}
    for kind, codes, name in (("dnl", "codes", "DNL"), ("inl", "transition_codes", "INL")):
        figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
        for panel, loop in zip(axes, ("on", "off")):
            curve = curves[loop]
            panel.plot(curve[codes], curve[kind], linewidth=0.5)
            panel.set_ylabel(f"{name} (LSB)")
            panel.set_title(f"{labels[loop]}: largest {curve[kind + '_max']:.2f} LSB", fontsize="medium")
            panel.grid(alpha=0.3)
        axes[-1].set_xlabel("Code")
        figure.suptitle(f"Model, {corner}, seed {DENSITY_SEED}: ramp of {RAMP_LENGTH} samples")
        figure.tight_layout()
        save(figure, os.path.join(arguments.out, f"datasheet_{kind}.png"), arguments.run)
        plt.close(figure)

    # Static INL at tt
    static_plot(folder, arguments.out, arguments.run)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def table_command(arguments):
    rows, values = [], {}
    for config, run_folder in zip(arguments.config, arguments.run_folder):
        rows += load_rows(config)
        for name, found in read_values(os.path.join(run_folder, "spec", "values.csv")).items():
            values.setdefault(name, []).extend(found)
    adc_folder = arguments.run_folder[arguments.config.index(arguments.model_config)]
    section = rst_table(characteristics(rows, values), arguments.run, loop_table(rows, values),
                        weight_table(adc_folder), current_table(values),
                        linearity_table(arguments.run_folder), dither_table(arguments.run_folder),
                        startup_table(arguments.run_folder))
    try:
        with open(arguments.datasheet) as handle:
            text = handle.read()
    except OSError as error:
        raise InputError(f"{arguments.datasheet}: {error.strerror}")
    with open(arguments.datasheet, "w") as handle:
        handle.write(replace_section(text, section))


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table")
    table.add_argument("--config", action="append", required=True)
    table.add_argument("--run-folder", action="append", required=True)
    table.add_argument("--run", required=True)
    table.add_argument("--model-config", default="signoff/sar_adc.toml")
    table.add_argument("datasheet")
    plots = commands.add_parser("plots")
    plots.add_argument("--run-folder", required=True)
    plots.add_argument("--run", required=True)
    plots.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    if arguments.command == "table" and len(arguments.config) != len(arguments.run_folder):
        parser.error("one --run-folder for each --config")
    if arguments.command == "table" and arguments.model_config not in arguments.config:
        parser.error("--model-config must be one of the --config files")
    try:
        if arguments.command == "table":
            table_command(arguments)
        else:
            plots_command(arguments)
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
