"""The hold and track loops, their settling and the input switch's tracking figures."""

import math

import numpy as np

from .. import equations
from ..equations import EquationError
from ..smallsignal import Network, unity_frequency
from .constants import CLOCK_GAP, L_SWITCH, TRACK_ERROR, SizingError
from .devices import triode
from .flip import flip_settling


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


def crossovers(sizes, spec, ota, sw):
    fc_hold = unity_frequency(loop_gain(sizes, ota, sw, spec.load, "hold"), low_hz=1e1)
    fc_track = unity_frequency(loop_gain(sizes, ota, sw, spec.load, "track"), low_hz=1e1)
    return fc_hold, fc_track


# TRACK AND SETTLING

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


def settling(sizes, models, spec, ota, sw, fc_hold, fc_track, flip=True):
    """Hold settling of the largest step from the clk edge, and the residual left on vg at the end of track.

    With flip, in the Rz style, the settling is the worse polarity of the flip-around model (quiet_sampler.sizing.flip).
    Otherwise it is the gap, the slew and the linear settling of the hold network from the slew's knee: the settling
    step's estimate, and the current-buffer style's prediction.
    """
    step = spec.swing / 2
    tolerance = TRACK_ERROR * spec.swing
    c_hold = spec.load + ota.c2 + sw.c_cs_bot + sw.cs * sw.c_vg / (sw.cs + sw.c_vg)
    rising, falling = equations.slew_rates(sizes.second, sizes.tail, ota.cc, c_hold)
    slew = min(rising, falling)
    wc = 2 * math.pi * fc_hold
    knee = min(step, slew / wc)
    if flip and sizes.style == "rz":
        settled = max(flip_settling(sizes, models, spec, ota, sw).values())
    else:
        hold = network(sizes, ota, sw, spec.load, "hold")
        settled = CLOCK_GAP + (step - knee) / slew + settle_time(hold, "out", {"cs_bot": knee}, knee, tolerance, 400e-9)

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
    return {"settling_ns": 1e9 * settled, "slew_v_per_us": slew / 1e6, "residual_uv": 1e6 * residual}
