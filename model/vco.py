"""Oscillator tuning: a quadratic f(vctrl) a band, fitted to measured points."""
from __future__ import annotations

import csv
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

VMID = 0.85
CONTROL_RANGE = (0.3, 1.4)


@dataclass
class Tuning:
    """f(band, v) = f0[band] + k1[band]·(v − vmid) + k2[band]·(v − vmid)², in Hz, with v in volts.

    A band bit at 1 switches its MIM pair into the tank, so f0 falls as the band code rises.
    """

    f0: dict[int, float]
    k1: dict[int, float]
    k2: dict[int, float]
    vmid: float = VMID
    control_range: tuple[float, float] = CONTROL_RANGE
    points: dict[int, tuple[np.ndarray, np.ndarray]] = field(default_factory=dict, repr=False)

    def __post_init__(self):
        if not self.f0 or set(self.f0) != set(self.k1) or set(self.f0) != set(self.k2):
            raise ValueError("f0, k1 and k2 must cover the same bands")

    @property
    def bands(self) -> list[int]:
        return sorted(self.f0)

    def _band(self, band):
        if band not in self.f0:
            raise KeyError(f"band {band} is not in the tuning")
        return self.f0[band], self.k1[band], self.k2[band]

    def frequency(self, band, vctrl):
        """Oscillator frequency in Hz at vctrl (scalar or array)."""
        f0, k1, k2 = self._band(band)
        dv = np.asarray(vctrl, float) - self.vmid
        return f0 + k1 * dv + k2 * dv * dv

    def gain(self, band, vctrl):
        """K_vco = df/dvctrl in Hz/V."""
        _, k1, k2 = self._band(band)
        return k1 + 2 * k2 * (np.asarray(vctrl, float) - self.vmid)

    def curve(self, band):
        """f(vctrl) of one band as a callable, the form the time-domain loop takes."""
        self._band(band)
        return lambda vctrl: self.frequency(band, vctrl)

    def vctrl_for(self, band, frequency, inside=True):
        """vctrl at which the band runs at frequency (Hz), the root nearest vmid.

        With inside=True a root outside the control range raises ValueError."""
        f0, k1, k2 = self._band(band)
        roots = np.roots([k2, k1, f0 - frequency]) if k2 != 0 else np.array([(frequency - f0) / k1])
        real = [r.real + self.vmid for r in np.atleast_1d(roots) if abs(r.imag) <= 1e-9 * abs(r.real) + 1e-15]
        low, high = self.control_range
        if inside:
            real = [v for v in real if low <= v <= high]
        if not real:
            raise ValueError(f"band {band} does not reach {frequency / 1e9:.5f} GHz"
                             + (f" inside {low} to {high} V" if inside else ""))
        return min(real, key=lambda v: abs(v - self.vmid))

    @classmethod
    def from_points(cls, rows, vmid=VMID, control_range=CONTROL_RANGE):
        """Least-squares quadratic a band from (band, vctrl in V, frequency in Hz) rows.

        A band needs three or more distinct control points."""
        grouped: dict[int, list[tuple[float, float]]] = {}
        for band, vctrl, frequency in rows:
            if not (np.isfinite(vctrl) and np.isfinite(frequency) and frequency > 0):
                raise ValueError(f"band {band}: bad point ({vctrl}, {frequency})")
            grouped.setdefault(int(band), []).append((float(vctrl), float(frequency)))
        if not grouped:
            raise ValueError("no tuning points")
        f0, k1, k2, points = {}, {}, {}, {}
        for band, pairs in grouped.items():
            vctrl, frequency = (np.array(column) for column in zip(*sorted(pairs)))
            if len(np.unique(vctrl)) < 3:
                raise ValueError(f"band {band}: {len(np.unique(vctrl))} control points, need 3")
            c2, c1, c0 = np.polyfit(vctrl - vmid, frequency, 2)
            f0[band], k1[band], k2[band] = float(c0), float(c1), float(c2)
            points[band] = (vctrl, frequency)
        return cls(f0, k1, k2, vmid=vmid, control_range=control_range, points=points)

    @classmethod
    def from_table(cls, path, vmid=VMID, control_range=CONTROL_RANGE):
        """Tuning from a CSV with band, vctrl and f_ghz columns (the form of doc/tables/vco_tuning_tt.csv)."""
        path = Path(path)
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
        reader = csv.DictReader(lines)
        missing = {"band", "vctrl", "f_ghz"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append((int(row["band"]), float(row["vctrl"]), 1e9 * float(row["f_ghz"])))
            except (TypeError, ValueError) as exc:
                raise ValueError(f"{path}: row {number} unreadable: {row}") from exc
        return cls.from_points(rows, vmid=vmid, control_range=control_range)


class MeasuredTuning:
    """f(band, vctrl) from measured points: a monotone cubic (PCHIP) through each band measured over the control
    range, and every other band from its own measured f(vmid) with the varactors' part of its measured
    neighbours.

    The tank gives 1/f² = L·C, so a band's varactor part is 1/f²(v) − 1/f²(vmid). For a band measured only at
    vmid that part is interpolated in band code between the nearest measured bands on either side (the nearest
    one past the ends), since the swing that averages the varactors changes with the band.
    """

    def __init__(self, curves, middles, vmid=VMID, control_range=CONTROL_RANGE):
        from scipy.interpolate import PchipInterpolator

        self.vmid, self.control_range = float(vmid), tuple(control_range)
        if not curves:
            raise ValueError("no band measured over the control range")
        self.curves, self.slopes = {}, {}
        for band, (vctrl, frequency) in curves.items():
            vctrl, frequency = np.asarray(vctrl, float), np.asarray(frequency, float)
            order = np.argsort(vctrl)
            vctrl, frequency = vctrl[order], frequency[order]
            if len(vctrl) < 4 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
                raise ValueError(f"band {band}: {len(vctrl)} points, or a frequency that is not positive")
            if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0):
                raise ValueError(f"band {band}: the frequency does not rise at every step of vctrl")
            if vctrl[0] > self.control_range[0] + 1e-9 or vctrl[-1] < self.control_range[1] - 1e-9:
                raise ValueError(f"band {band}: measured over {vctrl[0]} to {vctrl[-1]} V, not the control range")
            curve = PchipInterpolator(vctrl, frequency, extrapolate=False)
            self.curves[int(band)] = curve
            self.slopes[int(band)] = curve.derivative()
        self.measured = np.array(sorted(self.curves))
        self.middles = {int(band): float(value) for band, value in middles.items()}
        for band in self.measured:
            self.middles[int(band)] = float(self.curves[band](self.vmid))
        ordered = sorted(self.middles)
        if np.any(np.diff([self.middles[b] for b in ordered]) >= 0):
            raise ValueError("a higher band is not lower in frequency at vmid")

    @property
    def bands(self):
        return sorted(self.middles)

    def _neighbours(self, band):
        """[(measured band, weight)] whose varactor part the band takes."""
        if band in self.curves:
            return [(band, 1.0)]
        below = self.measured[self.measured < band]
        above = self.measured[self.measured > band]
        if not below.size:
            return [(int(above[0]), 1.0)]
        if not above.size:
            return [(int(below[-1]), 1.0)]
        low, high = int(below[-1]), int(above[0])
        share = (band - low) / (high - low)
        return [(low, 1 - share), (high, share)]

    def _check(self, band, vctrl):
        if band not in self.middles:
            raise KeyError(f"band {band} is not in the tuning")
        vctrl = np.asarray(vctrl, float)
        low, high = self.control_range
        if np.any(vctrl < low - 1e-9) or np.any(vctrl > high + 1e-9):
            raise ValueError(f"vctrl outside the measured control range {low} to {high} V")
        return np.clip(vctrl, low, high)

    def frequency(self, band, vctrl):
        vctrl = self._check(band, vctrl)
        if band in self.curves:
            return self.curves[band](vctrl)
        part = sum(weight * (self.curves[b](vctrl) ** -2.0 - self.middles[b] ** -2.0)
                   for b, weight in self._neighbours(band))
        return (self.middles[band] ** -2.0 + part) ** -0.5

    def gain(self, band, vctrl):
        """K_vco = df/dvctrl in Hz/V."""
        vctrl = self._check(band, vctrl)
        if band in self.curves:
            return self.slopes[band](vctrl)
        # d(1/f²)/dv of the neighbours, then back through f = (1/f²)^(-1/2)
        slope = sum(weight * -2.0 * self.slopes[b](vctrl) * self.curves[b](vctrl) ** -3.0
                    for b, weight in self._neighbours(band))
        return -0.5 * self.frequency(band, vctrl) ** 3 * slope

    def curve(self, band):
        self._check(band, self.vmid)
        return lambda vctrl: self.frequency(band, vctrl)

    def vctrl_for(self, band, frequency, inside=True):
        """vctrl at which the band runs at `frequency`; ValueError outside the control range."""
        from scipy.optimize import brentq

        low, high = self.control_range
        ends = self.frequency(band, np.array([low, high]))
        if not ends[0] <= frequency <= ends[1]:
            raise ValueError(f"band {band} does not reach {frequency / 1e9:.5f} GHz inside {low} to {high} V")
        return brentq(lambda v: float(self.frequency(band, v)) - frequency, low, high, xtol=1e-7)
