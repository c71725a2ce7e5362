"""Waveform files of the testbenches."""

import math
import pathlib

import numpy as np


class MeasurementError(Exception):
    """A waveform that cannot give the figure."""


class Waveform:
    def __init__(self, time, signals, source="waveform"):
        self.time = np.asarray(time, dtype=float)
        self.signals = {name: np.asarray(values, dtype=float) for name, values in signals.items()}
        self.source = source
        if self.time.size < 2:
            raise MeasurementError(f"{source}: fewer than two samples")
        if np.any(np.diff(self.time) < 0):
            raise MeasurementError(f"{source}: time runs backwards")
        for name, values in self.signals.items():
            if values.shape != self.time.shape:
                raise MeasurementError(f"{source}: {name} has {values.size} samples, time has {self.time.size}")
            if not np.all(np.isfinite(values)):
                raise MeasurementError(f"{source}: {name} holds a value that is not finite")

    def __getitem__(self, name):
        try:
            return self.signals[name]
        except KeyError:
            raise MeasurementError(f"{self.source}: no signal {name}") from None

    def at(self, name, when):
        if when < self.time[0] or when > self.time[-1]:
            raise MeasurementError(f"{self.source}: {when:g} s lies outside the run")
        return float(np.interp(when, self.time, self[name]))

    def window(self, name, start, stop):
        """Samples of a signal from start to stop, with both ends interpolated."""
        if stop < start:
            raise MeasurementError(f"{self.source}: window ends before it starts")
        inside = (self.time > start) & (self.time < stop)
        times = np.concatenate(([start], self.time[inside], [stop]))
        values = np.concatenate(([self.at(name, start)], self[name][inside], [self.at(name, stop)]))
        return times, values


def read(path, required):
    """Read a wrdata file with a header of vector names and a single scale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")
    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise MeasurementError(f"{path}: first column is {header[0]!r}, not time")
    missing = [name for name in required if name.lower() not in header]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number") from None
    data = np.array(rows).reshape(-1, len(header))
    signals = {name: data[:, header.index(name.lower())] for name in required}
    return Waveform(data[:, 0], signals, source=str(path))


def crossings(time, values, level, direction):
    """Interpolated times at which values cross level, rising (+1) or falling (-1)."""
    offset = np.asarray(values, dtype=float) - level
    if direction > 0:
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        index = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    before, after = offset[index], offset[index + 1]
    share = before / (before - after)
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(waveform, name, level, direction, after=-math.inf):
    times = crossings(waveform.time, waveform[name], level, direction)
    times = times[times > after]
    if times.size == 0:
        edge = "rises above" if direction > 0 else "falls below"
        raise MeasurementError(f"{waveform.source}: {name} never {edge} {level:g} after {after:g} s")
    return float(times[0])


def check_rails(waveform, names, supply="v(vdd)", margin=0.3):
    """Fail on a node outside the rails, the mark of a false operating point."""
    top = float(np.max(waveform[supply])) + margin
    for name in names:
        values = waveform[name]
        worst = float(values[np.argmax(np.abs(values))])
        if worst > top or worst < -margin:
            raise MeasurementError(f"{waveform.source}: {name} reaches {worst:.4g} V, outside the rails")


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
