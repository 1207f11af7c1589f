# ------------------------------------------------------------------------------
# test_comparator_noise_post.py  tests of the comparator noise estimate
# ------------------------------------------------------------------------------

import importlib.util
import math
import pathlib

import numpy
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "comparator_noise_post.py"
spec = importlib.util.spec_from_file_location("comparator_noise_post", SCRIPT)
comparator_noise_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparator_noise_post)

SUPPLY = 1.2
EDGE = 5e-9
LSB = 1.8 / 1024
SHARE = 0.87


# ------------------------------------------------------------------------------
# Synthetic bench output
# ------------------------------------------------------------------------------

def write_integration(directory, t_int):
    # outputs fall linearly from the clock edge, reaching half supply at t_int
    time = numpy.arange(0, 20e-9, 5e-12)
    clock = SUPPLY * numpy.clip((time - EDGE) / 100e-12 + 0.5, 0, 1)
    fall = numpy.clip((time - EDGE) / t_int, 0, 2) * SUPPLY / 2
    outputs = SUPPLY - fall
    # unequal outputs, same mean
    numpy.savetxt(directory / "integration.txt",
                  numpy.column_stack((time, clock, time, outputs + 0.02, time, outputs - 0.02)))


def write_operating_point(directory, share=0.75):
    level = share * SUPPLY
    (directory / "operating_point.txt").write_text(
        f"0 {SUPPLY} 0 {level} 0 {level}\n")


def write_density(directory, white=10e-9, flicker=0.0, top=100e9):
    frequency = numpy.logspace(3, math.log10(top), int(20 * math.log10(top / 1e3)) + 1)
    density = numpy.sqrt(white ** 2 + flicker / frequency)
    numpy.savetxt(directory / "density.txt", numpy.column_stack((frequency, density)))


def bench(directory, t_int=1e-9, white=10e-9, flicker=0.0, share=SHARE):
    write_integration(directory, t_int)
    write_operating_point(directory)
    write_density(directory, white, flicker)
    (directory / "share.txt").write_text(f"share {share}\n")


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("t_int", [1e-9, 2e-9])
def test_white_noise_over_the_integration_bandwidth(tmp_path, capsys, t_int):
    bench(tmp_path, t_int=t_int)
    assert comparator_noise_post.main(tmp_path) == 0
    printed = figures(capsys)
    expected = 10e-9 * math.sqrt(1 / (2 * t_int) - 1e3) / (SHARE * LSB)
    assert printed["t_int_ns"] == pytest.approx(t_int * 1e9, rel=0.01)
    assert printed["noise_lsb"] == pytest.approx(expected, rel=0.01)


def test_flicker_noise_counted_from_the_low_limit(tmp_path, capsys):
    constant = 1e-9
    bench(tmp_path, white=0.0, flicker=constant)
    assert comparator_noise_post.main(tmp_path) == 0
    expected = math.sqrt(constant * math.log(5e8 / 1e3)) / (SHARE * LSB)
    assert figures(capsys)["noise_lsb"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("share", [0.6, 0.9])
def test_noise_referred_to_the_input(tmp_path, capsys, share):
    bench(tmp_path, share=share)
    assert comparator_noise_post.main(tmp_path) == 0
    printed = figures(capsys)
    expected = 10e-9 * math.sqrt(5e8 - 1e3) / (share * LSB)
    assert printed["noise_lsb"] == pytest.approx(expected, rel=0.01)
    assert printed["top_plate_share"] == pytest.approx(share)


# ------------------------------------------------------------------------------
# Bad runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("share", [0.97, 0.3])
def test_operating_point_not_partway_fails(tmp_path, share):
    bench(tmp_path)
    write_operating_point(tmp_path, share)
    assert comparator_noise_post.main(tmp_path) == 1


def test_density_short_of_the_bandwidth_fails(tmp_path):
    bench(tmp_path)
    write_density(tmp_path, top=100e6)
    assert comparator_noise_post.main(tmp_path) == 1


def test_outputs_never_falling_fails(tmp_path):
    bench(tmp_path, t_int=50e-9)
    assert comparator_noise_post.main(tmp_path) == 1


@pytest.mark.parametrize("name", ["integration.txt", "operating_point.txt", "density.txt", "share.txt"])
def test_missing_file_fails(tmp_path, name):
    bench(tmp_path)
    (tmp_path / name).unlink()
    assert comparator_noise_post.main(tmp_path) == 1


@pytest.mark.parametrize("name, text", [
    ("density.txt", "1e3 1e-8\n1e4 nan\n"),
    ("density.txt", "1e3 1e-8 5\n"),
    ("operating_point.txt", "0 1.2 0 0.9\n"),
    ("integration.txt", "bad data\n"),
    ("share.txt", "share\n"),
    ("share.txt", "share 1.15\n"),
])
def test_garbled_file_fails(tmp_path, name, text):
    bench(tmp_path)
    (tmp_path / name).write_text(text)
    assert comparator_noise_post.main(tmp_path) == 1
