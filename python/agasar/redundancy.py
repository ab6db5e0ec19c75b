"""Redundancy of decisions 1 to 4 against early decisions on unsettled plates."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import linearity, model_run

REDUNDANT = 4


def first_difference(early, settled):
    """Decision (1 to 11) at which each conversion first departs from the settled run, 0 where none does."""
    early, settled = np.asarray(early), np.asarray(settled)
    if early.shape != settled.shape or early.ndim != 2:
        raise ValueError(f"decision tables of shapes {early.shape} and {settled.shape}")
    differs = early != settled
    return np.where(differs.any(axis=1), np.argmax(differs, axis=1) + 1, 0)


def compare(settled, early):
    """Figures of an early run against the settled run of the same inputs."""
    for name in ("code", "input_v", "decisions", "wrong_redundant_decisions"):
        if name not in settled or name not in early:
            raise ValueError(f"record without {name}")
    if settled["code"].size != early["code"].size:
        raise ValueError(f"{early['code'].size} early conversions against {settled['code'].size} settled")
    if not np.array_equal(settled["input_v"], early["input_v"]):
        raise ValueError("the two runs did not convert the same inputs")

    difference = early["code"].astype(int) - settled["code"].astype(int)
    departs = first_difference(early["decisions"], settled["decisions"])
    settled_dnl, settled_inl = linearity.dnl_inl(settled["code"], "sine")
    early_dnl, early_inl = linearity.dnl_inl(early["code"], "sine")
    figures = {
        "conversions": int(difference.size),
        "wrong_msb_decisions": int(np.sum(early["wrong_redundant_decisions"])),
        "full_settling_wrong_msb_decisions": int(np.sum(settled["wrong_redundant_decisions"])),
        "conversions_with_wrong_msb": int(np.count_nonzero(early["wrong_redundant_decisions"])),
    }
    for decision in range(1, REDUNDANT + 2):
        figures[f"departures_at_decision_{decision}"] = int(np.count_nonzero(departs == decision))
    figures.update({
        "departures_after_decision_5": int(np.count_nonzero(departs > REDUNDANT + 1)),
        "codes_changed": int(np.count_nonzero(difference)),
        "codes_changed_after_wrong_msb": int(np.count_nonzero(difference[early["wrong_redundant_decisions"] > 0])),
        "code_change_max_lsb": int(difference[np.argmax(np.abs(difference))]),
        "settled_dnl_max_lsb": float(linearity.worst(settled_dnl)[1]),
        "early_dnl_max_lsb": float(linearity.worst(early_dnl)[1]),
        "dnl_change_max_lsb": float(linearity.worst(early_dnl - settled_dnl)[1]),
        "settled_inl_max_lsb": float(linearity.worst(settled_inl)[1]),
        "early_inl_max_lsb": float(linearity.worst(early_inl)[1]),
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file of one corner")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--seed", default="redundancy-1", help="readable seed, NAME-NUMBER")
    parser.add_argument("--samples", type=int, default=16384, help="samples of each overdriven sine")
    parser.add_argument("--settle-fraction", type=float, default=0.5, help="settling time left to decisions 1 to 4")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace one value of the parameter file, repeatable")
    parser.add_argument("--logic", type=Path, default=model_run.LOGIC, help="SAR logic source")
    args = parser.parse_args(argv)
    if not 0 < args.settle_fraction < 1:
        raise ValueError("--settle-fraction must lie between 0 and 1")

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    params, parameters = model_run.overridden(args.params, args.set, folder)
    print(f"redundancy: building the model into {folder}")
    image = model_run.build(folder, logic=args.logic.resolve())
    amplitude = parameters["vref_v"] * model_run.OVERDRIVE
    records = {}
    cpu = 0.0
    for name, fraction in (("settled", 1.0), ("early", args.settle_fraction)):
        print(f"redundancy: {args.samples} samples, noise off, settle fraction {fraction}")
        records[name], _, seconds, _ = model_run.sine_run(image, folder, name, parameters, params, args.samples,
                                                          amplitude, args.seed, 0, fraction)
        cpu += seconds

    print(f"settle_fraction = {args.settle_fraction}")
    print(f"cpu_s = {cpu:.1f}")
    for name, value in compare(records["settled"], records["early"]).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        sys.exit(f"redundancy: {error}")
