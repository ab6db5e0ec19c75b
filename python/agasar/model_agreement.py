"""Model against transistor codes of a converter run"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import characterise as charz
from . import converter_bench, model_record, model_run, trim
from .comparator_bench import SimulationError

HEADER = "model_header.spice"


def header_from_deck(text):
    """Models, options, temperature and parameters of a sign-off deck, the lines ahead of its cells.

    A post script gets $SIGNOFF_HEADER named but not written, so the header is taken from
    the deck that sign-off ran in the same folder.
    """
    lines = text.splitlines()
    try:
        end = next(index for index, line in enumerate(lines) if re.fullmatch(r"\s*\.include\s+cells\.spice\s*", line, re.I))
    except StopIteration:
        raise charz.CharacterisationError("the deck includes no cells.spice") from None
    header = lines[1:end]
    for needed in (r"\.lib\s", r"\.temp\s", r"\.param\s+vdd\s*="):
        if not any(re.match(needed, line, re.I) for line in header):
            raise charz.CharacterisationError(f"the deck's header has no {needed.split(chr(92))[1]} line")
    return "\n".join(header) + "\n"


def code_differences(model_codes, transistor_codes):
    """Model code less transistor code, conversion by conversion."""
    model_codes = np.asarray(model_codes, dtype=int)
    transistor_codes = np.asarray(transistor_codes, dtype=int)
    if model_codes.shape != transistor_codes.shape or model_codes.size == 0:
        raise ValueError(f"{model_codes.size} model codes against {transistor_codes.size} transistor codes")
    return model_codes - transistor_codes


def write_levels(path, levels):
    Path(path).write_text("# differential input of each conversion, volts\n"
                          + "".join(f"{level:.9g}\n" for level in levels))


def main(argv=None):
    parser = converter_bench.bench_parser(__doc__)
    parser.add_argument("--deck", default="run.sp", help="sign-off's deck of the run, for its header")
    parser.add_argument("--logic", type=Path, default=model_run.LOGIC, help="SAR logic source")
    arguments = parser.parse_args(argv)
    try:
        vdd, vref, path = converter_bench.bench_conditions(arguments.table)
        folder = path.parent
        result = converter_bench.measure(converter_bench.waveform.read_table(path), vdd, vref, arguments.period,
                                         arguments.threshold)

        # Characterise the blocks at this corner in the run's own folder
        # The comparator bench reads the header from the environment too
        (folder / HEADER).write_text(header_from_deck((folder / arguments.deck).read_text()))
        os.environ.update(SIGNOFF_HEADER=str(folder / HEADER), SIGNOFF_DIR=str(folder))
        corner = charz.Corner()
        print(f"characterising at {corner.describe()}", flush=True)
        parameters = charz.characterise(corner, set(charz.PARTS), {})
        charz.write_parameters(folder / "block_parameters.txt", parameters, corner.describe(), {})

        # Convert the same inputs on the model with noise off
        model_folder = folder / "model"
        levels = model_folder / "levels.txt"
        image = model_run.build(model_folder, logic=arguments.logic.resolve())
        write_levels(levels, result["input"])
        record_path = model_folder / "agreement.txt"
        model_run.run(image, model_folder / "agreement.log", params=folder / "block_parameters.txt", input="file",
                      levels=levels, noise=0, seed="agreement-1", out=record_path)
        record = model_record.read_record(record_path)
        differences = code_differences(record["code"], result["codes"])
    except (charz.CharacterisationError, SimulationError, trim.TrimError, OSError, ValueError, RuntimeError) as error:
        print(f"model agreement failed: {error}", file=sys.stderr, flush=True)
        return 1
    for index, (level, transistor, model) in enumerate(zip(result["input"], result["codes"], record["code"])):
        print(f"conversion {index}: input {level:+.5f} V, transistors {transistor}, model {model}")
    print(f"model_diff_lsb = {int(np.max(np.abs(differences)))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
