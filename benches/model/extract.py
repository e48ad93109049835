"""Figures from the model bench's runs: tables, crossings, the impulse sensitivity, the pump, the filter."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.network import Filter  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ExtractError(ValueError):
    """An input that is missing, garbled or out of its range: no figure can be taken from it."""


# ---------------------------------------------------------------- ngspice output

def read_table(path, columns):
    """A wrdata table written with wr_singlescale and wr_vecnames: {name: array} for the named columns.

    A complex vector takes two columns under one name; it is returned as complex."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path.name}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise ExtractError(f"{path.name}: no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise ExtractError(f"{path.name}: unreadable number") from exc
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ExtractError(f"{path.name}: {data.shape} numbers under {len(names)} names")
    table = {}
    for name in columns:
        where = [k for k, found in enumerate(names) if found.lower() == name.lower()]
        if not where:
            raise ExtractError(f"{path.name}: no column {name}")
        table[name] = data[:, where[0]] + (1j * data[:, where[1]] if len(where) == 2 else 0)
        if len(where) == 1:
            table[name] = table[name].real
    return table


def lines_of(text, key, fields):
    """The numbers on each line 'key f1 f2 ...' of ngspice's output, `fields` a line; raise if one is garbled."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != key:
            continue
        if len(words) != fields + 1 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise ExtractError(f"garbled line: {line.strip()}")
        rows.append([float(word) for word in words[1:]])
    if not rows:
        raise ExtractError(f"no '{key}' line in the output")
    return rows


# ---------------------------------------------------------------- oscillator

def frequency_points(text, cycles):
    """{(band, vctrl, supply): frequency in Hz} from 'point band vctrl supply period_of_cycles' lines."""
    found = {}
    for band, vctrl, supply, period in lines_of(text, "point", 4):
        if not period > 0:
            raise ExtractError(f"band {band:g} at {vctrl} V: no period")
        found[(int(band), round(vctrl, 5), round(supply, 5))] = cycles / period
    return found


def rising_crossings(time, value):
    """Times where value rises through zero, interpolated linearly."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    index = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def _straight(x, xs, ys):
    """Piecewise-linear through (xs, ys), continued straight past either end."""
    if x < xs[0] or x > xs[-1]:
        pick = [0, 1] if x < xs[0] else [-2, -1]
        (x0, x1), (y0, y1) = xs[pick], ys[pick]
        return y0 + (x - x0) * (y1 - y0) / (x1 - x0)
    return float(np.interp(x, xs, ys))


def kick_steps(time, vp, vn, kicks, reference, skip=1.2, settle=3e-9):
    """Crossing shift that each kick leaves, against an unkicked run of the same deck.

    time, vp, vn: the kicked run; reference: (time, vp, vn) of the unkicked run. The rising crossings of
    v(p) - v(n) are paired run to run, and each kick's step is the mean shift over the crossings between it (less
    `skip` periods while the amplitude recovers) and the next kick, less the same over the interval before it.
    Returns (steps in s, a later crossing positive; kick phases in rad from the unkicked rising crossing; period)."""
    kicked = rising_crossings(time, np.asarray(vp) - np.asarray(vn))
    plain = rising_crossings(reference[0], np.asarray(reference[1]) - np.asarray(reference[2]))
    kicked, plain = kicked[kicked > settle], plain[plain > settle]
    kicks = np.sort(np.asarray(kicks, float))
    if (plain < kicks[0]).sum() < 3 or (plain > kicks[-1]).sum() < 3:
        raise ExtractError("too few crossings before the first kick or after the last")
    period = float(np.mean(np.diff(plain[plain < kicks[0]])))
    pairs = np.searchsorted(plain, kicked)
    nearest = np.array([min((abs(kicked[i] - plain[j]), j) for j in (pairs[i] - 1, pairs[i])
                            if 0 <= j < len(plain))[1] for i in range(len(kicked))])
    shift = kicked - plain[nearest]
    if np.any(np.abs(shift) > 0.25 * period) or len(np.unique(nearest)) != len(nearest):
        raise ExtractError("the kicked and unkicked runs' crossings do not pair up")
    bounds = np.concatenate(([settle], kicks, [np.inf]))
    means = []
    for k in range(len(kicks) + 1):
        start = bounds[k] + (skip * period if k else 0.0)
        inside = (kicked > start) & (kicked < bounds[k + 1])
        if not inside.any():
            raise ExtractError(f"no settled crossing after kick {k}: kicks closer than {skip} periods")
        means.append(float(np.mean(shift[inside])))
    steps = np.diff(means)
    phase = np.array([2 * np.pi * (k - plain[plain < k].max()) / period for k in kicks])
    return steps, phase, period


def kick_sensitivity(steps_positive, steps_negative, period, charge):
    """h(θ) in rad/C from the steps of kicks of +charge and -charge at the same phases: the odd part, so the
    amplitude's second-order share (alike for both signs) drops out. Returns (h, even part in rad)."""
    positive, negative = np.asarray(steps_positive, float), np.asarray(steps_negative, float)
    if positive.shape != negative.shape or not positive.size or not (charge > 0 and period > 0):
        raise ExtractError("kick steps of both signs must pair up")
    phase_positive, phase_negative = -2 * np.pi * positive / period, -2 * np.pi * negative / period
    return (phase_positive - phase_negative) / (2 * charge), (phase_positive + phase_negative) / 2


def cycle_samples(time, vp, vn, start, period, phases):
    """v(p) and v(n) at the given phases of the cycle that begins at the rising crossing `start`."""
    at = start + np.asarray(phases) / (2 * np.pi) * period
    return np.interp(at, time, vp), np.interp(at, time, vn)


# ---------------------------------------------------------------- pump

def _states(path, count):
    """Currents of a nested DC sweep (inner: `count` points, outer: the input off then on), positive into the
    held source from the pump."""
    column = read_table(path, ("i(vhold)",))["i(vhold)"]
    if len(column) != 2 * count:
        raise ExtractError(f"{Path(path).name}: {len(column)} points, expected {2 * count}")
    return column[:count], column[count:]


class PumpCurrents:
    """I_up, I_dn and the bleed of any code between those measured, at any control voltage.

    Each measured code is taken at vmid, and a code between them is interpolated straight: the pump's
    segments are unit sources in parallel, and on the schematic I_up follows the code within 0.001% and the
    bleed within 0.4% (model bench, tt, codes 7 to 12). The change over the control range and the DN to UP
    ratio are the centre code's, measured at the range's ends and at vmid."""

    def __init__(self, folder, codes, centre, vmid, ends, dn_on):
        folder = Path(folder)
        self.vmid = vmid
        self.at_vmid = {}
        for code in codes:
            (idle,), (up,) = _states(folder / f"pump_{code}_up.txt", 1)
            self.at_vmid[code] = (up - idle, -idle)
        idle, up = _states(folder / f"pump_{centre}_ends.txt", 2)
        points = [ends[0], vmid, ends[1]]
        centre_up, centre_bleed = self.at_vmid[centre]
        self.up_shape = np.polyfit(points, np.array([up[0] - idle[0], centre_up, up[1] - idle[1]]) / centre_up, 2)
        self.bleed_shape = np.polyfit(points, np.array([-idle[0], centre_bleed, -idle[1]]) / centre_bleed, 2)
        self.dn_ratio = (-centre_bleed - dn_on) / centre_up
        for code, (up, bleed) in self.at_vmid.items():
            if not (up > 0 and bleed > 0):
                raise ExtractError(f"code {code}: I_up {up}, bleed {bleed} at vmid")
        if not 0.5 < self.dn_ratio < 2:
            raise ExtractError(f"DN to UP ratio {self.dn_ratio}")

    def __call__(self, code, vctrl):
        """(I_up, I_dn, I_bleed) in A."""
        measured = sorted(self.at_vmid)
        if not measured[0] <= code <= measured[-1]:
            raise ExtractError(f"code {code} outside the measured codes {measured}")
        up, bleed = (float(np.interp(code, measured, [self.at_vmid[c][k] for c in measured])) for k in (0, 1))
        up = up * np.polyval(self.up_shape, vctrl)
        return float(up), float(up * self.dn_ratio), float(bleed * np.polyval(self.bleed_shape, vctrl))


# ---------------------------------------------------------------- filter

def fit_filter(f, vcp, vctrl, guess):
    """C1, R1, C2, R3, C3 that fit Z at vcp (1 A in) and vctrl/vcp, from the AC run."""
    f, vcp, vctrl = np.asarray(f, float), np.asarray(vcp, complex), np.asarray(vctrl, complex)
    s = 2j * np.pi * f

    def residual(logs):
        network = Filter(*np.exp(logs))
        z = network.admittance(s) ** -1
        h = network.transfer(s)
        parts = [np.log(z / vcp), np.log(h / (vctrl / vcp))]
        return np.concatenate([np.concatenate([p.real, p.imag]) for p in parts])

    start = np.log([guess.c1, guess.r1, guess.c2, guess.r3, guess.c3])
    fit = least_squares(residual, start, x_scale=1.0)
    worst = float(np.max(np.abs(fit.fun)))
    if not fit.success or worst > 0.02:
        raise ExtractError(f"filter fit misses the AC run by {100 * worst:.1f}%")
    return Filter(*np.exp(fit.x)), worst
