"""MASH 1-1-1 modulator, bit-true to rtl/mash111.sv, one call per fb clock."""
from __future__ import annotations

import numpy as np

WIDTH = 20
MODULUS = 1 << WIDTH
SEED = 0x2D5A3C
LFSR_MASK = (1 << 23) - 1


class Mash111:
    """Register-for-register copy of the RTL: three pipelined accumulators, carry alignment, y and P, S.

    clock() is one rising edge of fbclk after reset and returns (y, P − 1, S) as the output registers hold
    them afterwards; the first three are the reset's y = 0 while the pipeline fills.
    """

    def __init__(self, frac, n_int=1, dither=False, seed=SEED):
        if not (0 <= frac < MODULUS and n_int in (0, 1) and 0 <= seed <= LFSR_MASK):
            raise ValueError(f"modulator settings frac={frac}, n_int={n_int}, seed={seed}")
        self.frac, self.n_int, self.dither = int(frac), int(n_int), bool(dither)
        self.lfsr = seed or 1
        self.residue = [0, 0, 0]
        self.carry = [0, 0, 0]
        self.carry1_delay = [0, 0]
        self.carry2_delay = [0, 0]
        self.carry3_delay = [0, 0]
        self.y, self.p_m1, self.s = 0, 6, 2

    def clock(self):
        dither_bit = self.lfsr & 1 if self.dither else 0
        total1 = self.residue[0] + self.frac + dither_bit
        total2 = self.residue[1] + self.residue[0]
        total3 = self.residue[2] + self.residue[1]
        carry3_now = self.carry[2]

        # y from the registers before this edge
        y = (self.carry1_delay[1] + self.carry2_delay[0] - self.carry2_delay[1]
             + carry3_now - 2 * self.carry3_delay[0] + self.carry3_delay[1])
        n = 25 + self.n_int + y
        p = (n + 3) >> 2

        self.carry1_delay = [self.carry[0], self.carry1_delay[0]]
        self.carry2_delay = [self.carry[1], self.carry2_delay[0]]
        self.carry3_delay = [self.carry[2], self.carry3_delay[0]]
        self.carry = [total1 >> WIDTH, total2 >> WIDTH, total3 >> WIDTH]
        self.residue = [total1 % MODULUS, total2 % MODULUS, total3 % MODULUS]
        self.lfsr = ((self.lfsr << 1) | (((self.lfsr >> 22) ^ (self.lfsr >> 17)) & 1)) & LFSR_MASK
        self.y, self.p_m1, self.s = y, p - 1, 4 * p - n
        return self.y, self.p_m1, self.s

    def sequence(self, count):
        """y for `count` edges."""
        return np.array([self.clock()[0] for _ in range(count)], dtype=int)

    @property
    def ratio(self):
        """N_inst = 4P − S of the codes now held."""
        return 4 * (self.p_m1 + 1) - self.s
