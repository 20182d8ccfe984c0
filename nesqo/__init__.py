# ----------------------------------------------------------------------
# __init__.py  Nesqo waveform and netlist measurements
# ----------------------------------------------------------------------


class MeasurementError(ValueError):
    """A waveform, netlist or figure that cannot be measured."""
