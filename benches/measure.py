"""Measurements shared by the benches' post scripts, the trim report and the datasheet's curves."""

import math
import re
from pathlib import Path

import numpy as np


FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


class MeasureError(ValueError):
    pass


def read_figures(path):
    """Every 'name = value' line of a command bench's log, as lists of values by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: cannot parse '{line.strip()[:80]}'")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {match[1]} is {match[2]}")
        figures.setdefault(match[1], []).append(value)
    if not figures:
        raise MeasureError(f"{path} holds no figures")
    return figures


def _read_table(path, width):
    """The numbers of an ngspice wrdata file, each line holding width of them, with a rising first column."""
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: every line must hold {width} numbers")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a word that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the sweep does not rise")
    return data


def read_columns(path, count):
    """Columns of an ngspice wrdata file: the sweep, then one value column for each vector."""
    data = _read_table(path, 2 * count)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def read_complex(path, count):
    """As read_columns, for complex vectors written by wrdata after an AC run (real and imaginary parts)."""
    data = _read_table(path, 3 * count)
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


def _window(time, values, start, stop):
    # allow 1 ps of rounding, because a window may end on the run's last time point
    if not (time[0] - 1e-12 <= start < stop <= time[-1] + 1e-12):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    return time[inside], values[inside]


def undershoot(time, values, before, start, stop):
    """How far the signal falls below its level before the event, within the window."""
    return before - float(np.min(_window(time, values, start, stop)[1]))


def overshoot(time, values, before, start, stop):
    """How far the signal rises above its level before the event, within the window."""
    return float(np.max(_window(time, values, start, stop)[1])) - before


def settle_time(time, values, final, band, start, stop):
    """Time from start until the signal enters the band about final for good, or None if it is outside at stop.

    A signal that never leaves the band raises MeasureError, because the event that
    should have moved it did not happen.
    """
    times, window = _window(time, values, start, stop)
    outside = np.abs(window - final) > band
    if outside[-1]:
        return None
    if not outside.any():
        raise MeasureError(f"the signal stays within {1e3 * band:g} mV of {final:.6g} from {start:g} to {stop:g} s")
    last = int(np.nonzero(outside)[0][-1])
    # interpolate the crossing back into the band
    t0, t1, v0, v1 = times[last], times[last + 1], window[last], window[last + 1]
    edge = final + math.copysign(band, v0 - final)
    crossing = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    return float(crossing - start)


def return_ratio(forward, returned, probe_current):
    """Loop gain from two AC runs at one break point (double injection).

    forward and returned are the voltages on the receiving and driving sides of the
    probe source under voltage injection. probe_current is the current from the driving
    side into the probe under current injection of 1 A into the receiving side.
    """
    voltage_ratio = -returned / forward
    current_ratio = -probe_current / (probe_current + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain):
    """Crossover frequency and phase margin in degrees of a loop gain that is positive at low frequency."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError("the loop gain is not positive at low frequency (feedback sign)")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise MeasureError("the loop gain never falls below 1")
    index = int(below[0])
    x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    y0, y1 = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
    share = (0 - y0) / (y1 - y0)
    crossover = 10 ** (x0 + share * (x1 - x0))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return crossover, 180 + math.degrees(angle)


def departure(time, values, before, start, stop):
    """How far the signal moves from its level before the event, either way, within the window."""
    return float(np.max(np.abs(_window(time, values, start, stop)[1] - before)))
