#!/usr/bin/env python3
"""Reference spur from the ripple on vctrl at lock, and the pump's up/down mismatch.

The oscillator sees vctrl as frequency modulation. A ripple component of peak amplitude A_k at the k-th
harmonic of the reference deviates the frequency by K_vco·A_k, so the modulation index is
beta_k = K_vco·A_k / (k·f_ref). The loop keeps beta far below 0.1, where narrow-band FM holds: each sideband
is J1(beta) ≈ beta/2 of the carrier (J0 ≈ 1), and the spur at k·f_ref is 20·log10(beta_k / 2) dBc at the
oscillator. The reference spur reported is the largest of the first few harmonics. The harmonics are fitted
over whole reference periods together with a cubic trend, so the slow drift of the operating point (the run
is open loop and starts only near its lock balance) and the settling of the filter's poles do not leak into
them.
"""
from __future__ import annotations

import math

import numpy as np

HARMONICS = 5
FIT_HARMONICS = 20                   # fitted, so a sharp ripple's upper harmonics stay out of the trend
SAMPLES_PER_PERIOD = 400
TREND_DEGREE = 3


class SpurError(ValueError):
    """A missing, garbled or inconsistent input: no spur can be given."""


def read_wave(path, columns):
    """Columns of an ngspice `wrdata` table (wr_singlescale, wr_vecnames) by name, checked for shape and
    numbers."""
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as exc:
        raise SpurError(f"cannot read {path}: {exc}") from exc
    if len(lines) < 3:
        raise SpurError(f"{path}: fewer than two data rows")
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise SpurError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    if any(len(row) != len(header) for row in rows):
        raise SpurError(f"{path}: a row does not have {len(header)} columns")
    try:
        table = np.array(rows, dtype=np.float64)
    except ValueError as exc:
        raise SpurError(f"{path}: a value is not a number") from exc
    if not np.all(np.isfinite(table)):
        raise SpurError(f"{path}: a value is not finite")
    return {name: table[:, header.index(name)] for name in columns}


def harmonics(time, signal, start, period, periods, count=HARMONICS, degree=TREND_DEGREE):
    """Peak amplitude of each of the first `count` harmonics of 1/period in signal over `periods` whole
    periods from `start`. The harmonics are fitted together with a polynomial trend of `degree`, which takes
    out the drift and the slow settling of the filter's own poles. Returns (amplitudes, slope per second of
    the trend at the window's middle)."""
    time = np.asarray(time, dtype=np.float64)
    signal = np.asarray(signal, dtype=np.float64)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise SpurError("time and signal must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise SpurError("time or signal holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time does not rise")
    if not (period > 0 and periods >= 1 and count >= 1 and degree >= 0):
        raise SpurError("period, periods and count must be positive")
    stop = start + periods * period
    if start < time[0] or stop > time[-1]:
        raise SpurError(f"the window {start:.4g} to {stop:.4g} s lies outside the record "
                        f"{time[0]:.4g} to {time[-1]:.4g} s")
    samples = int(periods) * SAMPLES_PER_PERIOD
    grid = start + (np.arange(samples) + 0.5) * (periods * period / samples)
    values = np.interp(grid, time, signal)
    span = periods * period
    x = (grid - start) / span * 2 - 1
    phase = 2 * np.pi * (grid - start) / period
    fitted = max(count, FIT_HARMONICS)
    columns = [x ** power for power in range(degree + 1)]
    for k in range(1, fitted + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    harmonic = solution[degree + 1:].reshape(fitted, 2)[:count]
    amplitudes = np.hypot(harmonic[:, 0], harmonic[:, 1])
    slope = solution[1] * 2 / span if degree >= 1 else 0.0
    return amplitudes, slope


def spur_levels(amplitudes, kvco, fref):
    """Spur of each harmonic, dBc at the oscillator, by narrow-band FM (module docstring)."""
    amplitudes = np.asarray(amplitudes, dtype=np.float64)
    if amplitudes.ndim != 1 or len(amplitudes) == 0 or not np.all(np.isfinite(amplitudes)) \
            or np.any(amplitudes < 0):
        raise SpurError("amplitudes must be finite and not negative")
    if not (np.isfinite(kvco) and kvco > 0 and np.isfinite(fref) and fref > 0):
        raise SpurError("K_vco and f_ref must be positive")
    beta = kvco * amplitudes / (fref * np.arange(1, len(amplitudes) + 1))
    if np.any(beta > 0.2):
        raise SpurError(f"modulation index {beta.max():.3g} is beyond narrow-band FM")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(beta / 2)


def worst_spur(levels):
    """(level, harmonic) of the largest spur; harmonics count from 1."""
    levels = np.asarray(levels, dtype=np.float64)
    if levels.ndim != 1 or len(levels) == 0 or np.any(np.isnan(levels)):
        raise SpurError("no spur levels to pick from")
    index = int(np.argmax(levels))
    return float(levels[index]), index + 1


def mismatch_pct(up, down):
    """Up/down mismatch in % of the mean of the two currents."""
    if not (math.isfinite(up) and math.isfinite(down) and up > 0 and down > 0):
        raise SpurError(f"pump currents must be positive, got up {up} and down {down}")
    return 200 * (up - down) / (up + down)


def worst_mismatch(values):
    """The mismatch of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise SpurError("no mismatch figures to pick from")
    return max(values, key=abs)
