class MeasurementError(ValueError):
    pass


class ReadError(MeasurementError):
    pass


class NotResolvedError(MeasurementError):
    pass


class NoCrossingError(MeasurementError):
    pass


class TrimError(MeasurementError):
    def __init__(self, message, nearer=None, values=None):
        super().__init__(message)
        self.nearer = nearer
        self.values = dict(values or {})
