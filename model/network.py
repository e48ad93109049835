"""Loop filter network: C1 with R1 in series and C2 at vcp, R3 to vctrl with C3 and the varactor load."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Filter:
    """Values in farads and ohms; c_var is the oscillator's load on vctrl, in parallel with C3."""

    c1: float
    r1: float
    c2: float
    r3: float
    c3: float
    c_var: float = 0.0

    def __post_init__(self):
        for name in ("c1", "r1", "c2", "r3", "c3"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"filter {name} = {value}")
        if not (np.isfinite(self.c_var) and self.c_var >= 0):
            raise ValueError(f"filter c_var = {self.c_var}")

    @property
    def c3_total(self):
        return self.c3 + self.c_var

    def admittance(self, s):
        """Admittance seen by the pump at vcp."""
        s = np.asarray(s, complex)
        c3 = self.c3_total
        return s * self.c2 + s * self.c1 / (1 + s * self.r1 * self.c1) + s * c3 / (1 + s * self.r3 * c3)

    def transfer(self, s):
        """vctrl / vcp."""
        return 1 / (1 + np.asarray(s, complex) * self.r3 * self.c3_total)

    def impedance(self, s):
        """Z(s) = vctrl / I_pump: the pump's current into vcp to the voltage on the varactors."""
        return self.transfer(s) / self.admittance(s)

    def state_space(self, r_force=None):
        """dx/dt = A x + b·i + c·vmid for x = (v_zero, v_cp, v_ctrl), i into vcp.

        r_force, when given, ties vcp to vmid through that resistance (the pump's force switch)."""
        c1, r1, c2, r3, c3 = self.c1, self.r1, self.c2, self.r3, self.c3_total
        g_force = 0.0 if r_force is None else 1 / r_force
        a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                      [1 / (r1 * c2), -(1 / r1 + 1 / r3 + g_force) / c2, 1 / (r3 * c2)],
                      [0.0, 1 / (r3 * c3), -1 / (r3 * c3)]])
        b = np.array([0.0, 1 / c2, 0.0])
        c = np.array([0.0, g_force / c2, 0.0])
        return a, b, c

    def poles_hz(self):
        """Poles of Z(s) other than the integrator's, in Hz, ascending."""
        a, _, _ = self.state_space()
        rates = np.sort(-np.linalg.eigvals(a).real)
        return rates[1:] / (2 * np.pi)

    def zero_hz(self):
        return 1 / (2 * np.pi * self.r1 * self.c1)

    def scaled(self, **factors):
        """A copy with some values multiplied, e.g. scaled(r1=1.1)."""
        values = {name: getattr(self, name) * factors.get(name, 1.0)
                  for name in ("c1", "r1", "c2", "r3", "c3", "c_var")}
        return Filter(**values)
