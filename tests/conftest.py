import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))


@pytest.fixture
def root():
    return ROOT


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
