# ------------------------------------------------------------------------------
# test_waves.py  tests of the shared bench readers
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import waves


def write(path, text):
    path.write_text(text)
    return path


def test_lsb_is_the_specification_value():
    assert waves.LSB_V * 1024 == pytest.approx(1.8)


def test_crossings_known_times_and_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waves.crossings(time, value, 0.25, rising=True) == pytest.approx([0.25])
    assert waves.crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


def test_crossings_none_on_a_flat_signal():
    time = np.linspace(0, 1, 11)
    assert waves.crossings(time, np.zeros(11), 0.5, rising=True).size == 0


def test_read_named_columns(tmp_path):
    path = write(tmp_path / "run.txt", " time a b\n 0 1 2\n 1 3 4\n 2 5 6\n")
    table = waves.read_named(path, required=("time", "b"))
    assert list(table) == ["time", "a", "b"]
    assert table["b"] == pytest.approx([2, 4, 6])


@pytest.mark.parametrize("text", [
    " time a\n 0 1\n 1 x\n",
    " time a\n 0 1\n 1\n",
    " time a\n 0 1\n 1 nan\n",
    " time time\n 0 1\n 1 2\n",
    " time a\n 0 1\n",
])
def test_read_named_garbled_fails(tmp_path, text):
    with pytest.raises(waves.InputError):
        waves.read_named(write(tmp_path / "run.txt", text))


def test_read_named_missing_column_fails(tmp_path):
    path = write(tmp_path / "run.txt", " time a\n 0 1\n 1 2\n")
    with pytest.raises(waves.InputError):
        waves.read_named(path, required=("time", "b"))


def test_read_named_missing_file_fails(tmp_path):
    with pytest.raises(waves.InputError):
        waves.read_named(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Sampled share of the top plates
# ------------------------------------------------------------------------------

def test_share_known_value(tmp_path):
    assert waves.read_share(write(tmp_path / "share.txt", "share 0.87108\n")) == pytest.approx(0.87108)


@pytest.mark.parametrize("text", [
    "", "share\n", "share 0.8 0.9\n", "ratio 0.87\n", "share abc\n", "share nan\n",
    "share 0.87\nshare 0.88\n", "share 0.13\n", "share 1.2\n", "share -0.87\n",
])
def test_share_garbled_or_implausible_fails(tmp_path, text):
    with pytest.raises(waves.InputError):
        waves.read_share(write(tmp_path / "share.txt", text))


def test_share_missing_file_fails(tmp_path):
    with pytest.raises(waves.InputError):
        waves.read_share(tmp_path / "share.txt")
