# ------------------------------------------------------------------------------
# test_model.py  real-number converter model under both simulators
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from model_bench import parse_figures

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "model_tb"
DESIGN = ROOT / "model" / "design.params"
SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "sar_adc_model.sv", ROOT / "tb" / "model_tb.sv"]

DESIGN_WEIGHTS = [503, 274, 149, 81, 44, 24, 13, 7, 4, 2, 1, 1]
QUIET = ("+noise=0", "+mismatch=0")


@pytest.fixture(scope="module")
def binary():
    if not BINARY.is_file():
        pytest.fail(f"{BINARY} is missing, build it with make model")
    return BINARY


def run(command, *arguments):
    result = subprocess.run([str(command), *arguments], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=600)
    return result.returncode, result.stdout


def figures(command, *arguments, required=()):
    code, text = run(command, *arguments)
    assert code == 0, text
    return parse_figures(text, required)


def design_value(name):
    for line in DESIGN.read_text().splitlines():
        fields = line.split("#")[0].split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            return float(fields[1])
    raise KeyError(name)


def with_values(tmp_path, changes, drop=()):
    """The design file with some values changed or keys dropped"""
    lines = []
    for line in DESIGN.read_text().splitlines():
        key = line.split("=")[0].strip()
        if key in drop:
            continue
        lines.append(f"{key} = {changes[key]}" if key in changes else line)
    path = tmp_path / "changed.params"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_design_levels_known_codes(binary):
    # half codes = 2 v (1 - share_11b) / (4 share_x Vr / 32)
    levels = [0.8, -0.8, 0.25, 0.0]
    found = figures(binary, f"+params={DESIGN}", "+case=levels", "+converge=200",
                    "+levels=" + ",".join(str(level) for level in levels), *QUIET)
    gain = 1 - design_value("share_11b")
    code = 4 * design_value("share_x") * (design_value("vrefh_v") - design_value("vrefl_v")) / 32
    for index, level in enumerate(levels):
        assert found[f"code_{index}"] == pytest.approx(2 * level * gain / code, abs=1.0)
    for step, weight in enumerate(DESIGN_WEIGHTS):
        assert found[f"weight_{step}"] == weight * 1024


def test_true_weights_follow_the_injected_step(binary):
    # three samples from reset, before the first update of the start-up phase
    exact = figures(binary, f"+params={DESIGN}", "+case=weights", "+samples=3", *QUIET)
    assert exact["weight_error_lsb"] < 0.002
    plus = figures(binary, f"+params={DESIGN}", "+case=weights", "+samples=3", "+step_codes=2", *QUIET)
    assert plus["weight_error_0"] == pytest.approx(503 * 2 / 34, abs=0.1)
    assert plus["weight_error_1"] == pytest.approx(274 * 2 / 34, abs=0.1)


def test_seed_sets_the_draws(binary):
    arguments = (f"+params={DESIGN}", "+case=weights", "+samples=10")
    first = figures(binary, *arguments, "+seed=1")
    again = figures(binary, *arguments, "+seed=1")
    other = figures(binary, *arguments, "+seed=2")
    assert first == again
    assert first["weight_error_0"] != other["weight_error_0"]
    # one unit of 1 % over 1.15 um spreads a weight of 503 by about 0.2 code
    assert 0.01 < abs(first["weight_error_0"]) < 3.0


# ------------------------------------------------------------------------------
# Comparator timing
# ------------------------------------------------------------------------------

def slow_table(tmp_path, time_s):
    points = int(design_value("decision_points"))
    return with_values(tmp_path, {f"decision_{k}_time_s": time_s for k in range(points)})


def test_decision_within_the_high_phase_lands(binary, tmp_path):
    # comp_clk is high for 15.625 ns
    found = figures(binary, f"+params={slow_table(tmp_path, 15.0e-9)}", "+case=levels",
                    "+converge=50", "+levels=0.5,-0.5", *QUIET)
    assert found["code_0"] > 500
    assert found["code_1"] < -500


def test_decision_after_the_high_phase_leaves_the_latch(binary, tmp_path):
    found = figures(binary, f"+params={slow_table(tmp_path, 16.0e-9)}", "+case=levels",
                    "+converge=50", "+levels=0.5,-0.5", *QUIET)
    assert found["code_0"] == found["code_1"]


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, drop", [
    ({}, ("share_x",)),
    ({}, ("decision_6_time_s",)),
    ({"share_5": "0.01x"}, ()),
    ({"share_5": ""}, ()),
    ({"share_5": "-0.01"}, ()),
    ({"decision_points": "2.5"}, ()),
    ({"decision_4_overdrive_v": "1e-5"}, ()),
])
def test_bad_parameter_file_fails(binary, tmp_path, changes, drop):
    code, text = run(binary, f"+params={with_values(tmp_path, changes, drop)}", "+case=levels", "+levels=0")
    assert code != 0
    assert "parameter file" in text or "changed.params" in text


@pytest.mark.parametrize("extra", ["extra_key = 1", "share_x = 0.0137804", "share_x 0.0137804"])
def test_unknown_repeated_or_garbled_line_fails(binary, tmp_path, extra):
    path = tmp_path / "extra.params"
    path.write_text(DESIGN.read_text() + extra + "\n")
    code, _ = run(binary, f"+params={path}", "+case=levels", "+levels=0")
    assert code != 0


def test_missing_parameter_file_fails(binary, tmp_path):
    code, _ = run(binary, f"+params={tmp_path / 'absent.params'}", "+case=levels", "+levels=0")
    assert code != 0
    code, _ = run(binary, "+case=levels", "+levels=0")
    assert code != 0


def test_unknown_case_fails(binary):
    code, _ = run(binary, f"+params={DESIGN}", "+case=r99")
    assert code != 0


# ------------------------------------------------------------------------------
# Icarus against Verilator
# ------------------------------------------------------------------------------

def figure_lines(text):
    return [line for line in text.splitlines() if re.match(r"^\w+ = ", line)]


def test_icarus_draws_as_verilator(binary, tmp_path):
    compiled = tmp_path / "model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, SOURCES)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout

    arguments = (f"+params={DESIGN}", "+case=levels", "+converge=300", "+seed=3", "+levels=0.3,-0.7,0.001")
    code, icarus = run("vvp", "-n", str(compiled), *arguments)
    assert code == 0, icarus
    code, verilator = run(binary, *arguments)
    assert code == 0, verilator
    assert len(figure_lines(verilator)) == 15
    assert figure_lines(icarus) == figure_lines(verilator)


def test_icarus_stops_on_a_bad_file(tmp_path):
    compiled = tmp_path / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, SOURCES)], check=True)
    path = tmp_path / "extra.params"
    path.write_text(DESIGN.read_text() + "extra_key = 1\n")
    code, text = run("vvp", "-n", str(compiled), f"+params={path}", "+case=levels", "+levels=0")
    assert code != 0
    assert "unknown key" in text
