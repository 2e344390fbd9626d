import math

import numpy as np
import pytest

from quiet_sampler import equations as eq
from quiet_sampler import spec
from quiet_sampler.corners import PickError, worst
from quiet_sampler.equations import EquationError
from quiet_sampler.pending import LIMITS
from quiet_sampler.simulate import CornerError
from quiet_sampler.spec import SpecError

TEXT = spec.DEFAULT_SPEC.read_text()
LOCK = LIMITS.read_text()


def written(tmp_path, name, text, old, new):
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def refused_or_reported(tmp_path, spec_change=None, lock_change=None):
    # a difference counts as caught when load or against_lock refuses it, or against_lock reports it
    path = written(tmp_path, "spec.toml", TEXT, *spec_change) if spec_change else spec.DEFAULT_SPEC
    limits = written(tmp_path, "limits.toml", LOCK, *lock_change) if lock_change else LIMITS
    try:
        return spec.against_lock(spec.load(path), limits) != []
    except SpecError:
        return True


# SPEC: NUMBERS AND UNITS

@pytest.mark.parametrize("text", ["\u0666\u0660 ns", "\uff16\uff10 ns"])
def test_digits_outside_ascii_are_refused(text):
    with pytest.raises(SpecError):
        spec.quantity(text, "here")


def test_a_number_that_underflows_to_zero_is_refused():
    with pytest.raises(SpecError):
        spec.quantity("1e-400 nA", "here")


# SPEC: CONDITIONS AND ROWS

def test_a_temperature_below_absolute_zero_is_refused(tmp_path):
    with pytest.raises(SpecError):
        spec.load(written(tmp_path, "spec.toml", TEXT, 'temp_min = "-40 degC"', 'temp_min = "-300 degC"'))


@pytest.mark.parametrize("frequency", ['"-1 MHz"', '"0 Hz"'])
def test_a_psrr_frequency_that_is_not_positive_is_refused(tmp_path, frequency):
    with pytest.raises(SpecError):
        spec.load(written(tmp_path, "spec.toml", TEXT, 'frequency = "1 MHz"', f"frequency = {frequency}"))


# SPEC: AGAINST THE LOCK

@pytest.mark.xfail(strict=True, reason="listed miss: the lock holds the PSRR frequency only in its row's description, "
                                      "so against_lock does not compare it")
def test_a_changed_psrr_frequency_does_not_pass_the_lock(tmp_path):
    assert refused_or_reported(tmp_path, spec_change=('frequency = "1 MHz"', 'frequency = "10 Hz"'))


def test_a_row_locked_twice_does_not_pass(tmp_path):
    second = 'unit = "dB"\n\n[[spec]]\nname = "dc_gain"\nmin = 50\nunit = "dB"\n'
    assert refused_or_reported(tmp_path, spec_change=('min = "66 dB"', 'min = "50 dB"'),
                               lock_change=('unit = "dB"\n', second))


def test_a_lock_condition_the_specification_does_not_carry_does_not_pass(tmp_path):
    assert refused_or_reported(tmp_path, lock_change=("at = {temp = 27}", "at = {temp = 27, vdd = 3.0}"))


def test_a_lock_stretch_of_1_is_not_true(tmp_path):
    assert refused_or_reported(tmp_path, lock_change=('unit = "um2"\nstretch = true', 'unit = "um2"\nstretch = 1'))


@pytest.mark.parametrize("old, new", [
    ("vdd = 3.3\ntemp = 125", "vdd = 3.0\ntemp = 125"),
    ("temp = -40", "temp = -30"),
    ("temp = 125", "temp = 150"),
])
def test_lock_corners_outside_the_specification_do_not_pass(tmp_path, old, new):
    path = written(tmp_path, "limits.toml", LOCK, old, new)
    assert spec.against_lock(spec.load(spec.DEFAULT_SPEC), path) != []


def test_a_lock_corner_without_its_supply_fails(tmp_path):
    path = written(tmp_path, "limits.toml", LOCK, "vdd = 3.3\ntemp = 125", "temp = 125")
    with pytest.raises(CornerError, match="ss_hot"):
        spec.against_lock(spec.load(spec.DEFAULT_SPEC), path)


def test_the_default_specification_matches_the_lock_corners():
    assert spec.against_lock(spec.load(spec.DEFAULT_SPEC), LIMITS) == []


# CORNERS

@pytest.mark.parametrize("values, lower, upper", [
    ({"a": 1.0, "b": 100.0}, None, math.inf),
    ({"a": 100.0, "b": 1.0}, -math.inf, None),
    ({"b": math.inf, "a": 1.0}, None, math.inf),
])
def test_an_infinite_limit_fails(values, lower, upper):
    with pytest.raises(PickError):
        worst(values, lower=lower, upper=upper)


@pytest.mark.parametrize("value", [math.inf, -math.inf])
def test_an_infinite_value_fails(value):
    with pytest.raises(PickError):
        worst({"tt": 61.0, "ss_hot": value}, lower=60)


def test_a_margin_that_overflows_does_not_hide_the_worst_corner():
    try:
        pick = worst({"a": 1.7e308, "b": 1.0e308}, lower=-1.0e308)
    except PickError:
        return
    assert pick.corner == "b"


def test_a_corner_outside_the_list_fails():
    with pytest.raises(PickError):
        worst({"tt": 61.0, "typo": 50.0}, lower=60, corners=["tt"])


@pytest.mark.parametrize("value", [np.float32(61.0), np.int64(61)])
def test_numpy_scalars_are_numbers(value):
    assert worst({"tt": value}, lower=60).corner == "tt"


# EQUATIONS: TEMPERATURE AND NAN

@pytest.mark.parametrize("call", [
    lambda temp: eq.ktc(1e-12, temp),
    lambda temp: eq.sampled_noise(1e-12, 0.3e-12, temp),
    lambda temp: eq.ota_noise(0.75, 1e-12, temp),
])
@pytest.mark.parametrize("temp", [-300.0, math.nan])
def test_a_temperature_below_absolute_zero_or_nan_fails(call, temp):
    with pytest.raises(EquationError):
        call(temp)


@pytest.mark.parametrize("call", [
    lambda: eq.sampled_noise(1e-12, math.nan, 27),
    lambda: eq.boosted_vgs(3.2, 1e-12, math.nan),
    lambda: eq.cb_for_vgs(3.0, math.nan, 0.2e-12),
    lambda: eq.nulling_zero(1e-3, 1e-12, math.nan),
    lambda: eq.track_error(1e3, 1e-12, math.nan),
])
def test_a_nan_argument_fails(call):
    with pytest.raises(EquationError):
        call()


# EQUATIONS: SIGNS

@pytest.mark.parametrize("call", [
    lambda: eq.ota_noise(0.75, 1e-12, 27, load_ratio=-2.0),
    lambda: eq.track_error(1e3, 1e-12, -1e-9),
    lambda: eq.two_stage_gain(-1e-3, 2e-3, 1e-6, 3e-6, 2e-6, 6e-6),
    lambda: eq.two_stage_gain(1e-3, 2e-3, -1e-6, 3e-6, 2e-6, 6e-6),
    lambda: eq.miller_roots(1e-3, 2e-3, 1e-6, 1e-5, -1e-12, 1e-12, 1e-12),
    lambda: eq.slew_negative(-100e-6, 3e-12),
    lambda: eq.i6_for_symmetric_slew(100e-6, 3e-12, -2e-12),
    lambda: eq.coupled_step(3.3, -0.1e-12, 0.2e-12),
])
def test_a_quantity_of_the_wrong_sign_fails(call):
    with pytest.raises(EquationError):
        call()


@pytest.mark.xfail(strict=True, reason="listed miss: the first form of (5.59) as printed, with I_M1 the current of one "
                                      "input device, is half of I_M7/Cc (5.56); the module keeps the printed form of Example 5.3")
def test_slew_from_overdrive_agrees_with_i7_over_cc():
    # one OTA: I7 = 100 uA, so I1 = 50 uA, gm1 = 1 mS and fT = 75 MHz set Cc = gm1/(2*pi*fT)
    cc = 1e-3 / (2 * math.pi * 75e6)
    assert eq.slew_from_overdrive(50e-6, 1e-3, ft_hz=75e6) == pytest.approx(eq.slew_negative(100e-6, cc), rel=1e-9, abs=0)


# EQUATIONS: PHASE MARGIN

def test_a_narrow_resonance_above_the_crossover_is_not_missed():
    # Q of 1e5 at 1e11 rad/s, placed between two points of the search grid
    grid = np.logspace(2, 14, 4000)
    index = np.searchsorted(grid, 1e11)
    w0 = math.sqrt(grid[index] * grid[index + 1])

    def loop(s):
        return 1e5 / ((1 + s / 1e3) * (1 + s / (w0 * 1e5) + (s / w0) ** 2))

    assert abs(loop(1j * w0)) > 10
    with pytest.raises(EquationError):
        eq.phase_margin(loop)
