#!/usr/bin/env python3
"""Write the datasheet's table of rows from the figures of a finished sign-off run.

Reads each configuration in signoff/ (with the limits it includes) and the spec/values.csv that
`signoff run` left for it under --run, and rewrites the part of doc/datasheet.md between the
markers ROWS_BEGIN and ROWS_END. Every row of every configuration must have a figure at each of
its corners, or the script stops and writes nothing.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")
BEGIN = "<!-- ROWS_BEGIN"
END = "<!-- ROWS_END -->"
GENERATOR = "make datasheet-rows (doc/datasheet_rows.py)"

# Where each bench's figures come from. "All five blocks extracted" means the whole macro with
# every analog block from its extracted layout and the wire loads between blocks from the drawn
# macro's extraction.
SOURCES = {
    "startup": "all five blocks extracted, RTL sequencer",
    "tempco": "all five blocks extracted, RTL sequencer",
    "line": "all five blocks extracted, RTL sequencer",
    "powerup": "all five blocks extracted, RTL sequencer",
    "dropout": "all five blocks extracted, synthesised sequencer",
    "supply": "all five blocks extracted, routed sequencer",
    "shutdown": "all five blocks extracted, routed sequencer",
    "loopgain": "extracted bias cell, core, OTA and hold stage",
    "model": "model",
    "modelfit": "model",
    "biasstart": "extracted bias cell and power gating",
    "pgate_enable": "extracted power gating",
    "bias_dc": "extracted bias cell",
    "logic": "RTL",
    "flow": "routed sequencer",
    "core": "extracted core, schematic OTA",
    "ota_open": "extracted OTA, schematic bias cell",
    "sh_droop": "extracted hold stage",
    "macro_start": "flat extraction of the drawn macro",
}
MODEL_AGAINST = "model against all five blocks extracted"


class Missing(RuntimeError):
    """A configuration, a run's figures or a row's figure is missing."""


def configuration(path):
    """The rows of a configuration and of every file it includes, in order."""
    data = tomllib.loads(path.read_text())
    rows = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += configuration(ROOT / include)
    return rows + data.get("spec", [])


def figures(path):
    """Figures of a run by row: a list of (where, value, unit)."""
    if not path.is_file():
        raise Missing(f"{path} is missing")
    table = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if not record.get("row") or not record.get("where"):
                raise Missing(f"{path}: unreadable line {record}")
            table.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["unit"]))
    return table


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def condition(row):
    """Words for a row's extra conditions: its supply and temperature, or its samples."""
    words = []
    at = row.get("at", {})
    if "vdd" in at:
        words.append(f"{at['vdd']:g} V")
    if "temp" in at:
        words.append(f"{at['temp']:g} C")
    if "samples" in row:
        words.append(f"{row['samples']} mismatch samples, {row.get('statistic', 'each')}")
    return f" ({', '.join(words)})" if words else ""


def corners(row):
    """The corners a row holds at: its own list, else tt for a mismatch row, else all three."""
    return row.get("corners", ["tt"] if "samples" in row else list(CORNERS))


def number(value):
    return f"{value:.4g}"


def table(configs, run):
    lines = [
        "| Row | Limit | tt | slow | fast | Source |",
        "|---|---|---|---|---|---|",
    ]
    for config in configs:
        name = config.stem
        values = figures(run / name / "spec" / "values.csv")
        for row in configuration(config):
            found = values.get(row["name"])
            if not found:
                raise Missing(f"{name}: row {row['name']} has no figure in the run")
            cells = {}
            for where, value, _ in found:
                corner = where.split()[0].split(",")[0]
                if corner not in CORNERS:
                    raise Missing(f"{name}: row {row['name']} has a figure at an unknown corner {where!r}")
                cells.setdefault(corner, []).append(value)
            for corner in corners(row):
                if corner not in cells:
                    raise Missing(f"{name}: row {row['name']} has no figure at {corner}")
            text = {}
            for corner, found_values in cells.items():
                mark = "" if all(met(row, value) for value in found_values) else " (missed)"
                if len(found_values) > 1 and "min" in row and "max" in row:
                    text[corner] = f"{number(min(found_values))} to {number(max(found_values))}{mark}"
                else:
                    worst = max(found_values) if "max" in row else min(found_values)
                    text[corner] = number(worst) + mark
            bench = row["figure"].split(".")[0]
            source = MODEL_AGAINST if row["name"] == "model_agreement" else SOURCES.get(bench)
            if source is None:
                raise Missing(f"{name}: no source is known for bench {bench}")
            label = row.get("about", row["name"])
            if row.get("stretch") and "stretch" not in label:
                label += ", stretch goal"
            lines.append(
                f"| {label}{condition(row)} | {limit(row)} | "
                + " | ".join(text.get(corner, "") for corner in CORNERS)
                + f" | {source} |"
            )
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, required=True, help="folder holding vref/, vref_core/ and vref_ota/")
    parser.add_argument("--label", required=True, help="the run that made the figures, in words")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    configs = sorted(p for p in (ROOT / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
    try:
        lines = table(configs, args.run)
    except (Missing, KeyError, ValueError) as error:
        print(f"datasheet_rows: {error}", file=sys.stderr)
        return 1
    text = args.datasheet.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        print(f"datasheet_rows: {args.datasheet} needs one {BEGIN} and one {END} marker", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    block = [f"{BEGIN}: generated by {GENERATOR} from {args.label} -->", ""] + lines + ["", END]
    args.datasheet.write_text(head + "\n".join(block) + tail)
    print(f"wrote {len(lines) - 2} rows into {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
