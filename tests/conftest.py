import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from siktafold import specification  # noqa: E402


@pytest.fixture
def root():
    return ROOT


@pytest.fixture(scope="session")
def conditions():
    """The bench conditions of fc_ota's specification, which every bench run takes."""
    return specification.for_cell(ROOT, "fc_ota").params()


@pytest.fixture
def project(tmp_path):
    """A scratch copy of the project's inputs, for commands that write build/."""
    for name in ("pyproject.toml", "designs", "benches", "signoff"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name)
        else:
            shutil.copy(source, tmp_path / name)
    return tmp_path


@pytest.fixture(scope="module")
def spec(request):
    """The committed specification of fc_ota."""
    from siktafold import specification
    return specification.for_cell(request.config.rootpath, "fc_ota")


@pytest.fixture(scope="module")
def measured(request):
    """The committed margins."""
    from siktafold import margins
    return margins.load(request.config.rootpath / "designs" / "margins.toml")
