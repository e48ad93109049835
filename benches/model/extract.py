"""Figures from the model bench's runs: tables, crossings, the tank's tuning, the impulse sensitivity, the pump."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.network import Filter  # noqa: E402
from model.vco import Tuning  # noqa: E402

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


class TankTuning:
    """f(band, vctrl) of the bands in use from a few measured points, through the tank's 1/f² = L·C.

    1/f² at vmid is interpolated in band code between measured bands (the bank adds capacitance in
    proportion to the code). The varactor's part, 1/f²(v) − 1/f²(vmid), is measured at the control range's
    ends on two bands and interpolated in code between them, since the swing that averages the varactors
    changes with the band. Measured bands keep their own points exactly."""

    def __init__(self, points, vmid, ends):
        self.vmid, self.ends = vmid, tuple(ends)
        middle = {band: f for (band, vctrl), f in points.items() if abs(vctrl - vmid) < 1e-6}
        if len(middle) < 2:
            raise ExtractError("the tank needs two bands measured at vmid")
        self.middle_bands = np.array(sorted(middle))
        self.middle = np.array([1 / middle[b] ** 2 for b in self.middle_bands])
        curves = {}
        for (band, vctrl), f in points.items():
            for end in self.ends:
                if abs(vctrl - end) < 1e-6:
                    if band not in middle:
                        raise ExtractError(f"band {band} measured at {end} V but not at vmid")
                    curves.setdefault(band, {})[end] = 1 / f ** 2 - 1 / middle[band] ** 2
        curves = {band: shape for band, shape in curves.items() if len(shape) == len(self.ends)}
        if not curves:
            raise ExtractError("no band measured at both ends of the control range")
        self.curve_bands = np.array(sorted(curves))
        self.curves = np.array([[curves[b][end] for end in self.ends] for b in self.curve_bands])
        if np.any(np.diff(self.middle) <= 0):
            raise ExtractError("a higher band is not lower in frequency at vmid")

    def inverse_square(self, band, vctrl):
        base = _straight(band, self.middle_bands, self.middle)
        shape = [np.interp(band, self.curve_bands, column) for column in self.curves.T]
        points = [self.ends[0], self.vmid, self.ends[1]]
        return base + np.polyval(np.polyfit(points, [shape[0], 0.0, shape[1]], 2), vctrl)

    def frequency(self, band, vctrl):
        return 1 / np.sqrt(self.inverse_square(band, vctrl))

    def tuning(self, bands):
        """A Tuning (quadratic a band through the ends and vmid) for the given bands."""
        rows = [(band, v, float(self.frequency(band, v))) for band in bands
                for v in (self.ends[0], self.vmid, self.ends[1])]
        return Tuning.from_points(rows, vmid=self.vmid, control_range=self.ends)


def _straight(x, xs, ys):
    """Piecewise-linear through (xs, ys), continued straight past either end."""
    if x < xs[0] or x > xs[-1]:
        pick = [0, 1] if x < xs[0] else [-2, -1]
        (x0, x1), (y0, y1) = xs[pick], ys[pick]
        return y0 + (x - x0) * (y1 - y0) / (x1 - x0)
    return float(np.interp(x, xs, ys))


def kick_sensitivity(time, vp, vn, kicks, charge, skip=1.2, settle=3e-9):
    """Phase shift per coulomb of each charge kick, and its phase in the cycle.

    The crossings of v(p) − v(n) are fitted by one period, a slow quadratic drift and a step at each kick;
    crossings within `skip` periods after a kick are left out while the tank's amplitude recovers. Returns
    (phase in rad from the rising crossing, h in rad/C, period, rms residual of the fit in s)."""
    crossings = rising_crossings(time, np.asarray(vp) - np.asarray(vn))
    crossings = crossings[crossings > settle]
    kicks = np.sort(np.asarray(kicks, float))
    before = crossings < kicks[0]
    if before.sum() < 3 or (crossings > kicks[-1]).sum() < 3:
        raise ExtractError("too few crossings before the first kick or after the last")
    index = np.arange(len(crossings))
    period = np.polyfit(index[before], crossings[before], 1)[0]
    after = np.array([min((c - k for k in kicks if c > k), default=np.inf) for c in crossings])
    kept = after > skip * period
    scale = (crossings - crossings[0]) / (crossings[-1] - crossings[0])
    design = np.column_stack([np.ones_like(scale), scale, scale ** 2]
                             + [(crossings > k).astype(float) for k in kicks])
    offset = crossings - index * period
    solution = np.linalg.lstsq(design[kept], offset[kept], rcond=None)[0]
    residual = float(np.sqrt(np.mean((design[kept] @ solution - offset[kept]) ** 2)))
    steps = solution[3:]
    phase = np.array([2 * np.pi * (k - crossings[crossings < k].max()) / period for k in kicks])
    return phase, -2 * np.pi * steps / period / charge, float(period), residual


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
