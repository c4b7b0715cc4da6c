from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


class Waves:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, times in ps."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise WaveError(f"{path}: no waveform file")
        lines = path.read_text().splitlines()
        if len(lines) < 3:
            raise WaveError(f"{path}: the waveform file holds no data")
        names = lines[0].split()
        try:
            data = np.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
        except ValueError:
            raise WaveError(f"{path}: a line of the waveform file is not numbers") from None
        if data.ndim != 2 or data.shape[1] != len(names):
            raise WaveError(f"{path}: the waveform file's rows do not match its {len(names)} names")
        self.path = path
        self.time = data[:, 0] * 1e12
        self.columns = {name.lower(): data[:, index] for index, name in enumerate(names) if index}

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise WaveError(f"{self.path}: no column {name}")
        return self.columns[key]

    def at(self, name, time_ps):
        return float(np.interp(time_ps, self.time, self[name]))

    def crossing(self, name, level, after_ps, before_ps=None, rising=None):
        """First time after after_ps at which the signal crosses level, or None."""
        values = self[name]
        start = int(np.searchsorted(self.time, after_ps))
        stop = len(self.time) if before_ps is None else int(np.searchsorted(self.time, before_ps))
        for index in range(max(start, 1), stop):
            low, high = values[index - 1], values[index]
            if (low - level) * (high - level) > 0 or low == high:
                continue
            if rising is True and high < low or rising is False and high > low:
                continue
            share = (level - low) / (high - low)
            return float(self.time[index - 1] + share * (self.time[index] - self.time[index - 1]))
        return None

    def integral(self, name, start_ps, stop_ps, baseline=0.0):
        """Integral of (signal - baseline) over the window, in signal units times seconds."""
        mask = (self.time >= start_ps) & (self.time <= stop_ps)
        if mask.sum() < 2:
            raise WaveError(f"{self.path}: fewer than two points between {start_ps} and {stop_ps} ps")
        return float(np.trapezoid(self[name][mask] - baseline, self.time[mask] * 1e-12))


def transition(waves, name, event_ps, stop_ps, thresholds, rest_ps=None):
    """Delay reference, direction and 20-80 slew of one output's move after an input event. The starting
    level is read at rest_ps, before the input's edge begins, because the output moves already during it."""
    before = waves.at(name, event_ps - 1.0 if rest_ps is None else rest_ps)
    after = waves.at(name, stop_ps)
    if abs(after - before) < 1e-3:
        return None
    rising = after > before

    def level(pct):
        return before + (after - before) * pct / 100

    start = event_ps - 1.0 if rest_ps is None else rest_ps
    middle = waves.crossing(name, level(thresholds["output_pct"]), start, stop_ps, rising)
    lower = waves.crossing(name, level(thresholds["slew_lower_pct"]), start, stop_ps, rising)
    upper = waves.crossing(name, level(thresholds["slew_upper_pct"]), start, stop_ps, rising)
    if middle is None or lower is None or upper is None:
        raise WaveError(f"{waves.path}: {name} moves but crosses its thresholds incompletely")
    return {"rising": rising, "cross_ps": middle, "slew_ps": upper - lower, "swing": after - before}
