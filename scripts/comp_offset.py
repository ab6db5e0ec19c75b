"""Comparator offset at trim code 32."""

import sys

from agasar.comparator_bench import open_comparator

CODE = 32
BRACKET = 5e-3


def main():
    comparator = open_comparator("comp_offset")
    try:
        # Bisect the trip point, then report it as the input offset
        trip = comparator.offset(CODE, -BRACKET, BRACKET)
    finally:
        comparator.close()
    print(f"trip point at code {CODE}: {trip * 1e3:.4f} mV", flush=True)
    print(f"offset_code32_mv = {trip * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
