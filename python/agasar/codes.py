"""Converter codes: weights, the ideal quantizer and code errors."""

import numpy as np

RESOLUTION = 10
FULL_CODE = 2**RESOLUTION - 1

# Differential DAC step after decisions 1 to 10, in LSB
STEPS = (192, 128, 80, 48, 32, 16, 8, 4, 2, 1)

# Code weight of decisions 1 to 11; their sum is the full code
WEIGHTS = tuple(2 * step for step in STEPS) + (1,)


def lsb_volts(vref):
    """One LSB of the +-VREF differential full scale."""
    if not vref > 0:
        raise ValueError(f"reference must be positive, got {vref!r}")
    return 2.0 * vref / 2**RESOLUTION


def ideal_code(vdiff, vref):
    """Code of an ideal quantizer whose code c starts at (c - 512) LSB."""
    vdiff = np.asarray(vdiff, dtype=float)
    if not np.all(np.isfinite(vdiff)):
        raise ValueError("input voltage is not finite")
    code = np.floor(vdiff / lsb_volts(vref) + 2 ** (RESOLUTION - 1))
    return np.clip(code, 0, FULL_CODE).astype(int)


def code_error(codes, vdiff, vref):
    """Code minus the ideal code, in LSB."""
    codes = np.asarray(codes)
    if codes.shape != np.shape(vdiff):
        raise ValueError(f"{codes.size} codes against {np.size(vdiff)} input values")
    if codes.size == 0:
        raise ValueError("no conversions")
    if np.any((codes < 0) | (codes > FULL_CODE)):
        raise ValueError("code outside 0 to 1023")
    return codes.astype(int) - ideal_code(vdiff, vref)


def corrected_code(decisions):
    """Addition-only correction: the weights of the decisions that found VINP higher."""
    decisions = [int(bit) for bit in decisions]
    if len(decisions) != len(WEIGHTS) or any(bit not in (0, 1) for bit in decisions):
        raise ValueError(f"need {len(WEIGHTS)} decisions of 0 or 1, got {decisions}")
    return sum(weight for weight, bit in zip(WEIGHTS, decisions) if bit)


def successive_approximation(vdiff_lsb, comparator_offset_lsb=0.0):
    """Decisions of an ideal array on an input in LSB, as the logic makes them."""
    residue = float(vdiff_lsb) - comparator_offset_lsb
    decisions = []
    for step in STEPS + (0,):
        higher = residue > 0
        decisions.append(int(higher))
        residue += -step if higher else step
    return decisions
