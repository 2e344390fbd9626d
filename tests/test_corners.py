import math

import pytest

from quiet_sampler.corners import PickError, worst


def test_a_lower_limit_picks_the_smallest_value():
    assert worst({"tt": 65.4, "ss_hot": 70.7, "ff_cold": 59.5}, lower=60).corner == "ff_cold"
    assert worst({"ff_cold": 59.5, "ss_hot": 70.7, "tt": 65.4}, lower=60).corner == "ff_cold"


def test_an_upper_limit_picks_the_largest_value():
    assert worst({"tt": 41.0, "ss_hot": 57.5, "ff_cold": 33.2}, upper=60).corner == "ss_hot"
    assert worst({"ss_hot": 57.5, "ff_cold": 33.2, "tt": 41.0}, upper=60).corner == "ss_hot"


def test_two_values_in_both_orders():
    for values in ({"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}):
        assert worst(values, lower=0).corner == "a"
        assert worst(values, upper=3).corner == "b"


def test_the_margin_carries_its_sign():
    assert worst({"tt": 59.9, "ss_hot": 61.0}, lower=60).margin == pytest.approx(-0.1)
    assert worst({"tt": 800.1, "ss_hot": 700.0}, upper=800).margin == pytest.approx(-0.1)
    assert worst({"tt": 62.0}, lower=60).margin == pytest.approx(2.0)


def test_two_sided_takes_the_smaller_of_both_margins():
    # 9 mV is 1 mV from the top, -8 mV is 2 mV from the bottom
    assert worst({"tt": -8.0, "ss_hot": 9.0}, lower=-10, upper=10).corner == "ss_hot"
    assert worst({"ss_hot": 9.0, "tt": -8.0}, lower=-10, upper=10).corner == "ss_hot"
    assert worst({"tt": -9.5, "ss_hot": 9.0}, lower=-10, upper=10).corner == "tt"
    assert worst({"ss_hot": 9.0, "tt": -9.5}, lower=-10, upper=10).corner == "tt"


def test_two_sided_does_not_pick_the_value_nearest_zero_or_the_extremes_alone():
    pick = worst({"a": 0.0, "b": 4.0, "c": -6.0}, lower=-5, upper=5)
    assert (pick.corner, pick.margin) == ("c", -1.0)


def test_ties_go_to_the_corner_listed_first():
    assert worst({"tt": 60.0, "ss_hot": 60.0, "ff_cold": 70.0}, lower=55).corner == "tt"
    assert worst({"ss_hot": 60.0, "tt": 60.0, "ff_cold": 70.0}, lower=55).corner == "ss_hot"
    assert worst({"tt": -3.0, "ss_hot": 3.0}, lower=-5, upper=5).corner == "tt"


def test_a_nan_value_fails_wherever_it_stands():
    with pytest.raises(PickError, match="ss_hot: value is NaN"):
        worst({"tt": 61.0, "ss_hot": math.nan, "ff_cold": 59.0}, lower=60)
    with pytest.raises(PickError, match="NaN"):
        worst({"ss_hot": math.nan, "tt": 61.0}, upper=60)


@pytest.mark.parametrize("value", [None, "61.0", True])
def test_a_value_that_is_not_a_number_fails(value):
    with pytest.raises(PickError, match="not a number"):
        worst({"tt": 61.0, "ss_hot": value}, lower=60)


def test_a_missing_corner_fails():
    with pytest.raises(PickError, match="no value at ff_cold"):
        worst({"tt": 61.0, "ss_hot": 62.0}, lower=60, corners=("tt", "ss_hot", "ff_cold"))
    with pytest.raises(PickError, match="no corner"):
        worst({}, lower=60)


@pytest.mark.parametrize("lower, upper, message", [
    (None, None, "needs a lower or an upper limit"),
    (10, -10, "lies above"),
    (math.nan, None, "not a finite number"),
    (None, "60", "not a finite number"),
])
def test_bad_limits_fail(lower, upper, message):
    with pytest.raises(PickError, match=message):
        worst({"tt": 1.0}, lower=lower, upper=upper)
