from pathlib import Path

from .errors import SiktaError
from .topologies import fc_ota, fc_plain

TOPOLOGIES = {"fc_ota": fc_ota, "fc_plain": fc_plain}


def root():
    here = Path.cwd()
    for folder in (here, *here.parents):
        if (folder / "pyproject.toml").is_file() and (folder / "designs").is_dir():
            return folder
    return here


def topology(name):
    if name not in TOPOLOGIES:
        raise SiktaError(f"unknown cell {name!r}; known: {', '.join(TOPOLOGIES)}")
    return TOPOLOGIES[name]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".part")
    temporary.write_text(text)
    temporary.replace(path)
