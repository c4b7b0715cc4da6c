import importlib.util
from pathlib import Path

import numpy as np
import pytest

from zocal.characterise.runner import RunError
from zocal.characterise.waves import Waves

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("latch_divider_run", ROOT / "studies/latch_divider/run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

FREQUENCY = 40e9


def waves(tmp_path, swing_a, swing_b, divide=2):
    """QA and QB as sines at the clock over divide, each with its own single-ended swing."""
    time = np.linspace(0, study.CYCLES / FREQUENCY, 20001)
    phase = 2 * np.pi * FREQUENCY / divide * time
    columns = {"v(qa)": 3.3 - swing_a / 2 + swing_a / 2 * np.sin(phase),
               "v(qa_n)": 3.3 - swing_a / 2 - swing_a / 2 * np.sin(phase),
               "v(qb)": 3.3 - swing_b / 2 + swing_b / 2 * np.cos(phase),
               "v(qb_n)": 3.3 - swing_b / 2 - swing_b / 2 * np.cos(phase)}
    lines = ["time " + " ".join(columns)]
    lines += [f"{moment:.6e} " + " ".join(f"{values[index]:.6f}" for values in columns.values())
              for index, moment in enumerate(time)]
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    return Waves(path)


@pytest.mark.parametrize("swing_a, swing_b, ok", [(0.201, 0.3, True), (0.3, 0.201, True), (0.199, 0.3, False),
                                                  (0.3, 0.199, False)])
def test_least_swing_on_either_latch(tmp_path, swing_a, swing_b, ok):
    assert study.meets_speed(waves(tmp_path, swing_a, swing_b), FREQUENCY) is ok


def test_no_division_fails(tmp_path):
    assert not study.meets_speed(waves(tmp_path, 0.3, 0.3, divide=4), FREQUENCY)


def test_grid_search_finds_the_last_working_point():
    assert study.grid_search(lambda frequency: frequency <= 47.5e9, 10e9, 160e9) == 47.5e9


def test_grid_search_refuses_a_failing_bottom():
    with pytest.raises(RunError, match="fails at 10 GHz"):
        study.grid_search(lambda frequency: False, 10e9, 160e9)


def test_grid_search_refuses_a_working_top():
    with pytest.raises(RunError, match="still works at 160 GHz"):
        study.grid_search(lambda frequency: True, 10e9, 160e9)
