import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bias_reference_run", ROOT / "studies/bias_reference/run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def point(vre, corner="tt"):
    return {"vre_x1": vre, "corner": corner}


# reading ngspice

def test_values_are_read():
    values = study.parse("noise\nRESULT vbias 1.44 vre_x1 0.6\n", ["vbias", "vre_x1"], "deck")
    assert values == {"vbias": 1.44, "vre_x1": 0.6}


@pytest.mark.parametrize("output", ["RESULT vbias 1.44 vre_x1\n", "RESULT vbias nan? vre_x1 0.6\n",
                                    "RESULT vbias 1.44\n", ""])
def test_garbled_or_missing_output_fails(output):
    with pytest.raises(study.StudyError):
        study.parse(output, ["vbias", "vre_x1"], "deck")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "OUT", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises((study.StudyError, FileNotFoundError)):
        study.run_deck("empty", "title\n.end\n", ["vbias"])


def test_failed_simulation_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "OUT", tmp_path)
    with pytest.raises(study.StudyError):
        study.run_deck("broken", "title\nXQ a b c d no_such_model\n.op\n.end\n", ["vbias"])


# extremes and limits

@pytest.mark.parametrize("values", [(0.58, 0.61), (0.61, 0.58)])
def test_extremes_in_either_order(values):
    low, high = study.extremes([point(values[0], "tt"), point(values[1], "ss")])
    assert low["vre_x1"] == 0.58 and high["vre_x1"] == 0.61


def test_no_points_fail():
    with pytest.raises(study.StudyError):
        study.extremes([])


@pytest.mark.parametrize("low, high, start, misses", [
    (0.56, 0.64, 0.56, 0),
    (0.5599, 0.60, 0.60, 1),
    (0.60, 0.6401, 0.60, 1),
    (0.60, 0.60, 0.5599, 1),
    (0.5599, 0.6401, 0.5599, 3),
])
def test_window_and_start_up_rule(low, high, start, misses):
    faults = study.judge(point(low), point(high), {"vre_pass": start})
    assert len(faults) == misses


# the start-up device, removed in the study's own copy of a candidate

def test_start_up_device_is_removed_once():
    kept = study.circuit("mirror_reference", start=False)
    assert not any(line.startswith(study.START_DEVICE + " ") for line in kept.splitlines())
    assert len(kept.splitlines()) == len(study.circuit("mirror_reference").splitlines()) - 1


def test_candidate_without_start_up_device_fails():
    with pytest.raises(study.StudyError):
        study.circuit("shunt_reference", start=False)


@pytest.mark.parametrize("value, text", [(1.0, "never"), (0.9999, "999900000.0 ns"), (66.4e-9, "66.4 ns")])
def test_time_never_reached(value, text):
    assert study.time_text(value) == text
