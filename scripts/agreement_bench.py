#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agreement_bench.py  model against transistors on calibrated codes
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import adc_post
import model_characterise as characterise
from waves import InputError

ROOT = Path(__file__).resolve().parents[1]
CHARACTERISE = ROOT / "scripts" / "model_characterise.py"
MODEL_TB = [str(ROOT / "build" / "model" / "model_tb")]
DECK = "agreement"
WAVE_FILE = "agreement_wave.txt"
STIMULUS_FILE = "agreement_weights.txt"

LEVELS = (-0.8, 0.0, 0.8)
WEIGHTS = 12
WEIGHT_BITS = 20
FRACTION_BITS = 10
ADDRESS_BITS = 4
WORD_BITS = 12
# the controller adds one half code of reconstruction at S = 32
RECONSTRUCTION = 1

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def model_values(text):
    """Every 'name = number' line of the harness output, which must hold each
    weight and one code for each level exactly once."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, field = match.groups()
        if name in values:
            raise InputError(f"model prints {name} twice")
        try:
            values[name] = float(field)
        except ValueError:
            raise InputError(f"model prints {name} = {field}, not a number")

    weights, codes = [], []
    for index in range(WEIGHTS):
        weight = values.get(f"weight_{index}")
        if weight is None:
            raise InputError(f"model prints no weight_{index}")
        if weight != int(weight) or not 0 <= weight < 1 << WEIGHT_BITS:
            raise InputError(f"weight_{index} = {weight:g} is not a {WEIGHT_BITS}-bit integer")
        weights.append(int(weight))
    for index in range(len(LEVELS)):
        code = values.get(f"code_{index}")
        if code is None:
            raise InputError(f"model prints no code_{index}")
        if code != int(code) or not -(1 << (WORD_BITS - 1)) <= code < 1 << (WORD_BITS - 1):
            raise InputError(f"code_{index} = {code:g} is not a {WORD_BITS}-bit word")
        codes.append(int(code))
    return weights, codes


def run_model(parameters, folder, command=None):
    """Calibrated weights and the half codes of the levels, from the model harness."""
    arguments = (command or MODEL_TB) + [f"+params={parameters}", "+case=levels", "+noise=0",
                                        "+mismatch=0", "+levels=" + ",".join(f"{level:g}" for level in LEVELS)]
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise InputError(f"model harness {arguments[0]} cannot run ({error.strerror})")
    (Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise InputError(f"model harness exited with {result.returncode}")
    return model_values(result.stdout)


# ------------------------------------------------------------------------------
# Weight port sequence
# ------------------------------------------------------------------------------

PERIOD = 31.25e-9
FIRST_SAMPLE = 125e-9
# Writes start in the low phase of cycle 2 of sample 0, one a cycle. The
# read-back starts after one idle cycle and ends before sample 1.
WRITE_START = FIRST_SAMPLE + 2.5 * PERIOD
READ_START = WRITE_START + (WEIGHTS + 1) * PERIOD
READ_COLUMNS = tuple(f"read{bit}" for bit in range(WEIGHT_BITS - 1, -1, -1))


def port_states(address, data, enable):
    bits = [(address >> bit) & 1 for bit in range(ADDRESS_BITS - 1, -1, -1)]
    bits += [(data >> bit) & 1 for bit in range(WEIGHT_BITS - 1, -1, -1)]
    bits.append(enable)
    return " ".join(f"{bit}s" for bit in bits)


def port_sequence(weights):
    """d_source lines: each weight written at its own clock edge, then read back."""
    if len(weights) != WEIGHTS or any(not 0 <= weight < 1 << WEIGHT_BITS for weight in weights):
        raise InputError(f"expected {WEIGHTS} weights of {WEIGHT_BITS} bits")
    lines = ["* time w_addr3..0 w_wdata19..0 w_we", f"0 {port_states(0, 0, 0)}"]
    for index, weight in enumerate(weights):
        lines.append(f"{WRITE_START + index * PERIOD:.6e} {port_states(index, weight, 1)}")
    lines.append(f"{WRITE_START + WEIGHTS * PERIOD:.6e} {port_states(0, 0, 0)}")
    for index in range(WEIGHTS):
        lines.append(f"{READ_START + index * PERIOD:.6e} {port_states(index, 0, 0)}")
    lines.append(f"{READ_START + WEIGHTS * PERIOD:.6e} {port_states(0, 0, 0)}")
    return "\n".join(lines) + "\n"


def read_back(waves, supply):
    """Weights on the read port, each in the middle of its address cycle."""
    weights = []
    for index in range(WEIGHTS):
        when = READ_START + (index + 0.5) * PERIOD
        if when > waves["time"][-1]:
            raise InputError("the run ends before the weights are read back")
        value = 0
        for name in READ_COLUMNS:
            value = 2 * value + adc_post.logic_at(waves, name, when, supply)
        weights.append(value)
    return weights


# ------------------------------------------------------------------------------
# Codes on transistors
# ------------------------------------------------------------------------------

def decided_half_code(plus, minus, weights):
    """dout as the controller forms it from both conversions' decisions at S = 32."""
    total = 0
    for weight, plus_bit, minus_bit in zip(weights, plus, minus):
        if plus_bit and minus_bit:
            total += weight
        elif not plus_bit and not minus_bit:
            total -= weight
    total += (RECONSTRUCTION << FRACTION_BITS) + (1 << (FRACTION_BITS - 1))
    word = (total >> FRACTION_BITS) & ((1 << WORD_BITS) - 1)
    return word - (1 << WORD_BITS) if word >= 1 << (WORD_BITS - 1) else word


def circuit_codes(waves, weights):
    """Half codes of the levels, each checked against the decisions read with the written weights."""
    records, first_valid = adc_post.conversions(waves)
    if first_valid:
        raise InputError("dout_valid is high for the first sample")
    codes = []
    for level in LEVELS:
        chosen = adc_post.pick_level(records, level)
        if len(chosen) != 1:
            raise InputError(f"{len(chosen)} samples of {level:+.1f} V, expected one")
        record = chosen[0]
        half_code = int(round(record["dout"] * 2))
        expected = decided_half_code(record["plus"], record["minus"], weights)
        if half_code != expected or not record["valid"] or record["over"]:
            raise InputError(f"dout {half_code} at {level:+.1f} V, the decisions with the written "
                             f"weights give {expected}, valid {record['valid']}, over {record['over']}")
        codes.append(half_code)
    return codes


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def level_name(level):
    return "0" if level == 0 else f"{'m' if level < 0 else 'p'}{abs(level):g}".replace(".", "p")


def figures(model_codes, transistor_codes):
    """Largest difference in LSB (one code, two half codes) and each level's codes."""
    if len(model_codes) != len(LEVELS) or len(transistor_codes) != len(LEVELS):
        raise InputError(f"expected one code for each of {len(LEVELS)} levels")
    result = {"max_error_lsb": max(abs(model - circuit) / 2
                                   for model, circuit in zip(model_codes, transistor_codes))}
    for level, model, circuit in zip(LEVELS, model_codes, transistor_codes):
        result[f"model_code_{level_name(level)}"] = model / 2
        result[f"circuit_code_{level_name(level)}"] = circuit / 2
    return result


def main(argv):
    try:
        settings = characterise.environment_settings()
        folder = settings["folder"]
        parameters = folder / "model.params"
        finished = subprocess.run([sys.executable, str(CHARACTERISE), str(parameters)])
        if finished.returncode != 0:
            raise InputError(f"characterisation exited with {finished.returncode}")

        weights, model_codes = run_model(parameters, folder)

        work = folder / DECK
        work.mkdir(parents=True, exist_ok=True)
        (work / STIMULUS_FILE).write_text(port_sequence(weights))
        characterise.run_decks(folder, (DECK,), settings)

        waves = adc_post.read_waves(work / WAVE_FILE)
        missing = [name for name in READ_COLUMNS if name not in waves]
        if missing:
            raise InputError(f"{WAVE_FILE}: missing columns {' '.join(missing)}")
        written = read_back(waves, settings["vdd"])
        if written != weights:
            raise InputError(f"weights read back {written}, written {weights}")
        result = figures(model_codes, circuit_codes(waves, weights))
    except InputError as error:
        print(f"agreement_bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
