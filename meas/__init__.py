"""cusp-gain measurement code: raw-file reader, gain-law fits and the benches' post scripts.

Each post script runs as ``python3 -m meas.NAME DIR`` after a bench and reads DIR/NAME.raw.
It prints figures as ``name = number`` and exits non-zero when a figure cannot be computed.
"""


class MeasError(ValueError):
    """A figure cannot be computed from the data given (never replaced by a default)."""
