import tomllib
from pathlib import Path


def read(path, error, kind, cell=None):
    """Read a TOML input of a stage, raising `error` with the file's name on any fault.

    With `cell`, the file's field 'cell' must name it."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {kind}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as fault:
        raise error(f"{path}: not a readable TOML file ({fault})") from None
    if cell is not None and data.get("cell") != cell:
        raise error(f"{path}: field 'cell' must be \"{cell}\", found {data.get('cell')!r}")
    return data
