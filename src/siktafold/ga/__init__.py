from ..errors import SiktaError


class GaError(SiktaError):
    """A run of the genetic algorithm that can't start or go on. The message names the file."""
