"""The bootstrapped switch's protection device, stress, end of track and start of track."""

from dataclasses import dataclass

from .constants import (BOTTOM_L, BOTTOM_W, CHARGE_RAIL, DISCHARGE_FINGERS, L_SWITCH, PROTECTION_W, PULL_DOWN,
                        SEQUENCE_STAGES, SLOW_STAGE, STAGE_CAP, SizingError)
from .devices import cap_value


# THE BOOSTED GATE AT REST

def protection_node(models, gate):
    """The node under the protection NMOS in track, which boot_switch holds at the rail; gate is not needed."""
    return CHARGE_RAIL


def stress(sizes, models, spec, sw):
    """The judged pairs of the boosted path at their worst, by name, in V."""
    top = spec.vin_max + sw.boost[round(spec.vin_max, 6)]
    return {
        "switch_vgs": max(sw.boost.values()),
        "protection_vds": top - sw.protection_node,
        "protection_vds_discharge": discharge(sizes, models, spec, sw).peak,
        "protection_vgs_hold": CHARGE_RAIL,
        "charge_pmos_vsd_track": top - CHARGE_RAIL,
        "charge_pmos_vsg_hold": CHARGE_RAIL,
    }


# END OF TRACK

@dataclass(frozen=True)
class Discharge:
    peak: float          # V, mprot's VDS once the current-limited discharge starts
    gate: float          # V, the gate after the bottom plate has taken it down
    node: float          # V, mprot's source while it carries the discharge current
    duration: float      # s, from trk falling to the switch off at the bottom of the input range


def discharge(sizes, models, spec, sw):
    """The end of track at the top of the input range, in boot_switch's two steps.

    The bottom-plate pull-down, its gate at the rail, fights mbot, which the gate still drives at the boost above the
    bottom plate, so the bottom plate stops where the two currents meet and the gate, still joined to Cb's top plate,
    stops at the boost above it. The mirrored current then flows through mprot, whose source sits a VGS below the rail
    at that current and its own VSB.
    """
    n = L_SWITCH["nmos"]
    vin = spec.vin_max
    boost = sw.boost[round(vin, 6)]
    bottom = bottom_plate(models, vin, boost)
    gate = bottom + boost
    current = DISCHARGE_FINGERS * spec.ibias
    device = models.device("nmos", n)
    node = CHARGE_RAIL - 1.0
    for _ in range(50):
        vgs = device.vgs_at("id_w", current / PROTECTION_W, min(max(gate - node, 0.01), 3.3), node)
        new = CHARGE_RAIL - vgs
        if abs(new - node) < 1e-6:
            break
        node = new
    else:
        raise SizingError(f"at {models.name}: the protection node did not settle on the discharge edge")

    # the switch is off once the gate is a threshold above the lowest input
    low = spec.vin_min
    off = low + device.lookup("vth", 1.0, 0.01, low)
    duration = SEQUENCE_STAGES * stage_delay(models, spec) + max(sw.c_gate * (gate - off), 0.0) / current
    return Discharge(gate - node, gate, node, duration)


def bottom_plate(models, vin, boost):
    """Where the bottom plate stops on the first step: the pull-down's current at its VDS equals mbot's."""
    width, length = PULL_DOWN
    pull_down, through = models.device("nmos", length), models.device("nmos", BOTTOM_L)

    def excess(bottom):
        down = pull_down.lookup("id_w", CHARGE_RAIL, bottom, 0.0) * width
        return down - through.lookup("id_w", boost, vin - bottom, bottom) * BOTTOM_W

    low, high = 0.01, vin - 0.01
    if excess(high) < 0:
        raise SizingError(f"at {models.name}: the bottom-plate pull-down does not win against mbot at vin = {vin:g} V")
    if excess(low) > 0:
        return low
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (low, middle) if excess(middle) > 0 else (middle, high)
    return (low + high) / 2


def stage_delay(models, spec):
    """One stage of boot_switch's end-of-track sequence on its fast edge: C*vdd/2 over the mean drive of the fast
    NMOS and PMOS, C being half of each kind of stage's gates, both drains and the stage's cap_cmim."""
    nmos, pmos = models.device("nmos", L_SWITCH["nmos"]), models.device("pmos", L_SWITCH["pmos"])
    width, length = SLOW_STAGE
    slow_n, slow_p = models.device("nmos", length), models.device("pmos", length)
    vdd = spec.vdd
    gates = nmos.lookup("cgg_w", vdd / 2, vdd / 2, 0.0) * 1.0 + pmos.lookup("cgg_w", vdd / 2, vdd / 2, 0.0) * 2.0
    gates += (slow_n.lookup("cgg_w", vdd / 2, vdd / 2, 0.0) + slow_p.lookup("cgg_w", vdd / 2, vdd / 2, 0.0)) * width
    drains = nmos.lookup("cdd_w", 0.0, vdd / 2, 0.0) * 1.0 + pmos.lookup("cdd_w", 0.0, vdd / 2, 0.0) * 2.0
    drains += (slow_n.lookup("cdd_w", 0.0, vdd / 2, 0.0) + slow_p.lookup("cdd_w", 0.0, vdd / 2, 0.0)) * width
    load = (gates + drains) / 2 + cap_value(STAGE_CAP, models.cap)
    drive = (nmos.lookup("id_w", vdd, vdd / 2, 0.0) * 1.0 + pmos.lookup("id_w", vdd, vdd / 2, 0.0) * 2.0) / 2
    return load * vdd / 2 / drive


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
