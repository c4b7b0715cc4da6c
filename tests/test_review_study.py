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


def test_latch_as_drawn_is_the_netlist():
    assert study.latch(None) == study.CDL.read_text()


def test_load_deck_places_the_load_only_when_asked():
    assert "CL ck 0" not in study.load_deck("tt", 0.60, 8.2, 0)
    assert "CL ck 0 50f" in study.load_deck("tt", 0.60, 8.2, 50)


def test_failed_fall_measurement_fails():
    line = "RESULT load_pp 0.231 load_fall_1 1.99E-11 load_fall_2 1.99E-11 load_fall_3\n"
    with pytest.raises(study.StudyError, match="garbled"):
        study.parse(line, ["load_pp", "load_fall_3"], "deck")
    with pytest.raises(study.StudyError, match="missing load_fall_3"):
        study.parse("RESULT load_pp 0.231\n", ["load_pp", "load_fall_3"], "deck")


def test_slowest_fall_takes_the_largest_in_either_order():
    assert study.slowest_fall([19.8e-12, 19.9e-12]) == 19.9e-12
    assert study.slowest_fall([19.9e-12, 19.8e-12]) == 19.9e-12


@pytest.mark.parametrize("falls", [[], [19.9e-12, -1e-12], [0.0], [float("nan")]])
def test_slowest_fall_rejects_bad_values(falls):
    with pytest.raises(study.StudyError, match="not all positive"):
        study.slowest_fall(falls)


def test_swing_just_below_the_floor_is_not_kept():
    points = {("tt", 25): {"load_pp": 0.2500}, ("tt", 50): {"load_pp": 0.2499},
              ("ss", 25): {"load_pp": 0.2499}, ("ss", 50): {"load_pp": 0.2500}}
    assert study.loads_keeping_swing(points, "tt") == [25]
    assert study.loads_keeping_swing(points, "ss") == [50]


@pytest.mark.parametrize("points", [{("ss", 25): {"load_pp": 0.29}},
                                    {("tt", 25): {"load_pp": float("nan")}}])
def test_swing_without_a_valid_point_fails(points):
    with pytest.raises(study.StudyError):
        study.loads_keeping_swing(points, "tt")
