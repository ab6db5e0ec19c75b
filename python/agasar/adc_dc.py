"""DC levels of the whole converter, then the model on the same inputs"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import characterise as charz
from . import converter_bench, converter_trim, model_agreement, trim, waveform
from .comparator_bench import STDCELLS, SimulationError

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "adc_dc.sp"
TABLE = "adc_dc.txt"
TOP_INCLUDE = re.compile(r"\s*\.include\s+\S*spice/agasar\.spice\s*$", re.I)
CORNER_PARAMETERS = ("vdd", "vref")


def command_deck(text, header, netlist, stdcells, top):
    """The bench deck with sign-off's models and cells and the filled-in top level in place of its own include.

    The deck's own supply and reference values are dropped, so those of the corner hold,
    and ngspice is held to one thread.
    """
    lines = text.splitlines()
    if not lines:
        raise charz.CharacterisationError("the deck is empty")
    deck = [lines[0]]
    included = False
    for line in lines[1:]:
        if TOP_INCLUDE.match(line):
            if included:
                raise charz.CharacterisationError("the deck includes the top level twice")
            deck += [f".include {header}", f".include {netlist}", f".include {stdcells}", f".include {top}"]
            included = True
            continue
        if re.match(r"\s*\.(include|lib)\s", line, re.I):
            raise charz.CharacterisationError(f"the deck includes more than the top level: {line.strip()}")
        if re.match(r"\s*\.param\s", line, re.I):
            kept = [item for item in re.findall(r"(\w+\s*=\s*(?:\{[^}]*\}|'[^']*'|\S+))", line)
                    if item.split("=")[0].strip().lower() not in CORNER_PARAMETERS]
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        deck.append(line)
    if not included:
        raise charz.CharacterisationError("the deck does not include spice/agasar.spice")
    if not any(re.fullmatch(r"\s*set\s+num_threads\s*=\s*1\s*", line) for line in deck):
        controls = [index for index, line in enumerate(deck) if re.fullmatch(r"\s*\.control\s*", line, re.I)]
        if len(controls) != 1:
            raise charz.CharacterisationError(f"{len(controls)} .control blocks in the deck, not 1")
        deck.insert(controls[0] + 1, "set num_threads=1")
    return "\n".join(deck) + "\n"


def convert(corner):
    """Run the converter deck in the run folder and return its table's path."""
    top = converter_trim.local_top(corner.folder)
    deck = corner.folder / "adc_dc.sp"
    deck.write_text(command_deck(DECK.read_text(), corner.header, corner.netlist, os.path.expandvars(STDCELLS), top))
    table = corner.folder / TABLE
    table.unlink(missing_ok=True)
    log = corner.folder / "adc_dc.log"
    print(f"converter: running {deck.name}", flush=True)
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    charz.check_log(log.read_text(), log.name)
    if result.returncode != 0:
        raise SimulationError(f"ngspice stopped with status {result.returncode}; see {log.name}")
    if not table.is_file():
        raise SimulationError(f"ngspice wrote no {TABLE}; see {log.name}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, default=1 / 256e6, help="clock period in s")
    parser.add_argument("--threshold", type=float, default=0.4, help="switch gate drive at the sampling instant in V")
    parser.add_argument("--logic", type=Path, default=model_agreement.model_run.LOGIC, help="SAR logic source")
    arguments = parser.parse_args(argv)
    try:
        corner = charz.Corner()
        print(f"converting the DC levels at {corner.describe()}", flush=True)

        # Converter on transistors
        before = charz.children_cpu()
        table = convert(corner)
        converter_cpu = charz.children_cpu() - before
        result = converter_bench.measure(waveform.read_table(table), corner.vdd, corner.vref, arguments.period,
                                         arguments.threshold)
        converter_bench.report(result, 0)
        print(f"converter_cpu_s = {converter_cpu:.1f}", flush=True)

        # Blocks at this corner, then the model on the same inputs with noise off
        parameters = charz.characterise(corner, set(charz.PARTS), {})
        charz.write_parameters(corner.folder / "block_parameters.txt", parameters, corner.describe(), {})
        print(f"characterisation_cpu_s = {sum(corner.cpu.values()):.1f}", flush=True)
        record = model_agreement.convert_on_model(corner.folder / "model", corner.folder / "block_parameters.txt",
                                                  result["input"], arguments.logic.resolve())
        differences = model_agreement.code_differences(record["code"], result["codes"])
    except (charz.CharacterisationError, SimulationError, trim.TrimError, OSError, ValueError,
            RuntimeError) as error:
        print(f"adc_dc failed: {error}", file=sys.stderr, flush=True)
        return 1
    model_agreement.report(result, record, differences)
    return 0


if __name__ == "__main__":
    sys.exit(main())
