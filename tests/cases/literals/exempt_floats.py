"""A scan case with the two floats that the policy does not count as lengths: 0.0 and a tolerance
under one thousandth of the database unit. It must pass."""

import math


def floor_count(span, pitch):
    return int(math.floor(span / pitch + 1e-9))


def nonnegative(v):
    return max(0.0, v - 9.99e-07)
