"""SNDR and code-density linearity of the real-number model for one parameter file."""

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import linearity, model_record, spectrum

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model" / "agasar_model.sv"
LOGIC = ROOT / "rtl" / "sar_logic.sv"
VERILATED = ROOT / "build" / "model" / "verilator" / "agasar_model"
SIMULATORS = ("icarus", "verilator")

CONVERSION_CYCLES = 16
SINE_FREQUENCY = 7.8e6
SNDR_LEVEL_DBFS = -0.5
OVERDRIVE = 1.02

# Figures the model prints at the end of every run
MODEL_FIGURES = ("reference_current_ua", "plate_error_max_lsb", "plate_error_rms_lsb", "plate_error_worst_decision",
                 "vref_climb_mean_mv", "vref_climb_largest_mv", "vref_drop_mean_mv")


def build(folder, top="agasar_model", sources=(), logic=LOGIC):
    """Compile the model, and any bench around it, into the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources), str(MODEL), str(logic)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if "error" in line.lower() or ("sorry" in line and "constant selects" not in line)]
        raise RuntimeError(f"iverilog failed ({result.returncode}): {'; '.join(errors[:3])}")
    return image


def verilated(image=VERILATED, sources=(MODEL, LOGIC)):
    """The Makefile's Verilator build of the model around rtl/sar_logic.sv, checked to be newer than its sources."""
    image = Path(image)
    if not image.is_file():
        raise RuntimeError(f"{image} is not built; make all builds it")
    built = image.stat().st_mtime
    for source in map(Path, sources):
        if source.stat().st_mtime > built:
            raise RuntimeError(f"{image} is older than {source}; make all builds it again")
    return image


def run(image, log, **plusargs):
    """Run a compiled model with +name=value arguments; returns (stdout, CPU seconds).

    An Icarus image (.vvp) runs in vvp, and a Verilator build runs by itself.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulator = ["vvp", "-n"] if Path(image).suffix == ".vvp" else []
    command = simulator + [str(image)] + [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower():
        fatal = [line for line in (result.stdout + result.stderr).splitlines() if "fatal" in line.lower()]
        raise RuntimeError(f"{' '.join(simulator[:1]) or Path(image).name} failed ({result.returncode}): "
                           f"{'; '.join(fatal[:1]) or 'see ' + str(log)}")
    return result.stdout, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def model_figures(out):
    """The model's closing figures from its output; a missing or garbled one is an error."""
    found = dict(re.findall(r"^(\w+) = (\S+)$", out, flags=re.MULTILINE))
    figures = {}
    for name in MODEL_FIGURES:
        if name not in found:
            raise RuntimeError(f"the model printed no {name}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise RuntimeError(f"the model printed {name} = {found[name]}") from None
        if not math.isfinite(figures[name]):
            raise RuntimeError(f"the model printed {name} = {found[name]}")
    return figures


def overridden(path, settings, folder):
    """The parameter file with NAME=VALUE settings in place, written into the run folder.

    Returns the path the model reads and the values; a setting may only replace a key
    that the file already holds.
    """
    values = model_record.read_parameters(path)
    if not settings:
        return Path(path).resolve(), values
    for setting in settings:
        name, equals, text = setting.partition("=")
        name = name.strip()
        if not equals or name not in values:
            raise ValueError(f"--set {setting}: not NAME=VALUE with a NAME of {path}")
        try:
            values[name] = float(text)
        except ValueError:
            raise ValueError(f"--set {setting}: {text!r} is not a number") from None
    written = Path(folder) / "params.txt"
    model_record.write_parameters(values, written, f"{path} with {', '.join(settings)}, written by agasar.model_run")
    return written.resolve(), values


def conversion_rate(parameters):
    return 1.0 / (CONVERSION_CYCLES * parameters["clock_period_s"])


def sine_run(image, folder, name, parameters, params_path, samples, amplitude, seed, noise, settle_fraction,
             hold_decision=0):
    """Convert a coherent sine near 7.8 MHz; returns (record, bin, CPU seconds, model figures)."""
    bin_ = spectrum.coherent_bin(samples, SINE_FREQUENCY, conversion_rate(parameters))
    frequency = bin_ * conversion_rate(parameters) / samples
    out = Path(folder) / f"{name}.txt"
    printed, cpu = run(image, Path(folder) / f"{name}.log", params=params_path, input="sine",
                       amplitude_v=repr(amplitude), frequency_hz=repr(frequency), samples=samples, seed=seed,
                       noise=noise, out=out, settle_fraction=repr(settle_fraction), vref_hold_decision=hold_decision)
    record = model_record.read_record(out)
    if record["code"].size != samples:
        raise ValueError(f"{out}: {record['code'].size} conversions, not {samples}")
    return record, bin_, cpu, model_figures(printed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file of one corner")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--seed", default="model-1", help="readable seed, NAME-NUMBER")
    parser.add_argument("--samples", type=int, default=4096, help="coherent samples of the SNDR record, 0 for none")
    parser.add_argument("--linearity-samples", type=int, default=32768, help="samples of the code-density record, 0 for none")
    parser.add_argument("--noise", type=int, choices=(0, 1), default=1)
    parser.add_argument("--settle-fraction", type=float, default=1.0, help="settling time left to decisions 1 to 4")
    parser.add_argument("--vref-hold-decision", type=int, default=0,
                        help="decision from which the decoupling is off the VREF pin until the last capture, 0 for never")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace one value of the parameter file, repeatable")
    parser.add_argument("--logic", type=Path, default=LOGIC, help="SAR logic source")
    parser.add_argument("--simulator", choices=SIMULATORS, default="icarus",
                        help="Icarus, built into the run folder, or the Makefile's Verilator build")
    args = parser.parse_args(argv)

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    params, parameters = overridden(args.params, args.set, folder)
    if args.simulator == "verilator":
        if args.logic.resolve() != LOGIC:
            raise ValueError(f"the Verilator build holds {LOGIC.relative_to(ROOT)} only, not {args.logic}")
        image = verilated()
        print(f"model_run: the Verilator build {image}")
    else:
        print(f"model_run: building the model into {folder}")
        image = build(folder, logic=args.logic.resolve())
    common = dict(parameters=parameters, params_path=params, seed=args.seed, noise=args.noise,
                  settle_fraction=args.settle_fraction, hold_decision=args.vref_hold_decision)

    # Coherent SNDR record, skipped with 0 samples
    if args.samples:
        print(f"model_run: {args.samples} coherent samples at {SNDR_LEVEL_DBFS} dBFS")
        amplitude = parameters["vref_v"] * 10 ** (SNDR_LEVEL_DBFS / 20)
        record, bin_, cpu, figures = sine_run(image, folder, "sndr", samples=args.samples, amplitude=amplitude, **common)
        print(f"sndr_bin = {bin_}")
        print(f"sndr_cpu_s = {cpu:.2f}")
        print(f"sndr_late_decisions = {int(np.sum(record['late_decisions']))}")
        print(f"sndr_wrong_redundant_decisions = {int(np.sum(record['wrong_redundant_decisions']))}")
        for name, value in figures.items():
            print(f"sndr_{name} = {value:g}")
        print(f"sndr_db = {spectrum.sndr_db(record['code'], bin_):.3f}")

    if args.linearity_samples:
        print(f"model_run: {args.linearity_samples} samples of a sine {OVERDRIVE} times full scale")
        amplitude = parameters["vref_v"] * OVERDRIVE
        record, _, cpu, _ = sine_run(image, folder, "linearity", samples=args.linearity_samples,
                                     amplitude=amplitude, **common)
        print(f"linearity_cpu_s = {cpu:.2f}")
        linearity.report(record["code"], "sine")


if __name__ == "__main__":
    try:
        main()
    except KeyError as error:
        sys.exit(f"model_run: parameter {error} missing")
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"model_run: {error}")
