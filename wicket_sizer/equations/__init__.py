"""Design equations of the dissertation, one module a circuit, pure functions of floats in SI units.

The checks every module's inputs go through: a real, finite number (not a bool or a string), not negative, or
greater than 0; each raises ValueError naming the quantity."""

from __future__ import annotations

import math

import numpy as np


def finite(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{name} must be a real number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return value


def nonneg(name: str, value) -> float:
    value = finite(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, not {value!r}")
    return value


def positive(name: str, value) -> float:
    value = finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be greater than 0, not {value!r}")
    return value
