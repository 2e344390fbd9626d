"""Lookups in the gm/ID tables that `make tables` writes."""

import bisect
import json
import math
import zipfile
import zlib
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq, minimize_scalar

from . import sweep
from .sweep import KIT, QUANTITIES, TEMPERATURES, UNITS

DEFAULT = sweep.TABLES / "ci"
AXES = ("l", "vsb", "vds", "vgs")

# interpolated on a log scale, since each spans decades over the grid
LOGARITHMIC = {"id_w", "gds_w", "ft", "gm_gds"}
METHOD = "cubic"

# l and vds are interpolated on a log scale too, because the current goes with 1/l and, in triode, with vds
AXIS_SCALES = {"l": np.log, "vsb": np.asarray, "vds": np.log, "vgs": np.asarray}

# quantities that peak along vgs, and the side of the peak that an inverse lookup takes
BRANCHES = {"gm_id": "above", "gm_gds": "above", "ft": "below"}

# how far a lookup may lie from a direct operating point at an off-grid point
TOLERANCE = {"id_w": 0.02, "gm_id": 0.02, "gm_gds": 0.05}
OTHERS = 0.05


class TableError(ValueError):
    pass


def _window(axis, value, size=4):
    """The size grid points around a value of a rising axis (an array or a list)."""
    below = min(max(bisect.bisect_left(axis, value) - 1, 0), len(axis) - 2)
    start = min(max(below - (size // 2 - 1), 0), len(axis) - size)
    return slice(start, start + size)


class Table:
    def __init__(self, path, meta, axes, arrays):
        self.path = Path(path)
        self.meta = meta
        self.axes = axes
        self.arrays = arrays
        self._transformed = {}
        self._points = tuple(AXIS_SCALES[name](axes[name]) for name in AXES)
        self._lengths = {}

    @property
    def device(self):
        return self.meta["device"]

    @property
    def process(self):
        return self.meta["process"]

    @property
    def temp(self):
        return self.meta["temp"]

    def __repr__(self):
        return f"Table({self.device}, {self.process}, {self.temp:g} C, {self.meta['grid']} grid)"

    def _values(self, quantity):
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        if quantity not in self._transformed:
            values = self.arrays[quantity].astype(float)
            self._transformed[quantity] = np.log(values) if quantity in LOGARITHMIC else values
        return self._transformed[quantity]

    def _interpolate(self, quantity, point):
        """Cubic interpolation on the 4 x 4 x 4 x 4 grid points around a point."""
        values = self._values(quantity)
        windows = [_window(axis, value) for axis, value in zip(self._points, point)]
        local = values[tuple(windows)]
        if np.isnan(local).any():
            return np.nan
        scale = np.abs(local).max() or 1.0
        interpolator = RegularGridInterpolator([axis[window] for axis, window in zip(self._points, windows)],
                                               local / scale, method=METHOD)
        return float(interpolator(np.array([point]))[0]) * scale

    def _check(self, name, value):
        axis = self.axes[name]
        if not np.isfinite(value):
            raise TableError(f"{self}: {name} = {value} is not a number")
        if value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
            raise TableError(f"{self}: {name} = {value:g} lies outside the grid ({axis[0]:g} to {axis[-1]:g}); "
                             "the lookup does not extrapolate")
        return min(max(value, axis[0]), axis[-1])

    def lookup(self, quantity, l, vgs, vds, vsb=0.0):
        """One quantity at (l in um, and the magnitudes of vgs, vds and vsb in V)."""
        value = float(self.curve(quantity, l, np.array([vgs], dtype=float), vds, vsb)[0])
        if np.isnan(value):
            raise TableError(f"{self}: {quantity} is not defined at l = {l:g} um, vgs = {vgs:g} V, vds = {vds:g} V, "
                             f"vsb = {vsb:g} V, because the device is off (gm <= 0) at a grid point beside it")
        return value

    def curve(self, quantity, l, vgs, vds, vsb=0.0):
        """One quantity along an array of vgs at fixed l, vds and vsb; not a number where the device is off."""
        l, vds, vsb = (self._check(name, float(value)) for name, value in (("l", l), ("vds", vds), ("vsb", vsb)))
        vgs = np.array([self._check("vgs", float(value)) for value in np.atleast_1d(vgs)])
        fixed = [float(AXIS_SCALES[name](value)) for name, value in (("l", l), ("vsb", vsb), ("vds", vds))]
        values = np.array([self._interpolate(quantity, (*fixed, value)) for value in vgs])
        return np.exp(values) if quantity in LOGARITHMIC else values

    def _peak(self, quantity, l, vds, vsb, samples):
        """The vgs of a quantity's peak, refined between the grid points beside the highest sample."""
        grid = self.axes["vgs"]
        index = int(np.nanargmax(samples))

        def falling(vgs):
            value = self.curve(quantity, l, vgs, vds, vsb)[0]
            return np.inf if np.isnan(value) else -value

        found = minimize_scalar(falling, bounds=(grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]),
                                method="bounded", options={"xatol": 1e-6})
        return found.x if -found.fun > samples[index] else grid[index]

    def vgs_at(self, quantity, value, l, vds, vsb=0.0):
        """The vgs magnitude at which a quantity takes a value, at fixed l, vds and vsb."""
        grid = self.axes["vgs"]
        samples = self.curve(quantity, l, grid, vds, vsb)
        if np.isnan(samples).all():
            raise TableError(f"{self}: {quantity} is not defined anywhere along vgs at l = {l:g} um, vds = {vds:g} V, "
                             f"vsb = {vsb:g} V")
        if quantity in BRANCHES:
            peak = self._peak(quantity, l, vds, vsb, samples)
            side = grid > peak if BRANCHES[quantity] == "above" else grid < peak
            points = np.sort(np.append(grid[side], peak))
            samples = self.curve(quantity, l, points, vds, vsb)
        else:
            points = grid
        defined = ~np.isnan(samples)
        above = samples >= value
        crossings = [index for index in range(len(points) - 1)
                     if defined[index] and defined[index + 1] and above[index] != above[index + 1]]
        if not crossings:
            low, high = np.nanmin(samples), np.nanmax(samples)
            raise TableError(f"{self}: {quantity} = {value:g} is not reached at l = {l:g} um, vds = {vds:g} V, "
                             f"vsb = {vsb:g} V (it spans {low:.4g} to {high:.4g} {UNITS[quantity]})")
        if len(crossings) > 1:
            raise TableError(f"{self}: {quantity} = {value:g} is reached at more than one vgs")
        index = crossings[0]
        return float(brentq(lambda vgs: self.lookup(quantity, l, vgs, vds, vsb) - value, points[index],
                            points[index + 1], xtol=1e-6))

    def at(self, quantity, given, value, l, vds, vsb=0.0):
        """One quantity where another takes a value, such as id_w at gm_id = 12."""
        return self.lookup(quantity, l, self.vgs_at(given, value, l, vds, vsb), vds, vsb)

    def at_length(self, l):
        """Fast lookups at one of the grid's lengths, for the sizing engine."""
        if l not in self._lengths:
            lengths = list(self.axes["l"])
            if not any(abs(l - value) < 1e-9 for value in lengths):
                raise TableError(f"{self}: l = {l:g} um is not a length of the grid ({', '.join(f'{v:g}' for v in lengths)})")
            self._lengths[l] = Length(self, lengths.index(next(v for v in lengths if abs(l - v) < 1e-9)))
        return self._lengths[l]


class Length:
    """Lookups at one grid length: the cubic through the 4 x 4 x 4 grid points around (vsb, log vds, vgs).

    This is the interpolation of Table.lookup with the length on the grid, written out so that a lookup takes
    microseconds, because the sizing engine makes many thousands of them.
    """

    def __init__(self, table, index):
        self.table = table
        self.l = float(table.axes["l"][index])
        self._index = index
        self._axes = (table.axes["vsb"], np.log(table.axes["vds"]), table.axes["vgs"])
        self._values = {}
        self._lists = [list(axis) for axis in self._axes]
        self._denominators = {}

    def _weights(self, number, value):
        axis = self._lists[number]
        first = _window(axis, value).start
        key = (number, first)
        if key not in self._denominators:
            nodes = axis[first:first + 4]
            self._denominators[key] = (nodes, [1 / math.prod(nodes[j] - nodes[m] for m in range(4) if m != j)
                                               for j in range(4)])
        (n0, n1, n2, n3), (r0, r1, r2, r3) = self._denominators[key]
        d0, d1, d2, d3 = value - n0, value - n1, value - n2, value - n3
        return first, (d1 * d2 * d3 * r0, d0 * d2 * d3 * r1, d0 * d1 * d3 * r2, d0 * d1 * d2 * r3)

    def lookup(self, quantity, vgs, vds, vsb=0.0):
        table = self.table
        if quantity not in self._values:
            self._values[quantity] = np.ascontiguousarray(table._values(quantity)[self._index])
        point = (table._check("vsb", float(vsb)), math.log(table._check("vds", float(vds))),
                 table._check("vgs", float(vgs)))
        (i, a), (j, b), (k, c) = (self._weights(number, value) for number, value in enumerate(point))
        block = self._values[quantity][i:i + 4, j:j + 4, k:k + 4]
        value = float(np.dot(np.dot(a, block.reshape(4, 16)).reshape(4, 4) @ c, b))
        if math.isnan(value):
            raise TableError(f"{table}: {quantity} is not defined at l = {self.l:g} um, vgs = {vgs:g} V, "
                             f"vds = {vds:g} V, vsb = {vsb:g} V, because the device is off there")
        return math.exp(value) if quantity in LOGARITHMIC else value

    def vgs_at(self, quantity, value, vds, vsb=0.0, low=None, high=None):
        """The vgs at which a rising quantity (id_w, gds_w) takes a value, between low and high."""
        grid = self.table.axes["vgs"]
        low = grid[0] if low is None else low
        high = grid[-1] if high is None else high

        def excess(vgs):
            return self.lookup(quantity, vgs, vds, vsb) - value

        if excess(low) > 0 or excess(high) < 0:
            reach = (self.lookup(quantity, low, vds, vsb), self.lookup(quantity, high, vds, vsb))
            raise TableError(f"{self.table}: {quantity} = {value:.4g} is not reached for vgs from {low:g} to {high:g} V "
                             f"at l = {self.l:g} um, vds = {vds:g} V, vsb = {vsb:g} V (it spans {reach[0]:.4g} to "
                             f"{reach[1]:.4g} {UNITS[quantity]})")
        return float(brentq(excess, low, high, xtol=1e-6))


# LOADING

def path_of(device, process, temp, folder=DEFAULT):
    return Path(folder) / f"{sweep.table_name(device, process, temp)}.npz"


def _fail(path, why):
    raise TableError(f"{path}: {why}; rebuild it with `make tables`")


def load(device, process, temp, kit=KIT, folder=DEFAULT):
    if kit != KIT:
        raise TableError(f"unknown kit {kit!r}; the tables are of {KIT}")
    if device not in sweep.KINDS:
        raise TableError(f"unknown device {device!r}; the tables are of {', '.join(sweep.KINDS)}")
    if process not in sweep.PROCESSES:
        raise TableError(f"unknown process corner {process!r}; the tables are at {', '.join(sweep.PROCESSES)}")
    swept = [value for name, value in sweep.CORNERS if name == process]
    if temp not in swept:
        raise TableError(f"no table at {temp} C; the {process} tables are at "
                         f"{', '.join(f'{value:g}' for value in swept)} C")
    path = path_of(device, process, temp, folder)
    if not path.exists():
        raise TableError(f"{path}: no such table; run `make tables` first")
    try:
        with np.load(path, allow_pickle=False) as stored:
            contents = {name: stored[name] for name in stored.files}
        meta = json.loads(str(contents.pop("meta")))
    except (OSError, ValueError, EOFError, KeyError, TypeError, AttributeError, zipfile.BadZipFile, zlib.error):
        _fail(path, "garbled or truncated table")
    if not isinstance(meta, dict):
        _fail(path, "garbled or truncated table")
    kind = sweep.KINDS[device]
    expected = {"format": sweep.FORMAT, "kit": kit, "device": device, "model": kind.model, "process": process,
                "temp": temp, "width_um": kind.width, "fingers": kind.fingers}
    wrong = [key for key, value in expected.items() if meta.get(key) != value]
    if wrong:
        _fail(path, f"it holds another {' and '.join(wrong)} than its name says")
    missing = [name for name in AXES + QUANTITIES if name not in contents]
    if missing:
        _fail(path, f"no {', '.join(missing)}")
    axes = {name: contents[name].astype(float) for name in AXES}
    for name, axis in axes.items():
        if axis.ndim != 1 or len(axis) < 4 or not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
            _fail(path, f"the {name} axis is not a rising list of four or more points")
    shape = tuple(len(axes[name]) for name in AXES)
    arrays = {name: contents[name] for name in QUANTITIES}
    for name, array in arrays.items():
        if array.shape != shape:
            _fail(path, f"{name} does not fill the grid")
    problem = sweep.validate(arrays)
    if problem:
        _fail(path, problem)
    if sweep.digest(arrays, axes, meta) != meta.get("sha256"):
        _fail(path, "its checksum does not match its contents")
    return Table(path, meta, axes, arrays)


def for_corner(device, corner, kit=KIT, folder=DEFAULT):
    """The table of a corner of the specification (simulate.Corner); passive corners do not enter."""
    return load(device, corner.process, corner.temp, kit, folder)


# CHECKING AGAINST NGSPICE

def compare(table, point, folder):
    """The relative error of every quantity's lookup at (l, vgs, vds, vsb) against a direct operating point."""
    direct = sweep.operating_point(sweep.Run(table.device, table.process, table.temp), *point, folder=folder)
    return {name: table.lookup(name, *point) / direct[name] - 1 for name in QUANTITIES}


def misses(errors):
    return {name: error for name, error in errors.items() if abs(error) > TOLERANCE.get(name, OTHERS)}
