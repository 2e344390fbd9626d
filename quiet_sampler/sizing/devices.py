"""Capacitors, the corner tables and device operating points."""

import math
from dataclasses import dataclass, field

from .. import simulate, tables
from .constants import CAP_AREA, CAP_EDGE, CAP_FACTOR, FINGER, L_SWITCH, RESET_KIND, _Named


# CAPACITORS

def cap_value(side, factor=1.0):
    """A square cap_cmim of the given side in um."""
    return factor * CAP_AREA * side * side + CAP_EDGE * 4 * side


def cap_side(value):
    """The side in um of a square cap_cmim of at least this typical value, on a 0.1 um step."""
    side = (-4 * CAP_EDGE + math.sqrt((4 * CAP_EDGE) ** 2 + 4 * CAP_AREA * value)) / (2 * CAP_AREA)
    return math.ceil(side * 10 - 1e-9) / 10


# CORNERS AND TABLES

@dataclass
class Models:
    corner: simulate.Corner
    nmos: tables.Table
    pmos: tables.Table
    narrow: tables.Table = None
    _named: dict = field(default_factory=dict, repr=False, compare=False)

    @property
    def name(self):
        return self.corner.name

    @property
    def temp(self):
        return self.corner.temp

    @property
    def cap(self):
        return CAP_FACTOR[self.corner.cap]

    def device(self, kind, l):
        table = {"nmos": self.nmos, "pmos": self.pmos, RESET_KIND: self.narrow}.get(kind)
        if table is None:
            raise tables.TableError(f"no {kind} table at {self.name}")
        key = (kind, l)
        if key not in self._named:
            self._named[key] = _Named(table.at_length(l), self.name)
        return self._named[key]


KINDS = ("nmos", "pmos", RESET_KIND)


def load_models(folder=tables.DEFAULT, progress=None, limits=simulate.LIMITS):
    """The tables of every corner and crossing; a missing table fails and names `make tables`."""
    corners = simulate.load(limits, crossings=True)
    needed = sorted({(kind, corner.process, corner.temp) for corner in corners.values() for kind in KINDS})
    loaded = {}
    for number, key in enumerate(needed, 1):
        if progress:
            progress(number, len(needed))
        loaded[key] = tables.load(*key, folder=folder)
    return {corner.name: Models(corner, *(loaded[kind, corner.process, corner.temp] for kind in KINDS))
            for corner in corners.values()}


# OPERATING POINTS

@dataclass
class Point:
    vgs: float
    vds: float
    current: float
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdd: float
    vth: float
    vdsat: float
    gmb: float = 0.0               # only where the source moves: the buffer and its replica diode


def _point(device, w, current, vgs, vds, vsb):
    return Point(vgs, vds, current, device.lookup("gm_id", vgs, vds, vsb) * current,
                 device.lookup("gds_w", vgs, vds, vsb) * w, device.lookup("cgg_w", vgs, vds, vsb) * w,
                 device.lookup("cgd_w", vgs, vds, vsb) * w, device.lookup("cdd_w", vgs, vds, vsb) * w,
                 device.lookup("vth", vgs, vds, vsb), device.lookup("vdsat", vgs, vds, vsb))


def bias(models, kind, l, w, current, vds, vsb=0.0, diode=False):
    """The operating point of a device carrying a current; a diode has vds = vgs."""
    device = models.device(kind, l)
    density = current / w
    for _ in range(30 if diode else 1):
        vgs = device.vgs_at("id_w", density, vds, vsb)
        if not diode or abs(vgs - vds) < 1e-6:
            break
        vds = vgs
    return _point(device, w, current, vgs, vds, vsb)


def mirrored(models, kind, l, w, vgs, vds, vsb=0.0):
    """The operating point of a device whose gate sits at vgs, carrying what the table gives there."""
    device = models.device(kind, l)
    return _point(device, w, device.lookup("id_w", vgs, vds, vsb) * w, vgs, vds, vsb)


def triode(models, kind, l, w, vgs, vsb):
    """(on-resistance, gate capacitance) of a switch at a small vds."""
    device = models.device(kind, l)
    return 1 / (device.lookup("gds_w", vgs, 0.01, vsb) * w), device.lookup("cgg_w", vgs, 0.01, vsb) * w


def off_caps(models, kind, l, w, vds, vsb=0.0):
    """(overlap capacitance to one side, drain capacitance) of an off switch."""
    device = models.device(kind, l)
    return device.lookup("cgd_w", 0.0, vds, vsb) * w, device.lookup("cdd_w", 0.0, vds, vsb) * w


def transmission_gate(models, wn, wp, v, vdd):
    """On-resistance of an NMOS and PMOS pair with their gates at vdd and vss, passing v."""
    n = models.device("nmos", L_SWITCH["nmos"]).lookup("gds_w", vdd - v, 0.01, v) * wn if vdd - v > 0.3 else 0.0
    p = models.device("pmos", L_SWITCH["pmos"]).lookup("gds_w", v, 0.01, vdd - v) * wp if v > 0.3 else 0.0
    return 1 / (n + p)


def fingers_for(w, finger_max):
    """(finger width on a 0.01 um step, fingers) of a total width, fingers at most finger_max wide."""
    count = max(1, math.ceil(w / finger_max - 1e-9))
    return math.ceil(w / count * 100 - 1e-9) / 100, count


def whole(w, unit=FINGER, step=1):
    """The least width of at least w that is a whole number of unit fingers, in steps of step fingers."""
    return unit * step * max(1, math.ceil(w / (unit * step) - 1e-9))
