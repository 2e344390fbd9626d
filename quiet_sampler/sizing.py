"""Sizing of the sample-and-hold from its specification and the device tables."""

import math
from contextlib import contextmanager
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, minimize_scalar

from . import equations, simulate, tables
from .corners import worst
from .equations import EquationError
from .smallsignal import Network, unity_frequency

# ENGINE CHOICES
NOISE_SHARE_OF_LIMIT = 0.9          # the rms noise is designed to this fraction of its limit
SETTLING_SHARE_OF_LIMIT = 0.8       # the same for the settling time
GAIN_MARGIN_DB = 3.0                # over the dc_gain row, for extraction and mismatch
SFDR_MARGIN_DB = 10.0               # the switch's HD2 lies this far below the SFDR limit
PHASE_MARGIN_TARGET = 63.0          # deg, on the schematic in both loops (design review finding 20)
TRACK_ERROR = 1e-3                  # full-scale tracking error at the end of track
RESET_POLE_RATIO = 4.0              # reset pole over the track-loop crossover, at least
RESET_POLE_DESIGN = 6.0             # and where the engine puts it
FLIP_POLE_RATIO = 8.0               # flip-gate pole over the hold-loop crossover
PEDESTAL_LIMIT = 3e-3               # V, before mismatch (design review finding 18)
STRESS_TARGET = 3.2                 # V on every judged pair at the worst crossing
CHARGE_RAIL = 3.1                   # V, Cb's charge level and the protection gate's bias
RZ_WINDOW = (0.7, 1.4)              # Rz*gm2 at every corner
RZ_GATE_MAX = 2.7                   # V (design review finding 21)
CLOCK_GAP = 2e-9                    # s, from the clk edge to the switch that starts a phase
PEDESTAL_EVALUATIONS = 20000        # of the lumped pedestal model's slope, for one edge and its settling
RESET_EDGE = 0.3e-9                 # s, fall time of the reset gate and rise of its dummy
WAKE_STEP_START = 0.0               # V, cs_bot before the first track after a wake-up

# lengths in um; switch and clock devices see the full 3.3 V on their gates
L_SWITCH = {"nmos": 0.6, "pmos": 0.5}
L_PAIR = 1.0
MIRROR_LENGTHS = (0.6, 0.8, 1.0, 1.5)  # m3, m4, m5 and the replica diode, the shortest that meets the gain
L_SOURCE = 2.0
L_RZ = 1.0

# UNIT FINGERS
# Every device that the engine models is drawn from the 5 um finger on which the tables are swept, because the current
# per width of the hv devices moves by more than the lookup tolerance half a micron either side of it. The reset switch
# and its dummy need a fine width ratio, so they are drawn from a 1 um finger that has a table of its own.
FINGER = tables.sweep.KINDS["nmos"].finger_width
RESET_KIND = "nmos_narrow"
RESET_FINGER = tables.sweep.KINDS[RESET_KIND].finger_width

# the PMOS unit of the current mirrors (one 5/2 um finger) and what the bias gives it
UNIT_W = tables.sweep.KINDS["pmos"].finger_width
UNIT_CURRENT = 10e-6
BIAS_FINGERS = 2
L_BIAS = 2.0                        # the NMOS input mirror of ibias

PAIR_GM_ID = (6.0, 10.0)            # 1/V, the range the input pair may take
MIRROR_GM_ID = 8.0                  # m3, m4, m5 and the replica diode
KEEPER_CURRENT = 0.1e-6             # holds the protection node in track
PROTECTION_W = FINGER
CHARGE_PMOS_W = FINGER
BUFFER_GM_RATIO = 4.0               # gm of the current buffer over the Cc admittance at the track crossover
BUFFER_GM_ID = 12.0                 # the buffer device and its replica diode, for a small VDSAT under node n1
BUFFER_SOURCE_LENGTHS = (2.0, 3.0, 5.0)
GATE_NOISE_SHARE = 0.1              # the replica's noise on the held output, as a fraction of the sampled_noise row
NOISE_GAMMA = 2 / 3                 # channel noise of the replica devices, as in equations.ota_noise

# wiring estimates until the layout is extracted
WIRE_VG = 30e-15
WIRE_GATE = 20e-15
WIRE_CS_BOT = 20e-15

# cap_cmim (cornerCAP.lib): area density by passive corner, and the sidewall term
CAP_AREA = 1.5e-15                  # F/um2
CAP_EDGE = 40e-18                   # F/um
CAP_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

PREDICTED_CORNERS = ("tt", "ss_hot", "ff_cold")
STYLES = ("rz", "buffer")


class SizingError(ValueError):
    pass


class Missed(SizingError):
    """A design that every step sized but that misses a requirement at the final check; result holds it."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result

    def __reduce__(self):
        # rebuilt with its result when it crosses a process pool
        return type(self), (str(self), self.result)


# REFUSALS

# what a lookup, an equation or a root finder raises when a step asks for something out of its reach
FAILURES = (EquationError, tables.TableError, simulate.SimulationError, ArithmeticError, ValueError)


@contextmanager
def refusing(step, constraint):
    """Turn whatever a step raises into a refusal that names the step and its constraint.

    The error's own text says the corner (lookups name it, and so do the steps' own refusals) and by how much.
    """
    try:
        yield
    except FAILURES as error:
        raise SizingError(f"{step} ({constraint}): {error}") from None


@contextmanager
def at_corner(name):
    """Name the corner in whatever a computation at one corner raises, unless the error names it already."""
    try:
        yield
    except FAILURES as error:
        why = str(error)
        if why.startswith("at "):
            raise
        raise SizingError(f"at {name}: {why}") from None


class _Named:
    """One table length whose failed lookups name the corner they were made at."""

    def __init__(self, length, corner):
        self.length = length
        self.table = length.table
        self.corner = corner

    def lookup(self, *args):
        try:
            return self.length.lookup(*args)
        except tables.TableError as error:
            raise tables.TableError(f"at {self.corner}: {error}") from None

    def vgs_at(self, *args, **kwargs):
        try:
            return self.length.vgs_at(*args, **kwargs)
        except tables.TableError as error:
            raise tables.TableError(f"at {self.corner}: {error}") from None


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


# THE SIZED DESIGN

@dataclass(frozen=True)
class Sizes:
    style: str = "rz"
    l_mirror: float = MIRROR_LENGTHS[0]
    l_buffer_source: float = L_SOURCE
    cs: float = 1e-12              # typical values
    cc: float = 0.8e-12
    cb: float = 0.5e-12
    w_pair: float = 40.0           # um, each side, in pairs of fingers
    n_tail: int = 6                # PMOS unit fingers
    n_second: int = 18
    n_mirror: int = 1              # NMOS fingers of m3 and of m4; m5 is a whole number of the same fingers
    n_replica: int = 3             # PMOS unit fingers of the Rz replica's current
    n_top: int = 1                 # fingers of the replica diode whose vgs becomes Rz's overdrive
    n_rz: int = 5
    n_buffer: int = 10             # sink fingers of the current buffer, one unit of current each (style buffer)
    n_buffer_replica: int = 1      # fingers of the replica diode that sets the buffer's gate
    l_buffer_bias: float = 10.0    # um, the replica's bottom device, which sets ncb
    ccb: float = 1e-12             # typical value of the bypass capacitor on the buffer's gate
    w_reset: float = 10.0          # um, in RESET_FINGER fingers
    w_dummy: float = 5.0
    w_flip_n: float = 5.0
    w_flip_p: float = 10.0
    w_switch: float = 10.0
    boost: float = 2.6             # target boosted VGS at the corner where it binds
    rise: float = 2e-9             # s, the boosted gate's rise

    @property
    def tail(self):
        return self.n_tail * UNIT_CURRENT

    @property
    def second(self):
        return self.n_second * UNIT_CURRENT

    @property
    def buffer_current(self):
        return self.n_buffer * UNIT_CURRENT if self.style == "buffer" else 0.0

    @property
    def replica_current(self):
        # the buffer's replica carries one PMOS unit
        return self.n_replica * UNIT_CURRENT if self.style == "rz" else UNIT_CURRENT

    @property
    def w_buffer(self):
        """The buffer: n_buffer copies of its replica diode's fingers."""
        return self.n_buffer * self.n_buffer_replica * FINGER

    @property
    def w_sink(self):
        return self.n_buffer * FINGER

    @property
    def w_buffer_source(self):
        """The source into n1: the W/L of n_buffer PMOS units at its own length, in whole fingers."""
        return whole(UNIT_W * self.n_buffer * self.l_buffer_source / L_SOURCE)

    @property
    def w_mirror(self):
        return self.n_mirror * FINGER

    @property
    def n_m5(self):
        """m5's fingers: the second-stage current at the current of one mirror finger (whole once sized)."""
        return 2 * self.n_mirror * self.n_second / self.n_tail

    @property
    def w_second(self):
        return self.n_m5 * FINGER

    @property
    def w_replica_diode(self):
        return FINGER

    @property
    def w_replica_top(self):
        return self.n_top * FINGER

    @property
    def w_rz(self):
        return self.n_rz * FINGER

    @property
    def dummy_ratio(self):
        return self.w_dummy / self.w_reset

    @property
    def w_bottom(self):
        return whole(self.w_switch / 4)


@dataclass
class Ota:
    """One corner's operating point and small-signal figures of the OTA."""
    v_n1: float
    v_tail: float
    pair: Point
    mirror: Point
    second: Point
    load: Point
    tail: Point
    gm1: float
    gm5: float
    g1: float
    g2: float
    c1: float
    c2: float
    cin: float
    cc: float
    gain_db: float
    rz: float = 0.0
    v_rz_gate: float = 0.0
    gm_buffer: float = 0.0
    c_bypass: float = 0.0
    v_cb: float = 0.0              # the buffer's gate, its replica's middle node and the buffer's source
    v_ncb: float = 0.0
    v_na: float = 0.0
    buffer_headroom: float = math.inf
    headroom: float = 0.0
    noise_ratio: float = 0.0       # noise current at n1 over that of the pair, as gm3/gm1 in the OTA share
    devices: dict = field(default_factory=dict)   # operating point of every conducting device, by instance name


def _remembered(function):
    """Cache a function of (sizes, models, spec, ...) for the models and spec objects in use."""
    found = {}

    def cached(sizes, models, spec, *rest):
        # the key holds object ids, so each entry keeps its arguments alive
        key = (sizes, id(models), id(spec), tuple(id(item) for item in rest))
        if key not in found:
            if len(found) > 20000:
                found.clear()
            found[key] = (function(sizes, models, spec, *rest), (models, spec, rest))
        return found[key][0]

    cached.__doc__ = function.__doc__
    cached.__wrapped__ = function
    return cached


def bias_gate(models, spec):
    """(mbn1, mbn2, mb): ibias into its NMOS diode, mirrored into the PMOS diode that sets pbias."""
    vdd = spec.vdd
    diode = bias(models, "nmos", L_BIAS, FINGER, spec.ibias, 1.0, diode=True)
    vsg = vdd / 2
    for _ in range(30):
        sink = mirrored(models, "nmos", L_BIAS, BIAS_FINGERS * FINGER, diode.vgs, vdd - vsg)
        reference = bias(models, "pmos", L_SOURCE, BIAS_FINGERS * UNIT_W, sink.current, 1.0, diode=True)
        if abs(reference.vgs - vsg) < 1e-6:
            break
        vsg = reference.vgs
    return diode, sink, reference


@_remembered
def ota_point(sizes, models, spec):
    vdd, vcm = spec.vdd, spec.vcm
    devices = dict(zip(("mbn1", "mbn2", "mb"), bias_gate(models, spec)))
    if sizes.style == "buffer":
        return buffer_point(sizes, models, spec, devices)
    vsg = devices["mb"].vgs

    # the PMOS units carry what pbias gives them at their own vds
    v_tail, v_n1 = vcm + 1.0, 1.0
    for _ in range(30):
        tail = mirrored(models, "pmos", L_SOURCE, UNIT_W * sizes.n_tail, vsg, max(vdd - v_tail, 0.05))
        pair = bias(models, "pmos", L_PAIR, sizes.w_pair, tail.current / 2, max(v_tail - v_n1, 0.05))
        mirror = bias(models, "nmos", sizes.l_mirror, sizes.w_mirror, tail.current / 2, 1.0, diode=True)
        load = mirrored(models, "pmos", L_SOURCE, UNIT_W * sizes.n_second, vsg, vdd - vcm)
        second = bias(models, "nmos", sizes.l_mirror, sizes.w_second, load.current, vcm)
        moved = abs(vcm + pair.vgs - v_tail) + abs(second.vgs - v_n1)
        v_tail, v_n1 = vcm + pair.vgs, second.vgs
        if moved < 1e-6:
            break
    mirror_out = mirrored(models, "nmos", sizes.l_mirror, sizes.w_mirror, mirror.vgs, v_n1)
    devices.update(m1=bias(models, "pmos", L_PAIR, sizes.w_pair, tail.current / 2, max(v_tail - mirror.vgs, 0.05)),
                   m2=pair, m3=mirror, m4=mirror_out, m5=second, m6=load, m7=tail)
    c_cap = sizes.cc * models.cap
    g1 = pair.gds + mirror_out.gds
    c1 = second.cgg + mirror_out.cdd + pair.cdd
    c2 = second.cdd + load.cdd
    ota = Ota(v_n1, v_tail, pair, mirror, second, load, tail, pair.gm, second.gm, g1, second.gds + load.gds,
              c1, c2, pair.cgg, c_cap, 0.0, headroom=vdd - v_tail - tail.vdsat, devices=devices)
    v_gate = 2.0
    for _ in range(30):
        source = mirrored(models, "pmos", L_SOURCE, UNIT_W * sizes.n_replica, vsg, max(vdd - v_gate, 0.05))
        replica = bias(models, "nmos", sizes.l_mirror, sizes.w_replica_diode, source.current, 1.0, diode=True)
        top = bias(models, "nmos", L_RZ, sizes.w_replica_top, source.current, 1.0, vsb=replica.vgs, diode=True)
        if abs(replica.vgs + top.vgs - v_gate) < 1e-6:
            break
        v_gate = replica.vgs + top.vgs
    devices.update(mr1=replica, mr2=top, mr3=source)
    ota.v_rz_gate = v_gate
    ota.rz, c_rz = triode(models, "nmos", L_RZ, sizes.w_rz, ota.v_rz_gate - v_n1, v_n1)
    ota.c1 += c_rz / 2
    ota.noise_ratio += mirror.gm / ota.gm1
    ota.gain_db = equations.db(equations.two_stage_gain(ota.gm1, ota.gm5, pair.gds, mirror_out.gds,
                                                        second.gds, load.gds))
    return ota


# THE CURRENT BUFFER

def body_gm(models, kind, l, w, vgs, vds, vsb, step=0.05):
    """gmb of a device from its table current on either side of vsb; the tables hold no gmb of their own."""
    device = models.device(kind, l)
    low, high = max(vsb - step, 0.0), vsb + step
    return (device.lookup("id_w", vgs, vds, low) - device.lookup("id_w", vgs, vds, high)) * w / (high - low)


@_remembered
def buffer_gate(sizes, models, spec):
    """(mcr1, mcr2, mcr3, vcb, ncb): the replica that sets the buffer's gate vcb, at one corner.

    mcr3 is the only source into vcb. mcr2 is a diode from vcb to ncb with the buffer's finger at its current
    density, and mcr1 from ncb to vss has its gate on vcb. ncb is where mcr1 carries what mcr3 gives at that vcb.
    Only l_mirror, n_buffer_replica and l_buffer_bias of sizes count, so the callers pass a Sizes of those alone.
    """
    vdd, w_top = spec.vdd, sizes.n_buffer_replica * FINGER
    vsg = bias_gate(models, spec)[2].vgs
    low, high = 0.01, vdd / 2
    v_cb = 1.0
    for _ in range(30):
        source = mirrored(models, "pmos", L_SOURCE, UNIT_W, vsg, max(vdd - v_cb, 0.05))

        def top(ncb):
            return bias(models, "nmos", sizes.l_mirror, w_top, source.current, 1.0, vsb=ncb, diode=True)

        def excess(ncb):
            bottom = mirrored(models, "nmos", sizes.l_buffer_bias, FINGER, ncb + top(ncb).vgs, ncb)
            return bottom.current - source.current

        if excess(low) > 0 or excess(high) < 0:
            raise SizingError(f"at {models.name}: mcr1 at l = {sizes.l_buffer_bias:g} um carries "
                              f"{source.current * 1e6:.2f} uA at no ncb from {low:g} to {high:g} V")
        ncb = brentq(excess, low, high, xtol=1e-7)
        diode = top(ncb)
        if abs(ncb + diode.vgs - v_cb) < 1e-6:
            break
        v_cb = ncb + diode.vgs
    diode = replace(diode, gmb=body_gm(models, "nmos", sizes.l_mirror, w_top, diode.vgs, diode.vds, ncb))
    bottom = mirrored(models, "nmos", sizes.l_buffer_bias, FINGER, v_cb, ncb)
    return bottom, diode, source, v_cb, ncb


def buffer_node(sizes, models, spec, v_n1, diode):
    """(mcb, mcs, replica, v_na): the buffer and its sink under n1, with the buffer's gate set by its replica.

    diode is the operating point of mbn1, whose gate the sink shares. The buffer's source na sits one VGS at the sink's
    current below vcb.
    """
    key = Sizes(style="buffer", l_mirror=sizes.l_mirror, n_buffer_replica=sizes.n_buffer_replica,
                l_buffer_bias=sizes.l_buffer_bias)
    replica = buffer_gate(key, models, spec)
    v_cb = replica[3]

    def devices(v_na):
        sink = mirrored(models, "nmos", L_BIAS, sizes.w_sink, diode.vgs, v_na)
        buffer = bias(models, "nmos", sizes.l_mirror, sizes.w_buffer, sink.current, max(v_n1 - v_na, 0.05), vsb=v_na)
        return v_cb - buffer.vgs - v_na, buffer, sink

    # secant steps from ncb, where the buffer would sit at exactly its replica's density
    before = replica[4]
    excess_before, buffer, sink = devices(before)
    v_na = before + excess_before
    for _ in range(30):
        excess, buffer, sink = devices(v_na)
        if abs(excess) < 1e-7 or excess == excess_before:
            break
        before, v_na, excess_before = v_na, v_na - excess * (v_na - before) / (excess - excess_before), excess
    return buffer, sink, replica, v_na


def _headroom(v_n1, v_na, buffer, sink):
    """The least of the sink's and the buffer's VDS over VDSAT."""
    return min(v_na - sink.vdsat, v_n1 - v_na - buffer.vdsat)


def buffer_point(sizes, models, spec, devices):
    """The operating point of the current-buffer style, device by device.

    The sink (mcs, from ibias) and the source into n1 (mcp, from pbias) are set by different mirrors at different VDS,
    so their currents differ. The difference leaves n1 through the pair, which splits the tail unevenly.
    """
    vdd, vcm = spec.vdd, spec.vcm
    vsg = devices["mb"].vgs
    load = mirrored(models, "pmos", L_SOURCE, UNIT_W * sizes.n_second, vsg, vdd - vcm)
    second = bias(models, "nmos", sizes.l_mirror, sizes.w_second, load.current, vcm)
    v_n1 = second.vgs
    source = mirrored(models, "pmos", sizes.l_buffer_source, sizes.w_buffer_source, vsg, vdd - v_n1)
    buffer, sink, (bottom, top, replica, v_cb, v_ncb), v_na = buffer_node(sizes, models, spec, v_n1, devices["mbn1"])
    spill = sink.current - source.current

    # KCL at n1: m2 carries what m4 takes plus the spill; the mirror's own error is carried from the last pass
    v_tail, error = vcm + 1.0, 0.0
    for _ in range(50):
        tail = mirrored(models, "pmos", L_SOURCE, UNIT_W * sizes.n_tail, vsg, max(vdd - v_tail, 0.05))
        i2 = (tail.current + spill + error) / 2
        i1 = tail.current - i2
        if min(i1, i2) <= 0:
            raise SizingError(f"at {models.name}: the buffer's sink and source differ by {spill * 1e6:.1f} uA, more "
                              f"than the {tail.current * 1e6:.1f} uA tail can take up")
        pair = bias(models, "pmos", L_PAIR, sizes.w_pair, i2, max(v_tail - v_n1, 0.05))
        mirror = bias(models, "nmos", sizes.l_mirror, sizes.w_mirror, i1, 1.0, diode=True)
        mirror_out = mirrored(models, "nmos", sizes.l_mirror, sizes.w_mirror, mirror.vgs, v_n1)
        moved = abs(vcm + pair.vgs - v_tail) + abs(mirror_out.current - i1 - error) / tail.current
        v_tail, error = vcm + pair.vgs, mirror_out.current - i1
        if moved < 1e-7:
            break
    other = bias(models, "pmos", L_PAIR, sizes.w_pair, i1, max(v_tail - mirror.vgs, 0.05))
    buffer = replace(buffer, gmb=body_gm(models, "nmos", sizes.l_mirror, sizes.w_buffer, buffer.vgs, buffer.vds, v_na))
    devices.update(m1=other, m2=pair, m3=mirror, m4=mirror_out, m5=second, m6=load, m7=tail,
                   mcb=buffer, mcs=sink, mcp=source, mcr1=bottom, mcr2=top, mcr3=replica)

    # the pair's differential gm with unequal halves, and the mirror's current gain
    gm1 = other.gm * pair.gm / (other.gm + pair.gm) * (1 + mirror_out.gm / mirror.gm)
    g1 = pair.gds + mirror_out.gds + source.gds
    c1 = second.cgg + mirror_out.cdd + pair.cdd + source.cdd
    ota = Ota(v_n1, v_tail, pair, mirror, second, load, tail, gm1, second.gm, g1, second.gds + load.gds,
              c1, second.cdd + load.cdd, pair.cgg, sizes.cc * models.cap, 0.0, devices=devices)
    ota.gm_buffer, ota.c_bypass = buffer.gm, sizes.ccb * models.cap
    ota.v_cb, ota.v_ncb, ota.v_na = v_cb, v_ncb, v_na
    ota.buffer_headroom = _headroom(v_n1, v_na, buffer, sink)
    ota.headroom = min(vdd - v_tail - tail.vdsat, ota.buffer_headroom)
    ota.noise_ratio = (sink.gm + source.gm + mirror.gm) / gm1

    # at DC the buffer's drain looks like its gds over the gain of its source node
    looking_in = buffer.gds * sink.gds / (buffer.gm + buffer.gmb + buffer.gds + sink.gds)
    ota.gain_db = equations.db(gm1 * second.gm / ((g1 + looking_in) * ota.g2))
    return ota


# SWITCHES AT A CORNER

@dataclass
class Switches:
    r_reset: float
    r_flip: float
    r_flip_worst: float
    r_switch: float
    cs: float
    c_vg: float
    c_cs_bot: float
    cb: float
    c_gate: float
    boost: dict          # boosted VGS by input voltage
    protection_node: float


@_remembered
def switches(sizes, models, spec, ota):
    vdd, vcm = spec.vdd, spec.vcm
    cs = sizes.cs * models.cap
    r_reset = triode(models, RESET_KIND, L_SWITCH["nmos"], sizes.w_reset, vdd - vcm, vcm)[0]
    overlap, junction = off_caps(models, RESET_KIND, L_SWITCH["nmos"], sizes.w_reset, 0.01, vcm)
    dummy = off_caps(models, RESET_KIND, L_SWITCH["nmos"], sizes.w_dummy, 0.01, vcm)
    c_vg = ota.cin + overlap + junction + 2 * dummy[0] + 2 * dummy[1] + WIRE_VG
    inputs = np.linspace(spec.vin_min, spec.vin_max, 9)
    flip = [transmission_gate(models, sizes.w_flip_n, sizes.w_flip_p, v, vdd) for v in inputs]
    r_flip = transmission_gate(models, sizes.w_flip_n, sizes.w_flip_p, vcm, vdd)
    c_cs_bot = WIRE_CS_BOT + off_caps(models, "nmos", L_SWITCH["nmos"], sizes.w_switch, 0.5)[1] \
        + off_caps(models, "nmos", L_SWITCH["nmos"], sizes.w_flip_n, 0.5)[1] \
        + off_caps(models, "pmos", L_SWITCH["pmos"], sizes.w_flip_p, 0.5)[1]
    cb = sizes.cb * models.cap
    boost, gate = {}, 0.0
    for v in (*inputs, spec.vcm):
        vgs = sizes.boost
        for _ in range(30):
            gate = gate_capacitance(sizes, models, vgs, v)
            new = equations.boosted_vgs(CHARGE_RAIL, cb, gate)
            if abs(new - vgs) < 1e-6:
                break
            vgs = new
        boost[round(float(v), 6)] = new
    c_gate = gate_capacitance(sizes, models, boost[round(spec.vin_max, 6)], spec.vin_max)
    top = spec.vin_max + boost[round(spec.vin_max, 6)]
    r_switch = triode(models, "nmos", L_SWITCH["nmos"], sizes.w_switch, boost[round(vcm, 6)], vcm)[0]
    return Switches(r_reset, r_flip, max(flip), r_switch, cs, c_vg, c_cs_bot, cb, c_gate, boost,
                    protection_node(models, top))


def gate_capacitance(sizes, models, vgs, vin):
    """The boosted gate's capacitance: the switch, the bottom-plate switch, the protection and charge devices."""
    n = L_SWITCH["nmos"]
    on = sum(triode(models, "nmos", n, w, vgs, vin)[1] for w in (sizes.w_switch, sizes.w_bottom))
    protection = sum(off_caps(models, "nmos", n, PROTECTION_W, 1.0))
    charge = sum(off_caps(models, "pmos", L_SWITCH["pmos"], CHARGE_PMOS_W, 1.0))
    return on + protection + charge + WIRE_GATE


def protection_node(models, gate):
    """Voltage of the node under the protection NMOS in track, its gate at the charge rail and a keeper below."""
    device = models.device("nmos", L_SWITCH["nmos"])
    x = CHARGE_RAIL - 1.0
    for _ in range(50):
        vds = min(gate - x, 3.3)
        new = CHARGE_RAIL - device.vgs_at("id_w", KEEPER_CURRENT / PROTECTION_W, vds, x)
        if abs(new - x) < 1e-7:
            break
        x = new
    return new


def stress(sizes, models, spec, sw):
    """The judged pairs of the boosted path at their worst, by name, in V."""
    top = spec.vin_max + sw.boost[round(spec.vin_max, 6)]
    return {
        "switch_vgs": max(sw.boost.values()),
        "protection_vds": top - sw.protection_node,
        "protection_vgs_hold": CHARGE_RAIL,
        "charge_pmos_vsd_track": top - CHARGE_RAIL,
        "charge_pmos_vsg_hold": CHARGE_RAIL,
    }


# LOOPS

def _ota(net, sizes, ota, closed):
    net.conductance("n1", "0", ota.g1)
    net.capacitance("n1", "0", ota.c1)
    if closed:
        net.transconductance("n1", "0", "vg", ota.gm1)
    net.transconductance("out", "n1", "0", ota.gm5)
    net.conductance("out", "0", ota.g2)
    net.capacitance("out", "0", ota.c2)
    if sizes.style == "rz":
        net.resistance("n1", "nz", ota.rz)
        net.capacitance("nz", "0", 1e-16)
        net.capacitance("nz", "out", ota.cc)
    else:
        # node a is the buffer's source na; pbias and ibias are held, and mcp sits in g1 and c1
        for name, drain, gate, source in BUFFER_DEVICES:
            _device(net, drain, gate, source, ota.devices[name])
        net.capacitance("a", "out", ota.cc)
        net.capacitance("vcb", "0", ota.c_bypass)


# the current buffer's devices in the small-signal model: name, drain, gate, source
BUFFER_DEVICES = (("mcb", "n1", "vcb", "a"), ("mcs", "a", "0", "0"), ("mcr3", "vcb", "0", "0"),
                  ("mcr2", "vcb", "vcb", "ncb"), ("mcr1", "ncb", "vcb", "0"))
INNER = {"rz": ["nz"], "buffer": ["a", "vcb", "ncb"]}


def _device(net, drain, gate, source, point):
    """One device with its gm, gmb, gds and capacitances; the body is at ground, cgb goes with cgs."""
    net.transconductance(drain, gate, source, point.gm)
    net.transconductance(source, source, gate, point.gm)
    net.transconductance(drain, "0", source, point.gmb)
    net.transconductance(source, source, "0", point.gmb)
    net.conductance(drain, source, point.gds)
    net.capacitance(gate, source, max(point.cgg - point.cgd, 0.0))
    net.capacitance(gate, drain, point.cgd)
    net.capacitance(drain, "0", max(point.cdd - point.cgd, 0.0))


def network(sizes, ota, sw, load, phase, closed=True):
    net = Network(["n1", *INNER[sizes.style], "out", "vg", "cs_bot"])
    _ota(net, sizes, ota, closed)
    net.capacitance("out", "0", load)
    net.capacitance("vg", "0", sw.c_vg)
    net.capacitance("cs_bot", "0", sw.c_cs_bot)
    net.capacitance("cs_bot", "vg", sw.cs)
    if phase == "hold":
        net.resistance("out", "cs_bot", sw.r_flip)
        net.conductance("out", "vg", 1e-12)  # the DC path that the loop bench's inductor gives
    elif phase == "track":
        net.resistance("out", "vg", sw.r_reset)
        net.resistance("cs_bot", "0", sw.r_switch)
    else:
        raise ValueError(phase)
    return net


def loop_gain(sizes, ota, sw, load, phase):
    net = network(sizes, ota, sw, load, phase, closed=False)
    return net.transfer({"n1": ota.gm1}, "vg", sign=-1.0)


def open_loop(sizes, ota, load):
    net = Network(["n1", *INNER[sizes.style], "out"])
    _ota(net, sizes, ota, closed=False)
    net.capacitance("out", "0", load)
    return net.transfer({"n1": -ota.gm1}, "out")


def margin_and_crossover(loop):
    """Phase margin in degrees and crossover in Hz; a loop that crosses unity more than once has no margin."""
    crossover = unity_frequency(loop, low_hz=1e1, high_hz=1e11)
    try:
        margin = equations.phase_margin(loop, low_rad_s=1e2, high_rad_s=1e12).margin_deg
    except EquationError:
        margin = 0.0
    return margin, crossover


def settle_time(net, node, start, target, tolerance, span):
    """Time after which a node stays within tolerance of target, from an initial state."""
    times = np.linspace(0, span, 4001)
    error = np.abs(net.trace(start, times, node) - target)
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(times) - 1:
        return math.inf
    return float(times[outside[-1] + 1])


# PEDESTAL

def pedestal(sizes, models, spec, ota, sw, dummy=True, edge=RESET_EDGE, evaluations=PEDESTAL_EVALUATIONS):
    """Held output minus input from the reset switch's charge when it opens, in V.

    A lumped model of the switch: half the channel charge goes to each side
    while the channel conducts between vout and vg, and the overlaps couple the
    gate edge. The dummy (both ends on vg) forms its channel from vg alone on
    the complementary edge. vout is taken as its node capacitance, because the
    edge is far faster than the OTA. The sizing engine sizes the dummy against
    ngspice instead; this model is its first estimate and its hand check.
    """
    vdd, vcm = spec.vdd, spec.vcm
    l = L_SWITCH["nmos"]
    device = models.device(RESET_KIND, l)
    vth = device.lookup("vth", vdd - vcm, 0.01, vcm)
    overdrive = vdd - vcm - vth
    channel_w = device.lookup("cgg_w", vdd - vcm, 0.01, vcm) - device.lookup("cgg_w", 0.0, 0.01, vcm)
    overlap_w = device.lookup("cgd_w", 0.0, 0.01, vcm)
    channel = channel_w * sizes.w_reset           # F, channel charge per volt of overdrive
    overlap = overlap_w * sizes.w_reset
    beta = 1 / (sw.r_reset * overdrive)           # A/V2 in triode
    c_vg = sw.cs + sw.c_vg                        # holds both switches' overlaps
    c_out = spec.load + ota.c2 + ota.cc * ota.c1 / (ota.cc + ota.c1) + overlap
    rate = vdd / edge
    d_channel = channel * sizes.dummy_ratio if dummy else 0.0
    d_overlap = 2 * overlap * sizes.dummy_ratio if dummy else 0.0

    count = 0

    def slope(t, state):
        nonlocal count
        count += 1
        if count > evaluations:
            raise SizingError(f"pedestal: the switch model took more than {evaluations} evaluations and did not finish "
                              f"(edge {edge:g} s)")
        vg, vout = state
        on = t < edge
        gate = vdd - rate * t if on else 0.0
        dummy_gate = rate * t if on else vdd
        drive = max(gate - min(vg, vout) - vth, 0.0)
        current = beta * drive * (vout - vg)
        released = channel * rate if on and drive > 0 else 0.0
        forming = dummy_gate - vg - vth > 0
        formed = d_channel * rate if on and forming else 0.0
        coupled = rate if on else 0.0
        into_vg = -released / 2 - overlap * coupled + current + formed + d_overlap * coupled
        into_out = -released / 2 - overlap * coupled - current
        return [into_vg / (c_vg + (d_channel if forming else 0.0)), into_out / c_out]

    # the edge and the settling after it are integrated apart, so that a fast edge does not set the step of both
    settle = 10 * sw.r_reset * c_vg
    state = [vcm, vcm]
    for start, end in ((0.0, edge), (edge, edge + settle)):
        done = solve_ivp(slope, (start, end), state, max_step=(end - start) / 200, rtol=1e-9, atol=1e-12)
        if not done.success:
            raise SizingError(f"pedestal: the switch model did not integrate ({done.message})")
        state = done.y[:, -1]
    charge = (state[0] - vcm) * (c_vg + d_channel)
    return -charge / sw.cs


def pedestal_by_hand(sizes, models, spec, sw, overlap_swing=None):
    """Half the channel charge and the overlap charge of the gate's swing, over Cs.

    The swing defaults to the part of the edge below the turn-off point (vcm + VTH).
    """
    vdd, vcm = spec.vdd, spec.vcm
    device = models.device(RESET_KIND, L_SWITCH["nmos"])
    vth = device.lookup("vth", vdd - vcm, 0.01, vcm)
    cox = (device.lookup("cgg_w", vdd - vcm, 0.01, vcm) - device.lookup("cgg_w", 0.0, 0.01, vcm)) / L_SWITCH["nmos"]
    overlap = device.lookup("cgd_w", 0.0, 0.01, vcm) * sizes.w_reset
    channel = cox * sizes.w_reset * L_SWITCH["nmos"] * (vdd - vcm - vth)
    swing = vcm + vth if overlap_swing is None else overlap_swing
    return (channel / 2 + overlap * swing) / sw.cs


# START OF TRACK

def track_start(sizes, models, spec, sw, start, vin, rise):
    """Peak gate-to-cs_bot voltage of the input switch when its gate ramps up over rise with cs_bot at start."""
    device = models.device("nmos", L_SWITCH["nmos"])
    top = vin + sw.boost[round(vin, 6)]
    node = sw.cs + sw.c_cs_bot
    tau = sw.r_switch * node
    step = min(rise, tau) / 25
    end = rise + 8 * tau

    def current(t, v):
        gate = top * min(t / rise, 1.0)
        vgs = gate - v
        if vgs <= 0:
            return 0.0
        vds = vin - v
        scale = min(vds / 0.01, 1.0)
        if scale <= 0:
            return 0.0
        return device.lookup("id_w", min(vgs, 3.3), max(vds, 0.01), max(v, 0.0)) * sizes.w_switch * scale / node

    t, v, peak = 0.0, start, 0.0
    while t < end:
        half = v + step / 2 * current(t, v)
        v += step * current(t + step / 2, half)
        t += step
        peak = max(peak, top * min(t / rise, 1.0) - v)
    return peak


# NOISE AND CURRENT

def noise(sizes, models, spec, ota, sw):
    """(sampled share, OTA share, total) in V rms; the OTA share counts its noise frozen in track and held."""
    beta = sw.cs / (sw.cs + sw.c_vg)
    sampled = equations.sampled_noise(sw.cs, sw.c_vg, models.temp)
    amplifier = equations.ota_noise(beta, ota.cc, models.temp, ota.noise_ratio) * (1 + 1 / beta)
    if sizes.style == "buffer":
        amplifier += gate_noise(sizes, models, spec, ota, sw)
    return math.sqrt(sampled), math.sqrt(amplifier), math.sqrt(sampled + amplifier)


NOISE_FREQUENCIES = np.geomspace(1e2, 1e12, 2001)


def gate_noise(sizes, models, spec, ota, sw):
    """Variance on the held output from the channel noise of the replica that sets the buffer's gate, in V^2.

    vcb moves the buffer's source, and Cc passes that to the output above the loop's crossover, so this share does not
    fall with Cc as the pair's does. It is integrated on the small-signal model: at out in hold, and on vg at the end of
    track, frozen there and raised by 1/beta in hold.
    """
    beta = sw.cs / (sw.cs + sw.c_vg)
    kt = equations.BOLTZMANN * equations.kelvin(models.temp)
    s = 2j * math.pi * NOISE_FREQUENCIES
    total = 0.0
    for phase, node, scale in (("hold", "out", 1.0), ("track", "vg", 1 / beta**2)):
        net = network(sizes, ota, sw, spec.load, phase)
        for name, drain, _, source in BUFFER_DEVICES[2:]:
            injected = {end: sign for end, sign in ((drain, 1.0), (source, -1.0)) if end != "0"}
            gain = np.abs(net.voltage(s, injected, node)) ** 2
            density = 4 * kt * NOISE_GAMMA * ota.devices[name].gm
            total += scale * density * float(np.trapezoid(gain, NOISE_FREQUENCIES))
    return total


# the devices that draw from vdd, beside the ibias source: the pbias diode, the tail, the second stage's load and each
# style's own sources
SUPPLIED = ("mb", "m7", "m6", "mr3", "mcp", "mcr3")


def supply_current(sizes, models, spec, sw, ota):
    """(static, switching) current into vdd and ibias; clock_gen's own logic is not counted.

    Each source carries its modelled current at its own VDS, which lies a few percent above the unit's 10 uA.
    """
    static = spec.ibias + KEEPER_CURRENT + sum(ota.devices[name].current for name in SUPPLIED if name in ota.devices)
    n, p = L_SWITCH["nmos"], L_SWITCH["pmos"]
    gates = sum(triode(models, RESET_KIND, n, w, spec.vdd - spec.vcm, spec.vcm)[1] for w in (sizes.w_reset, sizes.w_dummy))
    gates += triode(models, "nmos", n, sizes.w_flip_n, spec.vdd - spec.vcm, spec.vcm)[1]
    gates += triode(models, "pmos", p, sizes.w_flip_p, spec.vcm, spec.vdd - spec.vcm)[1]
    boost = sw.boost[round(spec.vcm, 6)]
    switching = spec.clock * (spec.vdd * gates + sw.c_gate * boost)
    return static, switching


# ONE CORNER

def evaluate(sizes, models, spec, full=True):
    """Every predicted figure of a design at one corner."""
    ota = ota_point(sizes, models, spec)
    sw = switches(sizes, models, spec, ota)
    hold = loop_gain(sizes, ota, sw, spec.load, "hold")
    track = loop_gain(sizes, ota, sw, spec.load, "track")
    pm_hold, fc_hold = margin_and_crossover(hold)
    pm_track, fc_track = margin_and_crossover(track)
    figures = {
        "gain_db": ota.gain_db, "pm_hold_deg": pm_hold, "pm_track_deg": pm_track,
        "crossover_hold_mhz": fc_hold / 1e6, "crossover_track_mhz": fc_track / 1e6,
        "reset_pole_ratio": 1 / (2 * math.pi * sw.r_reset * (sw.cs + sw.c_vg)) / fc_track,
        "flip_pole_ratio": 1 / (2 * math.pi * sw.r_flip_worst * (sw.c_cs_bot + sw.cs * sw.c_vg / (sw.cs + sw.c_vg)))
        / fc_hold,
        "headroom_v": ota.headroom,
    }
    if sizes.style == "rz":
        figures["rz_gm2"] = ota.rz * ota.gm5
        figures["rz_gate_v"] = ota.v_rz_gate
    else:
        figures["buffer_ratio"] = ota.gm_buffer / (2 * math.pi * fc_track * ota.cc)
        figures.update(vcb_v=ota.v_cb, ncb_v=ota.v_ncb, na_v=ota.v_na, buffer_headroom_v=ota.buffer_headroom)
    if not full:
        return figures, ota, sw
    figures["gbw_mhz"] = unity_frequency(open_loop(sizes, ota, spec.load)) / 1e6
    figures.update(settling(sizes, spec, ota, sw, fc_hold, fc_track))
    figures["pedestal_mv"] = 1e3 * pedestal(sizes, models, spec, ota, sw)
    figures["pedestal_alone_mv"] = 1e3 * pedestal(sizes, models, spec, ota, sw, dummy=False)
    figures["peak_vgd_v"] = track_start(sizes, models, spec, sw, WAKE_STEP_START, spec.vin_max, sizes.rise)
    figures["peak_vgd_steady_v"] = track_start(sizes, models, spec, sw, spec.vin_min, spec.vin_max, sizes.rise)
    pairs = stress(sizes, models, spec, sw)
    figures["stress_v"] = max(pairs.values())
    figures["protection_vds_v"] = pairs["protection_vds"]
    figures.update(switch_figures(sizes, models, spec, sw))
    figures["boost_v"] = sw.boost[round(spec.vin_max, 6)]
    sampled, amplifier, total = noise(sizes, models, spec, ota, sw)
    figures.update(noise_sampled_uv=1e6 * sampled, noise_ota_uv=1e6 * amplifier, noise_uv=1e6 * total)
    static, switching = supply_current(sizes, models, spec, sw, ota)
    figures.update(current_static_ua=1e6 * static, current_ua=1e6 * (static + switching))
    return figures, ota, sw


def switch_figures(sizes, models, spec, sw):
    """The input switch's HD2 below the tone in dB, and the full-scale tracking error at the end of track."""
    left = track_time(spec) - sizes.rise
    if left <= 0:
        raise SizingError(f"at {models.name}: the {track_time(spec) * 1e9:.2f} ns track phase ends before the "
                          f"{sizes.rise * 1e9:.2f} ns gate rise, short by {-left * 1e9:.2f} ns")
    ron = {v: triode(models, "nmos", L_SWITCH["nmos"], sizes.w_switch, vgs, v)[0] for v, vgs in sw.boost.items()}
    span = ron[round(spec.vin_max, 6)] - ron[round(spec.vin_min, 6)]
    return {"switch_hd2_db": -equations.db(equations.rc_second_harmonic(span, sw.cs, tone_hz=spec.tone)),
            "track_error": equations.track_error(max(ron.values()), sw.cs + sw.c_cs_bot, left)}


def track_time(spec):
    return spec.period / 2 - 2 * CLOCK_GAP


def settling(sizes, spec, ota, sw, fc_hold, fc_track):
    """Hold settling of the largest step, and the residual left on vg at the end of track."""
    step = spec.swing / 2
    tolerance = TRACK_ERROR * spec.swing
    c_hold = spec.load + ota.c2 + sw.c_cs_bot + sw.cs * sw.c_vg / (sw.cs + sw.c_vg)
    rising, falling = equations.slew_rates(sizes.second, sizes.tail, ota.cc, c_hold)
    slew = min(rising, falling)
    wc = 2 * math.pi * fc_hold
    knee = min(step, slew / wc)
    t_slew = (step - knee) / slew
    hold = network(sizes, ota, sw, spec.load, "hold")
    t_linear = settle_time(hold, "out", {"cs_bot": knee}, knee, tolerance, 400e-9)

    c_track = spec.load + ota.c2 + sw.cs + sw.c_vg
    rising, falling = equations.slew_rates(sizes.second, sizes.tail, ota.cc, c_track)
    slew_track = min(rising, falling)
    knee_track = min(step, slew_track / (2 * math.pi * fc_track))
    t_slew_track = (step - knee_track) / slew_track
    track = network(sizes, ota, sw, spec.load, "track")
    remaining = track_time(spec) - t_slew_track
    if remaining <= 0:
        residual = step - slew_track * track_time(spec)
    else:
        residual = abs(track.trace({"out": knee_track}, [remaining], "vg")[0])
    return {"settling_ns": 1e9 * (CLOCK_GAP + t_slew + t_linear), "slew_v_per_us": slew / 1e6,
            "residual_uv": 1e6 * residual}


# SIZING STEPS

@dataclass
class Step:
    name: str
    corner: str
    binding: str
    chosen: dict = field(default_factory=dict)


def density_for_gm_id(models, kind, l, gm_id, vds, vsb=0.0):
    """ID/W at which a device has the given gm/ID, on the side of the peak towards strong inversion."""
    device = models.device(kind, l)
    grid = device.table.axes["vgs"]
    values = []
    for vgs in grid[1:]:
        try:
            values.append((vgs, device.lookup("gm_id", vgs, vds, vsb)))
        except tables.TableError:
            continue
    peak = max(range(len(values)), key=lambda index: values[index][1])
    if values[peak][1] < gm_id:
        raise SizingError(f"{kind} at l = {l:g} um reaches gm/ID {values[peak][1]:.1f} /V at most at "
                          f"{models.name}, below the {gm_id:.1f} /V needed")
    for (low, above), (high, below) in zip(values[peak:], values[peak + 1:]):
        if above >= gm_id >= below:
            vgs = low + (high - low) * (above - gm_id) / (above - below)
            for _ in range(30):
                value = device.lookup("gm_id", vgs, vds, vsb)
                slope = (device.lookup("gm_id", vgs + 1e-4, vds, vsb) - value) / 1e-4
                if slope >= 0 or abs(value - gm_id) < 1e-6:
                    break
                vgs = min(max(vgs - (value - gm_id) / slope, low), high)
            return device.lookup("id_w", vgs, vds, vsb)
    raise SizingError(f"{kind} at l = {l:g} um does not fall to gm/ID {gm_id:.1f} /V within the table at {models.name}")


def _pick(values, lower=None, upper=None):
    return worst(values, lower=lower, upper=upper).corner


def noise_step(sizes, spec, models):
    """Cs and the lower bound on Cc from the split of the noise budget that costs the least capacitance."""
    limit = spec.row("sampled_noise").max
    budget = (NOISE_SHARE_OF_LIMIT * limit) ** 2
    state = {}
    for name, model in models.items():
        ota = ota_point(sizes, model, spec)
        state[name] = ota, switches(sizes, model, spec, ota)
    corner = _pick({name: noise(sizes, models[name], spec, *state[name])[2] for name in models}, upper=limit)
    model = models[corner]
    ota, sw = state[corner]
    c_vg, ratio = sw.c_vg, ota.noise_ratio
    kt = equations.BOLTZMANN * equations.kelvin(model.temp)

    def capacitors(split):
        share = split * budget
        cs = (kt + math.sqrt(kt * kt + 4 * share * kt * c_vg)) / (2 * share)
        beta = cs / (cs + c_vg)
        return cs, 2 * kt * (2 / 3) * (1 + ratio) * (1 + 1 / beta) / (beta * (1 - split) * budget)

    found = minimize_scalar(lambda split: capacitors(split)[0] + 2 * capacitors(split)[1], bounds=(0.02, 0.98),
                            method="bounded", options={"xatol": 1e-6})
    split = float(found.x)
    cs, cc = (value / model.cap for value in capacitors(split))
    return Step("noise budget", corner, f"sampled_noise at {NOISE_SHARE_OF_LIMIT:.0%} of {limit * 1e6:g} uV",
                {"sampled_share": round(float(split), 2), "cs_pf": cs * 1e12, "cc_min_pf": cc * 1e12}), cs, cc


def settling_step(sizes, spec, models):
    """Slew rate and hold-loop crossover that meet the settling row at the least current, at its worst corner."""
    limit = spec.row("settling").max
    ota_by_corner = {name: ota_point(sizes, model, spec) for name, model in models.items()}
    sw_by_corner = {name: switches(sizes, model, spec, ota_by_corner[name]) for name, model in models.items()}
    budget = SETTLING_SHARE_OF_LIMIT * limit - CLOCK_GAP
    trial = {}
    for name in models:
        with at_corner(name):
            trial[name] = settling(sizes, spec, ota_by_corner[name], sw_by_corner[name],
                                   *crossovers(sizes, spec, ota_by_corner[name], sw_by_corner[name]))["settling_ns"] * 1e-9
    trial = {name: value if math.isfinite(value) else 1.0 for name, value in trial.items()}
    corner = _pick(trial, upper=limit)
    ota, sw = ota_by_corner[corner], sw_by_corner[corner]
    step = spec.swing / 2
    tolerance = TRACK_ERROR * spec.swing / step
    beta = sw.cs / (sw.cs + sw.c_vg)
    c_hold = spec.load + ota.c2 + sw.c_cs_bot + sw.cs * sw.c_vg / (sw.cs + sw.c_vg)
    c_track = spec.load + ota.c2 + sw.cs + sw.c_vg
    best, fastest = None, math.inf
    for wc in 2 * math.pi * np.geomspace(5e6, 300e6, 120):
        p2 = equations.p2_for_margin(wu_rad_s=wc, margin_deg=PHASE_MARGIN_TARGET).p2_rad_s

        def total(slew):
            return sum(equations.settling(step, slew, tolerance, wu_rad_s=wc, p2_rad_s=p2))

        fastest = min(fastest, total(1e10))
        if total(1e10) > budget:
            continue
        low, high = 1e5, 1e10
        for _ in range(60):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if total(middle) > budget else (low, middle)
        slew = high
        gm1 = wc * ota.cc / beta
        tail = max(slew * ota.cc, 2 * gm1 / PAIR_GM_ID[1])
        # with Cc and Rz the track loop's second pole, about four times its crossover, costs more than slewing does
        margin_current = 4 * wc / beta * (c_track + ota.c2) / MIRROR_GM_ID if sizes.style == "rz" else 0.0
        second = max(slew * (ota.cc + c_hold), step / (0.5 * track_time(spec)) * (ota.cc + c_track), margin_current)
        if best is None or tail + second < best[0]:
            best = (tail + second, wc, slew, gm1, tail, second)
    if best is None:
        raise SizingError(f"at {corner}: no crossover up to 300 MHz settles within {budget * 1e9:.1f} ns "
                          f"({SETTLING_SHARE_OF_LIMIT:.0%} of the {limit * 1e9:g} ns limit less the clock gap); the "
                          f"fastest takes {fastest * 1e9:.1f} ns, over by {(fastest - budget) * 1e9:.1f} ns")
    _, wc, slew, gm1, tail, second = best
    return Step("slew and linear settling", corner, f"settling at {SETTLING_SHARE_OF_LIMIT:.0%} of {limit * 1e9:g} ns",
                {"crossover_mhz": wc / 2 / math.pi / 1e6, "slew_v_per_us": slew / 1e6, "gm1_ms": gm1 * 1e3,
                 "tail_ua": tail * 1e6, "second_ua": second * 1e6}), gm1, tail, second


def crossovers(sizes, spec, ota, sw):
    fc_hold = unity_frequency(loop_gain(sizes, ota, sw, spec.load, "hold"), low_hz=1e1)
    fc_track = unity_frequency(loop_gain(sizes, ota, sw, spec.load, "track"), low_hz=1e1)
    return fc_hold, fc_track


def pair_step(sizes, spec, models, gm1):
    """Input pair width for gm1 at the corner where the pair's gm is least."""
    values = {}
    for name, model in models.items():
        values[name] = ota_point(sizes, model, spec).gm1
    corner = _pick(values, lower=gm1)
    model = models[corner]
    ota = ota_point(sizes, model, spec)
    # above the pair's gm/ID range the tail current grows instead; the tail keeps an even count of units
    count = even(max(sizes.n_tail, math.ceil(2 * gm1 / PAIR_GM_ID[1] / UNIT_CURRENT - 1e-9)))
    half = count * UNIT_CURRENT / 2
    gm_id = max(gm1 / half, PAIR_GM_ID[0])
    density = density_for_gm_id(model, "pmos", L_PAIR, gm_id, max(ota.v_tail - ota.v_n1, 0.1))
    # a whole pair of fingers on each side, for the common-centroid rows
    w = whole(half / density, step=2)
    return Step("input pair", corner, f"gm1 = {gm1 * 1e3:.3f} mS at {corner}",
                {"gm_id": gm_id, "w_exact_um": half / density, "w_um": w, "tail_ua": 2 * half * 1e6}), w, count


def even(count):
    return count + count % 2


def mirror_fingers(sizes, spec, models):
    """m3 and m4 in whole fingers near MIRROR_GM_ID at tt, and the second stage raised to a whole number of them.

    m5 is drawn from the same finger at the same current, so its vgs equals that of m3, and the Rz replica's diode
    copies one of its fingers.
    """
    model = models["tt"] if "tt" in models else next(iter(models.values()))
    density = density_for_gm_id(model, "nmos", sizes.l_mirror, MIRROR_GM_ID, 1.0)
    per_side = max(1, round(sizes.tail / 2 / density / FINGER))
    count = sizes.n_second
    while (2 * per_side * count) % sizes.n_tail:
        count += 1
    # the replica carries one finger's current in whole PMOS units where it can
    replica = max(1, round(sizes.tail / 2 / per_side / UNIT_CURRENT))
    return replace(sizes, n_mirror=per_side, n_second=count, n_replica=replica)


def replica_step(sizes, spec, models, rz_device="nmos"):
    """The Rz replica: its gate at most RZ_GATE_MAX at every corner, and Rz*gm2 centred in its window over them."""
    if rz_device != "nmos":
        refuse_rz(rz_device, spec, models)
    target = RZ_GATE_MAX - 0.1
    top = 1
    while True:
        trial = replace(sizes, n_top=top, n_rz=1)
        gates = {name: ota_point(trial, model, spec).v_rz_gate for name, model in models.items()}
        corner = _pick(gates, upper=target)
        if gates[corner] <= target:
            break
        if top >= 20:
            raise SizingError(f"Rz: the replica gate stays at {gates[corner]:.2f} V at {corner} with {top} top fingers, "
                              f"{gates[corner] - target:.2f} V above {target:g} V")
        top += 1
    products = {name: (lambda ota: ota.rz * ota.gm5)(ota_point(trial, model, spec)) for name, model in models.items()}
    centre = math.sqrt(RZ_WINDOW[0] * RZ_WINDOW[1])
    # Rz goes with 1/W, so each product falls with the finger count
    n_rz = max(1, round(math.sqrt(max(products.values()) * min(products.values())) / centre))
    spread = max(products.values()) / min(products.values())
    if spread > RZ_WINDOW[1] / RZ_WINDOW[0]:
        raise SizingError(f"Rz: Rz*gm2 spreads {spread:.2f} times over the corners, more than the window's "
                          f"{RZ_WINDOW[1] / RZ_WINDOW[0]:.2f}")
    return Step("Rz and its replica", corner, f"Rz gate at most {target:g} V at {corner}",
                {"replica_ua": sizes.replica_current * 1e6, "n_top": top, "n_rz": n_rz, "rz_gm2_spread": spread,
                 "rz_gate_v": gates[corner]}), top, n_rz


def refuse_rz(kind, spec, models):
    """Refuse an Rz device that cannot conduct at the first-stage output (design review finding 7)."""
    for name, model in models.items():
        ota = ota_point(Sizes(), model, spec)
        if kind == "pmos":
            # best case for a PMOS: gate at vss, n-well at vdd
            vsg = ota.v_n1
            vth = abs(model.device("pmos", L_RZ).lookup("vth", 1.0, 0.01, spec.vdd - ota.v_n1))
            if vsg - vth < 0.2:
                raise SizingError(f"Rz: a PMOS at the first-stage output ({ota.v_n1:.2f} V at {name}) has VSG "
                                  f"{vsg:.2f} V against |VTH| {vth:.2f} V, so it cannot be held in triode "
                                  "(design review finding 7); Rz must be an sg13_hv_nmos")
        else:
            raise SizingError(f"Rz: unknown device {kind!r}; Rz is an sg13_hv_nmos")
    raise SizingError("Rz: a PMOS is refused; Rz is an sg13_hv_nmos")


def _conducting(ratio, corner, switch, wanted, loop):
    """Refuse a pole ratio that no width can scale, such as that of a switch that does not conduct."""
    if not ratio > 0 or not math.isfinite(ratio):
        raise SizingError(f"at {corner}: the {switch} pole is {ratio:g} times the {loop} crossover, so no width "
                          f"brings it to {wanted:g} times; short by {wanted:g} times")


def reset_step(sizes, spec, models, points):
    """Reset switch width: its pole at least RESET_POLE_RATIO times the track-loop crossover at every corner."""
    ratios = {name: figures["reset_pole_ratio"] for name, figures in points.items()}
    corner = _pick(ratios, lower=RESET_POLE_DESIGN)
    _conducting(ratios[corner], corner, "reset", RESET_POLE_DESIGN, "track")
    w = whole(sizes.w_reset * RESET_POLE_DESIGN / ratios[corner], RESET_FINGER)
    return Step("reset switch", corner, f"reset pole {RESET_POLE_DESIGN:g} times the track crossover",
                {"w_um": w}), w


def flip_step(sizes, spec, models, points):
    ratios = {name: figures["flip_pole_ratio"] for name, figures in points.items()}
    corner = _pick(ratios, lower=FLIP_POLE_RATIO)
    _conducting(ratios[corner], corner, "flip", FLIP_POLE_RATIO, "hold")
    w = whole(sizes.w_flip_n * FLIP_POLE_RATIO / ratios[corner])
    return Step("flip transmission gate", corner, f"flip pole {FLIP_POLE_RATIO:g} times the hold crossover",
                {"w_n_um": w, "w_p_um": 2 * w}), w


def boost_step(sizes, spec, models):
    """Cb: the largest boost that keeps every judged pair at or below STRESS_TARGET at every corner."""
    allowed, needed = {}, {}
    for name, model in models.items():
        ota = ota_point(sizes, model, spec)
        sw = switches(sizes, model, spec, ota)
        vgs = sw.boost[round(spec.vin_max, 6)]
        for _ in range(30):
            x = protection_node(model, spec.vin_max + vgs)
            bound = min(STRESS_TARGET + x - spec.vin_max, STRESS_TARGET, STRESS_TARGET + CHARGE_RAIL - spec.vin_max) \
                - 0.01
            if abs(bound - vgs) < 1e-6:
                break
            vgs = bound
        gate = gate_capacitance(sizes, model, bound, spec.vin_max)
        if bound >= CHARGE_RAIL:
            raise SizingError(f"at {name}: the {bound:.3f} V boost that the {STRESS_TARGET:g} V "
                              f"stress target allows at vin = {spec.vin_max:g} V needs more than the {CHARGE_RAIL:g} V "
                              f"charge rail, by {bound - CHARGE_RAIL:.3f} V")
        allowed[name] = bound
        needed[name] = equations.cb_for_vgs(bound, CHARGE_RAIL, gate) / model.cap
    corner = min(needed, key=needed.get)
    model = models[corner]
    vth = model.device("nmos", L_SWITCH["nmos"]).lookup("vth", allowed[corner], 0.01, spec.vin_max)
    if allowed[corner] - vth < 0.5:
        raise SizingError(f"terminal_voltage: the boost allowed at {corner} ({allowed[corner]:.2f} V) leaves the switch "
                          f"{allowed[corner] - vth:.2f} V of overdrive at {spec.vin_max:g} V, below 0.5 V")
    return Step("bootstrap capacitor", corner, f"protection VDS at most {STRESS_TARGET:g} V at {corner}",
                {"cb_pf": needed[corner] * 1e12, "boost_v": allowed[corner]}), needed[corner], allowed[corner]


def switch_step(sizes, spec, models, points):
    """Input switch width from the switch's HD2 and the tracking error, at their worst corners."""
    limit = spec.row("sfdr").min + SFDR_MARGIN_DB
    hd2 = {name: figures["switch_hd2_db"] for name, figures in points.items()}
    corner = _pick(hd2, lower=limit)
    w = sizes.w_switch * 10 ** ((limit - hd2[corner]) / 20)
    errors = {name: figures["track_error"] for name, figures in points.items()}
    tracking = _pick(errors, upper=TRACK_ERROR)
    # the error is exp(-t/(Ron*C)) and Ron goes with 1/W
    w_track = sizes.w_switch * math.log(TRACK_ERROR) / math.log(errors[tracking]) if errors[tracking] > 0 else 0.0
    binding = f"switch HD2 {limit:g} dB below the tone at {corner}"
    if w_track > w:
        w, corner, binding = w_track, tracking, f"tracking error {TRACK_ERROR:g} at {tracking}"
    return Step("input switch", corner, binding, {"w_exact_um": w, "w_um": whole(w)}), whole(w)


def rise_step(sizes, spec, models):
    """The boosted gate's rise: at least 2*Ron*Cs, and slow enough that the wake-up step keeps VGD at STRESS_TARGET."""
    state = {}
    for name, model in models.items():
        state[name] = switches(sizes, model, spec, ota_point(sizes, model, spec))
    least = {name: 2 * sw.r_switch * sw.cs for name, sw in state.items()}
    corner = max(least, key=least.get)
    rise, binding = least[corner], "2*Ron*Cs"

    def peaks(value, names):
        return {name: track_start(sizes, models[name], spec, state[name], WAKE_STEP_START, spec.vin_max, value)
                for name in names}

    # aimed 20 mV inside the target, because the last pass still moves the switch's sizes a little
    target = STRESS_TARGET - 0.02
    for _ in range(4):
        found = peaks(rise, models)
        worst_corner = _pick(found, upper=target)
        if found[worst_corner] <= target:
            break
        low, high = rise, rise
        while (peak := peaks(high, [worst_corner])[worst_corner]) > target:
            if high * 2 > spec.period / 4:
                raise SizingError(f"at {worst_corner}: the switch's peak VGD on the wake-up step is {peak:.3f} V with "
                                  f"a {high * 1e9:.2f} ns gate rise, the slowest a quarter period allows; "
                                  f"{peak - target:.3f} V above {target:g} V")
            low, high = high, high * 2
        while high / low > 1.02:
            middle = math.sqrt(low * high)
            low, high = (middle, high) if peaks(middle, [worst_corner])[worst_corner] > target else (low, middle)
        rise, corner = high, worst_corner
        binding = f"peak VGD {STRESS_TARGET:g} V on the {spec.vin_max - WAKE_STEP_START:g} V wake-up step"
    return Step("gate rise", corner, binding, {"rise_ns": rise * 1e9}), rise


def margin_step(sizes, spec, models):
    """Second-stage current for PHASE_MARGIN_TARGET in hold and in track at every corner."""
    limit = spec.row("active_current").max

    def margins(trial, names):
        found = {}
        for name in names:
            figures, _, _ = evaluate(trial, models[name], spec, full=False)
            found[name] = min(figures["pm_hold_deg"], figures["pm_track_deg"])
        return found

    def with_second(count):
        # m5 keeps its current density, so gm2 and Rz's finger count go with the current
        trial = mirror_fingers(replace(sizes, n_second=count), spec, models)
        return replace(trial, n_rz=max(1, round(sizes.n_rz * trial.n_second / sizes.n_second)))

    names = list(models)
    found = margins(sizes, names)
    corner = _pick(found, lower=PHASE_MARGIN_TARGET)
    ceiling = int((limit - sizes.tail) / UNIT_CURRENT)
    low = sizes.n_second
    for _ in range(4):
        if margins(with_second(low), [corner])[corner] >= PHASE_MARGIN_TARGET:
            break
        high = low
        while margins(with_second(high), [corner])[corner] < PHASE_MARGIN_TARGET:
            if high >= ceiling:
                best = margins(with_second(ceiling), [corner])[corner]
                raise SizingError(f"phase_margin: {best:.2f} deg at {corner} with the second stage at "
                                  f"{ceiling * UNIT_CURRENT * 1e6:.0f} uA, the most the active_current row leaves; "
                                  f"{PHASE_MARGIN_TARGET - best:.2f} deg short of {PHASE_MARGIN_TARGET:g} deg")
            high = min(ceiling, high * 2)
        while high - low > 1:
            middle = (low + high) // 2
            if margins(with_second(middle), [corner])[corner] >= PHASE_MARGIN_TARGET:
                high = middle
            else:
                low = middle
        low = high
        found = margins(with_second(low), names)
        corner = _pick(found, lower=PHASE_MARGIN_TARGET)
        if found[corner] >= PHASE_MARGIN_TARGET:
            break
    chosen = with_second(low)
    return Step("second pole", corner, f"phase margin {PHASE_MARGIN_TARGET:g} deg in hold and track at {corner}",
                {"second_ua": chosen.second * 1e6, "least_margin_deg": min(found.values())}), chosen


def lumped_pedestals(spec, models):
    """The pedestal at every corner from the lumped switch model, for a design with no netlist to simulate."""
    def pedestals(sizes):
        found = {}
        for name, model in models.items():
            ota = ota_point(sizes, model, spec)
            found[name] = pedestal(sizes, model, spec, ota, switches(sizes, model, spec, ota), dummy=sizes.w_dummy > 0)
        return found
    return pedestals


def dummy_step(sizes, spec, pedestals):
    """Dummy fingers for the least pedestal over the corners.

    pedestals(sizes) gives the pedestal in V at every corner. It is taken with no dummy, with a one-finger dummy and
    with a dummy as wide as the reset switch. Each finger past the first adds the same charge, so counts in between
    lie on the straight line through the last two. The first finger also brings the charge of the instance's own ends
    (about a quarter of a finger's in the kit's model), so the line is not drawn through the run without a dummy.
    """
    fingers = round(sizes.w_reset / RESET_FINGER)
    if fingers < 2:
        raise SizingError(f"the reset switch has {fingers} finger, and the dummy needs at least two to choose from")
    alone = pedestals(replace(sizes, w_dummy=0.0))
    one = pedestals(replace(sizes, w_dummy=RESET_FINGER))
    full = pedestals(replace(sizes, w_dummy=fingers * RESET_FINGER))
    if not sorted(alone) == sorted(one) == sorted(full):
        raise SizingError("the runs with and without the dummy cover different corners")
    per_finger = {name: (full[name] - one[name]) / (fingers - 1) for name in alone}

    def predicted(count):
        if count == 0:
            return dict(alone)
        return {name: one[name] + per_finger[name] * (count - 1) for name in alone}

    def margin(count):
        return worst(predicted(count), lower=-PEDESTAL_LIMIT, upper=PEDESTAL_LIMIT).margin

    count = max(range(fingers + 1), key=lambda number: (margin(number), -number))
    found = predicted(count)
    corner = _pick(found, lower=-PEDESTAL_LIMIT, upper=PEDESTAL_LIMIT)
    return Step("pedestal dummy", corner, f"least pedestal over the corners, at most {PEDESTAL_LIMIT * 1e3:g} mV",
                {"dummy_fingers": count, "reset_fingers": fingers, "pedestal_mv": found[corner] * 1e3,
                 "alone_mv": alone[corner] * 1e3}), count * RESET_FINGER, found, alone


def buffer_step(sizes, spec, models, points, iteration):
    """The current buffer: its current, its replica's fingers, mcr1's length and the bypass on its gate.

    The current gives the buffer a gm BUFFER_GM_RATIO times the Cc admittance at the track crossover. The replica diode
    has the whole fingers that carry one unit at BUFFER_GM_ID at tt, and the buffer n_buffer times as many. mcr1 takes
    the table length that leaves the most headroom under the sink and the buffer at their worst corner. The bypass
    brings the replica's noise on the held output to GATE_NOISE_SHARE of the sampled_noise row at its worst corner.
    """
    ratios = {name: figures["buffer_ratio"] for name, figures in points.items()}
    corner = _pick(ratios, lower=BUFFER_GM_RATIO)
    count = max(1, math.ceil(sizes.n_buffer * BUFFER_GM_RATIO / ratios[corner]))
    count = _count(count * UNIT_CURRENT, sizes.n_buffer, iteration)
    model = models["tt"] if "tt" in models else models[corner]
    ota = ota_point(sizes, model, spec)
    density = density_for_gm_id(model, "nmos", sizes.l_mirror, BUFFER_GM_ID, ota.v_n1 - ota.v_na, ota.v_na)
    fingers = max(1, round(UNIT_CURRENT / density / FINGER))
    sizes = replace(sizes, n_buffer=count, n_buffer_replica=fingers)

    # n1 sits at m5's VGS whatever mcr1's length, so each length needs only the buffer's node
    headroom = {}
    n1 = {name: ota_point(sizes, model, spec).v_n1 for name, model in models.items()}
    diodes = {name: ota_point(sizes, model, spec).devices["mbn1"] for name, model in models.items()}
    for length in models[corner].nmos.axes["l"]:
        trial = replace(sizes, l_buffer_bias=float(length))
        try:
            found = []
            for name, model in models.items():
                buffer, sink, _, v_na = buffer_node(trial, model, spec, n1[name], diodes[name])
                found.append(_headroom(n1[name], v_na, buffer, sink))
        except FAILURES:
            continue
        headroom[trial.l_buffer_bias] = min(found)
    if not headroom:
        raise SizingError("the buffer's replica has no solution at every corner with mcr1 at any table length")
    length = max(headroom, key=headroom.get)
    sizes = replace(sizes, l_buffer_bias=length)

    # the variance goes with about 1/ccb once the gate's pole lies below the crossover
    target = GATE_NOISE_SHARE * spec.row("sampled_noise").max
    for _ in range(8):
        found = {}
        for name, model in models.items():
            ota = ota_point(sizes, model, spec)
            found[name] = math.sqrt(gate_noise(sizes, model, spec, ota, switches(sizes, model, spec, ota)))
        worst_noise = max(found.values())
        if abs(worst_noise / target - 1) < 0.02:
            break
        sizes = replace(sizes, ccb=cap_value(cap_side(sizes.ccb * (worst_noise / target) ** 2)))
    return Step("current buffer", corner, f"buffer gm {BUFFER_GM_RATIO:g} times the Cc admittance at {corner}",
                {"buffer_ua": sizes.buffer_current * 1e6, "replica_fingers": fingers, "l_bias_um": length,
                 "headroom_v": headroom[length], "bypass_pf": sizes.ccb * 1e12,
                 "gate_noise_uv": worst_noise * 1e6}), sizes


# THE ENGINE

@dataclass
class Result:
    spec: object
    sizes: Sizes
    steps: list
    figures: dict          # corner to predicted figures
    iterations: int
    simulated: dict = field(default_factory=dict)   # corner to the ngspice operating point of miller_ota
    pedestal_source: str = "lumped model"


# the constraint that each step sizes for, as its refusals name it
CONSTRAINTS = {
    "noise budget": f"sampled_noise at {NOISE_SHARE_OF_LIMIT:.0%} of its row",
    "slew and linear settling": f"settling at {SETTLING_SHARE_OF_LIMIT:.0%} of its row",
    "input pair": f"gm1 with gm/ID from {PAIR_GM_ID[0]:g} to {PAIR_GM_ID[1]:g}",
    "mirror fingers": f"m3 and m4 in whole fingers near gm/ID {MIRROR_GM_ID:g}",
    "Rz and its replica": f"Rz gate at most {RZ_GATE_MAX - 0.1:g} V and Rz*gm2 within {RZ_WINDOW[0]:g} to {RZ_WINDOW[1]:g}",
    "reset switch": f"reset pole {RESET_POLE_DESIGN:g} times the track crossover",
    "flip transmission gate": f"flip pole {FLIP_POLE_RATIO:g} times the hold crossover",
    "current buffer": f"buffer gm {BUFFER_GM_RATIO:g} times the Cc admittance, and the replica's noise at most "
                      f"{GATE_NOISE_SHARE:.0%} of the sampled_noise row",
    "bootstrap capacitor": f"every judged pair of the boosted path at most {STRESS_TARGET:g} V",
    "input switch": f"switch HD2 {SFDR_MARGIN_DB:g} dB below the sfdr row and tracking error {TRACK_ERROR:g}",
    "gate rise": f"peak VGD at most {STRESS_TARGET:g} V on the wake-up step",
    "second pole": f"phase margin {PHASE_MARGIN_TARGET:g} deg in hold and track",
    "predictions": "every figure at every corner",
    "operating point": "miller_ota in ngspice beside the engine's figures",
    "pedestal dummy": f"pedestal at most {PEDESTAL_LIMIT * 1e3:g} mV at every corner",
}


def _step(name):
    return refusing(name, CONSTRAINTS[name])


SETTLED = ("cs", "cc", "cb", "w_pair", "n_mirror", "n_tail", "n_second", "n_rz", "n_top", "w_reset", "w_flip_n",
           "w_switch", "rise", "n_buffer")

# widths that move in whole fingers, and the finger of each
QUANTA = {"w_pair": 2 * FINGER, "w_reset": RESET_FINGER, "w_flip_n": FINGER, "w_switch": FINGER}


def size(spec, models, style="rz", rz_device="nmos", iterations=30, simulation=None):
    """Size one compensation style at the worst corners, and predict its figures at every corner.

    simulation, when given, runs the ngspice steps: the operating point of miller_ota against the engine's own
    figures, and the reset edge that sizes the pedestal dummy (quiet_sampler.simulated).
    """
    if style not in STYLES:
        raise SizingError(f"unknown compensation style {style!r}; the engine sizes {', '.join(STYLES)}")
    if rz_device != "nmos":
        refuse_rz(rz_device, spec, models)
    if not models:
        raise SizingError("no corner has tables")
    floor = spec.row("dc_gain").min + GAIN_MARGIN_DB
    try:
        # the buffer's current source loads the first stage, so with that style it is lengthened first
        lengths = [Sizes(style=style, l_mirror=length) for length in MIRROR_LENGTHS]
        if style == "buffer":
            lengths = [Sizes(style=style, l_buffer_source=length) for length in BUFFER_SOURCE_LENGTHS] + lengths[1:]
        for start in lengths:
            result = _size(spec, models, start, iterations)
            if min(figures["gain_db"] for figures in result.figures.values()) < floor:
                continue
            if simulation is None:
                break
            with _step("operating point"):
                result.simulated = simulation.operating_points(result, models)
            if min(found.gain_db for found in result.simulated.values()) >= floor:
                break
        with _step("pedestal dummy"):
            pedestals = simulation.pedestals(spec, models) if simulation else lumped_pedestals(spec, models)
            step, w_dummy, predicted, alone = dummy_step(result.sizes, spec, pedestals)
        result.sizes = replace(result.sizes, w_dummy=w_dummy)
        result.steps.insert(-1, step)
        with _step("predictions"):
            result.figures = {name: evaluate(result.sizes, model, spec)[0] for name, model in models.items()}
        for name, figures in result.figures.items():
            figures.update(pedestal_mv=1e3 * predicted[name], pedestal_alone_mv=1e3 * alone[name])
        if simulation:
            result.pedestal_source = "ngspice runs of the reset edge"
    except SizingError as error:
        raise SizingError(f"{style} style: {error}") from None
    try:
        check(result)
    except SizingError as error:
        raise Missed(f"{style} style: {error}", result) from None
    return result


def _count(current, before, iteration):
    """Unit fingers for a current; after the first pass a count moves to the geometric mean, rounded up."""
    count = max(2, math.ceil(current / UNIT_CURRENT - 1e-9))
    return count if iteration == 1 else math.ceil(math.sqrt(count * before) - 1e-9)


def _settled(name, before, after):
    """How far a size moved in a pass; a move of one finger or one count is as settled as it can be."""
    if isinstance(before, int):
        return 0.0 if abs(after - before) <= 1 else abs(after / before - 1)
    if name in QUANTA:
        return 0.0 if abs(after - before) <= QUANTA[name] + 1e-9 else abs(after / before - 1)
    return abs(after / before - 1)


def _size(spec, models, sizes, iterations):
    """One sizing at fixed device lengths, iterated until the sizes settle."""
    style = sizes.style
    for iteration in range(1, iterations + 1):
        before = {name: getattr(sizes, name) for name in SETTLED}
        steps = []

        with _step("noise budget"):
            step, cs, cc = noise_step(sizes, spec, models)
        steps.append(step)
        sizes = replace(sizes, cs=cap_value(cap_side(cs)), cc=cap_value(cap_side(cc)))

        with _step("slew and linear settling"):
            step, gm1, tail, second = settling_step(sizes, spec, models)
        steps.append(step)
        sizes = replace(sizes, n_tail=even(_count(tail, sizes.n_tail, iteration)),
                        n_second=_count(second, sizes.n_second, iteration))
        with _step("input pair"):
            step, w_pair, n_tail = pair_step(sizes, spec, models, gm1)
        steps.append(step)
        with _step("mirror fingers"):
            sizes = mirror_fingers(replace(sizes, n_tail=n_tail, w_pair=w_pair), spec, models)

        if style == "rz":
            with _step("Rz and its replica"):
                step, n_top, n_rz = replica_step(sizes, spec, models)
            steps.append(step)
            sizes = replace(sizes, n_top=n_top, n_rz=n_rz)

        with _step("predictions"):
            points = {name: evaluate(sizes, model, spec, full=False)[0] for name, model in models.items()}
        with _step("reset switch"):
            step, w_reset = reset_step(sizes, spec, models, points)
        steps.append(step)
        with _step("flip transmission gate"):
            step, w_flip = flip_step(sizes, spec, models, points)
        steps.append(step)
        # the dummy starts at half the reset switch; its own step sizes it once the passes settle
        sizes = replace(sizes, w_reset=w_reset, w_dummy=whole(w_reset / 2, RESET_FINGER), w_flip_n=w_flip,
                        w_flip_p=2 * w_flip)
        if style == "buffer":
            with _step("current buffer"):
                step, sizes = buffer_step(sizes, spec, models, points, iteration)
            steps.append(step)

        with _step("bootstrap capacitor"):
            step, cb, boost = boost_step(sizes, spec, models)
        steps.append(step)
        sizes = replace(sizes, cb=cap_value(cap_side(cb)), boost=boost)
        with _step("input switch"):
            points = {}
            for name, model in models.items():
                sw = switches(sizes, model, spec, ota_point(sizes, model, spec))
                points[name] = switch_figures(sizes, model, spec, sw)
            step, w_switch = switch_step(sizes, spec, models, points)
        steps.append(step)
        sizes = replace(sizes, w_switch=w_switch)
        with _step("gate rise"):
            step, rise = rise_step(sizes, spec, models)
        steps.append(step)
        sizes = replace(sizes, rise=rise)

        with _step("second pole"):
            step, sizes = margin_step(sizes, spec, models)
        steps.append(step)

        changes = {name: _settled(name, before[name], getattr(sizes, name)) for name in SETTLED if before[name]}
        if iteration >= 6:
            # the input pair's capacitance feeds back through beta into Cs and gm1, so later passes move halfway
            damped = {name: cap_value(cap_side(math.sqrt(getattr(sizes, name) * before[name])))
                      for name in ("cs", "cc", "cb")}
            damped["rise"] = math.sqrt(sizes.rise * before["rise"])
            sizes = replace(sizes, **damped)
        moving = max(changes, key=changes.get)
        if changes[moving] < 1e-2:
            break
    else:
        raise SizingError(f"the sizing did not settle in {iterations} passes ({moving} still moves by "
                          f"{changes[moving]:.1%})")

    with _step("predictions"):
        figures = {name: evaluate(sizes, model, spec)[0] for name, model in models.items()}
    steps.append(Step("device lengths", "all", f"dc_gain at least {spec.row('dc_gain').min * 1:g} + "
                      f"{GAIN_MARGIN_DB:g} dB", {"l_mirror_um": sizes.l_mirror, "l_pair_um": L_PAIR,
                                                 "l_buffer_source_um": sizes.l_buffer_source}))
    return Result(spec, sizes, steps, figures, iteration)


def requirements(spec):
    """(figure, lower, upper, what it is) for every check of a sized design at every corner."""
    rows = spec.rows
    return [
        ("gain_db", rows["dc_gain"].min + GAIN_MARGIN_DB, None, f"dc_gain row with {GAIN_MARGIN_DB:g} dB in hand"),
        ("pm_hold_deg", PHASE_MARGIN_TARGET, None, "phase margin in hold, schematic target"),
        ("pm_track_deg", PHASE_MARGIN_TARGET, None, "phase margin in track, schematic target"),
        ("settling_ns", None, rows["settling"].max * 1e9, "settling row"),
        ("noise_uv", None, rows["sampled_noise"].max * 1e6, "sampled_noise row"),
        ("current_ua", None, rows["active_current"].max * 1e6, "active_current row"),
        ("stress_v", None, STRESS_TARGET, "largest judged pair of the boosted path"),
        ("peak_vgd_v", None, STRESS_TARGET, "switch gate to cs_bot at the first track after a wake-up"),
        ("pedestal_mv", -PEDESTAL_LIMIT * 1e3, PEDESTAL_LIMIT * 1e3, "pedestal after cancellation"),
        ("rz_gm2", RZ_WINDOW[0], RZ_WINDOW[1], "Rz*gm2 window"),
        ("rz_gate_v", None, RZ_GATE_MAX, "Rz gate bias"),
        ("headroom_v", 0.1, None, "tail and buffer headroom"),
        ("reset_pole_ratio", RESET_POLE_RATIO * 0.99, None, "reset pole over the track crossover"),
        ("switch_hd2_db", rows["sfdr"].min, None, "switch HD2 against the sfdr row"),
        ("track_error", None, TRACK_ERROR, "full-scale tracking error"),
    ]


ONLY = {"rz_gm2": "rz", "rz_gate_v": "rz"}  # requirements of one style


def check(result):
    """Refuse a design that misses a requirement at any corner, naming it and by how much."""
    if not result.figures:
        raise SizingError("no corner has predicted figures")
    if result.simulated:
        floor = result.spec.row("dc_gain").min + GAIN_MARGIN_DB
        pick = worst({name: found.gain_db for name, found in result.simulated.items()}, lower=floor)
        if pick.margin < 0:
            raise SizingError(f"gain_db in ngspice: {pick.value:.4g} at {pick.corner} against a limit of {floor:g} "
                              f"(dc_gain row with {GAIN_MARGIN_DB:g} dB in hand); misses by {-pick.margin:.3g}")
    for figure, lower, upper, what in requirements(result.spec):
        if ONLY.get(figure, result.sizes.style) != result.sizes.style:
            continue
        absent = [name for name, figures in result.figures.items() if figure not in figures]
        if absent:
            raise SizingError(f"{figure}: no prediction at {', '.join(absent)}")
        values = {name: figures[figure] for name, figures in result.figures.items()}
        pick = worst(values, lower=lower, upper=upper)
        if pick.margin < 0:
            limit = lower if upper is None or (lower is not None and pick.value < lower) else upper
            raise SizingError(f"{figure}: {pick.value:.4g} at {pick.corner} against a limit of {limit:g} "
                              f"({what}); misses by {-pick.margin:.3g}")
