# ==========================================================================
# run_folder.py  corners, cases and views of a sign-off run
# ==========================================================================
import csv
import json
import os
import re
import tomllib

CONFIG = "signoff/brimreg.toml"

# The model bench prints the model's figures, whatever netlists it also runs.
MODEL_BENCHES = {"model"}


class RunError(Exception):
    """The run folder lacks what a datasheet needs."""


# --------------------------------------------------------------------------
# Configuration
# --------------------------------------------------------------------------

def _load(path, found):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        _load(name, found)
    found["corners"] += data.get("corner", [])
    found["rows"] += data.get("spec", [])
    return found


def load_config(path=CONFIG):
    """Corners and [[spec]] rows of the configuration and its includes."""
    found = _load(path, {"corners": [], "rows": []})
    if not found["corners"]:
        raise RunError(f"{path} names no corner")
    return found


# --------------------------------------------------------------------------
# Run folder
# --------------------------------------------------------------------------

def check_run(run):
    if not os.path.isdir(os.path.join(run, "spec")):
        raise RunError(f"{run} is no sign-off run: it has no spec folder")


def read_report(run):
    """report.json of a whole run, or an empty report for a signoff sim run."""
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        return {}
    with open(path) as handle:
        return json.load(handle)


def read_values(run, corner_names):
    """Figures by row and corner."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise RunError(f"{run} has no spec/values.csv")
    figures = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            if corner not in corner_names:
                raise RunError(f"values.csv names corner {corner}, which the configuration lacks")
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return figures


def case_folders(run, bench, corner, corner_names):
    """Folders of one bench at one corner, each a combination or a sample."""
    base = os.path.join(run, "spec", bench)
    if not os.path.isdir(base):
        return []
    folders = []
    for name in sorted(os.listdir(base)):
        # the longest corner name that the folder starts with owns it
        owners = [c for c in corner_names if name == c or name.startswith(c + "_")]
        if owners and max(owners, key=len) == corner:
            folders.append(os.path.join(base, name))
    return folders


def case_folder(run, bench, corner, **settings):
    """The one folder of a bench at a corner with the given `at` settings."""
    name = corner + "".join(f"_{key}_{value}" for key, value in sorted(settings.items()))
    path = os.path.join(run, "spec", bench, name)
    if not os.path.isdir(path):
        raise RunError(f"no {bench} case {name} in {run}")
    return path


# --------------------------------------------------------------------------
# Views
# --------------------------------------------------------------------------

def cell_kinds(folder):
    """Cells of one case's netlist, split into extracted and schematic."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise RunError(f"no cells.spice in {folder}, so its view is unknown")
    extracted, schematic = set(), set()
    with open(path) as handle:
        lines = handle.read().splitlines()
    for index, line in enumerate(lines[:-1]):
        match = re.match(r"\.subckt\s+(\S+)", lines[index + 1], re.IGNORECASE)
        if not line.startswith("*") or not match:
            continue
        name = match.group(1)
        (extracted if "extracted" in line else schematic).add(name)
    if not extracted and not schematic:
        raise RunError(f"{path} holds no cell")
    return extracted, schematic


def not_extracted(report):
    """Cells that report.json says were simulated with no layout extracted."""
    cells = set()
    for note in report.get("checks", {}).get("spec", {}).get("notes", []):
        head, _, text = note.partition(":")
        if "no layout extracted" in text:
            cells.update(name.strip() for name in head.split(","))
    return cells


def view_of(folders, report):
    """Short name of the netlists that made a set of cases."""
    if not folders:
        raise RunError("no case folders to read a view from")
    plain = not_extracted(report)
    views = set()
    for folder in folders:
        extracted, _ = cell_kinds(folder)
        if extracted & plain:
            raise RunError(f"{folder} holds extracted {', '.join(sorted(extracted & plain))}, "
                           "which report.json lists as not extracted")
        views.add("extracted core" if extracted else "schematic")
    return " and ".join(sorted(views))


def extracted_cells(run):
    """Cells that the run simulated from their layouts, and the others."""
    extracted, schematic = set(), set()
    spec = os.path.join(run, "spec")
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for name in sorted(os.listdir(os.path.join(spec, bench))):
            folder = os.path.join(spec, bench, name)
            if os.path.isfile(os.path.join(folder, "cells.spice")):
                found = cell_kinds(folder)
                extracted |= found[0]
                schematic |= found[1]
    return extracted, schematic - extracted
