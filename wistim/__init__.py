class MeasurementError(Exception):
    """A measurement that cannot be made from the files it was given."""
