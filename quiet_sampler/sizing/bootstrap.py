"""The bootstrapped switch's protection node, stress and start of track."""

from .constants import CHARGE_RAIL, KEEPER_CURRENT, L_SWITCH, PROTECTION_W


# THE BOOSTED GATE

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
