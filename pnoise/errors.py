class MeasurementError(ValueError):
    pass


class ReadError(MeasurementError):
    pass


class NotResolvedError(MeasurementError):
    pass


class NoCrossingError(MeasurementError):
    pass
