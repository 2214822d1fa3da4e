# ==========================================================================
# data.py  reader for ngspice wrdata files
# ==========================================================================
import os

import numpy as np

from . import MeasureError


def read_wrdata(path, names, complex_values=False):
    """Columns of a wrdata file as a dict of arrays, keyed 'x' and by names.

    wrdata writes the sweep before every vector, and a complex vector as a
    real and an imaginary column.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    width = 3 if complex_values else 2
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width * len(names):
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} columns, expected {width * len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite values")

    sweep = table[:, 0]
    result = {"x": sweep}
    for index, name in enumerate(names):
        base = index * width
        if not np.array_equal(table[:, base], sweep):
            raise MeasureError(f"{path}: sweep of {name} differs from the first vector's")
        if complex_values:
            result[name] = table[:, base + 1] + 1j * table[:, base + 2]
        else:
            result[name] = table[:, base + 1]
    return result


def run_file(name):
    """Path of a file written by the deck in this run's folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run's folder is unknown")
    return os.path.join(folder, name)


def report(**figures):
    """Print figures the way signoff reads them."""
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"figure {name} has no finite value")
        print(f"{name} = {value:.6g}")
