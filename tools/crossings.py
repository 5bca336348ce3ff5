"""Corner crossing table"""

import argparse
import sys
from pathlib import Path

import study

CROSSINGS = ("ss_cold", "ff_hot_low", "ss_passives_low", "ff_passives_high")


def table(rows, runs):
    """One line for each row that a crossing run printed: value, margin and signoff's verdict there."""
    lines = ["| Row | Limit | Crossing | Value | Margin | signoff |", "|---|---|---|---|---|---|"]
    for crossing, (found, verdicts) in runs.items():
        for name, row in rows.items():
            value = found.get((name, crossing))
            if value is None:
                continue
            unit = f" {row['unit']}" if row["unit"] else ""
            lines.append(f"| {name} | {study.limit_text(row)}{unit} | {crossing} | {study.number(value)} | "
                         f"{study.number(study.margin(value, row['minimum'], row['maximum']))} | {verdicts.get(name, '')} |")
    return "\n".join(lines)


def verdicts_of(folder, rows):
    """signoff's verdict for each row of one crossing run, found by the row's words in its table."""
    table = study.statuses(folder)
    return {name: table[row["about"]] for name, row in rows.items() if row["about"] in table}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder that holds one signoff output folder a crossing")
    parser.add_argument("--document", default=str(study.ROOT / "doc" / "crossings.md"))
    arguments = parser.parse_args()

    rows = study.rows()
    runs = {}
    for crossing in CROSSINGS:
        folder = Path(arguments.folder) / crossing
        print(f"crossings: reading {folder}", flush=True)
        found = study.values(folder)
        runs[crossing] = (found, verdicts_of(folder, rows))
    study.replace_table(arguments.document, "tools/crossings.py", table(rows, runs))
    print(f"crossings: wrote {arguments.document}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
