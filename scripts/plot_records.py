#!/usr/bin/env python3
"""Datasheet plots from the records of a sign-off run of signoff/agasar.toml."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from agasar import codes, linearity, model_record, spectrum  # noqa: E402

TRIM_LINE = re.compile(r"^code (\d+): ([-+]?\d+\.\d+) mV$")
SIZE = (6.0, 3.0)
DPI = 100


def worst_spectrum(spec):
    """(corner, codes, SNDR in dB, bin) of the model record with the lowest SNDR."""
    found = []
    for path in sorted(spec.glob("model/*/model/sndr.txt")):
        record = model_record.read_record(path)["code"]
        power = spectrum.power_spectrum(record)
        fundamental = 1 + int(np.argmax(power[1:]))
        found.append((spectrum.sndr_db(record, fundamental), path.parts[-3], record, fundamental))
    if not found:
        raise ValueError(f"no model SNDR record under {spec}")
    sndr, corner, record, fundamental = min(found, key=lambda entry: entry[0])
    return corner, record, sndr, fundamental


def worst_linearity(spec):
    """(run, DNL, INL) of the linearity record with the largest DNL."""
    found = []
    for path in sorted(spec.glob("linearity/*/model/linearity.txt")):
        dnl, inl = linearity.dnl_inl(model_record.read_record(path)["code"], "sine")
        found.append((np.max(np.abs(dnl)), path.parts[-3], dnl, inl))
    if not found:
        raise ValueError(f"no linearity record under {spec}")
    _, run, dnl, inl = max(found, key=lambda entry: entry[0])
    return run, dnl, inl


def trim_transfer(spec):
    """Offset shift of each trim code from trim_range at tt."""
    path = spec / "trim_range" / "tt" / "command.log"
    shifts = {}
    for line in path.read_text().splitlines():
        match = TRIM_LINE.match(line.strip())
        if match:
            shifts[int(match[1])] = float(match[2])
    if sorted(shifts) != list(range(64)):
        raise ValueError(f"{path}: {len(shifts)} of the 64 trim codes")
    return np.array([shifts[code] for code in range(64)])


def plot_spectrum(corner, record, sndr, fundamental, out):
    power = spectrum.power_spectrum(record - np.mean(record))
    full_scale = (codes.FULL_CODE + 1) ** 2 / 8 * record.size ** 2
    bins = np.arange(power.size)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(bins[1:] / record.size * 16.0, 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
    axes.set_xlabel("Frequency (MHz), 16 MS/s")
    axes.set_ylabel("Power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"Model, {corner}, {record.size} samples, bin {fundamental}: SNDR {sndr:.2f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_linearity(run, dnl, inl, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    upper.plot(np.arange(1, dnl.size + 1), dnl, linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, inl.size + 1), inl, linewidth=0.5)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    upper.set_title(f"Model, code density, {run}: DNL {np.max(np.abs(dnl)):.2f} LSB, INL {np.max(np.abs(inl)):.2f} LSB",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_trim(shifts, out):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(np.arange(64), shifts, marker=".", linewidth=0.6)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Offset shift (mV)")
    steps = np.diff(shifts)
    axes.set_title(f"Schematic, tt: span {shifts[0]:+.2f} mV to {shifts[-1]:+.2f} mV, steps {steps.min():.3f} "
                   f"to {steps.max():.3f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off run folder, for example build/signoff/agasar")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    spec = arguments.run / "spec"
    try:
        corner, record, sndr, fundamental = worst_spectrum(spec)
        print(f"plot_records: spectrum of the model at {corner}, SNDR {sndr:.2f} dB")
        plot_spectrum(corner, record, sndr, fundamental, arguments.out / "spectrum.png")

        run, dnl, inl = worst_linearity(spec)
        print(f"plot_records: DNL and INL of {run}")
        plot_linearity(run, dnl, inl, arguments.out / "linearity.png")

        print("plot_records: trim transfer at tt")
        plot_trim(trim_transfer(spec), arguments.out / "trim_transfer.png")
    except (OSError, ValueError) as error:
        print(f"plot_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
