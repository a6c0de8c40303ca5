import hashlib
from pathlib import Path

from .. import sizes
from ..errors import SizesError
from . import GaError


def path(root, cell):
    return Path(root) / "build" / cell / "plan.toml"


def load(source, topology):
    """Planned sizes {device: Size} from the plan, or from any sizes file.

    The plan is a sizes file with tables of its own beside the device tables, and only the
    device tables are read here."""
    source = Path(source)
    if not source.is_file():
        raise GaError(f"{source}: no plan; run 'siktafold plan {topology.NAME}' first, "
                      f"or name a sizes file with --plan-file")
    try:
        return sizes.load(source, topology)
    except SizesError as error:
        raise GaError(f"plan: {error}") from None


def digest(source):
    return hashlib.sha256(Path(source).read_bytes()).hexdigest()


def sizes_digest(source, topology):
    """Hash of the planned sizes alone, so that an estimate printed a digit apart on another
    machine does not part a run from its plan."""
    planned = load(source, topology)
    text = "\n".join(f"{name} {size.w!r} {size.l!r} {size.finger_width!r} {size.fingers}"
                      for name, size in sorted(planned.items()))
    return hashlib.sha256(text.encode()).hexdigest()
