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
