"""Reference decoupling against the DNL of the transitions decided at decision 5.

Each option converts an overdriven sine with the noise off on the ideal array and on
seeded array mismatch, and is judged at the transitions near full scale that decision
5, the first without redundancy, decides.
"""

import argparse
import re
import resource
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import codes, linearity, model_record, model_run

UNIT_F = 4.1e-15
UNIT_SIGMA = 0.0063
NEAR_FULL_SCALE = 256
HOLD_DECISION = 5

# MOS decoupling as drawn at tt: about 36,000 um2 for 439 pF
AREA_UM2_PER_F = 36000 / 439e-12

# Options: name, decoupling, decision from which it is held off the pin (0 for never)
OPTIONS = (("decap_415p", 415e-12, 0), ("decap_800p", 800e-12, 0), ("decap_1n8", 1.8e-9, 0),
           ("hold_415p", 415e-12, HOLD_DECISION))


def deciding_decision(transition):
    """Decision (1 to 11) at which the ideal converter tells code transition - 1 from transition."""
    if not 1 <= transition <= codes.FULL_CODE:
        raise ValueError(f"transition {transition} outside 1 to {codes.FULL_CODE}")
    below = codes.successive_approximation(transition - 512 - 0.25)
    above = codes.successive_approximation(transition - 512 + 0.25)
    return next(index for index, (low, high) in enumerate(zip(below, above)) if low != high) + 1


def decision_transitions(decision=5, near=NEAR_FULL_SCALE):
    """Transitions decided at decision that lie at least near LSB from mid code."""
    return [transition for transition in range(1, codes.FULL_CODE + 1)
            if abs(transition - 512) >= near and deciding_decision(transition) == decision]


def transition_dnl(dnl, transitions):
    """Worst DNL of the two codes beside each transition; dnl holds codes 1 to 1022."""
    dnl = np.asarray(dnl, dtype=float)
    if dnl.size != codes.FULL_CODE - 1:
        raise ValueError(f"{dnl.size} DNL values, not {codes.FULL_CODE - 1}")
    worst = {}
    for transition in transitions:
        beside = [dnl[code - 1] for code in (transition - 1, transition) if 1 <= code <= codes.FULL_CODE - 1]
        worst[transition] = float(beside[int(np.argmax(np.abs(beside)))])
    return worst


def gain_errors(record, vref):
    """(gain error in percent against +-VREF, gain error of the reference alone in percent).

    The first fits the codes against the input, the second against the model's ideal code
    of the same array with an ideal VREF. Clipped codes are left out.
    """
    code, ideal, volts = record["code"], record["ideal_code"], record["input_v"]
    inside = (code > 4) & (code < codes.FULL_CODE - 4) & (ideal > 4) & (ideal < codes.FULL_CODE - 4)
    if np.count_nonzero(inside) < 100:
        raise ValueError("fewer than 100 unclipped codes to fit a gain")
    slope = np.polyfit(volts[inside], code[inside], 1)[0]
    ideal_slope = np.polyfit(ideal[inside], code[inside], 1)[0]
    return 100 * (slope * 2 * vref / 2**codes.RESOLUTION - 1), 100 * (ideal_slope - 1)


def seeded_array(parameters, seed):
    """The parameters with each capacitor drawn as its own units, unit sigma 0.63%.

    seed 0 keeps the ideal array. C_p is not a MIM capacitor and keeps its value.
    """
    values = dict(parameters)
    if seed == 0:
        return values
    generator = np.random.default_rng([zlib.crc32(b"mismatch"), seed])
    for name in sorted(values):
        if re.fullmatch(r"cap_[pn]_(\d+[ab]?|term)_f", name):
            units = values[name] / UNIT_F
            if abs(units - round(units)) > 1e-6 or round(units) < 1:
                raise ValueError(f"{name} = {values[name]} is not a whole number of units")
            values[name] = UNIT_F * (units + np.sqrt(units) * UNIT_SIGMA * generator.standard_normal())
    return values


def measure(record, figures, vref, transitions):
    """Figures of one linearity record and the model's own figures."""
    dnl, inl = linearity.dnl_inl(record["code"], "sine")
    at = transition_dnl(dnl, transitions)
    gain, reference_gain = gain_errors(record, vref)
    worst_transition = max(at, key=lambda transition: abs(at[transition]))
    return {
        "decision5_dnl_lsb": at[worst_transition],
        "decision5_transition": worst_transition,
        "dnl_lsb": linearity.worst(dnl)[1],
        "inl_lsb": linearity.worst(inl)[1],
        "gain_error_pct": gain,
        "reference_gain_pct": reference_gain,
        "vref_climb_mean_mv": figures["vref_climb_mean_mv"],
        "vref_climb_largest_mv": figures["vref_climb_largest_mv"],
        "vref_drop_mean_mv": figures["vref_drop_mean_mv"],
        "reference_current_ua": figures["reference_current_ua"],
    }


def worst_of(values):
    """The value of largest magnitude."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return values[int(np.argmax(np.abs(values)))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file of one corner")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--seeds", type=int, default=4, help="mismatch seeds besides the ideal array")
    parser.add_argument("--samples", type=int, default=16384, help="samples of each overdriven sine")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="model runs at once")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace one value of the parameter file, repeatable")
    parser.add_argument("--logic", type=Path, default=model_run.LOGIC, help="SAR logic source")
    args = parser.parse_args(argv)
    if args.seeds < 0:
        raise ValueError("--seeds must not be negative")

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    _, parameters = model_run.overridden(args.params, args.set, folder)
    transitions = decision_transitions()
    print(f"reference_study: transitions decided at decision 5 near full scale: {transitions}")
    image = model_run.build(folder, logic=args.logic.resolve())
    amplitude = parameters["vref_v"] * model_run.OVERDRIVE

    def one(option, seed):
        name, decap, hold = option
        run_folder = folder / f"{name}_seed{seed}"
        run_folder.mkdir(parents=True, exist_ok=True)
        values = seeded_array(parameters, seed)
        values["vref_decap_f"] = decap
        params = run_folder / "params.txt"
        model_record.write_parameters(values, params, f"{args.params} with vref_decap_f = {decap:g} and mismatch "
                                      f"seed {seed}, written by agasar.reference_study")
        record, _, _, figures = model_run.sine_run(image, run_folder, "linearity", values, params.resolve(),
                                                   args.samples, amplitude, f"reference-{seed}", 0, 1.0, hold)
        return measure(record, figures, parameters["vref_v"], transitions)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = [(option, seed) for option in OPTIONS for seed in range(args.seeds + 1)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda run: one(*run), runs))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f}")
    print(f"runs = {len(runs)}")

    for option in OPTIONS:
        name, decap, hold = option
        found = [result for (run_option, _), result in zip(runs, results) if run_option == option]
        print(f"{name}_vref_decap_pf = {decap * 1e12:.0f}")
        print(f"{name}_held_from_decision = {hold}")
        print(f"{name}_area_um2 = {decap * AREA_UM2_PER_F:.0f}")
        for seed, result in enumerate(found):
            print(f"{name}_seed{seed}_decision5_dnl_lsb = {result['decision5_dnl_lsb']:.4f} "
                  f"(transition {result['decision5_transition']})")
        print(f"{name}_ideal_array_decision5_dnl_lsb = {found[0]['decision5_dnl_lsb']:.4f}")
        print(f"{name}_decision5_dnl_worst_lsb = {worst_of(r['decision5_dnl_lsb'] for r in found):.4f}")
        print(f"{name}_dnl_worst_lsb = {worst_of(r['dnl_lsb'] for r in found):.4f}")
        print(f"{name}_inl_worst_lsb = {worst_of(r['inl_lsb'] for r in found):.4f}")
        print(f"{name}_vref_climb_largest_mv = {worst_of(r['vref_climb_largest_mv'] for r in found):.4f}")
        for figure in ("vref_climb_mean_mv", "vref_drop_mean_mv", "reference_current_ua", "gain_error_pct",
                       "reference_gain_pct"):
            print(f"{name}_{figure} = {np.mean([r[figure] for r in found]):.4f}")

if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        sys.exit(f"reference_study: {error}")
