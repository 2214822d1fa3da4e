#!/usr/bin/env python3
# ==========================================================================
# results_table.py  README results table from a sign-off run
# ==========================================================================
"""Type the README's results table from a sign-off run's values.csv.

Usage: results_table.py RUN_FOLDER RUN_NAME [README]

RUN_FOLDER holds spec/values.csv as signoff leaves it, and RUN_NAME is the
run's name as the table should cite it.
"""
import csv
import os
import sys
import tomllib

CORNERS = ["typical", "slow_cold", "fast_hot"]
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


def table(values_csv, run_name, rows):
    figures = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))

    lines = [f"Figures are the worst over every case at each corner, from {run_name}, on the schematic.", "",
             "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, row in rows.items():
        if name not in figures:
            lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | "
                         + " | ".join("not run" for _ in CORNERS) + " | no figure |")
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


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__.strip())
    folder, run_name = argv[1], argv[2]
    readme = argv[3] if len(argv) == 4 else "README.md"
    values_csv = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(values_csv):
        sys.exit(f"results_table: no {values_csv}")

    text = open(readme).read()
    if BEGIN not in text or END not in text:
        sys.exit(f"results_table: {readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = table(values_csv, run_name, load_rows("signoff/brimreg.toml"))
    with open(readme, "w") as handle:
        handle.write(f"{head}{BEGIN}\n{body}\n{END}{tail}")


if __name__ == "__main__":
    main(sys.argv)
