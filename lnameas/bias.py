"""Bias records of the operating point."""
import math


def farthest_from_zero(values):
    """The value of largest magnitude, sign kept, so a pair of per-side errors gives its worse side."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"values are not finite: {values}")
    return max(values, key=abs)
