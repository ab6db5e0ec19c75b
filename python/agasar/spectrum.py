"""SNDR of a coherently sampled sine from its codes."""

import argparse
import sys

import numpy as np

from . import model_record


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, int(number**0.5) + 1))


def coherent_bin(samples, frequency, rate):
    """The prime bin nearest to frequency, so that every sample falls on its own phase."""
    target = samples * frequency / rate
    if not 1 <= target < samples / 2:
        raise ValueError(f"{frequency} Hz lies outside the first Nyquist zone of {samples} samples")
    for distance in range(samples):
        for candidate in (round(target) - distance, round(target) + distance):
            if 1 <= candidate < samples / 2 and is_prime(candidate) and samples % candidate:
                return candidate
    raise ValueError(f"no prime bin below {samples // 2}")


def power_spectrum(values):
    """One-sided power of each bin of a record, DC included."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 8:
        raise ValueError(f"need a record of at least 8 samples, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds a value that is not finite")
    power = np.abs(np.fft.rfft(values)) ** 2
    power[1:] *= 2
    if values.size % 2 == 0:
        power[-1] /= 2
    return power


def sndr_db(values, fundamental):
    """Fundamental bin against every other bin but DC, in dB."""
    power = power_spectrum(values)
    if not 1 <= fundamental < power.size:
        raise ValueError(f"fundamental bin {fundamental} outside 1 to {power.size - 1}")
    largest = 1 + int(np.argmax(power[1:]))
    if largest != fundamental:
        raise ValueError(f"largest bin is {largest}, not the fundamental {fundamental}")
    rest = np.sum(power[1:]) - power[fundamental]
    if not rest > 0:
        raise ValueError("no noise or distortion in the record")
    return 10 * np.log10(power[fundamental] / rest)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="model record of a coherent sine")
    parser.add_argument("--bin", type=int, required=True, help="bin of the fundamental")
    args = parser.parse_args(argv)
    record = model_record.read_record(args.record)
    print(f"conversions = {record['code'].size}")
    print(f"sndr_db = {sndr_db(record['code'], args.bin):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"spectrum: {error}")
