"""MASH 1-1 modulator of the feedback divider, cycle for cycle as in rtl/mash11.sv."""

import numpy as np

BITS = 16
MODULUS = 1 << BITS
N_INT_RANGE = (8, 11)
RESET_RATIO = 10  # on the divider pins from reset until the first fb_clk edge


def _check(n_int, n_frac, cycles=None):
    for name, value in (("n_int", n_int), ("n_frac", n_frac), ("cycles", cycles)):
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, np.integer))):
            raise TypeError(f"{name} must be an integer, not {value!r}")
    if n_int is not None and not N_INT_RANGE[0] <= n_int <= N_INT_RANGE[1]:
        raise ValueError(f"n_int {n_int} is outside {N_INT_RANGE[0]} to {N_INT_RANGE[1]}")
    if not 0 <= n_frac < MODULUS:
        raise ValueError(f"n_frac {n_frac} is outside 0 to {MODULUS - 1}")
    if cycles is not None and cycles < 1:
        raise ValueError(f"cycles must be 1 or more, not {cycles}")


def offsets(n_frac, cycles):
    """Modulator output c = carry1 + carry2 - previous carry2, one value per fb_clk edge after reset.

    Both accumulators start at 1. The sums run in int64, so up to 2**46 cycles are exact.
    """
    _check(None, n_frac, cycles)
    if cycles >= 1 << 46:
        raise ValueError("too many cycles for int64 sums")
    step = np.arange(1, cycles + 1, dtype=np.int64)

    # First accumulator, unwrapped (acc1 after edge k is 1 + (k + 1) * n_frac)
    total1 = 1 + step * n_frac
    carry1 = np.diff(total1 // MODULUS, prepend=0)

    # Second accumulator, unwrapped, integrates acc1 after its own update
    total2 = 1 + np.cumsum(total1 % MODULUS)
    carry2 = np.diff(total2 // MODULUS, prepend=0)

    return carry1 + carry2 - np.concatenate(([0], carry2[:-1]))


def ratios(n_int, n_frac, cycles):
    """Divider ratio on the pins after each fb_clk edge following reset (RESET_RATIO before the first)."""
    _check(n_int, n_frac, cycles)
    return n_int + offsets(n_frac, cycles)


def divider_code(ratio):
    """Pin values (div_p, div_ext) that select a ratio."""
    if not 4 <= ratio <= 31:
        raise ValueError(f"ratio {ratio} is outside the divider's 4 to 31")
    return ratio & 0xF, (int(ratio >= 16) << 1) | int(ratio >= 8)


class Mash11:
    """The modulator stepped one fb_clk edge at a time, for runs that use hold or change the ratio."""

    def __init__(self, n_int, n_frac):
        self.set_ratio(n_int, n_frac)
        self.reset()

    def set_ratio(self, n_int, n_frac):
        _check(n_int, n_frac)
        self.n_int, self.n_frac = int(n_int), int(n_frac)

    def reset(self):
        self.acc1, self.acc2, self.carry2 = 1, 1, 0
        self.ratio = RESET_RATIO

    def clock(self, hold=False):
        """One rising edge of fb_clk. Returns the ratio on the pins after it."""
        if hold:
            return self.ratio
        sum1 = self.acc1 + self.n_frac
        sum2 = self.acc2 + sum1 % MODULUS
        carry1, carry2 = sum1 // MODULUS, sum2 // MODULUS
        self.ratio = self.n_int + carry1 + carry2 - self.carry2
        self.acc1, self.acc2, self.carry2 = sum1 % MODULUS, sum2 % MODULUS, carry2
        return self.ratio
