import re
from pathlib import Path

import numpy as np
import pytest

from zocal.characterise import config
from zocal.characterise.libparse import max_transition, parse
from zocal.characterise.waves import WaveError
from zocal.checks import toggles

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1000.0
STEP = 1.0


def clock(periods=4, start_low=True):
    """A 1 GHz differential clock of +-0.3 V with 100 ps linear edges, rising first at 500 ps."""
    time = np.arange(0.0, 500.0 + periods * PERIOD + 200.0, STEP)
    phase = (time - 500.0) % PERIOD
    rising = np.clip(phase / 100.0, 0, 1)
    falling = np.clip((phase - 500.0) / 100.0, 0, 1)
    value = -0.3 + 0.6 * (rising - falling)
    value[time < 500.0] = -0.3
    return time, value if start_low else -value


def divider(time, glitches=(), level=0.28):
    """Q - Q_N of a divider that changes sides 20 ps after each rising clock crossing at 550 ps + k periods;
    each glitch (period, width in ps) adds a pulse to the other side just before that period's change."""
    value = np.full_like(time, level)
    side = 1
    for k in range(int(time[-1] // PERIOD) + 1):
        moment = 570.0 + k * PERIOD
        side = -side
        value[time >= moment] = side * level
    for k, width in glitches:
        start = 520.0 + k * PERIOD
        pulse = (time >= start) & (time < start + width)
        value[pulse] = -value[pulse]
    return value


def rise_at(k):
    """Where the clock of clock() leaves the band upward in period k."""
    return 500.0 + k * PERIOD + 100 * (0.3 + toggles.HYSTERESIS_V) / 0.6


def write(path, time, ck, q):
    lines = [" time v(ck) v(ck_n) v(q) v(q_n)"]
    lines += [f" {t * 1e-12:.6e} {c / 2 + 2.25:.6f} {-c / 2 + 2.25:.6f} {v / 2 + 2.35:.6f} {-v / 2 + 2.35:.6f}"
              for t, c, v in zip(time, ck, q)]
    path.write_text("\n".join(lines) + "\n")
    return path


# side changes and their band

def test_changes_by_hand():
    time = np.arange(8.0)
    values = [0.0, 0.2, 0.01, -0.2, -0.3, 0.03, 0.2, 0.2]
    assert toggles.changes(time, values) == [(3.0, -1), (6.0, 1)]


@pytest.mark.parametrize("peak,count", [(0.051, 2), (0.049, 0)])
def test_a_dip_counts_only_past_the_band(peak, count):
    time = np.arange(6.0)
    assert len(toggles.changes(time, [0.3, 0.3, -peak, 0.3, 0.3, 0.3])) == count


def test_periods_run_from_low_phase_to_low_phase():
    time, ck = clock()
    spans = toggles.periods(time, ck)
    assert len(spans) == 4
    for k, (start, stop) in enumerate(spans):
        assert start < rise_at(k) < start + PERIOD / 2 < stop

    # the first period starts halfway into the low phase that the run opens with
    assert spans[0][0] == pytest.approx(rise_at(0) / 2, abs=STEP)
    for start, stop in spans[1:]:
        assert stop - start == pytest.approx(PERIOD, abs=2 * STEP)


def test_a_clock_that_starts_high_loses_its_first_period():
    time, ck = clock(start_low=False)
    assert len(toggles.periods(time, ck)) == 3


# counts per period

def test_a_clean_divider_changes_once_a_period():
    time, ck = clock()
    assert toggles.per_period(time, ck, divider(time)) == [1, 1, 1, 1]


def test_a_glitch_adds_two_changes():
    time, ck = clock()
    assert toggles.per_period(time, ck, divider(time, glitches=[(1, 20)])) == [1, 3, 1, 1]


def test_a_divider_that_misses_a_period():
    time, ck = clock()
    q = divider(time)
    q[time >= 1570.0] *= -1
    assert toggles.per_period(time, ck, q) == [1, 0, 1, 1]


# trials and the floor

@pytest.mark.parametrize("glitched", [[0], [2]])
def test_worst_and_least_over_trials_in_either_order(tmp_path, glitched):
    time, ck = clock()
    for index in range(3):
        glitches = [(1, 20)] if index in glitched else []
        write(tmp_path / f"waves_{10 * (index + 1)}.dat", time, ck, divider(time, glitches))
    results = toggles.trials(tmp_path, ["v(ck)", "v(ck_n)"], ["v(q)", "v(q_n)"])
    assert [item.value for item in results] == [10.0, 20.0, 30.0]
    text = toggles.show(results)
    assert "transitions_max = 3" in text and "transitions_min = 1" in text and "periods = 12" in text


def made(values_and_results):
    return [toggles.Trial(str(value), value, [1, 1, 1] if ok else [1, 3, 1]) for value, ok in values_and_results]


@pytest.mark.parametrize("order", [[0.4, 0.5, 0.6, 1.0], [1.0, 0.6, 0.5, 0.4]])
def test_floor_is_the_lowest_of_the_passing_top(order):
    verdict = {0.4: False, 0.5: True, 0.6: True, 1.0: True}
    assert toggles.floor(made((value, verdict[value]) for value in order)) == 0.5


def test_floor_stops_at_the_first_failure_from_the_top():
    assert toggles.floor(made([(0.4, True), (0.5, False), (0.6, True), (1.0, True)])) == 0.6


def test_floor_needs_a_passing_top_and_a_failing_bottom():
    with pytest.raises(toggles.ToggleError, match="highest"):
        toggles.floor(made([(0.5, False), (1.0, False)]))
    with pytest.raises(toggles.ToggleError, match="every trial passes"):
        toggles.floor(made([(0.5, True), (1.0, True)]))


# bad input fails

def test_too_few_periods_fail(tmp_path):
    time, ck = clock(periods=2)
    write(tmp_path / "waves_5.dat", time, ck, divider(time))
    with pytest.raises(toggles.ToggleError, match="whole clock periods"):
        toggles.trials(tmp_path, ["v(ck)", "v(ck_n)"], ["v(q)", "v(q_n)"])


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(toggles.ToggleError, match="no waves"):
        toggles.trials(tmp_path, ["v(ck)", "v(ck_n)"], ["v(q)", "v(q_n)"])
    time, ck = clock()
    write(tmp_path / "waves_fast.dat", time, ck, divider(time))
    with pytest.raises(toggles.ToggleError, match="no trial value"):
        toggles.trials(tmp_path, ["v(ck)", "v(ck_n)"], ["v(q)", "v(q_n)"])
    (tmp_path / "waves_fast.dat").unlink()
    (tmp_path / "waves_5.dat").write_text(" time v(ck) v(ck_n) v(q) v(q_n)\n 0 1 2 x 4\n 1 1 2 3 4\n")
    with pytest.raises(WaveError):
        toggles.trials(tmp_path, ["v(ck)", "v(ck_n)"], ["v(q)", "v(q_n)"])
    write(tmp_path / "waves_5.dat", time, ck, divider(time))
    with pytest.raises(WaveError, match="no column"):
        toggles.trials(tmp_path, ["v(clk)", "v(clk_n)"], ["v(q)", "v(q_n)"])


def test_command_line(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert toggles.main(["--post"]) == 2
    assert toggles.main([str(tmp_path)]) == 2
    time, ck = clock()
    write(tmp_path / "waves_1.dat", time, ck, divider(time))
    write(tmp_path / "waves_0.5.dat", time, ck, divider(time, glitches=[(0, 30)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    capsys.readouterr()
    assert toggles.main(["--post", "--floor", "floor_ghz"]) == 0
    out = capsys.readouterr().out
    assert "floor_ghz = 1\n" in out and "transitions_max = 3" in out


# the bench covers every table transition up to the Liberty bound of CK

def test_slow_clock_trials_reach_the_liberty_bound():
    deck = (ROOT / "benches/div2_slow_clock.sp").read_text()
    found = re.search(r"^foreach edge ((?:\s*[\d.]+)+)\s*$", deck, re.M)
    assert found, "the slow-clock deck has no foreach edge line"
    edges = [float(item) for item in found[1].split()]
    for corner in ("tt", "ss", "ff"):
        library = parse((ROOT / f"lib/zocal_{corner}.lib").read_text())
        bounds = {max_transition(library, "zc_div2_x1", pin) for pin in ("CK", "CK_N")}
        assert bounds == {max(edges)}, f"{corner}: the deck's slowest edge is not the Liberty bound of CK"
    assert set(config.setup().slews_ps) <= set(edges)
