import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "studies/review_cases/run.py"
spec = importlib.util.spec_from_file_location("review_cases_run", RUNNER)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_parse_reads_numbers():
    values = study.parse("noise\nRESULT vbc 0.371 vce 0.57\n", ["vbc", "vce"], "deck")
    assert values == {"vbc": 0.371, "vce": 0.57}


def test_parse_missing_value_fails():
    with pytest.raises(study.StudyError, match="missing vce"):
        study.parse("RESULT vbc 0.371\n", ["vbc", "vce"], "deck")


def test_parse_garbled_line_fails():
    with pytest.raises(study.StudyError, match="garbled"):
        study.parse("RESULT vbc 0.371 vce\n", ["vbc"], "deck")


def test_parse_not_a_number_fails():
    with pytest.raises(study.StudyError, match="not a number"):
        study.parse("RESULT vbc nan? vce 1\n", ["vbc"], "deck")


def test_vre_just_past_its_tolerance_fails():
    study.check_vre("deck", 0.6019, 0.60)
    with pytest.raises(study.StudyError, match="V_RE"):
        study.check_vre("deck", 0.6021, 0.60)
    with pytest.raises(study.StudyError, match="V_RE"):
        study.check_vre("deck", 0.5979, 0.60)


def test_latch_takes_the_tail_multiplier():
    assert "XQT NC VBIAS NE VEE npn13G2 Nx=4" in study.latch(4)
