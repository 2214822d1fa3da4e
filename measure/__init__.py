# ==========================================================================
# measure  figures of the brimreg benches from ngspice data
# ==========================================================================
"""Figures of the brimreg benches, computed from ngspice data files."""


class MeasureError(ValueError):
    """Raised when the data cannot give the asked figure."""
