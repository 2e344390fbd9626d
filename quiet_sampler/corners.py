"""The worst corner for a quantity: the one with the least margin to its limit."""

import math
import numbers
from dataclasses import dataclass


class PickError(ValueError):
    pass


@dataclass(frozen=True)
class Pick:
    corner: str
    value: float
    margin: float  # negative where the limit is broken


def margin(value, lower=None, upper=None):
    """Distance to the nearer limit, in the quantity's unit."""
    margins = []
    if lower is not None:
        margins.append(value - lower)
    if upper is not None:
        margins.append(upper - value)
    return min(margins)


def _number(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real)


def _limit(name, limit):
    if limit is None:
        return None
    if not _number(limit) or not math.isfinite(limit):
        raise PickError(f"{name} limit is not a finite number: {limit!r}")
    return float(limit)


def worst(values, lower=None, upper=None, corners=None):
    """The corner of least margin among values (corner name to value).

    A lower limit picks the smallest value, an upper limit the largest, and a
    two-sided limit the smaller of the two margins. Ties go to the corner listed
    first. When corners is given, values must hold exactly those corners.
    """
    lower, upper = _limit("lower", lower), _limit("upper", upper)
    if lower is None and upper is None:
        raise PickError("a quantity needs a lower or an upper limit to have a worst corner")
    if lower is not None and upper is not None and lower > upper:
        raise PickError(f"lower limit {lower:g} lies above upper limit {upper:g}")
    if not values:
        raise PickError("no corner has a value")
    absent = [name for name in corners or () if name not in values]
    if absent:
        raise PickError(f"no value at {', '.join(absent)}")
    extra = [name for name in values if corners is not None and name not in corners]
    if extra:
        raise PickError(f"a value at {', '.join(extra)}, which is not a corner of the list")

    picks = []
    for corner, value in values.items():
        if not _number(value):
            raise PickError(f"{corner}: value is not a number: {value!r}")
        if math.isnan(value):
            raise PickError(f"{corner}: value is NaN")
        if not math.isfinite(value):
            raise PickError(f"{corner}: value is infinite: {value!r}")
        pick = Pick(corner, float(value), margin(float(value), lower, upper))
        if not math.isfinite(pick.margin):
            raise PickError(f"{corner}: the margin of {value!r} overflows")
        picks.append(pick)

    least = min(pick.margin for pick in picks)
    return next(pick for pick in picks if pick.margin == least)
