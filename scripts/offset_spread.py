#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset_spread.py  comparator offset spread by device group
# ------------------------------------------------------------------------------
"""python3 scripts/offset_spread.py run [--samples N]   runs the comparator bench for each case
python3 scripts/offset_spread.py report              prints the spread of each case
python3 scripts/offset_spread.py latch               moves each latch size by the kit's draw"""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = Path("build/offset_spread")
CONFIG = Path("signoff/sar_adc.toml")
CORE_CONFIG = Path("signoff/sar_core.toml")
SCHEMATIC = Path("ip/sar_core.spice")
EXTRACTED = Path("build/extracted/sar_core.spice")
CORNER = "tt_1p20v_27c"
BENCH = "comparator"
FIGURE = "offset_mv"
SAMPLES = 32
JOBS = 3
CONFIDENCE = 0.95
ROW_SAMPLES = 8     # samples of the offset_sigma row

# Device groups of sar_core, told apart by the nets on their terminals so that
# the schematic and Magic's netlist are split the same way.
GROUPS = {
    "pair":        "input pair",
    "latch":       "latch and its tail",
    "integration": "integration capacitors",
    "injection":   "injection capacitors and their drivers",
    "preamp":      "preamplifier tail and reset, clock inverters",
    "output":      "output latch and inverter",
}

LATCH_NETS = {"outp", "outn", "top"}
OUTPUT_NETS = {"q", "qb", "q_a", "qb_a", "comp"}
PREAMP_NETS = {"dn", "dp", "tail", "clkb", "clki"}
BOTTOM_NETS = {"bot_px", "bot_py", "bot_nx", "bot_ny"}
INPUT_NETS = {"inp", "inn"}

# every case runs the row's own configuration, or a copy whose sar_core has
# mismatch on one group alone
CASES = {"schematic": "whole core, schematic", "extracted": "whole core, extracted"}
CASES.update({group: f"{words}, extracted" for group, words in GROUPS.items()})


class SpreadError(Exception):
    pass


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def lower_gamma_ratio(shape, x):
    """Regularised lower incomplete gamma function P(shape, x)."""
    if x <= 0:
        return 0.0
    log_front = shape * math.log(x) - x - math.lgamma(shape)
    if x < shape + 1:
        term = total = 1.0 / shape
        denominator = shape
        for _ in range(1000):
            denominator += 1
            term *= x / denominator
            total += term
            if abs(term) < abs(total) * 1e-15:
                return total * math.exp(log_front)
        raise SpreadError("gamma series did not converge")

    # continued fraction for the upper tail (modified Lentz)
    tiny = 1e-300
    b = x + 1 - shape
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for step in range(1, 1000):
        a = -step * (step - shape)
        b += 2
        d = a * d + b
        d = tiny if abs(d) < tiny else d
        c = b + a / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        fraction *= d * c
        if abs(d * c - 1) < 1e-15:
            return 1 - math.exp(log_front) * fraction
    raise SpreadError("gamma continued fraction did not converge")


def chi_square_quantile(probability, freedom):
    if not 0 < probability < 1 or freedom < 1:
        raise SpreadError(f"no chi-square quantile for p {probability}, {freedom} degrees")
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
    for _ in range(200):
        middle = (low + high) / 2
        if lower_gamma_ratio(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def beta_ratio(a, b, x):
    """Regularised incomplete beta function I_x(a, b)."""
    if x <= 0:
        return 0.0
    if x >= 1:
        return 1.0
    front = math.exp(math.lgamma(a + b) - math.lgamma(a) - math.lgamma(b)
                     + a * math.log(x) + b * math.log(1 - x))
    if x > (a + 1) / (a + b + 2):
        return 1 - beta_ratio(b, a, 1 - x)

    # continued fraction (modified Lentz)
    tiny = 1e-300
    c = 1.0
    d = 1 - (a + b) * x / (a + 1)
    d = 1 / (tiny if abs(d) < tiny else d)
    fraction = d
    for m in range(1, 1000):
        for numerator in (m * (b - m) * x / ((a + 2 * m - 1) * (a + 2 * m)),
                          -(a + m) * (a + b + m) * x / ((a + 2 * m) * (a + 2 * m + 1))):
            d = 1 + numerator * d
            d = 1 / (tiny if abs(d) < tiny else d)
            c = 1 + numerator / c
            c = tiny if abs(c) < tiny else c
            fraction *= d * c
        if abs(d * c - 1) < 1e-15:
            return front * fraction / a
    raise SpreadError("beta continued fraction did not converge")


def f_quantile(probability, first, second):
    """Quantile of the F distribution with first and second degrees of freedom."""
    if not 0 < probability < 1 or first < 1 or second < 1:
        raise SpreadError(f"no F quantile for p {probability}, {first} and {second} degrees")
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if beta_ratio(first / 2, second / 2, middle) < probability:
            low = middle
        else:
            high = middle
    x = (low + high) / 2
    return second * x / (first * (1 - x))


def sigma_ratio(first, second, confidence=CONFIDENCE):
    """Ratio of two cases' sigmas with its F interval, from spread() rows."""
    if second["sigma"] <= 0:
        raise SpreadError("the second case has zero spread")
    variance = (first["sigma"] / second["sigma"]) ** 2
    degrees = (first["count"] - 1, second["count"] - 1)
    tail = (1 - confidence) / 2
    return (math.sqrt(variance),
            math.sqrt(variance / f_quantile(1 - tail, *degrees)),
            math.sqrt(variance / f_quantile(tail, *degrees)))


def spread(values, confidence=CONFIDENCE):
    """Mean, sample standard deviation and its chi-square interval."""
    count = len(values)
    if count < 3:
        raise SpreadError(f"{count} samples, at least 3 needed")
    if not all(math.isfinite(value) for value in values):
        raise SpreadError("a sample is not finite")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    freedom = count - 1
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom))
    high = sigma * math.sqrt(freedom / chi_square_quantile(tail, freedom))
    return {"count": count, "mean": mean, "sigma": sigma, "low": low, "high": high,
            "least": min(values), "greatest": max(values)}


def group_shares(sigmas):
    """Each group's share of the summed variance, largest first, and their root sum."""
    if not sigmas:
        raise SpreadError("no group figures")
    total = sum(sigma ** 2 for sigma in sigmas.values())
    if total <= 0:
        raise SpreadError("every group has zero spread")
    ordered = sorted(sigmas.items(), key=lambda item: item[1], reverse=True)
    return [(name, sigma ** 2 / total) for name, sigma in ordered], math.sqrt(total)


# ------------------------------------------------------------------------------
# Netlists with mismatch on one group
# ------------------------------------------------------------------------------

def read_devices(text):
    """Lines of the sar_core subcircuit, each device line with its fields."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise SpreadError("continuation line before any device")
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    if not any(line.lower().startswith(".subckt sar_core ") for line in lines):
        raise SpreadError("no sar_core subcircuit")
    return lines


def classify(fields):
    """Group of one device line's fields, 'dummy' for one whose terminals share a net."""
    model = next((field for field in fields[1:] if field.startswith(("sg13_lv_", "cap_cmim"))), None)
    if model is None:
        raise SpreadError(f"unknown device '{' '.join(fields)}'")
    nodes = fields[1:fields.index(model)]

    if model == "cap_cmim":
        if len(nodes) != 2:
            raise SpreadError(f"cap_cmim with {len(nodes)} nodes: '{' '.join(fields)}'")
        plates = set(nodes)
        if len(plates) == 1:
            return "dummy"
        if plates <= {"dn", "dp", "vss"} and "vss" in plates:
            return "integration"
        if plates & INPUT_NETS and plates & BOTTOM_NETS:
            return "injection"
        raise SpreadError(f"capacitor in no group: '{' '.join(fields)}'")

    if len(nodes) != 4:
        raise SpreadError(f"{model} with {len(nodes)} nodes: '{' '.join(fields)}'")
    drain, gate, source, _ = nodes
    channel = {drain, source}
    if len(channel) == 1:
        return "dummy"
    if channel & LATCH_NETS:
        return "latch"
    if gate in INPUT_NETS:
        return "pair"
    if channel & BOTTOM_NETS:
        return "injection"
    if channel & OUTPUT_NETS:
        return "output"
    if channel & PREAMP_NETS:
        return "preamp"
    raise SpreadError(f"transistor in no group: '{' '.join(fields)}'")


def core_lines(text):
    """Every line of the netlist, with whether it is a device of sar_core."""
    inside = False
    for line in read_devices(text):
        lower = line.lower()
        if lower.startswith(".subckt sar_core "):
            inside = True
        elif lower.startswith(".ends"):
            inside = False
        yield line, inside and line[:1] in ("X", "x")


def device_groups(text):
    groups = {}
    for line, device in core_lines(text):
        if device:
            fields = line.split()
            groups[fields[0]] = classify(fields)
    if not groups:
        raise SpreadError("sar_core holds no device")
    missing = [group for group in GROUPS if group not in groups.values()]
    if missing:
        raise SpreadError(f"no device in group {', '.join(missing)}")
    return groups


def mismatch_on(text, group):
    """The netlist with mm_ok=0 on every device of sar_core outside group."""
    if group not in GROUPS:
        raise SpreadError(f"unknown group {group}")
    groups = device_groups(text)
    lines = []
    for line, device in core_lines(text):
        if device and groups[line.split()[0]] != group:
            line = re.sub(r"\s+mm_ok=\S+", "", line) + " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Latch sizes drawn by the kit
# ------------------------------------------------------------------------------

# The kit draws w and l of every transistor by these one-sigma amounts (um),
# whatever its area. Only the left device of each latch pair is moved; its
# mirror gets an independent draw of the same size.
DRAWS = {"w": 4e-3, "l": 2e-3}
LATCH_DEVICES = ["Xlat_in_p", "Xlat_dn_p", "Xlat_up_p"]


def resized(text, device, key, delta):
    """The netlist with one device's w or l grown by delta um."""
    pattern = re.compile(rf"(\s{key}=)([0-9.]+)u(?=\s|$)")
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(found) != 1:
        raise SpreadError(f"expected one device {device}, found {len(found)}")
    line = lines[found[0]]
    matches = pattern.findall(line)
    if len(matches) != 1:
        raise SpreadError(f"{device} has no single {key} in um")
    lines[found[0]] = pattern.sub(lambda match: f"{match.group(1)}{float(match.group(2)) + delta:.6g}u", line)
    return "\n".join(lines) + "\n"


def latch_draws(nominal, moved):
    """Offset per one-sigma draw of each moved size, and their root sum over both sides."""
    if not moved:
        raise SpreadError("no moved size")
    steps = {size: offset - nominal for size, offset in moved.items()}
    return steps, math.sqrt(2 * sum(step ** 2 for step in steps.values()))


# ------------------------------------------------------------------------------
# Configurations and runs
# ------------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return repr(value)
    raise SpreadError(f"cannot write {value!r} to TOML")


def group_config(base, schematic, extracted=None):
    """A copy of the row's configuration with its own sar_core netlists and one bench."""
    benches = [bench for bench in base.get("bench", []) if bench.get("name") == BENCH]
    if len(benches) != 1:
        raise SpreadError(f"{CONFIG} has no single {BENCH} bench")
    cells = [cell for cell in base.get("cell", []) if cell.get("name") == "sar_core"]
    if len(cells) != 1 or "layout" not in cells[0]:
        raise SpreadError(f"{CONFIG} does not give sar_core a layout")

    lines = [f"include = {toml_value(base['include'])}", ""]
    for table in ("models", "library", "spice"):
        lines.append(f"[{table}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in base[table].items()]
        lines.append("")
    lines += ["[[cell]]", 'name      = "sar_core"', f"schematic = {toml_value(str(schematic))}"]
    if extracted is None:
        lines += ['layout    = ""', ""]
    else:
        lines += [f"layout    = {toml_value(cells[0]['layout'])}",
                  f"extracted = {toml_value(str(extracted))}", ""]
    lines.append("[[bench]]")
    lines += [f"{key} = {toml_value(value)}" for key, value in benches[0].items()]
    return "# written by scripts/offset_spread.py from " + str(CONFIG) + "\n\n" + "\n".join(lines) + "\n"


def simulate(config, out, samples, schematic):
    command = ["signoff", "sim", str(config), BENCH, "--corner", CORNER, "--samples", str(samples),
               "-j", str(JOBS), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    out.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(f"{out}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SpreadError(f"{' '.join(command)} exited {result.returncode}, see {out}.log")
    print(f"{out.name}: {time.monotonic() - start:.0f} s", flush=True)


def run(samples):
    base = tomllib.loads((ROOT / CONFIG).read_text())
    subprocess.run(["signoff", "extract", str(CORE_CONFIG), "sar_core"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    schematic = (ROOT / SCHEMATIC).read_text()
    extracted = (ROOT / EXTRACTED).read_text()

    netlists = ROOT / OUT / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    for group in GROUPS:
        (netlists / f"{group}.spice").write_text(mismatch_on(schematic, group))
        (netlists / f"{group}.extracted.spice").write_text(mismatch_on(extracted, group))
        config = group_config(base, OUT / "netlists" / f"{group}.spice",
                              OUT / "netlists" / f"{group}.extracted.spice")
        (netlists / f"{group}.toml").write_text(config)

    start = time.monotonic()
    simulate(CONFIG, OUT / "schematic", samples, schematic=True)
    simulate(CONFIG, OUT / "extracted", samples, schematic=False)
    for group in GROUPS:
        simulate(OUT / "netlists" / f"{group}.toml", OUT / group, samples, schematic=False)
    print(f"all cases: {time.monotonic() - start:.0f} s")


def run_latch_draws():
    """Offset with mismatch off and one latch size moved by the kit's draw, schematic."""
    base = tomllib.loads((ROOT / CONFIG).read_text())
    schematic = (ROOT / SCHEMATIC).read_text()
    folder = ROOT / OUT / "latch_draws"
    folder.mkdir(parents=True, exist_ok=True)
    runs = [("nominal", CONFIG)]
    for device in LATCH_DEVICES:
        for key, delta in DRAWS.items():
            name = f"{device}_{key}"
            (folder / f"{name}.spice").write_text(resized(schematic, device, key, delta))
            (folder / f"{name}.toml").write_text(group_config(base, OUT / "latch_draws" / f"{name}.spice"))
            runs.append((name, OUT / "latch_draws" / f"{name}.toml"))

    # one simulation each, three at a time
    pending = list(runs)
    active = []
    while pending or active:
        while pending and len(active) < JOBS:
            name, config = pending.pop(0)
            out = OUT / "latch_draws" / name
            command = ["signoff", "sim", str(config), BENCH, "--corner", CORNER, "--samples", "0",
                       "-j", "1", "--schematic", "--out", str(out)]
            log = open(ROOT / f"{out}.log", "w")
            active.append((name, subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log))
        name, process, log = active.pop(0)
        if process.wait() != 0:
            raise SpreadError(f"latch draw run {name} failed, see {OUT / 'latch_draws' / name}.log")
        log.close()


def report_latch_draws(out=OUT):
    folder = ROOT / out / "latch_draws"
    figure = lambda name: read_figure(folder / name / "spec" / BENCH / CORNER / "post.log")
    nominal = figure("nominal")
    moved = {(device, key): figure(f"{device}_{key}") for device in LATCH_DEVICES for key in DRAWS}
    steps, total = latch_draws(nominal, moved)
    print(f"latch sizes moved by one draw, schematic, mismatch off, {CORNER}:")
    for (device, key), step in steps.items():
        print(f"  {device:<10} {key} +{DRAWS[key] * 1e3:.0f} nm  {step * 1e3:+8.1f} uV")
    print(f"latch w and l draws, both sides: {total:.3f} mV sigma")
    return total


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_figure(path, name=FIGURE):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpreadError(f"{path}: cannot read ({error.strerror})")
    found = []
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise SpreadError(f"{path}: garbled line '{line}'")
        if match.group(1) == name:
            try:
                found.append(float(match.group(2)))
            except ValueError:
                raise SpreadError(f"{path}: {name} is not a number")
    if len(found) != 1 or not math.isfinite(found[0]):
        raise SpreadError(f"{path}: expected one finite {name}")
    return found[0]


def read_case(folder, samples):
    """Nominal offset and the offset of each sample of one case's run."""
    runs = Path(folder) / "spec" / BENCH
    nominal = read_figure(runs / CORNER / "post.log")
    found = sorted(runs.glob(f"{CORNER}_sample_*"))
    numbers = sorted(int(path.name.rsplit("_", 1)[1]) for path in found)
    if numbers != list(range(1, samples + 1)):
        raise SpreadError(f"{runs}: expected samples 1 to {samples}, found {len(numbers)}")
    values = [read_figure(runs / f"{CORNER}_sample_{number}" / "post.log") for number in numbers]
    return nominal, values


def report(samples, out=OUT):
    rows = {}
    firsts = {}
    for case in CASES:
        nominal, values = read_case(ROOT / out / case, samples)
        rows[case] = dict(spread(values), nominal=nominal)
        firsts[case] = spread(values[:ROW_SAMPLES])

    print(f"{'case':<12} {'n':>3} {'nominal':>8} {'mean':>8} {'sigma':>7} {'95 % interval':>16} "
          f"{'least':>8} {'greatest':>8}  (mV at the converter input, {CORNER})")
    for case, row in rows.items():
        print(f"{case:<12} {row['count']:>3} {row['nominal']:>8.3f} {row['mean']:>8.3f} {row['sigma']:>7.3f} "
              f"{row['low']:>7.3f} to {row['high']:>6.3f} {row['least']:>8.3f} {row['greatest']:>8.3f}")

    print()
    for case in ("schematic", "extracted"):
        first = firsts[case]
        print(f"{case} samples 1 to {ROW_SAMPLES}: sigma {first['sigma']:.3f}, "
              f"95 % interval {first['low']:.3f} to {first['high']:.3f}")
    ratio, low, high = sigma_ratio(rows["extracted"], rows["schematic"])
    print(f"extracted against schematic: sigma ratio {ratio:.3f}, 95 % interval {low:.3f} to {high:.3f}")

    shares, root_sum = group_shares({group: rows[group]["sigma"] for group in GROUPS})
    print(f"root sum of the groups {root_sum:.3f} mV against {rows['extracted']['sigma']:.3f} mV "
          f"for the whole extracted core")
    for group, share in shares:
        print(f"  {group:<12} {100 * share:5.1f} % of the summed variance")
    print(f"largest: {shares[0][0]}")
    return rows


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("action", choices=("run", "report", "latch"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    options = parser.parse_args(arguments)
    try:
        if options.action == "latch":
            run_latch_draws()
            report_latch_draws()
            return 0
        if options.action == "run":
            run(options.samples)
        report(options.samples)
    except (SpreadError, subprocess.CalledProcessError) as error:
        print(f"offset_spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
