# ------------------------------------------------------------------------------
# test_spectrum.py  tests of the coherent spectrum measurement
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import spectrum

LENGTH = 8192
TONE_BIN = 401
AMPLITUDE = 512.0


def tone(tone_bin=TONE_BIN, amplitude=AMPLITUDE, third=0.0, noise=0.0, offset=0.0):
    phase = 2 * np.pi * tone_bin * np.arange(LENGTH) / LENGTH + 0.3
    signal = amplitude * np.sin(phase) + third * np.sin(3 * phase) + offset
    if noise:
        signal += np.random.default_rng(7).normal(0.0, noise, LENGTH)
    return np.round(signal)


def write_codes(path, codes):
    path.write_text("".join(f"{int(code)}\n" for code in codes))
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_10_bit_quantisation():
    # 6.02 * 10 + 1.76 dB for a full-scale sine on 10 bits
    figures = spectrum.analyse(tone(), TONE_BIN)
    assert figures["sndr_db"] == pytest.approx(61.96, abs=0.1)
    assert figures["enob_bits"] == pytest.approx(10.0, abs=0.02)


def test_known_noise_level():
    sigma = 3.0
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / (sigma ** 2 + 1 / 12))
    figures = spectrum.analyse(tone(noise=sigma), TONE_BIN)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.2)


def test_known_third_harmonic():
    third = AMPLITUDE * 10 ** (-50 / 20)
    figures = spectrum.analyse(tone(third=third), TONE_BIN)
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.2)
    assert figures["spur_bin"] == 3 * TONE_BIN
    assert figures["spur_harmonic"] == 3


def test_third_harmonic_folds_about_nyquist():
    third = AMPLITUDE * 10 ** (-50 / 20)
    figures = spectrum.analyse(tone(tone_bin=1501, third=third), 1501)
    assert figures["spur_bin"] == LENGTH - 3 * 1501
    assert figures["spur_harmonic"] == 3
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.2)


def test_dc_is_removed():
    plain = spectrum.analyse(tone(), TONE_BIN)
    shifted = spectrum.analyse(tone(offset=100.0), TONE_BIN)
    assert shifted["sndr_db"] == pytest.approx(plain["sndr_db"], abs=1e-6)


def test_half_amplitude_loses_6_db():
    full = spectrum.analyse(tone(noise=3.0), TONE_BIN)["sndr_db"]
    half = spectrum.analyse(tone(amplitude=AMPLITUDE / 2, noise=3.0), TONE_BIN)["sndr_db"]
    assert full - half == pytest.approx(6.02, abs=0.2)


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def test_wrong_tone_bin_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(tone(), 403)


def test_tone_bin_outside_the_spectrum_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(tone(), LENGTH // 2)


def test_non_coherent_record_fails():
    with pytest.raises(spectrum.SpectrumError, match="coherent"):
        spectrum.analyse(tone(tone_bin=TONE_BIN + 0.01), TONE_BIN)


def test_short_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(tone()[:10], 1)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("12\n-4\nabc\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(path)


def test_fractional_code_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("12\n-4.5\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(tmp_path / "absent.txt")


def test_wrong_length_fails(tmp_path):
    path = write_codes(tmp_path / "codes.txt", tone()[:-1])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(path, LENGTH)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_figures(tmp_path, capsys):
    path = write_codes(tmp_path / "codes.txt", tone())
    assert spectrum.main([str(path), "--bin", str(TONE_BIN), "--length", str(LENGTH)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["sndr_db"]) == pytest.approx(61.96, abs=0.1)
    assert "sfdr_db" in lines


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert spectrum.main([str(tmp_path / "absent.txt"), "--bin", str(TONE_BIN)]) != 0
    assert capsys.readouterr().out == ""
