# ------------------------------------------------------------------------------
# test_offset_spread.py  tests of the offset spread measurement
# ------------------------------------------------------------------------------

import math
import pathlib
import shutil

import pytest

import offset_spread
from offset_spread import SpreadError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "offset_spread"


# ------------------------------------------------------------------------------
# Chi-square interval
# ------------------------------------------------------------------------------

# quantiles from any chi-square table
@pytest.mark.parametrize("probability, freedom, quantile", [
    (0.025, 3, 0.2158), (0.975, 3, 9.3484),
    (0.025, 7, 1.6899), (0.975, 7, 16.0128),
    (0.025, 31, 17.5387), (0.975, 31, 48.2319),
])
def test_chi_square_quantiles(probability, freedom, quantile):
    assert offset_spread.chi_square_quantile(probability, freedom) == pytest.approx(quantile, abs=2e-4)


def test_known_spread():
    row = offset_spread.spread([3.0, -1.0, 1.0, -3.0])
    assert row["count"] == 4
    assert row["mean"] == pytest.approx(0.0, abs=1e-12)
    assert row["sigma"] == pytest.approx(math.sqrt(20 / 3), rel=1e-9)
    assert row["low"] == pytest.approx(math.sqrt(20 / 3) * math.sqrt(3 / 9.3484), rel=1e-4)
    assert row["high"] == pytest.approx(math.sqrt(20 / 3) * math.sqrt(3 / 0.2158), rel=1e-3)
    assert (row["least"], row["greatest"]) == (-3.0, 3.0)


def test_eight_samples_of_the_row():
    # a sigma of 4.4 mV from 8 samples lies between 2.9 and 9.0 mV
    values = [4.4 * math.sqrt(7 / 8) * sign for sign in (1, -1) * 4]
    row = offset_spread.spread(values)
    assert row["sigma"] == pytest.approx(4.4, rel=1e-9)
    assert row["low"] == pytest.approx(2.91, abs=0.01)
    assert row["high"] == pytest.approx(8.95, abs=0.01)


def test_scale_and_sign():
    values = [0.5, 2.0, -1.0, 4.0, 1.5]
    base = offset_spread.spread(values)
    scaled = offset_spread.spread([-2 * value for value in values])
    assert scaled["sigma"] == pytest.approx(2 * base["sigma"], rel=1e-12)
    assert scaled["low"] == pytest.approx(2 * base["low"], rel=1e-9)
    assert scaled["high"] == pytest.approx(2 * base["high"], rel=1e-9)
    assert scaled["mean"] == pytest.approx(-2 * base["mean"], rel=1e-12)
    assert scaled["least"] == -8.0 and scaled["greatest"] == 2.0


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, float("nan"), 2.0], [1.0, float("inf"), 2.0]])
def test_too_few_or_broken_samples(values):
    with pytest.raises(SpreadError):
        offset_spread.spread(values)


# quantiles and values from any F and beta table
@pytest.mark.parametrize("probability, first, second, quantile", [
    (0.975, 7, 7, 4.9949), (0.025, 7, 7, 1 / 4.9949), (0.975, 10, 10, 3.7168),
    (0.95, 5, 10, 3.3258), (0.99, 2, 20, 5.8489),
])
def test_f_quantiles(probability, first, second, quantile):
    assert offset_spread.f_quantile(probability, first, second) == pytest.approx(quantile, rel=2e-4)


def test_beta_ratio():
    assert offset_spread.beta_ratio(2, 3, 0.4) == pytest.approx(1 - 0.6 ** 4 - 4 * 0.4 * 0.6 ** 3)
    assert offset_spread.beta_ratio(0.5, 0.5, 0.25) == pytest.approx(1 / 3)


def test_sigma_ratio_both_orders():
    eight = [4.4 * math.sqrt(7 / 8) * sign for sign in (1, -1) * 4]
    narrow = offset_spread.spread(eight)
    wide = offset_spread.spread([2 * value for value in eight])
    ratio, low, high = offset_spread.sigma_ratio(wide, narrow)
    assert ratio == pytest.approx(2.0)
    assert low == pytest.approx(2 / math.sqrt(4.9949), rel=1e-4)
    assert high == pytest.approx(2 * math.sqrt(4.9949), rel=1e-4)
    inverse, inverse_low, inverse_high = offset_spread.sigma_ratio(narrow, wide)
    assert inverse == pytest.approx(0.5)
    assert (inverse_low, inverse_high) == (pytest.approx(1 / high), pytest.approx(1 / low))


# ------------------------------------------------------------------------------
# Group shares
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sigmas", [
    {"pair": 4.0, "latch": 3.0},
    {"latch": 3.0, "pair": 4.0},
])
def test_largest_group_in_either_order(sigmas):
    shares, root_sum = offset_spread.group_shares(sigmas)
    assert shares[0] == ("pair", pytest.approx(16 / 25))
    assert shares[1] == ("latch", pytest.approx(9 / 25))
    assert root_sum == pytest.approx(5.0)


@pytest.mark.parametrize("sigmas", [{}, {"pair": 0.0, "latch": 0.0}])
def test_no_group_figures(sigmas):
    with pytest.raises(SpreadError):
        offset_spread.group_shares(sigmas)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_schematic_groups():
    groups = offset_spread.device_groups((ROOT / "ip" / "sar_core.spice").read_text())
    prefixes = {
        "Xpre_in_": "pair", "Xlat_": "latch", "Xint_": "integration", "Xinj_": "injection",
        "Xdrv_": "injection", "Xsr_": "output", "Xout_": "output", "Xclk_": "preamp",
        "Xpre_tail": "preamp", "Xpre_rst_": "preamp",
    }
    for name, group in groups.items():
        expected = [value for prefix, value in prefixes.items() if name.startswith(prefix)]
        assert expected == [group], name
    assert sum(group == "pair" for group in groups.values()) == 2


def test_extracted_groups():
    groups = offset_spread.device_groups((CASES / "extracted_core.spice").read_text())
    assert groups == {
        "X0": "dummy", "X1": "injection", "X2": "integration", "X3": "pair", "X4": "pair",
        "X5": "latch", "X6": "latch", "X7": "output", "X8": "injection", "X9": "preamp",
        "X10": "dummy", "X11": "latch",
    }


def test_mismatch_on_one_group():
    text = offset_spread.mismatch_on((CASES / "extracted_core.spice").read_text(), "pair")
    devices = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    for name, line in devices.items():
        assert line.count("mm_ok") == (0 if name in ("X3", "X4") else 1), line
        if name not in ("X3", "X4"):
            assert line.endswith(" mm_ok=0")
    assert "l=0.26u pre_layout=0" in devices["X4"]
    assert "C0 bot_nx bot_ny 6.12e-14" in text


def test_stray_device_fails():
    with pytest.raises(SpreadError, match="no group"):
        offset_spread.device_groups((CASES / "stray_device.spice").read_text())


def test_unknown_group_fails():
    with pytest.raises(SpreadError):
        offset_spread.mismatch_on((CASES / "extracted_core.spice").read_text(), "bias")


def test_netlist_without_core_fails():
    with pytest.raises(SpreadError):
        offset_spread.device_groups("* empty\n.subckt other a b\nX1 a b cap_cmim w=1u l=1u\n.ends\n")


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_read_case():
    nominal, values = offset_spread.read_case(CASES / "run", 4)
    assert nominal == pytest.approx(-0.05561)
    assert values == [3.0, -1.0, 1.0, -3.0]


def test_missing_sample_fails(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "comparator" / "tt_1p20v_27c_sample_3")
    with pytest.raises(SpreadError, match="expected samples"):
        offset_spread.read_case(tmp_path / "run", 4)


def test_more_samples_than_asked_fails():
    with pytest.raises(SpreadError):
        offset_spread.read_case(CASES / "run", 3)


@pytest.mark.parametrize("text", [
    "top_plate_share = 0.87\ndecision_ns = 2.6\n",
    "offset_mv = 1.0\noffset_mv = 2.0\n",
    "offset_mv = fast\n",
    "offset_mv = nan\n",
    "offset_mv 1.0\n",
    "Error: timestep too small\noffset_mv = 1.0\n",
])
def test_garbled_figure_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(SpreadError):
        offset_spread.read_figure(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SpreadError, match="cannot read"):
        offset_spread.read_figure(tmp_path / "post.log")


# ------------------------------------------------------------------------------
# Latch size draws
# ------------------------------------------------------------------------------

def test_resized_moves_one_device():
    text = (ROOT / "ip" / "sar_core.spice").read_text()
    moved = offset_spread.resized(text, "Xlat_in_p", "l", 0.002)
    changed = [(old, new) for old, new in zip(text.splitlines(), moved.splitlines()) if old != new]
    assert len(changed) == 1
    assert changed[0][1].split()[:7] == ["Xlat_in_p", "outp", "dn", "vss", "vss", "sg13_lv_nmos", "w=0.5u"]
    assert "l=0.132u" in changed[0][1]
    wider = offset_spread.resized(text, "Xlat_up_p", "w", 0.004)
    assert "w=1.004u  l=0.13u" in wider


@pytest.mark.parametrize("device, key", [("Xlat_in_q", "l"), ("Xlat_in_p", "nf"), ("Xint_dn", "ng")])
def test_resized_without_the_size_fails(device, key):
    with pytest.raises(SpreadError):
        offset_spread.resized((ROOT / "ip" / "sar_core.spice").read_text(), device, key, 0.002)


@pytest.mark.parametrize("moved", [{"a": 1.3, "b": 0.6}, {"b": 0.6, "a": 1.3}])
def test_latch_draws_known_answer(moved):
    steps, total = offset_spread.latch_draws(1.0, moved)
    assert steps == {"a": pytest.approx(0.3), "b": pytest.approx(-0.4)}
    assert total == pytest.approx(math.sqrt(2 * 0.25))
    _, doubled = offset_spread.latch_draws(-2.0, {name: -2 * value for name, value in moved.items()})
    assert doubled == pytest.approx(2 * total)


def test_latch_draws_need_a_run():
    with pytest.raises(SpreadError):
        offset_spread.latch_draws(1.0, {})


def test_latch_report_without_runs_fails(tmp_path):
    with pytest.raises(SpreadError, match="cannot read"):
        offset_spread.report_latch_draws(out=tmp_path)
