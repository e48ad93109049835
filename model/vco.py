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
