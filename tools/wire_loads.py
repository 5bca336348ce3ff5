"""Wire-load study table"""

import argparse
import sys
from pathlib import Path

import study

CORNERS = ("tt", "ss", "ff")


def table(rows, base, doubled):
    """One line for each row and corner: value and margin at both wire loads, and the move."""
    lines = ["| Row | Limit | Corner | At 0.15 fF | Margin | At 0.3 fF | Margin | Margin moved |",
             "|---|---|---|---|---|---|---|---|"]
    missing = []
    for name, row in rows.items():
        for corner in row["corners"] or CORNERS:
            before, after = base.get((name, corner)), doubled.get((name, corner))
            if before is None and after is None:
                continue
            if after is None:
                missing.append(f"{name} at {corner}")
            first = study.margin(before, row["minimum"], row["maximum"])
            second = study.margin(after, row["minimum"], row["maximum"])
            moved = None if first is None or second is None else second - first
            label = f"{name} (stretch)" if row["stretch"] else name
            unit = f" {row['unit']}" if row["unit"] else ""
            lines.append(f"| {label} | {study.limit_text(row)}{unit} | {corner} | {study.number(before)} | {study.number(first)} | "
                         f"{study.number(after) or 'no value'} | {study.number(second)} | {study.number(moved, 3)} |")
    return "\n".join(lines), missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--base", required=True, help="signoff output folder of the run at 0.15 fF")
    parser.add_argument("--doubled", required=True, nargs="+", help="signoff output folders of the runs at 0.3 fF")
    parser.add_argument("--document", default=str(study.ROOT / "doc" / "wire_loads.md"))
    arguments = parser.parse_args()

    print(f"wire loads: reading {arguments.base} and {', '.join(arguments.doubled)}", flush=True)
    rows = study.rows()
    base = {key: value for key, value in study.values(arguments.base).items() if key[1] in CORNERS}
    doubled = {}
    for folder in arguments.doubled:
        for (name, corner), value in study.values(folder).items():
            doubled[(name, corner.removesuffix("_wire"))] = value
    studied = {rows[name]["figure"].split(".")[0] for name, _ in doubled if name in rows}
    left_out = sorted({row["figure"].split(".")[0] for row in rows.values()} - studied)
    print(f"wire loads: benches not in the study: {', '.join(left_out) or 'none'}", flush=True)
    rows = {name: row for name, row in rows.items() if row["figure"].split(".")[0] in studied}
    text, missing = table(rows, base, doubled)
    study.replace_table(arguments.document, "tools/wire_loads.py", text)
    print(f"wire loads: wrote {text.count(chr(10)) - 1} lines into {arguments.document}", flush=True)
    for item in missing:
        print(f"wire loads: no value at 0.3 fF for {item}", flush=True)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
