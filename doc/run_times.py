#!/usr/bin/env python3
"""Write the table of simulation time by bench and corner from a finished sign-off run.

Every ngspice run of the benches ends by printing its CPU and wall time ("run time: ... s of
CPU, ... s of wall"). This reads those lines from the run folders that `signoff run` left under
--run and prints a Markdown table: the runs of each bench at each corner, their CPU time added up,
and the longest run's wall time, which a bench's time-out must exceed three times over. A run
folder whose logs hold no such line stops the script, so that no run is left out unseen.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"^run time: ([\d.]+) s of CPU, ([\d.]+) s of wall$", re.M)
BENCH = re.compile(r"^bench time: ([\d.]+) s of wall$", re.M)
SAMPLE = re.compile(r"_sample_\d+$")


def run_folders(root):
    """Each folder that holds one deck's run or one command's runs, by the log signoff writes there."""
    for log in sorted(root.rglob("*.log.cmd")):
        if log.name in ("run.log.cmd", "command.log.cmd") and "spec" in log.relative_to(root).parts:
            yield log.parent


def times(folder):
    """CPU and wall seconds of every ngspice run under the folder, and the longest wall time.

    A command bench runs several, and its own wall time is that of its longest run. A command that
    runs no ngspice (the logic bench, the flow's report reader) has none.
    """
    found = [(float(cpu), float(wall)) for log in sorted(folder.rglob("*.log")) for cpu, wall in TIME.findall(log.read_text(errors="replace"))]
    command = folder / "command.log"
    if not command.is_file():
        if not found:
            raise SystemExit(f"{folder} holds no run time: its deck did not record one")
        return found, max(wall for _, wall in found)
    whole = [float(wall) for wall in BENCH.findall(command.read_text(errors="replace"))]
    if not found:
        return found, 0.0
    if len(whole) != 1:
        raise SystemExit(f"{command} holds {len(whole)} bench times, not one")
    return found, max(whole[0], *(wall for _, wall in found))


def table(root):
    groups = defaultdict(list)
    longest = defaultdict(float)
    for folder in run_folders(root):
        parts = folder.relative_to(root).parts
        config, place = parts[0], parts[1:]
        # A planted fault's runs lie under faults/NAME/run in its configuration's folder
        if place[:1] == ("faults",) and len(place) > 3:
            config, place = f"{config}, fault {place[1]}", place[3:]
        if len(place) < 3 or place[0] != "spec":
            label = (config, "/".join(place[:-1]) or "-", place[-1])
        else:
            corner = place[2]
            label = (config, place[1], SAMPLE.sub(", mismatch samples", corner))
        runs, wall = times(folder)
        groups[label].extend(runs)
        longest[label] = max(longest[label], wall)
    if not groups:
        raise SystemExit(f"no run folders under {root}")

    lines = ["| Configuration | Bench | Corner | Runs | CPU (s) | Longest run, wall (s) |", "|---|---|---|---|---|---|"]
    total = 0.0
    for (config, bench, corner), runs in sorted(groups.items()):
        if not runs:
            lines.append(f"| {config} | {bench} | {corner.replace('_', ' ')} | 0 | no ngspice run | |")
            continue
        cpu = sum(run[0] for run in runs)
        total += cpu
        lines.append(f"| {config} | {bench} | {corner.replace('_', ' ')} | {len(runs)} | {cpu:.0f} | {longest[config, bench, corner]:.0f} |")
    lines.append(f"| all | | | {sum(len(runs) for runs in groups.values())} | {total:.0f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff", help="the folder that signoff run wrote into")
    arguments = parser.parse_args(argv)
    print(table(Path(arguments.run)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
