class SiktaError(Exception):
    """An input that a stage refuses. The message names the file and the field."""


class SizesError(SiktaError):
    pass


class BenchError(SiktaError):
    pass


class LayoutError(SiktaError):
    pass


class CharError(SiktaError):
    pass


class ParasiticsError(SiktaError):
    pass
