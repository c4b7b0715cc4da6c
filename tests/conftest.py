import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# the shared slice checks hold asserts of their own, which pytest rewrites only in modules named before import
pytest.register_assert_rewrite("slice_checks")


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


@pytest.fixture(scope="session")
def low_vre_study():
    """The low-V_RE study runner, which the HBT and density tests use to simulate the extracted latch."""
    spec = importlib.util.spec_from_file_location("low_vre_run", ROOT / "studies/low_vre/run.py")
    study = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(study)
    return study
