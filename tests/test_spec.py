import re

import pytest

from quiet_sampler import spec
from quiet_sampler.pending import LIMITS
from quiet_sampler.spec import SpecError

TEXT = spec.DEFAULT_SPEC.read_text()


def close(expected, rel=1e-6):
    # relative only: the default absolute tolerance of 1e-12 would pass any picofarad
    return pytest.approx(expected, rel=rel, abs=0)


def changed(tmp_path, old, new, count=1):
    assert old in TEXT, old
    path = tmp_path / "spec.toml"
    path.write_text(TEXT.replace(old, new, count))
    return path


def test_the_default_specification_reads():
    block = spec.load()
    assert block.vdd == 3.3
    assert (block.temp_min, block.temp_max) == (-40, 125)
    assert block.load == close(1e-12)
    assert block.period == close(200e-9)
    assert block.swing == close(1.6)
    assert block.row("settling").max == close(60e-9)
    assert block.row("active_current").max == close(800e-6)
    assert block.row("area").max == close(40000e-12)
    assert (block.row("offset").min, block.row("offset").max) == (close(-10e-3), close(10e-3))
    assert len(block.rows) == 12


def test_limits_equal_the_lock():
    assert spec.against_lock(spec.load(), LIMITS) == []


@pytest.mark.parametrize("old, new, found", [
    ('max = "60 ns"', 'max = "61 ns"', "settling.max"),
    ('max = "60 ns"', 'max = "59 ns"', "settling.max"),
    ('min = "66 dB"', 'min = "66 deg"', "dc_gain.min"),
    ('max = "800 uA"', 'max = "0.8 mA"', None),
    ('min = "-10 mV"\n', '', "offset.min"),
    ('samples = 40', 'samples = 20', "offset.samples"),
    ('temp = "27 degC"', 'temp = "25 degC"', "powerdown_current.temp"),
    ('min = "60 deg"', 'min = "60 deg"\nstretch = true', "phase_margin.stretch"),
])
def test_a_limit_that_differs_from_the_lock_is_reported(tmp_path, old, new, found):
    try:
        block = spec.load(changed(tmp_path, old, new))
    except SpecError as error:
        assert found and found.split(".")[0] in str(error)
        return
    problems = spec.against_lock(block, LIMITS)
    if found is None:
        assert problems == []
    else:
        assert any(problem.startswith(found) for problem in problems), problems


def test_a_row_missing_from_the_lock_is_reported(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(re.sub(r'\[\[spec\]\]\nname = "psrr"[^\[]*', "", LIMITS.read_text()))
    assert spec.against_lock(spec.load(), limits) == ["psrr: in the specification but not in the lock"]


@pytest.mark.parametrize("old, new, message", [
    ('vdd = "3.3 V"\n', "", "missing key 'vdd'"),
    ('[rows.psrr]\nmin = "40 dB"\nfrequency = "1 MHz"\nstretch = true\n', "", "missing row 'psrr'"),
    ('kit = "ihp-sg13g2"\n', "", "missing key 'kit'"),
    ('vdd = "3.3 V"', 'vdd = "3.3.3 V"', "'3.3.3' is not a number"),
    ('load = "1 pF"', 'load = "1,0 pF"', "'1,0' is not a number"),
    ('max = "60 ns"', 'max = "sixty ns"', "'sixty' is not a number"),
    ('vdd = "3.3 V"', 'vdd = 3.3', "needs a unit"),
    ('vdd = "3.3 V"', 'vdd = "3.3V"', "is not a number and a unit"),
    ('clock = "5 MHz"', 'clock = "5 Mhz"', "unknown unit 'Mhz'"),
    ('max = "60 ns"', 'max = "60 furlong"', "unknown unit 'furlong'"),
    ('load = "1 pF"', 'load = "1 pV"', "in V, expected F"),
    ('temp_min = "-40 degC"', 'temp_min = "130 degC"', "temp_min 130 degC lies above temp_max"),
    ('vin_min = "0.85 V"', 'vin_min = "2.5 V"', "vin_min 2.5 V lies above vin_max"),
    ('min = "-10 mV"', 'min = "11 mV"', "min 11 mV lies above max 10 mV"),
    ('vcm = "1.65 V"', 'vcm = "2.5 V"', "outside the input range"),
    ('vin_max = "2.45 V"', 'vin_max = "3.4 V"', "leaves the supply"),
    ('tone = "2.421875 MHz"', 'tone = "2.5 MHz"', "not below half the clock"),
    ('ibias = "10 uA"', 'ibias = "-10 uA"', "must be positive"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit 'nokit'"),
    ('[rows.area]', '[rows.areas]', "unknown row 'areas'"),
    ('samples = 40', 'samples = 40.5', "samples"),
    ('statistic = "3sigma"', 'statistic = "4sigma"', "unknown statistic"),
    ('max = "60 ns"', 'maximum = "60 ns"', "unknown key 'maximum'"),
    ('max = "60 ns"', 'max = "1e999 ns"', "not a finite number"),
    ('[rows.settling]\nmax = "60 ns"', '[rows.settling]\nstretch = false', "needs min or max"),
    ('name = "sample_hold_5msps"', 'name = "sample_hold_5msps"\nclock = "5 MHz"', "unknown key 'clock'"),
    ('vdd = "3.3 V"', 'vdd = "3.3 V', "sample_hold_5msps|spec.toml"),
])
def test_a_bad_specification_fails_with_its_key(tmp_path, old, new, message):
    with pytest.raises(SpecError, match=message):
        spec.load(changed(tmp_path, old, new))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="no such specification file"):
        spec.load(tmp_path / "absent.toml")


def test_a_missing_or_garbled_lock_fails(tmp_path):
    with pytest.raises(SpecError, match="no such limits file"):
        spec.against_lock(spec.load(), tmp_path / "absent.toml")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(SpecError, match="limits.toml"):
        spec.against_lock(spec.load(), garbled)


@pytest.mark.parametrize("text, value, base", [
    ("60 ns", 60e-9, "s"), ("1 pF", 1e-12, "F"), ("2.421875 MHz", 2.421875e6, "Hz"), ("-40 degC", -40, "degC"),
    ("40000 um2", 4e-8, "m2"), ("10 kohm", 1e4, "ohm"), ("800 uA", 8e-4, "A"), ("1e-3 V", 1e-3, "V"),
])
def test_quantities_convert_to_si(text, value, base):
    found, unit = spec.quantity(text, "here")
    assert (found, unit) == (close(value), base)
