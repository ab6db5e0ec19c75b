"""sar_logic through the stock OpenROAD flow, with its routed slack, delays, checks and power."""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
PLATFORM = "ihp-sg13g2"
DESIGN = "agasar_sar_logic"

# Kit Liberty of each corner that the figures are taken at
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

TIMING = ("setup_slack_{}_ns", "hold_slack_{}_ns", "control_delay_max_{}_ns", "control_delay_min_{}_ns",
          "decision_d_pins_comp_p_{}", "decision_d_pins_comp_n_{}", "enable_after_decision_{}_ns")
COUNTS = ("decision_d_pins",)
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
ROUTE_ERRORS = "detailedroute__route__drc_errors"
AREA_CELLS = "finish__design__instance__area__stdcell"
AREA_CORE = "finish__design__core__area"


def parse_figures(text, expected):
    """The 'name = number' lines of a report, which must hold every expected name once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{name}: '{value}' is not a number") from None
    missing = [name for name in expected if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the report")
    return {name: found[name] for name in expected}


def total_power(text):
    """Total power in W from OpenSTA's report_power table."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            return float(fields[4])
    raise ValueError("report_power printed no Total line")


def route_violations(path):
    """Detailed-routing violations left after the last iteration, from the flow's metrics."""
    metrics = json.loads(pathlib.Path(path).read_text())
    if ROUTE_ERRORS not in metrics:
        raise ValueError(f"{path}: no {ROUTE_ERRORS}")
    count = metrics[ROUTE_ERRORS]
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"{path}: {ROUTE_ERRORS} is {count!r}")
    return count


def areas(path):
    """Placed cell area and core area in um2, from the flow's final metrics."""
    metrics = json.loads(pathlib.Path(path).read_text())
    found = {}
    for name, key in (("logic_cell_area_um2", AREA_CELLS), ("logic_core_area_um2", AREA_CORE)):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{path}: {key} is {value!r}")
        found[name] = float(value)
    return found


def run(command, log, env=None):
    """Run a tool with its output in log, and fail with the log's tail."""
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = pathlib.Path(log).read_text().splitlines()[-20:]
        raise RuntimeError(f"{command[0]} exited with {status} (log {log}):\n" + "\n".join(tail))
    return pathlib.Path(log).read_text()


def openroad(script, log, variables):
    """One OpenROAD session with FLOW_* variables in its environment."""
    env = dict(os.environ, **variables)
    return run(["openroad", "-no_init", "-exit", str(script)], log, env)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    arguments = parser.parse_args(argv)
    work = pathlib.Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    libraries = pathlib.Path(flow_home) / "platforms" / PLATFORM / "lib"

    try:
        # Synthesise, place, build the tree and route
        print("running the stock flow on sar_logic", flush=True)
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
             f"WORK_HOME={work}", f"AGASAR_ROOT={ROOT}"], work / "orfs.log")
        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        common = {
            "FLOW_ODB": str(results / "6_final.odb"),
            "FLOW_SPEF": str(results / "6_final.spef"),
            "FLOW_SDC": str(ROOT / "flow" / "sar_logic.sdc"),
        }

        # Time the routed block at the slow and the fast corner, one corner a session
        figures = {}
        for corner in ("slow", "fast"):
            print(f"timing the routed block at the {corner} corner", flush=True)
            text = openroad(ROOT / "flow" / "report_timing.tcl", work / f"timing_{corner}.log",
                            dict(common, FLOW_CORNER=corner, FLOW_LIBERTY=str(libraries / LIBERTY[corner])))
            figures.update(parse_figures(text, [name.format(corner) for name in TIMING]))

        # Logic power at typical, with OpenSTA's default switching activity
        print("estimating the power at the typical corner", flush=True)
        text = openroad(ROOT / "flow" / "report_power.tcl", work / "power_typ.log",
                        dict(common, FLOW_LIBERTY=str(libraries / LIBERTY["typ"])))
        figures["logic_power_typ_uw"] = total_power(text) * 1e6

        figures["route_drc_violations"] = route_violations(logs / "5_2_route.json")
        figures.update(areas(logs / "6_report.json"))
    except (OSError, RuntimeError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        whole = isinstance(value, int) or name.startswith(COUNTS)
        print(f"{name} = {value:.0f}" if whole else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
