import re
from dataclasses import dataclass
from pathlib import Path

from . import tomlfile
from .errors import SiktaError
from .topologies import fc_ota, fc_plain

TOPOLOGIES = {"fc_ota": fc_ota, "fc_plain": fc_plain}
BLOCK_NAME = re.compile(r"[a-z][a-z0-9_]*")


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


# BLOCKS
@dataclass(frozen=True)
class Block:
    name: str             # the cell's name in the netlist, the layout and sign-off
    topology: object
    specification: Path


def block_file(root, name):
    return Path(root) / "designs" / name / "block.toml"


def block(name, where=None):
    """A block of the project by its name: designs/NAME/block.toml names its topology and
    specification. A topology without that file is the block of its own name, with its
    specification in signoff/NAME.specification.toml."""
    where = Path(where) if where is not None else root()
    if not isinstance(name, str) or not BLOCK_NAME.fullmatch(name):
        raise SiktaError(f"{name!r} is not a block name (lower case letters, digits and _)")
    path = block_file(where, name)
    if not path.is_file():
        if name in TOPOLOGIES:
            return Block(name, TOPOLOGIES[name], where / "signoff" / f"{name}.specification.toml")
        raise SiktaError(f"unknown cell {name!r}: not a topology ({', '.join(TOPOLOGIES)}), "
                         f"and no {path.relative_to(where)} names its topology and its "
                         f"specification {name}.specification.toml")
    data = tomlfile.read(path, SiktaError, "block file")
    unknown = sorted(set(data) - {"topology", "specification"})
    if unknown:
        raise SiktaError(f"{path}: {unknown[0]} is not a field of a block file "
                         f"(topology, specification)")
    chosen = data.get("topology")
    if chosen not in TOPOLOGIES:
        raise SiktaError(f"{path}: field 'topology' must be one of {', '.join(TOPOLOGIES)}, "
                         f"found {chosen!r}")
    specification = data.get("specification")
    if not isinstance(specification, str) or not specification.endswith(
            f"/{name}.specification.toml") and specification != f"{name}.specification.toml":
        raise SiktaError(f"{path}: field 'specification' must name {name}.specification.toml, "
                         f"found {specification!r}")
    return Block(name, TOPOLOGIES[chosen], where / specification)


def render_block(topology_name, specification):
    return (f'# Written by siktafold adopt; the block\'s topology and specification\n'
            f'topology = "{topology_name}"\nspecification = "{specification}"\n')
