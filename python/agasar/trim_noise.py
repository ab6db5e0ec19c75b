"""Production trim search on the model's noisy comparator.

The inputs are shorted and each step keeps its trial bit when the conversions of that
step read 512 or more, as trim.search does, so the comparator noise of every decision
of those conversions takes part. With several conversions a step the bit follows the
majority. Many searches run side by side.
"""

import argparse
import re
import sys
import zlib
from pathlib import Path

import numpy as np

from . import model_record, model_run, trim

MIDDLE_CODE = 512
RESIDUAL_LIMIT = 1.2e-3
OFFSET_SIGMA = 3.51e-3


def draw_offsets(count=20, sigma=OFFSET_SIGMA, name="offsets", number=1):
    """Intrinsic offsets in volts, drawn from a normal distribution and rounded to 1 uV."""
    generator = np.random.default_rng([zlib.crc32(name.encode()), number])
    return np.round(generator.normal(0.0, sigma, count), 6)


def read_offsets(path):
    """Intrinsic comparator offsets in volts, one a line."""
    path = Path(path)
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        try:
            value = float(line)
        except ValueError:
            raise ValueError(f"{path}:{number}: not one offset in volts: {line}") from None
        if not np.isfinite(value) or abs(value) > 0.1:
            raise ValueError(f"{path}:{number}: offset {line} V is not a comparator offset")
        values.append(value)
    if not values:
        raise ValueError(f"{path}: no offsets")
    return np.array(values)


def read_bank(path):
    """Trip-point shift of codes 0 to 63 in volts, from `code offset` lines in code order."""
    path = Path(path)
    shifts = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            code, value = int(words[0]), float(words[1])
            if len(words) != 2:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: not `code offset`: {line}") from None
        if code != len(shifts) or not np.isfinite(value):
            raise ValueError(f"{path}:{number}: code {code} out of order or offset not finite")
        shifts.append(value)
    if len(shifts) != trim.TOP_CODE + 1:
        raise ValueError(f"{path}: {len(shifts)} codes, not {trim.TOP_CODE + 1}")
    shifts = np.array(shifts)
    if np.any(np.diff(shifts) <= 0):
        raise ValueError(f"{path}: the offset does not rise with the code")
    return shifts


def uniform_bank(step):
    """Trip-point shift of a bank of equal steps, centred on the mean of codes 0 and 63."""
    if not step > 0:
        raise ValueError(f"trim step must be positive, got {step}")
    return (np.arange(trim.TOP_CODE + 1) - trim.TOP_CODE / 2) * step


def search(convert, trips, votes=1):
    """Successive search from the MSB, all searches side by side.

    trips(codes) gives each search's comparator trip point at its trial code, and
    convert(trip_points) one code of a shorted input for each. Each step converts
    votes times, an odd number, and keeps its trial bit when most of those codes
    read 512 or more. Returns the codes.
    """
    if votes < 1 or votes % 2 == 0:
        raise ValueError(f"votes must be a positive odd number, got {votes}")
    codes = None
    for bit in reversed(range(trim.BITS)):
        trial = (0 if codes is None else codes) | (1 << bit)
        trip_points = trips(trial)
        high = sum((np.asarray(convert(trip_points)) >= MIDDLE_CODE).astype(int) for _ in range(votes))
        trial = np.broadcast_to(trial, high.shape)
        codes = np.where(2 * high > votes, trial, trial & ~(1 << bit))
    return codes


def landing(intrinsic, bank, landed):
    """Best codes, steps from the best and residuals of landed searches, one row per intrinsic offset."""
    intrinsic = np.asarray(intrinsic, dtype=float)[:, None]
    trips = intrinsic + bank[None, :]
    best = np.argmin(np.abs(trips), axis=1)
    landed = np.asarray(landed)
    if landed.ndim != 2 or landed.shape[0] != intrinsic.shape[0]:
        raise ValueError(f"landed codes of shape {landed.shape} for {intrinsic.shape[0]} offsets")
    residual = np.take_along_axis(trips, landed, axis=1)
    return best, landed - best[:, None], residual


def summary(steps_from_best, residual):
    """Landing and residual figures over every search."""
    steps_from_best = np.asarray(steps_from_best)
    residual = np.asarray(residual, dtype=float)
    if steps_from_best.size == 0 or steps_from_best.shape != residual.shape:
        raise ValueError("no searches, or steps and residuals of different shapes")
    within = np.abs(steps_from_best) <= 1
    worst = steps_from_best.flat[np.argmax(np.abs(steps_from_best))]
    return {
        "searches": int(steps_from_best.size),
        "within_one_step": int(np.count_nonzero(within)),
        "within_one_step_pct": 100.0 * np.count_nonzero(within) / steps_from_best.size,
        "steps_from_best_worst": int(worst),
        "residual_mean_mv": 1e3 * float(np.mean(residual)),
        "residual_sigma_mv": 1e3 * float(np.std(residual)),
        "residual_min_mv": 1e3 * float(np.min(residual)),
        "residual_max_mv": 1e3 * float(np.max(residual)),
        "residual_outside_limit": int(np.count_nonzero(np.abs(residual) > RESIDUAL_LIMIT)),
    }


class ModelConverter:
    """Shorted-input conversions of the model, one run per search step."""

    def __init__(self, image, folder, params, seed, noise):
        match = re.fullmatch(r"(.+)-(\d+)", seed)
        if not match:
            raise ValueError(f"seed {seed} does not read NAME-NUMBER")
        self.image, self.folder, self.params, self.noise = image, Path(folder), params, noise
        self.name, self.number = match[1], match[2]
        self.steps = 0
        self.cpu = 0.0

    def __call__(self, trip_points):
        trip_points = np.asarray(trip_points, dtype=float)
        step = self.folder / f"step{self.steps}"
        step.mkdir(parents=True, exist_ok=True)
        (step / "levels.txt").write_text("0\n" * trip_points.size)
        (step / "offsets.txt").write_text("".join(f"{float(value):.9e}\n" for value in trip_points.flat))
        _, cpu = model_run.run(self.image, step / "run.log", params=self.params, input="file",
                               levels=(step / "levels.txt").resolve(), offsets=(step / "offsets.txt").resolve(),
                               noise=self.noise, seed=f"{self.name}{self.steps}-{self.number}",
                               out=(step / "record.txt").resolve())
        self.cpu += cpu
        self.steps += 1
        found = model_record.read_record(step / "record.txt")["code"]
        if found.size != trip_points.size:
            raise RuntimeError(f"{step}: {found.size} codes for {trip_points.size} conversions")
        return found.reshape(trip_points.shape)


def run_searches(image, folder, params, seed, noise, intrinsic, bank, repeats, votes=1):
    """Searches of every intrinsic offset, repeats times each; returns (landed codes, CPU seconds)."""
    convert = ModelConverter(image, folder, params, seed, noise)
    intrinsic = np.asarray(intrinsic)[:, None]
    landed = search(convert, lambda codes: intrinsic + bank[np.broadcast_to(codes, (intrinsic.size, repeats))], votes)
    return landed, convert.cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file of one corner")
    parser.add_argument("--offsets", required=True, help="intrinsic comparator offsets in volts, one a line")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--seed", default="trim-1", help="readable seed, NAME-NUMBER")
    parser.add_argument("--step", type=float, default=0.649e-3, help="mean trim step in volts")
    parser.add_argument("--bank", help="trim bank as `code offset` lines, in place of equal steps")
    parser.add_argument("--repeats", type=int, default=100, help="searches of each offset with noise")
    parser.add_argument("--votes", type=int, action="append",
                        help="conversions a step of the noisy searches, an odd number; repeatable, default 1")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace one value of the parameter file, repeatable")
    parser.add_argument("--logic", type=Path, default=model_run.LOGIC, help="SAR logic source")
    args = parser.parse_args(argv)
    if args.repeats < 1:
        raise ValueError("--repeats must be at least 1")
    votes = args.votes or [1]
    for count in votes:
        if count < 1 or count % 2 == 0:
            raise ValueError(f"--votes must be a positive odd number, got {count}")

    intrinsic = read_offsets(args.offsets)
    if args.bank:
        bank = read_bank(args.bank)
        bank = bank - 0.5 * (bank[0] + bank[-1])
    else:
        bank = uniform_bank(args.step)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    params, parameters = model_run.overridden(args.params, args.set, folder)
    print(f"trim_noise: {intrinsic.size} offsets, bank steps {1e3 * np.min(np.diff(bank)):.3f} mV "
          f"to {1e3 * np.max(np.diff(bank)):.3f} mV, comparator noise {1e3 * parameters['comp_noise_v']:.3f} mV rms")
    image = model_run.build(folder, logic=args.logic.resolve())

    # The noisy searches with one conversion a step keep the name "noisy"
    runs = [("noiseless", 0, 1, 1)]
    runs += [("noisy" if count == 1 else f"noisy_votes{count}", 1, args.repeats, count) for count in votes]
    for label, noise, repeats, count in runs:
        print(f"trim_noise: {repeats} {label} search{'es' if repeats > 1 else ''} of each offset, "
              f"{count} conversion{'s' if count > 1 else ''} a step")
        landed, cpu = run_searches(image, folder / label, params, args.seed, noise, intrinsic, bank, repeats, count)
        _, steps_from_best, residual = landing(intrinsic, bank, landed)
        print(f"{label}_cpu_s = {cpu:.1f}")
        for name, value in summary(steps_from_best, residual).items():
            print(f"{label}_{name} = {value:.4f}" if isinstance(value, float) else f"{label}_{name} = {value}")
        if noise:
            within = np.mean(np.abs(steps_from_best) <= 1, axis=1)
            print(f"{label}_worst_offset_within_one_step_pct = {100 * np.min(within):.1f}")
            print(f"{label}_worst_offset_mv = {1e3 * intrinsic[np.argmin(within)]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, trim.TrimError) as error:
        sys.exit(f"trim_noise: {error}")
