"""Model against transistor codes of a converter run"""

from pathlib import Path

import numpy as np

from . import model_record, model_run

SEED = "agreement-1"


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


def convert_on_model(folder, parameters, levels, logic=model_run.LOGIC):
    """The model's record for these input levels, one conversion each, noise off."""
    folder = Path(folder)
    image = model_run.build(folder, logic=logic)
    write_levels(folder / "levels.txt", levels)
    record_path = folder / "agreement.txt"
    model_run.run(image, folder / "agreement.log", params=Path(parameters).resolve(), input="file",
                  levels=folder / "levels.txt", noise=0, seed=SEED, out=record_path)
    record = model_record.read_record(record_path)
    if record["code"].size != len(levels):
        raise ValueError(f"{record_path}: {record['code'].size} conversions, not {len(levels)}")
    return record


def report(result, record, differences):
    """Each conversion on both, and the largest difference."""
    for index, (level, transistor, model, ideal) in enumerate(zip(result["input"], result["codes"], record["code"],
                                                                  record["ideal_code"])):
        print(f"model conversion {index}: input {level:+.5f} V, transistors {transistor}, model {model} "
              f"(difference {differences[index]:+d}), model's settled array {ideal}")
    print(f"model_diff_lsb = {int(np.max(np.abs(differences)))}")
