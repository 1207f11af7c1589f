#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py  block benches at the corner crossings
# ------------------------------------------------------------------------------
"""python3 scripts/crossings.py run   runs each bench at each crossing, two at a time
python3 scripts/crossings.py doc   writes doc/crossings.rst from those runs"""

import concurrent.futures
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tb/crossings.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")
WORKERS = 2

# shortest bench of each block, with its settings; the longest runs go first
BENCHES = {
    "adc": ("sar_dac", ["--at", "shift=32"]),
    "sampler": ("sar_bootstrap", []),
    "comparator": ("sar_core", []),
    "comparator_noise": ("sar_core", []),
}

ROW_LINE = re.compile(r"^row (\S+), (not measured|(?:met|missed|measured)(?: on the (schematic))?): (.*)$")
ROW_VALUE = re.compile(r"^(\S+)\s*(.*?) \((.*?)\) at (\S+)")
SCHEMATIC_LINE = re.compile(r"^Not a sign-off\. Schematic of (.*); runs in ")


class CrossingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load_toml(path):
    try:
        with open(ROOT / path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}")


def crossing_corners():
    """The corners that the crossing configuration adds to the included ones."""
    corners = load_toml(CONFIG).get("corner", [])
    if not corners:
        raise CrossingError(f"{CONFIG} adds no corner")
    return corners


def drawn_cells():
    """Cells that the sign-off configuration simulates from their layout."""
    cells = load_toml("signoff/sar_adc.toml").get("cell", [])
    return {cell["name"] for cell in cells if cell.get("layout")}


def row_settings():
    """Every [[spec]] row of the configuration and of what it includes, by name."""
    rows, todo, seen = {}, [CONFIG], set()
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.add(path)
        table = load_toml(path)
        todo += [table["include"]] if isinstance(table.get("include"), str) else table.get("include", [])
        for row in table.get("spec", []):
            rows[row["name"]] = row
    return rows


def command(bench, corner):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
            *BENCHES[bench][1], "--out", str(OUT / bench / corner)]


def log_path(bench, corner):
    return ROOT / OUT / bench / f"{corner}.log"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_one(bench, corner):
    path = log_path(bench, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as log:
        done = subprocess.run(command(bench, corner), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return bench, corner, done.returncode


def run_all():
    jobs = [(bench, corner["name"]) for bench in BENCHES for corner in crossing_corners()]
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                               capture_output=True, text=True)
    if described.returncode != 0:
        raise CrossingError(f"git describe failed: {described.stderr.strip()}")
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / "commit.txt").write_text(described.stdout)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for bench, corner, code in pool.map(lambda job: run_one(*job), jobs):
            print(f"{bench} at {corner}: signoff sim exit {code}")
    return 0


# ------------------------------------------------------------------------------
# Logs of the runs
# ------------------------------------------------------------------------------

def parse_log(text, bench, corner):
    """Figures and rows that signoff sim printed for one bench at one corner."""
    result = {"figures": {}, "rows": {}, "fault": "", "schematic": set()}
    # the bench line may carry its conditions, as in 'adc tt shift=32.0: ...'
    head = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (.*)$")
    for line in text.splitlines():
        if match := head.match(line):
            body = match[1]
            pairs = [item.split("=", 1) for item in body.split(", ")]
            try:
                result["figures"].update({name: float(value) for name, value in pairs})
            except ValueError:
                result["fault"] = body
            continue
        if match := SCHEMATIC_LINE.match(line):
            # a long list ends in 'and N more', which names nothing
            names = re.sub(r" and \d+ more$", "", match[1])
            result["schematic"] = {name.strip() for name in re.split(r", | and ", names)}
            continue
        match = ROW_LINE.match(line)
        if not match:
            continue
        name, status, netlist, rest = match.groups()
        if status == "not measured":
            result["rows"][name] = {"status": status, "fault": rest}
            continue
        value = ROW_VALUE.match(rest)
        if not value or value[4] != corner:
            raise CrossingError(f"{bench} at {corner}: unreadable row line '{line}'")
        try:
            number = float(value[1])
        except ValueError:
            raise CrossingError(f"{bench} at {corner}: row {name} value '{value[1]}' is not a number")
        result["rows"][name] = {"status": status.split()[0], "value": number, "unit": value[2],
                                "limit": value[3], "netlist": netlist or "extracted"}
    if not result["figures"] and not result["fault"]:
        raise CrossingError(f"{bench} at {corner}: the log holds no figure line")
    if not result["rows"]:
        raise CrossingError(f"{bench} at {corner}: the log holds no row")
    return result


def read_runs(corners):
    runs = {}
    for bench in BENCHES:
        for corner in corners:
            path = log_path(bench, corner)
            try:
                text = path.read_text()
            except OSError:
                raise CrossingError(f"{path.relative_to(ROOT)}: no log; run 'python3 scripts/crossings.py run' first")
            runs[bench, corner] = parse_log(text, bench, corner)
    return runs


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def table(header, lines):
    """An RST simple table."""
    rows = [header] + lines
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in lines]
    return text + [rule]


def row_cell(entry):
    if entry["status"] == "not measured":
        return "not measured"
    text = f"{entry['value']:.4g}"
    return text + " (missed)" * (entry["status"] == "missed")


def document(corners, runs, settings, commit=""):
    names = [corner["name"] for corner in corners]
    blocks = {cell for cell, _ in BENCHES.values()}
    drawn = drawn_cells() & blocks
    listed = set().union(*(run["schematic"] for run in runs.values()))
    if drawn & listed:
        raise CrossingError(f"{', '.join(sorted(drawn & listed))} has a layout but ran as a schematic")
    schematic = blocks - drawn
    netlists = []
    if drawn:
        netlists.append("Blocks simulated from their extracted layout: " + ", ".join(sorted(drawn)) + ".")
    if schematic:
        netlists.append("Blocks simulated as schematics with estimated wire loads: " + ", ".join(sorted(schematic)) + ".")
    opening = textwrap.wrap(
        "The CI corners pair slow devices with the low supply and cold, and fast devices with the high "
        "supply and hot. The crossings below are the other combinations that the specification's ranges "
        "allow. Each block's shortest bench was run once at each of them, outside CI. " + " ".join(netlists), 76)
    commands = [" ".join(command(bench, "CORNER")) for bench in BENCHES]

    text = [
        ".. " + "-" * 76,
        ".. crossings.rst  block benches at the corner crossings",
        ".. " + "-" * 76,
        ".. Generated by scripts/crossings.py (make crossings) from the logs in",
        f".. {OUT}/. Edit the generator, not this file.",
        "",
        "================",
        "Corner crossings",
        "================",
        "",
        *opening,
        "",
        "1 Corners",
        "=========",
        "",
        "The crossing corners are defined in tb/crossings.toml, which includes the",
        "sign-off configuration and so holds every row at them.",
        "",
    ]
    text += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"],
                  [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                    corner.get("res", "typ")] for corner in corners])
    text += [
        "",
        "2 Runs",
        "======",
        "",
        "Each bench was run once at each crossing by ``python3 scripts/crossings.py",
        "run``, two at a time, with the commands below. Mismatch rows were left out",
        "(``--samples 0``), and the whole-circuit bench ran with S = 32 alone.",
        *([f"The runs were made on commit {commit}."] if commit else []),
        "",
        "The bench that holds each block is given in the following table.",
        "",
    ]
    text += table(["Block", "Bench"], [[BENCHES[bench][0], bench] for bench in BENCHES])
    text += ["", "The commands were:", ""]
    text += ["    " + line for line in commands]
    text += [
        "",
        "3 Rows",
        "======",
        "",
        "The table gives the worst value of each row at each crossing, in the row's",
        "unit, with its limit from the specification. A row marked typical is bound",
        "at the typical corner alone and is shown here for information.",
        "",
    ]
    header = ["Row", "Bench", "Limit"] + names
    lines, misses = [], []
    for bench in BENCHES:
        seen = []
        for corner in names:
            seen += [name for name in runs[bench, corner]["rows"] if name not in seen]
        for name in seen:
            entries = {corner: runs[bench, corner]["rows"].get(name) for corner in names}
            known = next((entry for entry in entries.values() if entry and "limit" in entry), None)
            limit = "unknown"
            if known:
                limit = "reported" if known["limit"] == "no limit" else f"{known['limit']} {known['unit']}".strip()
            row = settings.get(name, {})
            if row.get("stretch"):
                limit += ", stretch"
            if row.get("corners"):
                limit += ", typical"
            cells = []
            for corner in names:
                entry = entries[corner]
                if entry is None:
                    cells.append("not run")
                    misses.append((name, corner, "not run"))
                    continue
                cells.append(row_cell(entry))
                if entry["status"] == "not measured":
                    misses.append((name, corner, f"not measured ({entry['fault']})"))
                elif entry["status"] == "missed" and not row.get("stretch") and not row.get("corners"):
                    misses.append((name, corner, f"missed at {entry['value']:.4g} {entry['unit']}".strip()))
            lines.append([name, bench, limit] + cells)
    text += table(header, lines)
    text += [
        "",
        "4 Figures",
        "=========",
        "",
        "The following table gives every figure that the benches printed, in the",
        "units of their names (s and C for the charge windows of the adc bench).",
        "",
    ]
    lines = []
    for bench in BENCHES:
        seen = []
        for corner in names:
            seen += [name for name in runs[bench, corner]["figures"] if name not in seen]
        for name in seen:
            values = [runs[bench, corner]["figures"].get(name) for corner in names]
            lines.append([f"{bench}.{name}"] + [f"{value:.5g}" if value is not None else "none" for value in values])
    text += table(["Figure"] + names, lines)
    text += ["", "5 Misses", "========", ""]
    faults = [(bench, corner, run["fault"]) for (bench, corner), run in runs.items() if run["fault"]]
    if not misses and not faults:
        text += ["Every binding row was met at every crossing."]
    else:
        text += ["The rows and runs below did not pass at a crossing.", ""]
        text += [f"- {name} at {corner}: {what}." for name, corner, what in misses]
        text += [f"- bench {bench} at {corner}: {fault}." for bench, corner, fault in faults]
    return "\n".join(text) + "\n", bool(misses or faults)


def write_doc():
    corners = crossing_corners()
    runs = read_runs([corner["name"] for corner in corners])
    try:
        commit = (ROOT / OUT / "commit.txt").read_text().strip()
    except OSError as error:
        raise CrossingError(f"{OUT / 'commit.txt'}: {error.strerror}")
    if not commit:
        raise CrossingError(f"{OUT / 'commit.txt'} is empty")
    text, missed = document(corners, runs, row_settings(), commit)
    (ROOT / DOC).write_text(text)
    print(f"wrote {DOC}" + ", with misses" * missed)
    return int(missed)


def main(argv):
    actions = {"run": run_all, "doc": write_doc}
    if len(argv) != 2 or argv[1] not in actions:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        return actions[argv[1]]()
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
