# ------------------------------------------------------------------------------
# test_agreement_bench.py  tests of the model agreement bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

import adc_post
import agreement_bench as bench
from test_adc_post import bits_of, synthesise
from waves import InputError

FAKE_MODEL = [sys.executable, str(Path(__file__).resolve().parent / "cases" / "fake_model_tb.py")]
DESIGN = [weight * 1024 for weight in adc_post.WEIGHTS]
VDD = 1.2


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

def harness_text(weights=DESIGN, codes=(-911, 1, 913), extra=""):
    lines = ["- model harness"] + [f"weight_{k} = {w}" for k, w in enumerate(weights)]
    lines += [f"code_{k} = {c}" for k, c in enumerate(codes)]
    return "\n".join(lines) + "\n" + extra


def test_model_values_known_answer():
    weights, codes = bench.model_values(harness_text())
    assert weights == DESIGN
    assert codes == [-911, 1, 913]


@pytest.mark.parametrize("text, message", [
    (harness_text(codes=(-911, 1)), "code_2"),
    (harness_text(weights=DESIGN[:11]), "weight_11"),
    (harness_text(extra="code_1 = 3\n"), "twice"),
    (harness_text().replace("weight_3 = 82944", "weight_3 = 8x"), "not a number"),
    (harness_text().replace("weight_3 = 82944", "weight_3 = 82944.5"), "integer"),
    (harness_text().replace("weight_3 = 82944", "weight_3 = -1"), "integer"),
    (harness_text(codes=(-911, 1, 2048)), "word"),
    ("", "weight_0"),
])
def test_model_values_missing_or_garbled_fail(text, message):
    with pytest.raises(InputError, match=message):
        bench.model_values(text)


def test_fake_harness_runs(tmp_path):
    params = tmp_path / "model.params"
    params.write_text("temperature_k = 300\n")
    weights, codes = bench.run_model(params, tmp_path, FAKE_MODEL)
    assert weights == [w + k for k, w in enumerate(DESIGN)]
    assert codes == [-911, 1, 913]
    assert "code_2 = 913" in (tmp_path / "model.log").read_text()


@pytest.mark.parametrize("mode, message", [("crash", "exited"), ("drop", "code_2"), ("garbled", "weight_4")])
def test_fake_harness_failures(tmp_path, monkeypatch, mode, message):
    params = tmp_path / "model.params"
    params.write_text("temperature_k = 300\n")
    monkeypatch.setenv("FAKE_MODEL", mode)
    with pytest.raises(InputError, match=message):
        bench.run_model(params, tmp_path, FAKE_MODEL)


def test_harness_without_parameters_fails(tmp_path):
    with pytest.raises(InputError, match="exited"):
        bench.run_model(tmp_path / "none.params", tmp_path, FAKE_MODEL)


def test_missing_harness_fails(tmp_path):
    with pytest.raises(InputError, match="cannot run"):
        bench.run_model(tmp_path / "model.params", tmp_path, [str(tmp_path / "model_tb")])


# ------------------------------------------------------------------------------
# Weight port
# ------------------------------------------------------------------------------

def test_port_sequence_writes_each_weight():
    weights = [515072 + k for k in range(12)]
    lines = [line.split() for line in bench.port_sequence(weights).splitlines() if not line.startswith("*")]
    times = [float(fields[0]) for fields in lines]
    assert times == sorted(times)
    assert all(len(fields) == 1 + 4 + 20 + 1 for fields in lines)

    def value(fields):
        return int("".join(state[0] for state in fields), 2)

    writes = [fields for fields in lines if fields[-1] == "1s"]
    assert [value(fields[1:5]) for fields in writes] == list(range(12))
    assert [value(fields[5:25]) for fields in writes] == weights
    # every write is set up in a low phase and held over the next rising edge
    for fields in writes:
        phase = (float(fields[0]) - bench.FIRST_SAMPLE) / bench.PERIOD % 1
        assert phase == pytest.approx(0.5)
    assert lines[-1][1:] == ["0s"] * 25
    assert float(lines[-1][0]) < bench.FIRST_SAMPLE + 32 * bench.PERIOD


def test_port_sequence_needs_twelve_weights():
    with pytest.raises(InputError):
        bench.port_sequence(DESIGN[:11])
    with pytest.raises(InputError):
        bench.port_sequence(DESIGN[:11] + [1 << 20])


def read_waves(weights, glitch=None):
    time = np.arange(0, 1.2e-6, 0.5e-9)
    waves = {"time": time}
    value = np.zeros_like(time, dtype=int)
    for index, weight in enumerate(weights):
        start = bench.READ_START + index * bench.PERIOD
        value[(time >= start) & (time < start + bench.PERIOD)] = weight
    for bit, name in zip(range(19, -1, -1), bench.READ_COLUMNS):
        waves[name] = ((value >> bit) & 1) * VDD
    if glitch:
        waves[glitch][:] = VDD / 2
    return waves


def test_read_back_known_answer():
    weights = [515072 - 3 * k for k in range(12)]
    assert bench.read_back(read_waves(weights), VDD) == weights


def test_read_back_undecided_bit_fails():
    with pytest.raises(InputError, match="read7"):
        bench.read_back(read_waves(DESIGN, glitch="read7"), VDD)


# ------------------------------------------------------------------------------
# Codes on transistors
# ------------------------------------------------------------------------------

def test_decided_half_code_with_design_weights():
    minus, plus = bits_of(96 - 16), bits_of(96 + 16)
    # mean code 96, so dout = 2 * 96 - 1103 + 1 half codes
    assert bench.decided_half_code(plus, minus, DESIGN) == 2 * 96 - 1103 + 1
    assert bench.decided_half_code([1] * 12, [1] * 12, DESIGN) == 1104
    assert bench.decided_half_code([0] * 12, [0] * 12, DESIGN) == -1102


def test_decided_half_code_follows_the_weights():
    weights = list(DESIGN)
    weights[0] += 2048
    minus, plus = bits_of(600 - 16), bits_of(600 + 16)
    assert plus[0] == minus[0] == 1
    assert bench.decided_half_code(plus, minus, weights) == 2 * 600 - 1103 + 1 + 2


def level_rows(codes=(96, 551, 1006)):
    rows = [(-0.8, codes[0] - 16, codes[0] + 16)]
    rows += [(level, code - 16, code + 16) for level, code in zip(bench.LEVELS, codes)]
    return rows


def test_circuit_codes_known_answer():
    waves = synthesise(level_rows())
    assert bench.circuit_codes(waves, DESIGN) == [2 * code - 1103 + 1 for code in (96, 551, 1006)]


def test_circuit_word_against_decisions_fails():
    waves = synthesise(level_rows(), words={2: (4, 1, 0)})
    with pytest.raises(InputError, match="decisions"):
        bench.circuit_codes(waves, DESIGN)


def test_circuit_word_with_other_weights_fails():
    weights = list(DESIGN)
    weights[1] += 4096
    with pytest.raises(InputError, match="decisions"):
        bench.circuit_codes(synthesise(level_rows()), weights)


def test_circuit_missing_level_fails():
    rows = level_rows()
    rows[2] = (0.3, rows[2][1], rows[2][2])
    with pytest.raises(InputError, match="no sample"):
        bench.circuit_codes(synthesise(rows), DESIGN)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_known_answer():
    result = bench.figures([-911, 1, 913], [-912, 1, 913])
    assert result["max_error_lsb"] == 0.5
    assert result["model_code_m0p8"] == -455.5
    assert result["circuit_code_m0p8"] == -456.0
    assert result["circuit_code_0"] == 0.5
    assert result["model_code_p0p8"] == 456.5


def test_figures_take_the_worst_level_in_both_orders():
    assert bench.figures([-911, 1, 913], [-915, 1, 914])["max_error_lsb"] == 2.0
    assert bench.figures([-911, 1, 913], [-912, 1, 917])["max_error_lsb"] == 2.0
    assert bench.figures([-907, 1, 913], [-911, 1, 913])["max_error_lsb"] == 2.0


def test_figures_need_every_level():
    with pytest.raises(InputError):
        bench.figures([-911, 1], [-911, 1, 913])


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["agreement_bench.py"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
