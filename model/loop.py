"""Linear loop: G(s) = I_cp/(2π) · Z(s) · K_vco/(N s), its closed-loop bandwidth and phase margin."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .network import Filter

TWO_PI = 2 * np.pi
SEARCH = (1e3, 1e9)


@dataclass(frozen=True)
class LockPoint:
    """The loop at one lock point: I_cp in A, K_vco in Hz/V, N the mean divide ratio."""

    i_cp: float
    k_vco: float
    n: float
    filter: Filter
    f_ref: float = 100e6

    def __post_init__(self):
        for name in ("i_cp", "k_vco", "n", "f_ref"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"lock point {name} = {value}")

    def open_loop(self, f):
        """G(j2πf), with K_vco in rad/s/V inside (2π·k_vco)."""
        s = 1j * TWO_PI * np.asarray(f, float)
        return self.i_cp / TWO_PI * self.filter.impedance(s) * TWO_PI * self.k_vco / (self.n * s)

    def closed_loop(self, f):
        """H(f) = G/(1 + G): reference (or divider) phase to output phase, over N."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def error(self, f):
        """1/(1 + G): the oscillator's own phase to the output."""
        return 1 / (1 + self.open_loop(f))

    def crossover(self):
        """Frequency where |G| = 1, Hz."""
        return _root(lambda f: np.log(np.abs(self.open_loop(f))))

    def phase_margin(self):
        """180° + arg G at the crossover, in degrees."""
        return 180 + np.degrees(np.angle(self.open_loop(self.crossover())))

    def bandwidth(self):
        """Closed-loop −3 dB bandwidth: where |H| falls through 1/√2 above its peak, Hz."""
        grid = np.logspace(np.log10(SEARCH[0]), np.log10(SEARCH[1]), 1201)
        level = np.abs(self.closed_loop(grid)) ** 2 - 0.5
        above = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
        if not above.size or level[0] < 0:
            raise ValueError("no −3 dB point of the closed loop inside 1 kHz to 1 GHz")
        low, high = grid[above[-1]], grid[above[-1] + 1]
        return brentq(lambda f: np.abs(self.closed_loop(f)) ** 2 - 0.5, low, high, xtol=1e-6, rtol=1e-12)

    def peaking_db(self):
        grid = np.logspace(4, 8, 2001)
        return 20 * np.log10(np.max(np.abs(self.closed_loop(grid))))

    def scaled(self, gain):
        """The same loop with I_cp·K_vco multiplied by gain."""
        return LockPoint(self.i_cp * gain, self.k_vco, self.n, self.filter, self.f_ref)


def _root(function):
    grid = np.logspace(np.log10(SEARCH[0]), np.log10(SEARCH[1]), 601)
    values = np.array([function(f) for f in grid])
    crossing = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if not crossing.size:
        raise ValueError("no crossover inside 1 kHz to 1 GHz")
    index = crossing[0]
    return brentq(function, grid[index], grid[index + 1], xtol=1e-6, rtol=1e-12)
