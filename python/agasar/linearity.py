"""Code-density DNL and INL.

Transition levels come from the cumulative histogram, through the inverse cosine for
a sine and linearly for a ramp. The end codes only collect the overdrive and are left
out. INL is taken against the endpoint line through the first and last transitions.
"""

import argparse
import sys

import numpy as np

from . import codes, model_record

KINDS = ("sine", "ramp")


def transition_levels(found, kind):
    """Levels of transitions 1 to 1023 in units of the input's own span."""
    found = np.asarray(found)
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, got {kind!r}")
    if found.ndim != 1 or found.size == 0:
        raise ValueError("no codes")
    if not np.issubdtype(found.dtype, np.integer) or np.any((found < 0) | (found > codes.FULL_CODE)):
        raise ValueError(f"codes must be integers from 0 to {codes.FULL_CODE}")
    histogram = np.bincount(found, minlength=codes.FULL_CODE + 1)
    if histogram[0] == 0 or histogram[-1] == 0:
        raise ValueError("the input does not reach both end codes, so the end transitions are unknown")
    below = np.cumsum(histogram)[:-1] / found.size
    if kind == "sine":
        return -np.cos(np.pi * below)
    return below


def dnl_inl(found, kind):
    """(DNL of codes 1 to 1022, INL of transitions 1 to 1023), both in LSB."""
    levels = transition_levels(found, kind)
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    return dnl, inl


def worst(values):
    """(index, value) of the largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    index = int(np.argmax(np.abs(values)))
    return index, values[index]


def report(found, kind):
    """Print the worst DNL and INL and where they lie."""
    dnl, inl = dnl_inl(found, kind)
    dnl_code, dnl_value = worst(dnl)
    inl_transition, inl_value = worst(inl)
    print(f"conversions = {np.size(found)}")
    print(f"worst_dnl_code = {dnl_code + 1}")
    print(f"worst_inl_transition = {inl_transition + 1}")
    print(f"dnl_max_lsb = {abs(dnl_value):.4f}")
    print(f"inl_max_lsb = {abs(inl_value):.4f}")
    return abs(dnl_value), abs(inl_value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="model record of an overdriven sine or ramp")
    parser.add_argument("--kind", choices=KINDS, default="sine")
    args = parser.parse_args(argv)
    report(model_record.read_record(args.record)["code"], args.kind)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"linearity: {error}")
