# ------------------------------------------------------------------------------
# test_comparator_post.py  tests of the comparator measurement
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "comparator_post.py"
spec = importlib.util.spec_from_file_location("comparator_post", SCRIPT)
comparator_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparator_post)

SUPPLY = 1.2
EDGES = (5e-9, 36.25e-9)
RAMP = 100e-12
LSB = 1.8 / 1024
SHARE = 0.87


# ------------------------------------------------------------------------------
# Synthetic bench output
# ------------------------------------------------------------------------------

def write_search(directory, trip, steps=15, low=-30e-3, high=30e-3):
    lines = ["vd decision"]
    for _ in range(steps):
        middle = (low + high) / 2
        decided_high = middle > trip
        lines.append(f"{middle:.9g} {int(decided_high)}")
        if decided_high:
            high = middle
        else:
            low = middle
    (directory / "search.txt").write_text("\n".join(lines) + "\n")
    return (low + high) / 2


def write_overdrive(directory, rise, fall):
    (directory / "overdrive.txt").write_text(f"edge vd\nrise {rise:.6g}\nfall {fall:.6g}\n")


def ramp(time, centre, start, end):
    # linear edge of length RAMP whose midpoint is at centre
    share = numpy.clip((time - centre) / RAMP + 0.5, 0, 1)
    return start + (end - start) * share


def write_decision(path, delay, comp_rises):
    time = numpy.arange(0, 52e-9, 10e-12)
    clock = numpy.zeros_like(time)
    for edge in EDGES:
        clock += ramp(time, edge, 0, SUPPLY) - ramp(time, edge + 15.625e-9, 0, SUPPLY)
    before, after = (0, SUPPLY) if comp_rises else (SUPPLY, 0)
    first = ramp(time, EDGES[0] + 1e-9, after, before)
    comp = numpy.where(time < EDGES[1], first, ramp(time, EDGES[1] + delay, before, after))
    numpy.savetxt(path, numpy.column_stack((time, clock, time, comp)))


def bench(directory, trip=-1.234e-3, rise=1.5e-9, fall=2.5e-9, share=SHARE):
    found = write_search(directory, trip)
    (directory / "share.txt").write_text(f"share {share:.6g}\n")
    write_overdrive(directory, found + share * LSB / 2, found - share * LSB / 2)
    write_decision(directory / "decision_rise.txt", rise, comp_rises=True)
    write_decision(directory / "decision_fall.txt", fall, comp_rises=False)


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("trip", [-1.234e-3, 2.5e-3])
def test_offset_and_its_sign(tmp_path, capsys, trip):
    bench(tmp_path, trip=trip)
    assert comparator_post.main(tmp_path) == 0
    assert figures(capsys)["offset_mv"] == pytest.approx(trip / SHARE * 1e3, abs=0.005)


@pytest.mark.parametrize("share", [0.6, 0.9])
def test_offset_referred_to_the_input(tmp_path, capsys, share):
    bench(tmp_path, trip=1.8e-3, share=share)
    assert comparator_post.main(tmp_path) == 0
    printed = figures(capsys)
    assert printed["offset_mv"] == pytest.approx(1.8 / share, abs=0.005)
    assert printed["top_plate_share"] == pytest.approx(share)


@pytest.mark.parametrize("rise, fall", [(1.5e-9, 2.5e-9), (2.5e-9, 1.5e-9)])
def test_decision_takes_the_slower_side(tmp_path, capsys, rise, fall):
    bench(tmp_path, rise=rise, fall=fall)
    assert comparator_post.main(tmp_path) == 0
    assert figures(capsys)["decision_ns"] == pytest.approx(2.5, abs=0.01)


def test_decision_measured_from_the_second_edge(tmp_path, capsys):
    bench(tmp_path, rise=0.8e-9, fall=0.4e-9)
    assert comparator_post.main(tmp_path) == 0
    assert figures(capsys)["decision_ns"] == pytest.approx(0.8, abs=0.01)


# ------------------------------------------------------------------------------
# Bad runs
# ------------------------------------------------------------------------------

def test_swapped_direction_fails(tmp_path):
    bench(tmp_path)
    write_decision(tmp_path / "decision_rise.txt", 1e-9, comp_rises=False)
    assert comparator_post.main(tmp_path) == 1


def test_no_decision_fails(tmp_path):
    bench(tmp_path, rise=30e-9)
    assert comparator_post.main(tmp_path) == 1


def test_non_monotonic_search_fails(tmp_path):
    bench(tmp_path)
    (tmp_path / "search.txt").write_text("vd decision\n0 0\n-0.015 1\n-0.0075 0\n")
    assert comparator_post.main(tmp_path) == 1


def test_coarse_search_fails(tmp_path):
    bench(tmp_path)
    write_search(tmp_path, -1e-3, steps=6)
    assert comparator_post.main(tmp_path) == 1


@pytest.mark.parametrize("rise, fall", [
    (LSB / 2, -LSB / 2),
    (SHARE * LSB, -SHARE * LSB),
    (-SHARE * LSB / 2, SHARE * LSB / 2),
    (SHARE * LSB / 2, -SHARE * LSB / 4),
    (SHARE * LSB / 4, -SHARE * LSB / 2),
])
def test_overdrive_not_half_an_input_lsb_fails(tmp_path, rise, fall):
    # unreferred, doubled, swapped, and one side halved in both orders
    bench(tmp_path, trip=0.0)
    found = write_search(tmp_path, 0.0)
    write_overdrive(tmp_path, found + rise, found + fall)
    assert comparator_post.main(tmp_path) == 1


@pytest.mark.parametrize("name", ["search.txt", "decision_rise.txt", "decision_fall.txt",
                                  "share.txt", "overdrive.txt"])
def test_missing_file_fails(tmp_path, name):
    bench(tmp_path)
    (tmp_path / name).unlink()
    assert comparator_post.main(tmp_path) == 1


@pytest.mark.parametrize("name, text", [
    ("search.txt", "vd decision\n0.001 yes\n"),
    ("search.txt", ""),
    ("decision_rise.txt", "0 0 0\n1e-9 nan 1e-9\n"),
    ("decision_fall.txt", "garbage\n"),
    ("share.txt", "share x\n"),
    ("share.txt", "share 0.13\n"),
    ("overdrive.txt", "edge vd\nrise 0.0007\n"),
    ("overdrive.txt", "edge vd\nrise 0.0007\nrise -0.0007\n"),
    ("overdrive.txt", "rise 0.0007\nfall -0.0007\n"),
])
def test_garbled_file_fails(tmp_path, name, text):
    bench(tmp_path)
    (tmp_path / name).write_text(text)
    assert comparator_post.main(tmp_path) == 1
