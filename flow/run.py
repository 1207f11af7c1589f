#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py  controller flow, routed slack and router violations
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
DESIGN = "sar_ctrl"
PLATFORM = "ihp-sg13g2"

# Liberty corners of the platform, timed one per session
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SLACK_LINE = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (\S+)\s*$")
VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
SLACK_NAMES = ("setup_slack_ns", "hold_slack_ns")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def parse_slacks(text):
    """Setup and hold slack in ns from one corner's timing log."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in slacks:
            raise ReportError(f"{name} printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"unreadable {name}: {value!r}") from None
        # OpenSTA reports an untimed design as a slack of about 1e30
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise ReportError(f"{name} = {value}: no path was timed")
        slacks[name] = slack
    missing = [name for name in SLACK_NAMES if name not in slacks]
    if missing:
        raise ReportError("no " + ", ".join(missing) + " in the timing log")
    return slacks


def worst_slacks(corners):
    """Smallest setup and hold slack over the corners, each name alone."""
    if not corners:
        raise ReportError("no corner was timed")
    return {name: min(slacks[name] for slacks in corners.values()) for name in SLACK_NAMES}


def parse_violations(text):
    """Violations left by the detailed router, from the last count in its log."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATION_LINE.search(line)
        if not match or not match.group(1).isdigit():
            raise ReportError(f"unreadable violation count: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("no violation count in the router log")
    return counts[-1]


# ------------------------------------------------------------------------------
# Flow and timing
# ------------------------------------------------------------------------------

def run_logged(command, log, env=None, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise ReportError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_flow(flow_home, work):
    # Stale results would let make skip a step, so every run starts empty
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}"]
    # Yosys's abc hangs with a long TMPDIR when TERM is unset or dumb
    env = dict(os.environ, FLOW_HOME=str(flow_home), TMPDIR="/tmp")
    run_logged(command, work / "flow.log", env=env, cwd=work)


def time_corner(flow_home, results, corner, work):
    log = work / f"timing_{corner}.log"
    env = dict(os.environ,
               FLOW_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / CORNERS[corner]),
               FLOW_ODB=str(results / "6_final.odb"),
               FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(FLOW_DIR / f"{DESIGN}.sdc"))
    for key in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(env[key]).is_file():
            raise ReportError(f"missing {env[key]}")
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                str(FLOW_DIR / "timing.tcl")], log, env=env, cwd=work)
    return parse_slacks(read_report(log))


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        run_flow(flow_home, work)
        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        violations = parse_violations(read_report(logs / "5_2_route.log"))
        corners = {corner: time_corner(flow_home, results, corner, work) for corner in CORNERS}
        worst = worst_slacks(corners)
    except ReportError as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1

    for corner, slacks in corners.items():
        sys.stderr.write(f"{corner}: setup {slacks['setup_slack_ns']:.4f} ns, "
                         f"hold {slacks['hold_slack_ns']:.4f} ns\n")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"drc_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
