# ----------------------------------------------------------------------------
# __init__.py: Rodex figures from ngspice output files
# ----------------------------------------------------------------------------
"""Figures of the Rodex LNA benches, read from ngspice wrdata files."""


class MeasureError(Exception):
    """Input from which no trustworthy figure can be taken."""
