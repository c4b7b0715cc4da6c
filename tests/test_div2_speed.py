import importlib.util
from pathlib import Path

import numpy as np
import pytest

from zocal.characterise.waves import WaveError, Waves

RUNNER = Path(__file__).resolve().parents[1] / "studies/div2_speed/run.py"
spec = importlib.util.spec_from_file_location("div2_speed_run", RUNNER)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

HEADER = "row,where,value,unit,netlist\n"
FREQUENCY = 20e9


def table(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def wave(tmp_path, swing=0.3, ratio=1.0, frequency=FREQUENCY, name="wave.txt"):
    """Q and Q_N as smooth square waves at ratio times half the input frequency, over the judged window."""
    period = 1 / frequency
    stop = (study.SETTLE + 2 * (study.JUDGED + 2)) * period
    time = np.arange(0, stop, period / 50)
    phase = np.sin(2 * np.pi * ratio * frequency / 2 * time + 0.3)
    q = 2.3 + swing / 2 * np.tanh(8 * phase)
    q_n = 2.3 - swing / 2 * np.tanh(8 * phase)
    lines = ["time v(q) v(q_n)"] + [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(time, q, q_n)]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return Waves(path)


# the sign-off run's spec table

def test_reads_the_top_of_each_corner(tmp_path):
    path = table(tmp_path, HEADER + "div2_top_frequency,ss,31.5,GHz,layout\n"
                 "div2_top_frequency_tt,tt,44,GHz,layout\n")
    assert study.read_top([path], "ss", "extracted") == 31.5
    assert study.read_top([path], "tt", "extracted") == 44.0


def test_first_table_with_the_row_counts(tmp_path):
    first = table(tmp_path, HEADER + "div2_top_frequency_tt,tt,44,GHz,layout\n", "tt.csv")
    second = table(tmp_path, HEADER + "div2_top_frequency,ss,31.5,GHz,layout\n", "ss.csv")
    assert study.read_top([first, second], "ss", "extracted") == 31.5


def test_missing_table_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no spec table"):
        study.read_top([tmp_path / "absent.csv"], "ss", "extracted")


def test_missing_row_fails(tmp_path):
    path = table(tmp_path, HEADER + "latch_swing,ss,292,mV,layout\n")
    with pytest.raises(study.StudyError, match="no div2_top_frequency at ss"):
        study.read_top([path], "ss", "extracted")


@pytest.mark.parametrize("value", ["", "fast", "nan", "-3", "0"])
def test_garbled_value_fails(tmp_path, value):
    path = table(tmp_path, HEADER + f"div2_top_frequency,ss,{value},GHz,layout\n")
    with pytest.raises(study.StudyError, match="div2_top_frequency at ss"):
        study.read_top([path], "ss", "extracted")


def test_garbled_header_fails(tmp_path):
    path = table(tmp_path, "row;where;value\ndiv2_top_frequency;ss;31.5\n")
    with pytest.raises(study.StudyError, match="garbled header"):
        study.read_top([path], "ss", "extracted")


def test_schematic_figure_is_not_taken_for_the_extracted(tmp_path):
    path = table(tmp_path, HEADER + "div2_top_frequency,ss,57,GHz,schematic\n")
    with pytest.raises(study.StudyError, match="schematic netlist"):
        study.read_top([path], "ss", "extracted")


def test_corner_without_a_row_fails(tmp_path):
    path = table(tmp_path, HEADER + "div2_top_frequency,ff,70,GHz,layout\n")
    with pytest.raises(study.StudyError, match="no top frequency row for corner ff"):
        study.read_top([path], "ff", "extracted")


# judging a waveform

def test_locked_divider_passes(tmp_path):
    verdict, reason = study.locked(wave(tmp_path), FREQUENCY, study.SETTLE, study.JUDGED)
    assert verdict, reason


@pytest.mark.parametrize("swing,ok", [(0.199, False), (0.201, True)])
def test_least_swing_on_both_sides(tmp_path, swing, ok):
    assert study.locked(wave(tmp_path, swing=swing), FREQUENCY, study.SETTLE, study.JUDGED)[0] is ok


@pytest.mark.parametrize("ratio", [0.99, 1.01])
def test_free_running_one_percent_off_fails(tmp_path, ratio):
    verdict, reason = study.locked(wave(tmp_path, ratio=ratio), FREQUENCY, study.SETTLE, study.JUDGED)
    assert not verdict
    assert "period" in reason


@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_factor_of_two_fails(tmp_path, ratio):
    assert not study.locked(wave(tmp_path, ratio=ratio), FREQUENCY, study.SETTLE, study.JUDGED)[0]


def test_run_that_stops_early_fails(tmp_path):
    short = wave(tmp_path)
    with pytest.raises(study.StudyError, match="stops before"):
        study.locked(short, FREQUENCY / 10, study.SETTLE, study.JUDGED)


def test_missing_column_fails(tmp_path):
    full = wave(tmp_path)
    path = tmp_path / "only_q.txt"
    rows = [f"{time * 1e-12:.6e} {value:.6e}" for time, value in zip(full.time, full["v(q)"])]
    path.write_text("time v(q)\n" + "\n".join(rows) + "\n")
    with pytest.raises(WaveError, match="no column v\\(q_n\\)"):
        study.locked(Waves(path), FREQUENCY, study.SETTLE, study.JUDGED)


def test_run_that_stops_inside_the_window_fails(tmp_path):
    full = wave(tmp_path)
    path = tmp_path / "cut.txt"
    keep = len(full.time) * 3 // 4
    rows = [f"{t * 1e-12:.6e} {a:.6e} {b:.6e}" for t, a, b in
            zip(full.time[:keep], full["v(q)"][:keep], full["v(q_n)"][:keep])]
    path.write_text("time v(q) v(q_n)\n" + "\n".join(rows) + "\n")
    with pytest.raises(study.StudyError, match="stops before"):
        study.locked(Waves(path), FREQUENCY, study.SETTLE, study.JUDGED)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(q) v(q_n)\n0 2.3 2.1\n1e-12 2.4 nope\n2e-12 2.5 2.0\n")
    with pytest.raises(WaveError, match="not numbers"):
        Waves(path)


def test_free_running_frequency(tmp_path):
    frequency = 40e9
    found, swing = study.oscillation(wave(tmp_path, frequency=frequency))
    assert found == pytest.approx(frequency / 2 / 1e9, rel=1e-3)
    assert swing == pytest.approx(0.3, rel=0.01)


def test_quiet_output_does_not_oscillate(tmp_path):
    assert study.oscillation(wave(tmp_path, swing=0.05))[0] == 0.0


# decks

def test_divider_deck_uses_the_bench_levels():
    corner = study.config.Corner("tt", "tt", 3.3, 27, "typ", "typ", "typ", {"vbias": 1.442})
    text = study.divider_deck(corner, (Path("buf.spice"), Path("div2.spice")), 30e9)
    assert "VA A 0 SIN({vdd - 1.05} 0.15 3e+10)" in text
    assert "XBUF A A_N CK CK_N VBIAS VCC VEE zc_buf_x1" in text
    assert "XLOAD Q Q_N QL QL_N CK CK_N VBIAS VCC VEE zc_div2_x1" in text
    unbuffered = study.divider_deck(corner, (Path("buf.spice"), Path("div2.spice")), 30e9, 0.01, buffered=False)
    assert "zc_buf_x1" not in unbuffered and "VCK CK 0 SIN({vdd - 1.05} 0.01 3e+10)" in unbuffered


# second reading of the free-running frequency

def free_running(tmp_path, frequency_ghz, name="free.txt"):
    stop = study.OSCILLATION_NS[1] * 1e3
    time = np.arange(0, stop, 0.5)
    phase = np.sin(2 * np.pi * frequency_ghz * 1e-3 * time)
    q = 2.3 + 0.07 * np.tanh(4 * phase)
    lines = ["time v(q) v(q_n)"] + [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(time * 1e-12, q, 4.6 - q)]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return Waves(path)


def test_level_frequency_reads_one_period_per_two_crossings(tmp_path):
    assert study.level_frequency(free_running(tmp_path, 17.7)) == pytest.approx(17.7, rel=0.01)


@pytest.mark.parametrize("first, second, agrees", [(17.7, 17.7 * 1.049, True), (17.7, 17.7 * 1.051, False),
                                                   (17.7 * 1.051, 17.7, False), (17.7, 8.85, False),
                                                   (8.85, 17.7, False), (0.0, 0.0, True), (0.0, 17.7, False)])
def test_oscillation_agreement(first, second, agrees):
    assert study.oscillation_agrees(first, second) is agrees


def test_level_frequency_without_points_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("time v(q) v(q_n)\n1e-12 2.3 2.3\n2e-12 2.3 2.3\n")
    with pytest.raises(study.StudyError, match="no points"):
        study.level_frequency(Waves(path))
