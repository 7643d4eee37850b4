"""A converter with known gains, offsets and comparator noise, for the tester's own tests.

Code = floor(512 + g_k(word) * vd / lsb + offset + noise), clipped to 0..1023, where
g_k(word) = g_k - (word - 16) * unit. The default unit, 1.08 / 1024, is a step of 0.54 LSB at full
scale, as the cdac_array bench measures it, and unlike the procedure's nominal 0.5 (design review
R14), so that a procedure that trusts the nominal step fails the tests with large errors."""
from __future__ import annotations

import math
import random


class StandIn:
    def __init__(self, gains, offsets=(0.0, 0.0, 0.0), noise_lsb=0.0, vref=1.2, seed=1,
                 unit=1.08 / 1024, units=None):
        self.vref = vref
        self.g = dict(zip((1, 2, 3), gains))
        self.off = dict(zip((1, 2, 3), offsets))
        self.noise = noise_lsb
        self.unit = dict(zip((1, 2, 3), units)) if units else {1: unit, 2: unit, 3: unit}
        self.words = {1: 16, 2: 16, 3: 16}
        self.rng = random.Random(seed)
        self.count = 0

    def gain(self, k):
        return self.g[k] - (self.words[k] - 16) * self.unit[k]

    def set_trim(self, trim1, trim3):
        self.words[1], self.words[3] = trim1, trim3

    def convert(self, cdac, vd):
        self.count += 1
        lsb = 2 * self.vref / 1024
        x = 512 + self.gain(cdac) * vd / lsb + self.off[cdac]
        if self.noise:
            x += self.rng.gauss(0.0, self.noise)
        return max(0, min(1023, math.floor(x)))

    def true_error_lsb(self, k):
        """Gain error of CDAC k against CDAC2 at full scale, LSB."""
        return (self.gain(k) - self.gain(2)) * 512
