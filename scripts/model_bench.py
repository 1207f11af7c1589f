#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  converter model at fixed seeds, and its review cases
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import linearity
import model_characterise
import spectrum

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "model_tb"
SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "sar_adc_model.sv", ROOT / "tb" / "model_tb.sv"]
CHARACTERISE = ROOT / "scripts" / "model_characterise.py"

SEEDS = (1, 2, 3, 4)
REVIEW_SEED = 1
DENSITY_SEED = 1
TONE_BIN = 401
RECORD_LENGTH = 8192
RAMP_LENGTH = 2 ** 18
STATIC_LEVELS = 8192
PARALLEL = 2

# Code-density ramps with the loop running, with the weights frozen after the
# calibration, and with design weights from reset; static sweeps with the
# calibrated weights frozen and with design weights. Each maps to its suffix.
DENSITY_LOOPS = {"on": "", "frozen": "_frozen", "off": "_off"}
STATIC_LOOPS = {"on": "", "off": "_off"}

# The held grid from -0.8 to +0.8 V finishes the phase within 2^16 samples
GRID_STEMS = tuple(f"startup_held_{level}" for level in (
    "m0p8", "m0p6", "m0p4", "m0p2", "0", "p0p2", "p0p4", "p0p6", "p0p8"))

STARTUP_STEMS = (
    "r11_constant", "r11_two_level", "r12_sine_100hz", "r12_ramp", "r12_constant_midscale",
    *GRID_STEMS, "startup_held_m0p85", "startup_held_p0p02", "startup_held_p0p85",
    "startup_held_m0p9_s32", "startup_held_p0p9_s32",
)

# Spectral figures of each record, from dout and from the unrounded sum, with
# the loop on and off; the first pair keeps the names of the sign-off rows
SPECTRA = {
    "":         ("on", 0),
    "_sum":     ("on", 1),
    "_off":     ("off", 0),
    "_off_sum": ("off", 1),
}

REVIEW_CASES = ["r5", "r6_plus2", "r6_minus2", "r10", "r1_offset_plus", "r1_offset_minus"] + [
    f"{stem}_{step}" for stem in STARTUP_STEMS for step in ("s_exact", "s_plus2", "s_minus2")
]

# The range cases count conversions at an end code; the others print a worst error
CASE_FIGURE = {"r1_offset_plus": "end_code_conversions", "r1_offset_minus": "end_code_conversions"}

# The start-up cases also print whether a weight was left short, the fewest
# updates that any of W0 to W6 had, the length of the phase and the placed
# patterns that the bounds refused
STARTUP_FIGURES = ("cal_short", "fewest_updates", "phase_samples", "refused_patterns")

STARTUP_PREFIXES = ("r11_", "r12_", "startup_")

# Known misses, kept in as listed misses. The drawn arrays put about 93 fF of
# wiring between each top plate and vss, which raises the code of a
# full-scale input, so +-0.89 V with a 27 mV comparator offset reaches an end
# code at tt and ff (R1).
LISTED_MISSES = {"r1_offset_plus", "r1_offset_minus"}

# R10 sizes the reconstruction constant, which corrects the digital
# reconstruction of an array of design ratios. On a simulated array the mean
# error also holds the array's own offset (the sampling pattern balances to
# about 0.15 unit), which the offset row reports, so R10 runs on the design
# estimate of the parameters.
DESIGN_PARAMS = ROOT / "model" / "design.params"
CASE_PARAMS = {"r10": DESIGN_PARAMS}

# Units of each array group and of the injection pair that sets S = 32
GROUP_UNITS = {"11a": 354, "11b": 149, "10": 274, "9": 149, "8": 81, "7": 44, "6": 24,
               "5": 13, "4": 7, "3": 4, "2": 2, "1": 1, "0": 1}
INJECTION_UNITS = 32

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def parse_figures(text, required=()):
    """Every 'name = number' line of a run; a required name left out fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name}: '{value}' is not a number")
        if not math.isfinite(number):
            raise BenchError(f"{name}: {value} is not finite")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        figures[name] = number
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return figures


def array_weight_lines(values):
    """Each group's weight in codes scaled to the injected step, as the loop should find it"""
    try:
        step = values["share_x"] + values["share_y"]
        shares = {group: values[f"share_{group}"] for group in GROUP_UNITS}
    except KeyError as error:
        raise BenchError(f"parameters lack {error.args[0]}")
    if any(not values[key] > 0 for key in ("share_x", "share_y")) or any(not share > 0 for share in shares.values()):
        raise BenchError("every injection and array share must be positive")
    lines = [f"array_weight_{group}_codes = {INJECTION_UNITS * share / step:.4f}"
             for group, share in shares.items()]
    msb = INJECTION_UNITS * (shares["11a"] + shares["11b"]) / step
    lines.append(f"array_weight_11_codes = {msb:.4f}")
    unit = sum(shares.values()) / sum(GROUP_UNITS.values())
    lines.append(f"injected_step_units = {step / unit:.4f}")
    return lines


def worst(values, lowest):
    """Lowest or highest of the per-seed figures."""
    if not values:
        raise BenchError("no figures to pick from")
    return min(values) if lowest else max(values)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def check_binary(binary):
    if not binary.is_file():
        raise BenchError(f"{binary} is missing, build it with make model")
    built = binary.stat().st_mtime
    stale = [source.name for source in SOURCES if source.stat().st_mtime > built]
    if stale:
        raise BenchError(f"{binary} is older than {', '.join(stale)}, rebuild it with make model")


def run_model(binary, params, work, name, arguments):
    """One model run; its output is kept in WORK/NAME.log."""
    command = [str(binary), f"+params={params}", *arguments]
    result = subprocess.run(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-5:])
        raise BenchError(f"{name}: the model exited with {result.returncode}\n{tail}")
    return result.stdout


def characterise(work):
    params = work / "model.params"
    if params.exists():
        params.unlink()
    result = subprocess.run([sys.executable, str(CHARACTERISE), str(params)], cwd=work)
    if result.returncode != 0:
        raise BenchError(f"model_characterise.py exited with {result.returncode}")
    if not params.is_file():
        raise BenchError(f"model_characterise.py wrote no {params}")
    return params


def record_file(work, stem):
    path = work / f"{stem}.txt"
    if path.exists():
        path.unlink()
    return path


def read_record(path, length):
    try:
        return linearity.read_record(path, length)
    except linearity.LinearityError as error:
        raise BenchError(str(error))


def record_spectra(path, seed):
    """SNDR and SFDR of dout and of the unrounded sum of one sndr record"""
    dout, total = read_record(path, RECORD_LENGTH)
    figures = []
    for values in (dout, total):
        try:
            result = spectrum.analyse(values, TONE_BIN)
        except spectrum.SpectrumError as error:
            raise BenchError(f"seed {seed}, {path.name}: {error}")
        figures.append((result["sndr_db"], result["sfdr_db"]))
    return figures


def static_lines(path, suffix):
    """Transfer INL and DNL of one static sweep within the inner span"""
    try:
        levels, _, sums = linearity.read_static_record(path, STATIC_LEVELS)
        figures = linearity.static_analyse(levels, sums, limit=linearity.SPAN)
    except linearity.SpanError as error:
        raise linearity.SpanError(f"{path.name}: {error}")
    except linearity.LinearityError as error:
        raise BenchError(f"{path.name}: {error}")
    return linearity.static_figure_lines(figures, suffix)


def density_lines(path, suffix):
    """Code-density figures of one ramp record"""
    dout, total = read_record(path, RAMP_LENGTH)
    try:
        figures = linearity.analyse(dout, total)
    except linearity.LinearityError as error:
        raise BenchError(f"{path.name}: {error}")
    return linearity.figure_lines(figures, suffix)


def seeds_bench(binary, params, work, seeds=SEEDS, density_seed=DENSITY_SEED):
    """Figure lines of the seeds and their worst, and the code-density runs of one seed"""
    runs = {}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        def submit(key, name, arguments):
            runs[key] = pool.submit(run_model, binary, params, work, name, arguments)

        # Longest first
        for loop in DENSITY_LOOPS:
            stem = f"density{DENSITY_LOOPS[loop]}_seed{density_seed}"
            submit(("density", loop), stem, ["+case=density", f"+seed={density_seed}", f"+loop={loop}",
                                            f"+codes={record_file(work, stem)}"])
        for loop in STATIC_LOOPS:
            stem = f"static{STATIC_LOOPS[loop]}_seed{density_seed}"
            submit(("static", loop), stem, ["+case=static", f"+seed={density_seed}", f"+loop={loop}",
                                           f"+codes={record_file(work, stem)}"])
        for seed in seeds:
            submit(("sndr", "on", seed), f"sndr_seed{seed}",
                   ["+case=sndr", f"+seed={seed}", f"+codes={record_file(work, f'codes_seed{seed}')}"])
            submit(("weights", seed), f"weights_seed{seed}",
                   ["+case=weights", f"+seed={seed}", f"+trace=trace_seed{seed}.txt"])
            submit(("sndr", "off", seed), f"sndr_off_seed{seed}",
                   ["+case=sndr", f"+seed={seed}", "+loop=off",
                    f"+codes={record_file(work, f'codes_off_seed{seed}')}"])
        texts = {key: run.result() for key, run in runs.items()}

    # Spectra and weights of every seed
    figures = {}
    for seed in seeds:
        spectra = {}
        for loop in ("on", "off"):
            parse_figures(texts[("sndr", loop, seed)], ("record_samples", "over_range_samples"))
            stem = f"codes{'_off' if loop == 'off' else ''}_seed{seed}"
            spectra[loop] = record_spectra(work / f"{stem}.txt", seed)
        for suffix, (loop, column) in SPECTRA.items():
            figures[f"sndr{suffix}_db", seed], figures[f"sfdr{suffix}_db", seed] = spectra[loop][column]
        figures["weight_error_lsb", seed] = parse_figures(texts[("weights", seed)],
                                                          ("weight_error_lsb",))["weight_error_lsb"]

    names = [f"{kind}{suffix}_db" for suffix in SPECTRA for kind in ("sndr", "sfdr")] + ["weight_error_lsb"]
    lines = []
    for seed in seeds:
        for name in names:
            digits = 4 if name == "weight_error_lsb" else 3
            lines.append(f"{name}_seed{seed} = {figures[name, seed]:.{digits}f}")
    for name in names:
        digits = 4 if name == "weight_error_lsb" else 3
        value = worst([figures[name, seed] for seed in seeds], lowest=name != "weight_error_lsb")
        lines.append(f"{name} = {value:.{digits}f}")

    # Code density and static sweep at one seed
    for loop, suffix in DENSITY_LOOPS.items():
        parse_figures(texts[("density", loop)], ("ramp_samples", "over_range_samples"))
        lines += density_lines(work / f"density{suffix}_seed{density_seed}.txt", suffix)
    # A converter that never reaches the span (a planted fault) leaves its
    # static rows without a figure, which fails them, and keeps the others
    for loop, suffix in STATIC_LOOPS.items():
        parse_figures(texts[("static", loop)], ("static_levels", "over_range_samples"))
        try:
            lines += static_lines(work / f"static{suffix}_seed{density_seed}.txt", suffix)
        except linearity.SpanError as error:
            print(f"model_bench: static sweep{suffix}: {error}", file=sys.stderr)
    return lines


def review_case(binary, params, work, name):
    """Figure of one review case and whether the run counted it a miss"""
    params = CASE_PARAMS.get(name, params)
    text = run_model(binary, params, work, name, [f"+case={name}", f"+seed={REVIEW_SEED}"])
    figure = f"{name}_{CASE_FIGURE.get(name, 'worst_lsb')}"
    extra = [f"{name}_{field}" for field in STARTUP_FIGURES] if name.startswith(STARTUP_PREFIXES) else []
    figures = parse_figures(text, (figure, "misses", *extra))
    return figure, figures[figure], figures["misses"] > 0, {key: figures[key] for key in extra}


def cases_bench(binary, params, work, cases=REVIEW_CASES, listed=LISTED_MISSES):
    """Figure lines of the review cases, and a line on each miss"""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        runs = {name: pool.submit(review_case, binary, params, work, name) for name in cases}
        results = {name: run.result() for name, run in runs.items()}

    lines = []
    for figure, value, _, extra in results.values():
        lines.append(f"{figure} = {value:.4f}")
        lines.extend(f"{key} = {number:g}" for key, number in extra.items())
    details = []
    failures = 0
    listed_misses = 0
    for name, (figure, value, missed, _) in results.items():
        if missed and name in listed:
            listed_misses += 1
            details.append(f"listed_miss {figure} = {value:.4f}")
        elif missed:
            failures += 1
            details.append(f"FAIL {figure} = {value:.4f}")
        elif name in listed:
            details.append(f"listed case {name} is now within its limit")
    lines.append(f"failures = {failures}")
    lines.append(f"listed_misses = {listed_misses}")
    return lines, details


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="converter model at fixed seeds")
    parser.add_argument("--params", help="parameter file; without it the blocks are characterised first")
    parser.add_argument("--cases", action="store_true", help="run the review cases at one seed")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        check_binary(BINARY)
        if args.params:
            params = Path(args.params).resolve()
            if not params.is_file():
                raise BenchError(f"{params}: no such parameter file")
        else:
            params = characterise(work)

        if args.cases:
            lines, details = cases_bench(BINARY, params, work)
            for line in details:
                print(line, file=sys.stderr)
        else:
            values = model_characterise.read_parameters(params)
            lines = array_weight_lines(values) + seeds_bench(BINARY, params, work)
    except model_characterise.ParameterError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
