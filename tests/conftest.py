import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def run_build(*arguments, env=None):
    """Run the build command line in a fresh interpreter from the project root."""
    environment = dict(os.environ if env is None else env)
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "zocal.build", "gds", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.fixture(scope="session")
def latch_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = run_build("zc_latch_x1", "--out", folder)
    assert result.returncode == 0, result.stderr
    path = folder / "zc_latch_x1.gds"
    assert path.is_file(), f"the build wrote no {path}"
    return path


@pytest.fixture(scope="session")
def dff_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = run_build("zc_dff_x1", "--out", folder)
    assert result.returncode == 0, result.stderr
    path = folder / "zc_dff_x1.gds"
    assert path.is_file(), f"the build wrote no {path}"
    return path


@pytest.fixture
def build_cli():
    return run_build
