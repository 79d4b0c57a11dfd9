"""pace-lumen measurement code: ngspice output, edges, frequency and the transfer fit.

Every function raises MeasureError where it cannot give a true figure (no data,
too few edges, a failed ngspice measure, a NaN): a figure is never guessed.
"""


class MeasureError(Exception):
    """A measurement that cannot give a figure."""
