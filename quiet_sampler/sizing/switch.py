"""The switches at a corner and the reset switch's pedestal."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from .. import equations
from .bootstrap import protection_node
from .constants import (BOTTOM_L, BOTTOM_W, CHARGE_PMOS_W, CHARGE_RAIL, L_BIAS, L_SWITCH, PEDESTAL_EVALUATIONS,
                        PROTECTION_W, RESET_EDGE, RESET_KIND, TOP_W, WIRE_CS_BOT, WIRE_GATE, WIRE_VG, SizingError)
from .devices import off_caps, transmission_gate, triode
from .ota import _remembered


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
    """The boosted gate's capacitance in boot_switch as drawn: the switch, the bottom-plate switch and mxd on, mtop's
    channel, the gates of the charge PMOS and mxu, and the protection device off."""
    n, p = L_SWITCH["nmos"], L_SWITCH["pmos"]
    on = triode(models, "nmos", n, sizes.w_switch, vgs, vin)[1]
    on += triode(models, "nmos", BOTTOM_L, BOTTOM_W, vgs, vin)[1]
    on += triode(models, "nmos", L_BIAS, 1.0, vgs, vin)[1]
    top = models.device("pmos", p).lookup("cgg_w", vgs, 0.01, 0.0) * TOP_W
    gates = sum(models.device("pmos", p).lookup("cgg_w", 0.0, 1.0, 0.0) * w for w in (CHARGE_PMOS_W, 1.0))
    protection = sum(off_caps(models, "nmos", n, PROTECTION_W, 1.0))
    return on + top + gates + protection + WIRE_GATE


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
