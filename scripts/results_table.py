#!/usr/bin/env python3
# ==========================================================================
# results_table.py  README results table from a sign-off run
# ==========================================================================
"""Type the README's results table from a sign-off run's values.csv.

Usage: results_table.py RUN_FOLDER RUN_NAME [--schematic FOLDER NAME] [--readme README]

RUN_FOLDER holds spec/values.csv as signoff leaves it, and RUN_NAME is the
run's name as the table should cite it. With --schematic, a second table
sets the schematic figures of a few rows from FOLDER beside the run's own.
"""
import argparse
import csv
import os
import sys
import tomllib

CORNERS = ["typical", "slow_cold", "fast_hot"]
COMPARED = ["phase_margin", "phase_margin_island", "psrr_10k", "psrr_100k", "noise", "undershoot"]
BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"


def load_rows(config):
    """Every [[spec]] row of the configuration and its includes, by name."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = {}
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        rows.update(load_rows(path))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def worst(row, values):
    """The value with the least margin to the row's limits."""
    def margin(value):
        return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)
    return min(values, key=margin)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def read_figures(values_csv):
    """Values by row and corner, and the set of netlist kinds they came from."""
    figures, netlists = {}, set()
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            netlists.add(record.get("netlist") or "schematic")
    return figures, netlists


def view_text(netlists):
    if netlists == {"schematic"}:
        return "with every row labelled schematic in signoff's values.csv"
    return "with the drawn blocks' extracted netlists (" + ", ".join(sorted(netlists)) + ")"


def table(values_csv, run_name, rows):
    figures, netlists = read_figures(values_csv)

    lines = [f"Figures are the worst over every case at each corner, from {run_name}, {view_text(netlists)}.", "",
             "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, row in rows.items():
        if name not in figures:
            # a run that gave no value leaves no record, so only the row's corners tell where it ran
            cells = ["no value" if corner in row.get("corners", CORNERS) else "-" for corner in CORNERS]
            lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | "
                         + " | ".join(cells) + " | no figure |")
            continue
        cells, all_values = [], []
        for corner in CORNERS:
            values = figures[name].get(corner)
            if values:
                cells.append(f"{worst(row, values):.4g}")
                all_values += values
            else:
                cells.append("-")
        status = "met" if meets(row, worst(row, all_values)) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


def comparison(values_csv, schematic_csv, schematic_name, rows):
    """The compared rows, schematic beside the run's own netlists, every corner."""
    own, _ = read_figures(values_csv)
    schematic, kinds = read_figures(schematic_csv)
    if kinds != {"schematic"}:
        sys.exit(f"results_table: {schematic_csv} holds {', '.join(sorted(kinds))} figures, not schematic ones")
    lines = ["", f"The rows below set the schematic figures from {schematic_name} beside the run's own.", "",
             "| Row | Unit | " + " | ".join(f"{c} schematic | {c} extracted" for c in CORNERS) + " |",
             "|---|---|" + "---|---|" * len(CORNERS)]
    for name in COMPARED:
        row = rows[name]
        cells = []
        for corner in CORNERS:
            for figures in (schematic, own):
                values = figures.get(name, {}).get(corner)
                cells.append(f"{worst(row, values):.4g}" if values else "not run")
        lines.append(f"| {name} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="README results table from a sign-off run")
    parser.add_argument("folder")
    parser.add_argument("run_name")
    parser.add_argument("--schematic", nargs=2, metavar=("FOLDER", "NAME"))
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv[1:])
    readme = args.readme
    values_csv = os.path.join(args.folder, "spec", "values.csv")
    for path in [values_csv] + ([os.path.join(args.schematic[0], "spec", "values.csv")] if args.schematic else []):
        if not os.path.isfile(path):
            sys.exit(f"results_table: no {path}")

    text = open(readme).read()
    if BEGIN not in text or END not in text:
        sys.exit(f"results_table: {readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    rows = load_rows("signoff/brimreg.toml")
    body = table(values_csv, args.run_name, rows)
    if args.schematic:
        body += "\n" + comparison(values_csv, os.path.join(args.schematic[0], "spec", "values.csv"),
                                  args.schematic[1], rows)
    with open(readme, "w") as handle:
        handle.write(f"{head}{BEGIN}\n{body}\n{END}{tail}")


if __name__ == "__main__":
    main(sys.argv)
