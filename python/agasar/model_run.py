"""SNDR and code-density linearity of the real-number model for one parameter file."""

import argparse
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import linearity, model_record, spectrum

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model" / "agasar_model.sv"
LOGIC = ROOT / "rtl" / "sar_logic.sv"

CONVERSION_CYCLES = 16
SINE_FREQUENCY = 7.8e6
SNDR_LEVEL_DBFS = -0.5
OVERDRIVE = 1.02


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


def run(image, log, **plusargs):
    """Run a compiled model with +name=value arguments; returns (stdout, CPU seconds)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    command = ["vvp", "-n", str(image)] + [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        fatal = [line for line in (result.stdout + result.stderr).splitlines() if "FATAL" in line]
        raise RuntimeError(f"vvp failed ({result.returncode}): {'; '.join(fatal[:1]) or 'see ' + str(log)}")
    return result.stdout, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def conversion_rate(parameters):
    return 1.0 / (CONVERSION_CYCLES * parameters["clock_period_s"])


def sine_run(image, folder, name, parameters, params_path, samples, amplitude, seed, noise, settle_fraction):
    """Convert a coherent sine near 7.8 MHz; returns (record, bin, CPU seconds)."""
    bin_ = spectrum.coherent_bin(samples, SINE_FREQUENCY, conversion_rate(parameters))
    frequency = bin_ * conversion_rate(parameters) / samples
    out = Path(folder) / f"{name}.txt"
    _, cpu = run(image, Path(folder) / f"{name}.log", params=params_path, input="sine", amplitude_v=repr(amplitude),
                 frequency_hz=repr(frequency), samples=samples, seed=seed, noise=noise, out=out,
                 settle_fraction=repr(settle_fraction))
    record = model_record.read_record(out)
    if record["code"].size != samples:
        raise ValueError(f"{out}: {record['code'].size} conversions, not {samples}")
    return record, bin_, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file of one corner")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--seed", default="model-1", help="readable seed, NAME-NUMBER")
    parser.add_argument("--samples", type=int, default=4096, help="coherent samples of the SNDR record")
    parser.add_argument("--linearity-samples", type=int, default=32768, help="samples of the code-density record, 0 for none")
    parser.add_argument("--noise", type=int, choices=(0, 1), default=1)
    parser.add_argument("--settle-fraction", type=float, default=1.0, help="settling time left to decisions 1 to 4")
    parser.add_argument("--logic", type=Path, default=LOGIC, help="SAR logic source")
    args = parser.parse_args(argv)

    params = Path(args.params).resolve()
    parameters = model_record.read_parameters(params)
    folder = Path(args.out)
    print(f"model_run: building the model into {folder}")
    image = build(folder, logic=args.logic.resolve())
    common = dict(parameters=parameters, params_path=params, seed=args.seed, noise=args.noise,
                  settle_fraction=args.settle_fraction)

    print(f"model_run: {args.samples} coherent samples at {SNDR_LEVEL_DBFS} dBFS")
    amplitude = parameters["vref_v"] * 10 ** (SNDR_LEVEL_DBFS / 20)
    record, bin_, cpu = sine_run(image, folder, "sndr", samples=args.samples, amplitude=amplitude, **common)
    print(f"sndr_bin = {bin_}")
    print(f"sndr_cpu_s = {cpu:.2f}")
    print(f"sndr_late_decisions = {int(np.sum(record['late_decisions']))}")
    print(f"sndr_wrong_redundant_decisions = {int(np.sum(record['wrong_redundant_decisions']))}")
    print(f"sndr_db = {spectrum.sndr_db(record['code'], bin_):.3f}")

    if args.linearity_samples:
        print(f"model_run: {args.linearity_samples} samples of a sine {OVERDRIVE} times full scale")
        amplitude = parameters["vref_v"] * OVERDRIVE
        record, _, cpu = sine_run(image, folder, "linearity", samples=args.linearity_samples, amplitude=amplitude,
                                  **common)
        print(f"linearity_cpu_s = {cpu:.2f}")
        linearity.report(record["code"], "sine")


if __name__ == "__main__":
    try:
        main()
    except KeyError as error:
        sys.exit(f"model_run: parameter {error} missing")
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"model_run: {error}")
