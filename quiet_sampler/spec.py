"""Reading a specification file (specs/*.toml) into SI values."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import simulate
from .design import ROOT, read_toml

DEFAULT_SPEC = ROOT / "specs" / "sample_hold_5msps.toml"
KIT = "ihp-sg13g2"

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
PREFIXED = ("V", "A", "F", "Hz", "s", "ohm")
UNPREFIXED = {"degC": ("degC", 1.0), "dB": ("dB", 1.0), "deg": ("deg", 1.0), "um2": ("m2", 1e-12)}
NUMBER = re.compile(simulate.NUMBER, re.ASCII)
ABSOLUTE_ZERO = -273.15  # degC

CONDITIONS = {
    "vdd": "V", "temp_min": "degC", "temp_max": "degC", "load": "F", "clock": "Hz",
    "vin_min": "V", "vin_max": "V", "vcm": "V", "ibias": "A", "tone": "Hz",
}
POSITIVE = ("vdd", "load", "clock", "ibias", "tone")

# each row of the block and the base unit of its limits
ROWS = {
    "dc_gain": "dB", "phase_margin": "deg", "settling": "s", "sfdr": "dB", "wakeup": "s",
    "active_current": "A", "terminal_voltage": "V", "powerdown_current": "A", "psrr": "dB",
    "sampled_noise": "V", "offset": "V", "area": "m2",
}
ROW_KEYS = {"min", "max", "temp", "frequency", "samples", "statistic", "stretch"}
STATISTICS = ("3sigma",)


class SpecError(ValueError):
    pass


def quantity(text, where):
    """(value in SI, base unit) of a string such as '60 ns'."""
    if isinstance(text, bool) or not isinstance(text, str):
        raise SpecError(f"{where}: {text!r} needs a unit, written as a string such as \"60 ns\"")
    parts = text.split()
    if len(parts) != 2:
        raise SpecError(f"{where}: {text!r} is not a number and a unit")
    number, unit = parts
    if not NUMBER.fullmatch(number):
        raise SpecError(f"{where}: {number!r} is not a number")
    if unit in UNPREFIXED:
        base, scale = UNPREFIXED[unit]
    else:
        base = next((name for name in PREFIXED if unit.endswith(name) and unit[:-len(name)] in PREFIXES), None)
        if base is None:
            raise SpecError(f"{where}: unknown unit {unit!r}")
        scale = PREFIXES[unit[:-len(base)]]
    value = float(number) * scale
    if not math.isfinite(value):
        raise SpecError(f"{where}: {text!r} is not a finite number")
    if value == 0 and re.search(r"[1-9]", re.split(r"[eE]", number)[0]):
        raise SpecError(f"{where}: {text!r} is too small to hold as a number")
    if base == "degC" and value <= ABSOLUTE_ZERO:
        raise SpecError(f"{where}: {text!r} lies below absolute zero")
    return value, base


def _value(text, where, base):
    value, found = quantity(text, where)
    if found != base:
        raise SpecError(f"{where}: {text!r} is in {found}, expected {base}")
    return value


@dataclass(frozen=True)
class Row:
    name: str
    unit: str  # base unit of min and max
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    temp: float | None = None
    frequency: float | None = None
    samples: int | None = None
    statistic: str | None = None


@dataclass(frozen=True)
class Spec:
    name: str
    path: Path
    vdd: float
    temp_min: float  # degC
    temp_max: float
    load: float
    clock: float
    vin_min: float
    vin_max: float
    vcm: float
    ibias: float
    tone: float
    rows: dict = field(default_factory=dict)

    @property
    def period(self):
        return 1.0 / self.clock

    @property
    def swing(self):
        """Peak-to-peak input range."""
        return self.vin_max - self.vin_min

    def row(self, name):
        if name not in self.rows:
            raise SpecError(f"{self.path}: no row {name}")
        return self.rows[name]


def _row(name, entry, where):
    if name not in ROWS:
        raise SpecError(f"{where}: unknown row {name!r}")
    if not isinstance(entry, dict):
        raise SpecError(f"{where}: {entry!r} is not a table")
    unknown = entry.keys() - ROW_KEYS
    if unknown:
        raise SpecError(f"{where}: unknown key {sorted(unknown)[0]!r}")
    if "min" not in entry and "max" not in entry:
        raise SpecError(f"{where}: needs min or max")
    base = ROWS[name]
    low = _value(entry["min"], f"{where}.min", base) if "min" in entry else None
    high = _value(entry["max"], f"{where}.max", base) if "max" in entry else None
    if low is not None and high is not None and low > high:
        raise SpecError(f"{where}: min {entry['min']} lies above max {entry['max']}")
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{where}.stretch: {stretch!r} is not true or false")
    samples = entry.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 2):
        raise SpecError(f"{where}.samples: {samples!r} is not a whole number of at least 2")
    statistic = entry.get("statistic")
    if statistic is not None and statistic not in STATISTICS:
        raise SpecError(f"{where}.statistic: unknown statistic {statistic!r}")
    frequency = _value(entry["frequency"], f"{where}.frequency", "Hz") if "frequency" in entry else None
    if frequency is not None and frequency <= 0:
        raise SpecError(f"{where}.frequency: {entry['frequency']} is not positive")
    return Row(name, base, low, high, stretch,
               _value(entry["temp"], f"{where}.temp", "degC") if "temp" in entry else None,
               frequency, samples, statistic)


def load(path=DEFAULT_SPEC):
    path = Path(path)
    data = read_toml(path, SpecError, "specification file")

    unknown = data.keys() - {"name", "kit", "conditions", "rows"}
    if unknown:
        raise SpecError(f"{path}: unknown key {sorted(unknown)[0]!r}")
    for key in ("name", "kit", "conditions", "rows"):
        if key not in data:
            raise SpecError(f"{path}: missing key {key!r}")
    if data["kit"] != KIT:
        raise SpecError(f"{path}: kit {data['kit']!r} is not {KIT}")

    conditions = data["conditions"]
    if not isinstance(conditions, dict):
        raise SpecError(f"{path}: conditions is not a table")
    unknown = conditions.keys() - CONDITIONS.keys()
    if unknown:
        raise SpecError(f"{path}: conditions: unknown key {sorted(unknown)[0]!r}")
    values = {}
    for key, base in CONDITIONS.items():
        if key not in conditions:
            raise SpecError(f"{path}: conditions: missing key {key!r}")
        values[key] = _value(conditions[key], f"{path}: conditions.{key}", base)
    for key in POSITIVE:
        if values[key] <= 0:
            raise SpecError(f"{path}: conditions.{key} must be positive: {conditions[key]}")
    for low, high in (("temp_min", "temp_max"), ("vin_min", "vin_max")):
        if values[low] > values[high]:
            raise SpecError(f"{path}: conditions.{low} {conditions[low]} lies above {high} {conditions[high]}")
    if not values["vin_min"] <= values["vcm"] <= values["vin_max"]:
        raise SpecError(f"{path}: conditions.vcm {conditions['vcm']} lies outside the input range")
    if values["vin_min"] < 0 or values["vin_max"] > values["vdd"]:
        raise SpecError(f"{path}: the input range leaves the supply")
    if values["tone"] >= values["clock"] / 2:
        raise SpecError(f"{path}: conditions.tone {conditions['tone']} is not below half the clock")

    rows = data["rows"]
    if not isinstance(rows, dict):
        raise SpecError(f"{path}: rows is not a table")
    unknown = [name for name in rows if name not in ROWS]
    if unknown:
        raise SpecError(f"{path}: unknown row {unknown[0]!r}")
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise SpecError(f"{path}: missing row {missing[0]!r}")
    parsed = {name: _row(name, entry, f"{path}: rows.{name}") for name, entry in rows.items()}
    return Spec(str(data["name"]), path, rows=parsed, **values)


def against_lock(spec, limits):
    """Differences between a specification and a signoff limits file: rows, and supply and temperatures of the corners.

    The lock holds the PSRR frequency only in its row's description, so that field is not compared.
    """
    data = read_toml(limits, SpecError, "limits file")
    names = [row["name"] for row in data.get("spec", [])]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SpecError(f"{limits}: row {twice[0]!r} is locked more than once")
    locked = {row["name"]: row for row in data.get("spec", [])}
    problems = [f"{name}: in the specification but not in the lock" for name in spec.rows if name not in locked]
    corners = simulate.load(Path(limits)).values()
    problems += [f"corner {corner.name}: vdd {corner.vdd} V, the specification's is {spec.vdd} V"
                 for corner in corners if not math.isclose(corner.vdd, spec.vdd, rel_tol=1e-9)]
    temps = [corner.temp for corner in corners]
    if min(temps) != spec.temp_min or max(temps) != spec.temp_max:
        problems.append(f"the corners span {min(temps)} to {max(temps)} degC, "
                        f"the specification {spec.temp_min:g} to {spec.temp_max:g} degC")
    problems += [f"{name}: in the lock but not in the specification" for name in locked if name not in spec.rows]
    for name in spec.rows.keys() & locked.keys():
        row, lock = spec.rows[name], locked[name]
        for bound in ("min", "max"):
            ours = getattr(row, bound)
            theirs = _value(f"{lock[bound]} {lock['unit']}", f"lock {name}.{bound}", row.unit) if bound in lock else None
            if (ours is None) != (theirs is None) or ours is not None and not math.isclose(ours, theirs, rel_tol=1e-9):
                problems.append(f"{name}.{bound}: {ours} here, {theirs} in the lock (in {row.unit})")
        at = lock.get("at", {}).get("temp")
        problems += [f"{name}.at.{key}: a condition the specification does not carry" for key in lock.get("at", {}) if key != "temp"]
        if not isinstance(lock.get("stretch", False), bool):
            problems.append(f"{name}.stretch: {lock['stretch']!r} in the lock is not true or false")
        for key, ours, theirs in (("stretch", row.stretch, lock.get("stretch", False)), ("temp", row.temp, at),
                                  ("samples", row.samples, lock.get("samples")),
                                  ("statistic", row.statistic, lock.get("statistic"))):
            if ours != theirs:
                problems.append(f"{name}.{key}: {ours!r} here, {theirs!r} in the lock")
    return sorted(problems)
