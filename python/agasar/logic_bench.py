"""Self-checking bench of the SAR logic around the real-number model."""

import argparse
import re
import sys
import zlib
from pathlib import Path

import numpy as np

from . import model_record, model_run

BENCH = model_run.ROOT / "benches" / "logic_bench.sv"
FIGURES = ("late_conversions", "late_off_by_one", "late_max_error_lsb", "failures", "conversions_checked")

# Distances from a transition, referred to the input; the comparator leaves those under
# about 70 uV open at the capture edge with the nominal delay figures
NEAR = (-150e-6, -30e-6, -10e-6, 0.0, 10e-6, 30e-6, 150e-6)
SPREAD = 700
TRANSITIONS = 60
OVERRANGE = (-1.05, -1.0, 1.0, 1.05)


def seeded(name):
    """Generator for a readable seed NAME-NUMBER."""
    match = re.fullmatch(r"(.+)-(\d+)", name)
    if not match:
        raise ValueError(f"seed {name} does not read NAME-NUMBER")
    return np.random.default_rng([zlib.crc32(match[1].encode()), int(match[2])])


def input_lsb(parameters):
    """Input step of one unit of the P-side array: VREF C_10 / sampled capacitance."""
    sampled = parameters["cap_p_term_f"] + parameters["cp_p_f"]
    for step in range(1, 10):
        if step != 6:
            sampled += parameters[f"cap_p_{step}a_f"] + parameters[f"cap_p_{step}b_f"]
    sampled += parameters["cap_p_10_f"]
    return parameters["vref_v"] * parameters["cap_p_10_f"] / sampled


def levels(parameters, generator):
    """Spread levels, levels on and beside transitions, and levels beyond full scale."""
    vref = parameters["vref_v"]
    spread = generator.uniform(-vref, vref, SPREAD)
    steps = generator.integers(-511, 512, TRANSITIONS)
    near = [step * input_lsb(parameters) + distance for step in steps for distance in NEAR]
    return np.concatenate((spread, near, np.array(OVERRANGE) * vref))


def bench_parameters(parameters):
    """The given parameters with an ideal reference, no offsets and plates that settle at once.

    The plates still switch control_delay_s after the clock edge, but the settling left
    at a decision would move codes near a transition away from the ideal code.
    """
    values = dict(parameters)
    values.update(vref_source_ohm=0.0, comp_offset_v=0.0, comp_skew_v=0.0, sampler_offset_v=0.0, driver_tau_s=0.0)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file the bench starts from")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--seed", default="logic-1", help="readable seed of the levels, NAME-NUMBER")
    parser.add_argument("--logic", type=Path, default=model_run.LOGIC, help="SAR logic source")
    args = parser.parse_args(argv)

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = model_record.read_parameters(args.params)
    params = folder / "logic_bench_params.txt"
    model_record.write_parameters(bench_parameters(parameters), params,
                                  f"{args.params} with an ideal reference, no offsets and settled plates, "
                                  "written by agasar.logic_bench")
    found = levels(parameters, seeded(args.seed))
    level_file = folder / "logic_bench_levels.txt"
    level_file.write_text("".join(f"{value:.17g}\n" for value in found))
    print(f"logic_bench: {found.size} levels from seed {args.seed}")

    image = model_run.build(folder, top="logic_bench", sources=[BENCH], logic=args.logic.resolve())
    out, cpu = model_run.run(image, folder / "logic_bench.log", params=params.resolve(), input="file",
                             levels=level_file.resolve(), noise=0, out=(folder / "logic_bench.txt").resolve())
    figures = dict(re.findall(r"^(\w+) = (-?\d+)$", out, flags=re.MULTILINE))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RuntimeError(f"bench printed no {', '.join(missing)}, see {folder / 'logic_bench.log'}")
    for line in out.splitlines():
        if line.startswith("conversion "):
            print(line)
    print(f"cpu_s = {cpu:.2f}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        sys.exit(f"logic_bench: {error}")
