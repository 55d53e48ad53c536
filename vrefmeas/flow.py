"""Figures of the sequencer's routed layout, from OpenSTA and the router's reports."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .waveform import MeasureError

RUN = Path("build/flow")
RESULTS = RUN / "results/ihp-sg13g2/vref_seq/base"
LOGS = RUN / "logs/ihp-sg13g2/vref_seq/base"
REPORTS = RUN / "reports/ihp-sg13g2/vref_seq/base"
SDC = Path("flow/pnr/vref_seq.sdc")
SCRIPT = Path("flow/pnr/sta.tcl")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def worst_slack(text, check):
    """The one 'worst slack max|min' figure of an OpenSTA log, in ns."""
    found = re.findall(rf"^worst slack {check} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"the timing log holds {len(found)} 'worst slack {check}' lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"the worst {check} slack '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"the worst {check} slack is {found[0]}, so no path is constrained")
    return value


def route_violations(metrics, drc_report):
    """The router's last violation count, checked against its DRC report."""
    for path in (metrics, drc_report):
        if not Path(path).is_file():
            raise MeasureError(f"{path} is missing")
    try:
        count = json.loads(Path(metrics).read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        raise MeasureError(f"{metrics} holds no violation count: {error}") from None
    if not isinstance(count, int) or count < 0:
        raise MeasureError(f"{metrics} gives {count!r} violations")
    listed = len(re.findall(r"^\s*violation type:", Path(drc_report).read_text(), re.M))
    if listed != count:
        raise MeasureError(f"the router counts {count} violations but {drc_report} lists {listed}")
    return count


def routed_cells(netlist):
    """Cells in the routed subcircuit."""
    if not Path(netlist).is_file():
        raise MeasureError(f"{netlist} is missing")
    count = sum(1 for line in Path(netlist).read_text().splitlines() if re.match(r"X\S+\s", line))
    if count == 0:
        raise MeasureError(f"{netlist} holds no cells")
    return count


def timing(root, corner, folder):
    """Run OpenSTA on the routed database with one Liberty, and return its log."""
    if shutil.which("openroad") is None:
        raise MeasureError("openroad is not on PATH")
    liberty = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]
    for path in (liberty, root / RESULTS / "6_final.odb", root / RESULTS / "6_final.spef", root / SDC, root / SCRIPT):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    environment = os.environ | {"FLOW_RESULTS": str(root / RESULTS), "FLOW_LIBERTY": str(liberty), "FLOW_SDC": str(root / SDC)}
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(root / SCRIPT)], cwd=folder,
                         env=environment, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / f"sta_{corner}.log").write_text(text)
    if run.returncode != 0:
        raise MeasureError(f"openroad stopped with status {run.returncode} at {corner}, see sta_{corner}.log")
    errors = re.findall(r"^(?:\[ERROR.*|Error.*)$", text, re.M)
    if errors:
        raise MeasureError(f"openroad reported at {corner}: {errors[0]}")
    return text


def figures(root, folder):
    results = {}
    for corner in LIBERTY:
        text = timing(root, corner, folder)
        results[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
        results[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")
    results["setup_slack_ns"] = min(results[f"setup_slack_{corner}_ns"] for corner in LIBERTY)
    results["hold_slack_ns"] = min(results[f"hold_slack_{corner}_ns"] for corner in LIBERTY)
    results["route_violations"] = route_violations(root / LOGS / "5_2_route.json", root / REPORTS / "5_route_drc.rpt")
    results["routed_cells"] = routed_cells(root / RUN / "vref_seq_routed.spice")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="the project root")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.dir).resolve()
    print(f"timing the routed sequencer, logs in {folder}", file=sys.stderr)
    try:
        values = figures(Path(arguments.root).resolve(), folder)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
