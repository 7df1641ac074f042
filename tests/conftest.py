import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_cli(*args, cwd=ROOT, env=None):
    """gusset-bits from this tree, as a subprocess: (exit code, stdout, stderr)."""
    result = subprocess.run([sys.executable, "-m", "gusset_bits", *args], cwd=cwd,
                            capture_output=True, text=True, env=env)
    return result.returncode, result.stdout, result.stderr


def copy_project(target):
    """A copy of the project's sources, without its build and its virtual environment."""
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns(
        ".git", ".venv", "build", "__pycache__", ".pytest_cache", "*.egg-info"))
    return target


@pytest.fixture
def project_copy(tmp_path):
    return copy_project(tmp_path / "project")


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def signoff_extract(root, *cells, config="signoff/gusset.toml"):
    need("signoff")
    result = subprocess.run(["signoff", "extract", str(config), *cells], cwd=root,
                            capture_output=True, text=True, env=dict(os.environ))
    return result.returncode, result.stdout + result.stderr


def variant_config(tmp_path, names, library_cells=()):
    """A signoff configuration for variants built into tmp_path/out, whose CDL lies beside their
    GDS; library cells take their committed CDL, and the tap is built there too."""
    out = tmp_path / "out"
    cells = list(names) + [name for name in library_cells if name not in names]
    text = (f'include = "{ROOT}/signoff/gusset.limits.toml"\n'
            "[library]\n"
            f"cells = {cells!r}\n".replace("'", '"') +
            f'layout = "{out}/gds/{{cell}}.gds"\n'
            f'schematic = "{out}/cdl/{{cell}}.cdl"\n'
            'joined = ["VSS"]\n'
            'tap = "gsb_tap2h"\n')
    for name in library_cells:
        text += ("[[cell]]\n"
                 f'name = "{name}"\n'
                 f'schematic = "{ROOT}/cells/{name}/{name}.cdl"\n')
    text += ("[[cell]]\n"
             'name = "gsb_tap2h"\n'
             f'layout = "{out}/gds/gsb_tap2h.gds"\n'
             f'schematic = "{ROOT}/cells/gsb_tap2h/gsb_tap2h.cdl"\n')
    config = tmp_path / "variants.toml"
    config.write_text(text)
    return config
