#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spectrum.py  SNDR and SFDR of a coherent code record
# ------------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

# Shortest record that gives a spectrum worth reading
MIN_LENGTH = 64

# Folded harmonics named when one of them is the largest spur
HARMONICS = 9

# A coherent tone leaves the bins beside it at the noise floor, some 90 dB
# down for this converter. A tone off its bin by a hundredth of a bin leaks
# about -40 dBc into them.
NEIGHBOURS = 3
LEAKAGE_LIMIT_DBC = -60.0


class SpectrumError(Exception):
    pass


def read_codes(path, length=None):
    """Integer codes, one or more a line."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise SpectrumError(f"{path}: {error.strerror}")
    if not fields:
        raise SpectrumError(f"{path}: no codes")
    try:
        codes = np.array([int(field) for field in fields], dtype=float)
    except ValueError:
        raise SpectrumError(f"{path}: a code is not an integer")
    if length is not None and codes.size != length:
        raise SpectrumError(f"{path}: {codes.size} codes, expected {length}")
    return codes


def folded_bin(harmonic, tone_bin, length):
    position = (harmonic * tone_bin) % length
    return min(position, length - position)


def one_sided_power(codes):
    """Power in bins 0 to N/2, DC removed, each bin counted once per side."""
    length = codes.size
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if length % 2 == 0:
        power[1:-1] *= 2
    else:
        power[1:] *= 2
    power[0] = 0.0
    return power


def analyse(codes, tone_bin):
    """SNDR and SFDR in dB of a coherent record with its tone in tone_bin."""
    codes = np.asarray(codes, dtype=float)
    length = codes.size
    if length < MIN_LENGTH:
        raise SpectrumError(f"{length} codes, a record needs at least {MIN_LENGTH}")
    if not np.all(np.isfinite(codes)):
        raise SpectrumError("a code is not finite")
    if not 0 < tone_bin < length / 2:
        raise SpectrumError(f"tone bin {tone_bin} outside 1 to {math.ceil(length / 2) - 1}")

    power = one_sided_power(codes)
    carrier = power[tone_bin]
    largest = int(np.argmax(power))
    if largest != tone_bin:
        raise SpectrumError(f"the largest bin is {largest}, not the tone bin {tone_bin}")

    # Coherence
    near = [tone_bin + offset for offset in range(-NEIGHBOURS, NEIGHBOURS + 1)
            if offset != 0 and 0 < tone_bin + offset < power.size]
    leakage = 10 * math.log10(max(power[near].max(), 1e-300) / carrier)
    if leakage > LEAKAGE_LIMIT_DBC:
        raise SpectrumError(f"the bins beside the tone sit at {leakage:.1f} dBc, "
                            f"the record is not coherent")

    others = power.copy()
    others[tone_bin] = 0.0
    noise = others.sum()
    if noise <= 0.0:
        raise SpectrumError("the record holds no noise or distortion")

    spur_bin = int(np.argmax(others))
    spur_harmonic = 0
    for harmonic in range(2, HARMONICS + 1):
        if folded_bin(harmonic, tone_bin, length) == spur_bin:
            spur_harmonic = harmonic
            break

    sndr = 10 * math.log10(carrier / noise)
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(carrier / others[spur_bin]),
        "enob_bits": (sndr - 1.76) / 6.02,
        "spur_bin": spur_bin,
        "spur_harmonic": spur_harmonic,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR and SFDR of a coherent code record")
    parser.add_argument("codes", help="file of integer codes")
    parser.add_argument("--bin", type=int, required=True, help="tone bin")
    parser.add_argument("--length", type=int, help="record length that the file must hold")
    args = parser.parse_args(argv)

    try:
        figures = analyse(read_codes(args.codes, args.length), args.bin)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"enob_bits = {figures['enob_bits']:.3f}")
    print(f"spur_bin = {figures['spur_bin']}")
    print(f"spur_harmonic = {figures['spur_harmonic']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
