import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BELOW_THE_COMMAND_LINE = ("siktafold.characterise", "siktafold.plan", "siktafold.headroom",
                          "siktafold.ga.commands", "siktafold.ga.evaluate", "siktafold.tables",
                          "siktafold.currents", "siktafold.layout.density",
                          "siktafold.layout.fc_ota", "siktafold.layout.plot")


def test_no_module_below_the_command_line_imports_it():
    script = (f"import importlib, sys\n"
              f"for name in {BELOW_THE_COMMAND_LINE!r}:\n"
              f"    importlib.import_module(name)\n"
              f"print('siktafold.cli' in sys.modules)\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True,
                            text=True, env={"PYTHONPATH": str(ROOT / "src"), "PATH": ""})
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"


def test_only_the_entry_point_names_the_command_line():
    package = ROOT / "src" / "siktafold"
    naming = sorted(str(path.relative_to(package)) for path in package.rglob("*.py")
                    if re.search(r"^\s*from \.+cli import|^\s*from siktafold\.cli import|"
                                 r"^\s*import siktafold\.cli", path.read_text(), re.MULTILINE))
    assert naming == ["__main__.py"]
