#!/usr/bin/env python3
"""Gate bench measurement: every pulse of the gated fabric clock, the shortest in % of the fabric period."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

# thresholds of a pulse, in shares of vdd
LOW = 0.2
MIDDLE = 0.5
HIGH = 0.8

# the record must hold this many whole fabric periods to give a period
MIN_PERIODS = 8


class MeasureError(ValueError):
    """A missing, garbled or incomplete record: the run cannot be judged."""


@dataclass(frozen=True)
class Pulse:
    level: str          # "high" or "low"
    start: float        # 50% crossing that opens it, s
    end: float          # 50% crossing that closes it, s
    runt: bool = False  # left one rail's band and went back without reaching the other's

    @property
    def width(self):
        return 0.0 if self.runt else self.end - self.start


def read_table(path, columns):
    """Columns of a wrdata table (a header of vector names, one time column) as arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0].split()
    missing = [name for name in ("time", *columns) if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    wave = {name: data[:, names.index(name)] for name in ("time", *columns)}
    if np.any(np.diff(wave["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return wave


def crossings(time, signal, level, rising=True):
    """Times at which a signal crosses a level, by linear interpolation."""
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulses(time, signal, vdd):
    """Every whole high and low pulse, and every runt.

    A transition counts once the signal crosses from one band (under 20% or over 80% of vdd) to the
    other. A pulse runs from the 50% crossing of the transition that opens it to that of the one
    that closes it; where the signal wanders across 50% more than once on the way, the latest
    crossing opens and the earliest closes, so the width is never overstated. An excursion out of a
    band that returns to it without reaching the other band is a runt, of width zero. Pulses cut by
    the ends of the record are left out.
    """
    time = np.asarray(time, dtype=float)
    level = np.asarray(signal, dtype=float) / vdd
    if len(time) != len(level) or len(time) < 2:
        raise MeasureError("a wave needs equal time and value columns of two rows or more")
    found = []
    state = None            # "high" or "low" once the signal has sat in a band
    opened = None           # 50% crossing that opened the present pulse
    cross = None            # latest 50% crossing since leaving the band
    first_cross = None      # earliest 50% crossing since leaving the band
    excursion = None        # time the signal left its band
    for k in range(1, len(time)):
        a, b = level[k - 1], level[k]
        if (a - MIDDLE) * (b - MIDDLE) < 0 or (b == MIDDLE and a != MIDDLE):
            t = time[k - 1] + (MIDDLE - a) / (b - a) * (time[k] - time[k - 1])
            cross = t
            first_cross = t if first_cross is None else first_cross
        if state is None:
            if b <= LOW or b >= HIGH:
                state = "low" if b <= LOW else "high"
                cross = first_cross = excursion = None
            continue
        inside = b <= LOW if state == "low" else b >= HIGH
        other = b >= HIGH if state == "low" else b <= LOW
        if inside:
            if excursion is not None:
                found.append(Pulse("high" if state == "low" else "low", excursion, time[k], runt=True))
            excursion = cross = first_cross = None
            continue
        if excursion is None:
            excursion = time[k - 1]
        if other:
            if opened is not None:
                found.append(Pulse(state, opened, first_cross))
            state = "high" if state == "low" else "low"
            opened = cross
            excursion = cross = first_cross = None
    return found


def fabric_period(rises):
    """The running clock's period: the median spacing of its rising edges."""
    rises = np.asarray(rises, dtype=float)
    if len(rises) < MIN_PERIODS + 1:
        raise MeasureError(f"{len(rises)} rising edges, too few for a period")
    return float(np.median(np.diff(rises)))


def phases(edges, clock_rises):
    """Each edge's place in the clock period that holds it, as a share of that period."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    found = []
    for edge in edges:
        index = np.searchsorted(clock_rises, edge, side="right") - 1
        if index < 0 or index + 1 >= len(clock_rises):
            raise MeasureError(f"edge at {edge * 1e9:.3f} ns lies outside the clock's record")
        before, after = clock_rises[index], clock_rises[index + 1]
        found.append((edge - before) / (after - before))
    return found


def largest_gap(values):
    """Largest gap between points on a circle of circumference 1."""
    if len(values) == 0:
        raise MeasureError("no points to cover the period")
    points = np.sort(np.mod(values, 1.0))
    return float(np.max(np.diff(np.concatenate((points, [points[0] + 1.0])))))


def case_of(when, events):
    """The latest event at or before a time, as (time, label)."""
    earlier = [event for event in events if event[0] <= when]
    if not earlier:
        return (None, "start-up")
    return max(earlier, key=lambda event: event[0])


def shortest(widths):
    """The least of (value, case) pairs; the first of equal values wins."""
    widths = list(widths)
    if not widths:
        raise MeasureError("no pulse to judge")
    best = widths[0]
    for item in widths[1:]:
        if item[0] < best[0]:
            best = item
    return best


def judge(time, out, vdd, events, start, period=None):
    """The shortest pulse of the gated output after a start time, in % of the fabric period, and its case.

    events are (time, label) pairs; each pulse belongs to the latest event at or before its start.
    """
    found = [pulse for pulse in pulses(time, out, vdd) if pulse.start >= start]
    if not found:
        raise MeasureError("the gated output made no pulse after the start")
    if period is None:
        period = fabric_period(crossings(np.asarray(time), np.asarray(out), MIDDLE * vdd))
    widths = [(100 * pulse.width / period, pulse) for pulse in found]
    value, pulse = shortest(widths)
    return value, pulse, case_of(pulse.start, events)[1], period, len(found)
