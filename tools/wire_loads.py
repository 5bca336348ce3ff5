"""Wire-load study table"""

import argparse
import sys
from pathlib import Path

import study

CORNERS = ("tt", "ss", "ff")
# A seeded bench prints nothing at a corner where one seed's simulation stops, and signoff then keeps none of the
# row's values at any corner, so these figures are read from each corner's log
SEEDED = ("quadrature.error_ps", "quadrature.spacing_sigma_ps", "pump.static_error_ps", "pump.trim_slope_least_ps",
          "pump.trim_slope_most_ps", "pump.icp_sigma_pct")
# A seeded figure with no row of its own is held to the design's budget
BUDGETS = {"quadrature.spacing_sigma_ps": dict(minimum=None, maximum=1.1, unit="ps"),
           "pump.icp_sigma_pct": dict(minimum=None, maximum=3.5, unit="%")}


def seeded_rows(rows):
    """The row of each seeded figure: its own, or one that holds it to the design's budget."""
    found = {}
    for figure in SEEDED:
        own = [name for name, row in rows.items() if row["figure"] == figure]
        for name in own:
            found[name] = dict(rows[name], seeded=True)
        if own:
            continue
        if figure not in BUDGETS:
            raise study.StudyError(f"{figure} has neither a row nor a budget")
        found[f"{figure.split('.')[1]} (budget)"] = dict(BUDGETS[figure], corners=None, stretch=False, figure=figure,
                                                         about=f"{figure} against the design's budget", seeded=True)
    return found


def seeded_values(folders, rows):
    """Each seeded row's value at each corner, from the logs of the folders that ran its bench."""
    found = {}
    for name, row in rows.items():
        bench, figure = row["figure"].split(".", 1)
        ran = [folder for folder in folders if (Path(folder) / "spec" / bench).is_dir()]
        if not ran:
            raise study.StudyError(f"no run of the {bench} bench in {', '.join(str(folder) for folder in folders)}")
        for folder in ran:
            for (_, corner), value in study.logged_figures(folder, bench, {figure}).items():
                found[(name, corner)] = value
    return found


def table(rows, base, doubled):
    """One line for each row and corner: value and margin at both wire loads, and the move.

    A seeded row stands at every corner, with no value where its bench printed none.
    """
    lines = ["| Row | Limit | Corner | At 0.15 fF | Margin | At 0.3 fF | Margin | Margin moved |",
             "|---|---|---|---|---|---|---|---|"]
    missing = []
    for name, row in rows.items():
        for corner in row["corners"] or CORNERS:
            before, after = base.get((name, corner)), doubled.get((name, corner))
            if before is None and after is None and not row.get("seeded"):
                continue
            if after is None:
                missing.append(f"{name} at {corner}")
            first = study.margin(before, row["minimum"], row["maximum"])
            second = study.margin(after, row["minimum"], row["maximum"])
            moved = None if first is None or second is None else second - first
            label = f"{name} (stretch)" if row["stretch"] else name
            unit = f" {row['unit']}" if row["unit"] else ""
            lines.append(f"| {label} | {study.limit_text(row)}{unit} | {corner} | {study.number(before) or 'no value'} | "
                         f"{study.number(first)} | {study.number(after) or 'no value'} | {study.number(second)} | "
                         f"{study.number(moved, 3)} |")
    return "\n".join(lines), missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--base", required=True, help="signoff output folder of the run at 0.15 fF")
    parser.add_argument("--doubled", required=True, nargs="+", help="signoff output folders of the runs at 0.3 fF")
    parser.add_argument("--document", default=str(study.ROOT / "doc" / "wire_loads.md"))
    arguments = parser.parse_args()

    # Read the rows' values at both loads
    print(f"wire loads: reading {arguments.base} and {', '.join(arguments.doubled)}", flush=True)
    rows = study.rows()
    base = {key: value for key, value in study.values(arguments.base).items() if key[1] in CORNERS}
    doubled = {}
    for folder in arguments.doubled:
        for (name, corner), value in study.values(folder).items():
            doubled[(name, corner.removesuffix("_wire"))] = value

    # Read the seeded rows from the benches' logs
    seeded = seeded_rows(rows)
    print(f"wire loads: reading the seeded rows {', '.join(seeded)} from the benches' logs", flush=True)
    base.update({key: value for key, value in seeded_values([arguments.base], seeded).items() if key[1] in CORNERS})
    doubled.update(seeded_values(arguments.doubled, seeded))

    # Keep the rows of the benches that the study ran
    studied = {rows[name]["figure"].split(".")[0] for name, _ in doubled if name in rows}
    left_out = sorted({row["figure"].split(".")[0] for row in rows.values()} - studied)
    print(f"wire loads: benches not in the study: {', '.join(left_out) or 'none'}", flush=True)
    rows = {name: seeded.get(name, row) for name, row in rows.items() if row["figure"].split(".")[0] in studied}
    rows.update({name: row for name, row in seeded.items() if name not in rows})

    # Write the table
    text, missing = table(rows, base, doubled)
    study.replace_table(arguments.document, "tools/wire_loads.py", text)
    print(f"wire loads: wrote {text.count(chr(10)) - 1} lines into {arguments.document}", flush=True)
    for item in missing:
        print(f"wire loads: no value at 0.3 fF for {item}", flush=True)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
