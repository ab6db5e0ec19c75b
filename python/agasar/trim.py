"""Offset trim procedure"""

import math
import re

BITS = 6
TOP_CODE = (1 << BITS) - 1
LINES = 32


def segments(code):
    """Levels of the comparator's trim lines SEG0 to SEG31 for a code, as the SAR logic decodes them.

    SEG0 follows the LSB and SEG s is high while the upper five bits reach s.
    """
    if not 0 <= code <= TOP_CODE:
        raise TrimError(f"trim code {code} is out of range")
    return [bool(code & 1)] + [code >> 1 >= segment for segment in range(1, LINES)]


class TrimError(RuntimeError):
    pass


def search(decide, bits=BITS):
    """Successive search over the trim code, one decision a step.

    decide(code) is the comparator's decision with both inputs at the common
    mode: True when it reports INP above INN. The offset rises with the code,
    so a True decision means the trip point is still below zero and the trial
    bit is kept. The result is the highest code whose trip point lies below
    zero, or 0 when none does.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if decide(trial):
            code = trial
    return code


# Conversions a step of the production procedure
# The comparator's noise is about 0.75 of a trim step, so one conversion a step lands
# within one step of the best code in 79% of searches on the model; the majority of
# nine lands 95% (make trim-noise, doc/corners.md).
PRODUCTION_VOTES = 9


def majority(converts_high, votes=PRODUCTION_VOTES):
    """A step's decision from an odd number of conversions of the shorted input.

    converts_high(code) converts once with the trial code on the TRIM pins and is
    True when the code reads 512 or more. The returned decide(code) keeps the bit
    when most of the votes conversions read so.
    """
    if votes < 1 or votes % 2 == 0:
        raise TrimError(f"votes must be a positive odd number, got {votes}")

    def decide(code):
        return 2 * sum(bool(converts_high(code)) for _ in range(votes)) > votes

    return decide


def best_code(offset, start, low=0, high=TOP_CODE):
    """Code with the smallest |offset|, by walking from start.

    The bank is monotonic, so |offset| falls and then rises along the codes,
    and the walk stops at the first code that does not improve. offset(code)
    returns millivolts. Returns the code and every offset measured.
    """
    if not low <= start <= high:
        raise TrimError(f"start code {start} is outside {low}..{high}")
    measured = {start: offset(start)}

    def measure(code):
        if code not in measured:
            measured[code] = offset(code)
        return measured[code]

    code = start
    for step in (-1, 1):
        while low <= code + step <= high and abs(measure(code + step)) < abs(measure(code)):
            code += step
    for value in measured.values():
        if not math.isfinite(value):
            raise TrimError(f"an offset measurement returned {value}")
    return code, dict(sorted(measured.items()))


def bisect(decide, low, high, resolution, expansions=8):
    """Trip point of a monotonic decision, within resolution.

    decide(value) is True above the trip point. The bracket is widened,
    doubling its width at most expansions times, when the trip point lies
    outside it.
    """
    if not high > low or not resolution > 0:
        raise TrimError(f"bad bracket {low}..{high} or resolution {resolution}")
    low_checked = high_checked = False
    span = high - low
    widened = 0
    while True:
        while high - low > resolution:
            middle = 0.5 * (low + high)
            if decide(middle):
                high, high_checked = middle, True
            else:
                low, low_checked = middle, True
        if low_checked and high_checked:
            return 0.5 * (low + high)

        # Check the unvisited edge, and widen past it when the trip point is beyond
        width = span * 2 ** (widened + 1)
        if widened >= expansions:
            raise TrimError(f"no trip point within {expansions} widenings of the bracket")
        widened += 1
        if not low_checked:
            if decide(low):
                high, high_checked = low, True
                low -= width
            else:
                low_checked = True
        if not high_checked:
            if not decide(high):
                low, low_checked = high, True
                high += width
            else:
                high_checked = True


VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse_values(text, names):
    """The last 'name = number' of each name in text, as floats.

    Raises TrimError when a name is missing or its value is not a finite number.
    """
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name.lower() not in found:
            raise TrimError(f"no value of {name} in the simulator output")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise TrimError(f"{name} = {found[name.lower()]} is not a number") from None
        if not math.isfinite(value):
            raise TrimError(f"{name} = {value} is not finite")
        values[name] = value
    return values
