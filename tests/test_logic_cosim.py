# ------------------------------------------------------------------------------
# test_logic_cosim.py  controller library in ngspice d_cosim
# ------------------------------------------------------------------------------

import pathlib
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.spice"

PERIOD = 31.25e-9
CODE = 1.8 / 1006
CYCLE_0 = 125e-9        # first rising edge after reset
DELAY = 1.15e-9         # d_cosim output delay plus bridges
TOLERANCE = 0.5e-9


# ------------------------------------------------------------------------------
# Reading the wrdata table
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no data")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ValueError(f"{path} has no header line")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path} has a field that is not a number") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path} has rows that do not match its header")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path} has a bad value or time going back")
    return {name: data[:, index] for index, name in enumerate(names)}


def edges(table, name, rising):
    """Times where a logic trace crosses half of its 1 V swing."""
    high = table[name] > 0.5
    index = np.flatnonzero(np.diff(high.astype(int)) == (1 if rising else -1)) + 1
    return table["time"][index]


def level(table, name, time):
    return bool(table[name][np.searchsorted(table["time"], time)] > 0.5)


def word(table, time, prefix, width):
    bits = "".join("1" if level(table, f"v({prefix}{bit}_v)", time) else "0"
                   for bit in range(width - 1, -1, -1))
    return int(bits, 2)


def code(table, time):
    value = word(table, time, "d", 12)
    return value - 4096 if value >= 2048 else value


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def table(tmp_path_factory):
    build = subprocess.run(["make", "-s", "cosim"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    folder = tmp_path_factory.mktemp("cosim_smoke")
    deck = folder / "cosim_smoke.spice"
    deck.write_text(DECK.read_text().replace("$ROOT", str(ROOT)))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "error" not in run.stdout.lower(), run.stdout[-2000:]
    return read_table(folder / "cosim_smoke.txt")


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def test_sample_is_high_for_cycles_0_to_5(table):
    rises = edges(table, "v(sample_v)", rising=True)
    falls = edges(table, "v(sample_v)", rising=False)
    starts = CYCLE_0 + 32 * PERIOD * np.arange(4)
    assert len(rises) == 4 and len(falls) == 4
    assert np.allclose(rises, starts + DELAY, atol=TOLERANCE)
    assert np.allclose(falls - rises, 6 * PERIOD, atol=TOLERANCE)


def test_sample_is_low_in_reset(table):
    in_reset = table["time"] < 115e-9
    assert not np.any(table["v(sample_v)"][in_reset] > 0.5)


def test_atten_falls_in_cycle_6_and_rises_in_cycle_31(table):
    falls = edges(table, "v(atten_v)", rising=False)
    rises = edges(table, "v(atten_v)", rising=True)
    starts = CYCLE_0 + 32 * PERIOD * np.arange(4)
    assert np.allclose(falls, starts + 6.5 * PERIOD + DELAY, atol=TOLERANCE)
    # The first rise is the reset value at the first falling clock edge
    assert np.allclose(rises[1:], starts + 31.5 * PERIOD + DELAY, atol=TOLERANCE)


def test_comparator_strobes(table):
    rises = edges(table, "v(comp_clk_v)", rising=True)
    falls = edges(table, "v(comp_clk_v)", rising=False)
    assert len(rises) == 96 and len(falls) == 96
    assert np.allclose(falls - rises, PERIOD / 2, atol=TOLERANCE)
    cycles = np.round((rises - DELAY - CYCLE_0) / PERIOD).astype(int)
    wanted = [sample * 32 + cycle for sample in range(4)
              for cycle in list(range(7, 19)) + list(range(20, 32))]
    assert cycles.tolist() == wanted


def test_injection_follows_the_shift(table):
    starts = CYCLE_0 + 32 * PERIOD * np.arange(3)
    for start in starts:
        assert level(table, "v(x_v)", start + 3 * PERIOD)
        assert not level(table, "v(y_v)", start + 3 * PERIOD)
        assert not level(table, "v(x_v)", start + 12 * PERIOD)
        assert not level(table, "v(y_v)", start + 12 * PERIOD)
        assert level(table, "v(x_v)", start + 25 * PERIOD)
        assert level(table, "v(y_v)", start + 25 * PERIOD)


def test_dac_n_is_the_inverse(table):
    for time in np.arange(150e-9, 4.1e-6, 7.3e-9):
        assert level(table, "v(p11_v)", time) != level(table, "v(n11_v)", time)


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def test_first_output_is_not_valid(table):
    assert not np.any(table["v(valid_v)"][table["time"] < CYCLE_0 + 77 * PERIOD] > 0.5)
    rises = edges(table, "v(valid_v)", rising=True)
    assert np.allclose(rises, CYCLE_0 + (64 + 13) * PERIOD + DELAY, atol=TOLERANCE)


@pytest.mark.parametrize("time, vin", [(2.9e-6, 0.3), (3.9e-6, -0.55)])
def test_code(table, time, vin):
    ideal = 2 * vin / CODE
    assert level(table, "v(valid_v)", time)
    assert not level(table, "v(over_v)", time)
    assert ideal - 1 <= code(table, time) < ideal + 1


@pytest.mark.parametrize("time, value", [(2e-6, 503 << 10), (3.94e-6, 1 << 10), (4.05e-6, 0xA5C36)])
def test_weight_port(table, time, value):
    # Address 0 until 3920 ns, then address 10, written at 3968.75 ns
    assert word(table, time, "r", 20) == value


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.txt")


def test_reader_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 nan?\n 2e-9 1\n")
    with pytest.raises(ValueError):
        read_table(path)
    path.write_text(" time v(a)\n 0 0\n 1e-9 1 1\n 2e-9 1\n")
    with pytest.raises(ValueError):
        read_table(path)


def test_edges_and_code_on_a_known_trace(tmp_path):
    path = tmp_path / "known.txt"
    names = ["time", "v(a)"] + [f"v(d{bit}_v)" for bit in range(11, -1, -1)]
    # -3 in twelve bits is 1111_1111_1101
    bits = [1] * 10 + [0, 1]
    rows = [[0.0, 0.0] + bits, [1e-9, 1.0] + bits, [2e-9, 1.0] + bits, [3e-9, 0.0] + bits]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(v) for v in row) for row in rows) + "\n")
    known = read_table(path)
    assert edges(known, "v(a)", rising=True).tolist() == [1e-9]
    assert edges(known, "v(a)", rising=False).tolist() == [3e-9]
    assert code(known, 1.5e-9) == -3
