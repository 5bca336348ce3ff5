#!/usr/bin/env python3
"""Datasheet results table"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
SOURCES = {
    "vco": "schematic, vco bench",
    "quadrature": "schematic, quadrature bench (16 seeds)",
    "dcc_sense": "schematic, dcc_sense bench (16 seeds)",
    "pfd": "schematic, pfd bench",
    "pump_block": "schematic, pump_block bench",
    "pump": "schematic, pump bench",
    "divider": "schematic, divider bench",
    "power": "schematic and routed logic, power bench",
    "model": "model fitted to schematic blocks, model bench",
    "loop": "schematic, loop bench",
    "logic": "RTL around the model, logic bench",
    "mash": "RTL, mash bench",
    "flow": "routed logic, flow bench",
}
# The loop bench's step comparison sets the model against the transistors
ROW_SOURCES = {"step_agreement": "model and schematic, loop bench",
               "jitter_integer": "model estimate from schematic sensitivities and device noise, model bench",
               "jitter_fractional": "model estimate from schematic sensitivities and device noise, model bench",
               "reference_spur": "schematic with the fitted oscillator gain, pump bench"}


class ResultsError(ValueError):
    pass


def read_rows(configuration):
    """Every [[spec]] row of the configuration and the files it includes, in their order."""
    rows = []
    seen = set()

    def load(path):
        if path in seen:
            raise ResultsError(f"{path} is included twice")
        seen.add(path)
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(ROOT / name)
        rows.extend(data.get("spec", []))

    load(Path(configuration))
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise ResultsError(f"a [[spec]] row lacks a name, figure or limit: {row}")
    return rows


def read_values(path):
    """Per-corner values from signoff's values.csv: {(row, corner): value}."""
    values = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: row {line.get('row')} at {line.get('where')} has no number: "
                                   f"{line.get('value')!r}") from None
            if not math.isfinite(value):
                raise ResultsError(f"{path}: row {line['row']} at {line['where']} is not finite")
            values[(line["row"], line["where"])] = value
    if not values:
        raise ResultsError(f"{path} holds no values")
    return values


def margin(row, value):
    """Distance inside the limits, negative when outside: the nearer limit counts."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def number(value):
    return f"{value:.4g}".replace("-", "−")


def table(rows, values, own):
    """The results table in Markdown, one line a row, its worst margin over the corners it was run at."""
    lines = ["| Row | Limit | tt | ss | ff | Worst margin | Source |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        found = {corner: values[(row["name"], corner)] for corner in CORNERS if (row["name"], corner) in values}
        cells = [number(found[corner]) if corner in found else "" for corner in CORNERS]
        if found:
            worst = min(margin(row, value) for value in found.values())
            verdict = number(worst) + (" (unmet)" if worst < 0 else "")
        else:
            verdict = "not measured"
        label = row["name"] + (" (own)" if row["name"] in own else "") + (" (stretch)" if row.get("stretch") else "")
        source = ROW_SOURCES.get(row["name"], SOURCES.get(row["figure"].split(".")[0], "see the row"))
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + f" | {verdict} | {source} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="write the results table of the datasheet from a signoff run")
    parser.add_argument("--values", default=str(ROOT / "build" / "signoff" / "alcmash" / "spec" / "values.csv"))
    parser.add_argument("--run", required=True, help="the run that made the values, as the datasheet names it")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args()
    try:
        rows = read_rows(ROOT / "signoff" / "alcmash.toml")
        own = {row["name"] for row in tomllib.loads((ROOT / "signoff" / "alcmash.toml").read_text()).get("spec", [])}
        values = read_values(args.values)
        print(f"datasheet_results: {len(values)} values of {len(rows)} rows from {args.values}", flush=True)
        text = Path(args.datasheet).read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
            raise ResultsError(f"{args.datasheet} needs one {BEGIN} line before one {END} line")
    except (OSError, tomllib.TOMLDecodeError, ResultsError) as error:
        sys.exit(f"datasheet_results: {error}")

    # Replace the marked section
    generated = (f"{BEGIN}\n<!-- Generated by tools/datasheet_results.py; run it again rather than edit the table. -->\n\n"
                 f"The values are from {args.run}.\n\n{table(rows, values, own)}\n\n{END}")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    Path(args.datasheet).write_text(head + generated + tail)
    print(f"datasheet_results: wrote the table into {args.datasheet}", flush=True)


if __name__ == "__main__":
    main()
