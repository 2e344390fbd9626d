"""Closed forms of the sampling circuit and of the two-stage OTA.

Equation numbers are those of the reference chapter, CMOS Operational
Amplifiers. Every quantity is in SI units (temperatures in degrees Celsius),
and angular frequencies are in rad/s with the chapter's signs: poles are
negative, and a positive zero lies in the right half-plane.

Every frequency and angle that a function takes or returns carries its unit in
its name (gbw_hz, wt_rad_s, margin_deg). It is passed as a keyword-only
argument and returned as a field of a frozen record, which can be neither
indexed nor unpacked. A wrong unit name or a bare number then fails instead of
giving a result off by 2*pi or 180/pi. The complex variable s of the transfer
functions is in rad/s.
"""

import cmath
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23


class EquationError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not value > 0 or not math.isfinite(value):
            raise EquationError(f"{name} must be positive and finite: {value!r}")


def _not_negative(**values):
    for name, value in values.items():
        if not value >= 0 or not math.isfinite(value):
            raise EquationError(f"{name} must be zero or positive and finite: {value!r}")


def kelvin(celsius):
    if not math.isfinite(celsius) or celsius <= -273.15:
        raise EquationError(f"temperature {celsius!r} degC is not above absolute zero")
    return celsius + 273.15


def db(ratio):
    if not math.isfinite(abs(ratio)) or ratio == 0:
        raise EquationError(f"no decibel value of {ratio!r}")
    return 20 * math.log10(abs(ratio))


# NOISE

def ktc(c, temp):
    """Voltage variance kT/C on a capacitor."""
    _positive(c=c)
    return BOLTZMANN * kelvin(temp) / c


def sampled_noise(cs, c_vg, temp):
    """Variance of the held output from the charge frozen on vg when the reset switch opens.

    In track, vg carries Cs to cs_bot and c_vg (OTA input and wiring) to ground.
    The charge Cs(vg - cs_bot) + c_vg*vg has variance kT(Cs + c_vg) at thermal
    equilibrium, and the hold phase returns it through Cs.
    """
    _positive(cs=cs)
    _not_negative(c_vg=c_vg)
    return BOLTZMANN * kelvin(temp) * (cs + c_vg) / cs**2


def ota_noise(beta, cc, temp, load_ratio=0.0, gamma=2 / 3):
    """White-noise variance at the output of a Miller OTA closed with feedback factor beta.

    Input density 8kT*gamma*(1 + gm3/gm1)/gm1 (pair and mirror load), over the
    noise bandwidth beta*gm1/(4*Cc) of a single-pole loop and divided by beta
    squared, so gm1 drops out.
    """
    _positive(beta=beta, cc=cc, gamma=gamma)
    _not_negative(load_ratio=load_ratio)
    return 2 * BOLTZMANN * kelvin(temp) * gamma * (1 + load_ratio) / (beta * cc)


# TRACK PHASE

def track_error(ron, cs, time):
    """Fraction of a step left after tracking through Ron onto Cs."""
    _positive(ron=ron, cs=cs)
    _not_negative(time=time)
    return math.exp(-time / (ron * cs))


def ron_for_track(cs, time, error):
    """Largest Ron that tracks a step to within error in the given time."""
    _positive(cs=cs, time=time, error=error)
    if error >= 1:
        raise EquationError(f"error must lie below 1: {error!r}")
    return time / (cs * math.log(1 / error))


def rc_second_harmonic(ron_span, cs, *, tone_hz):
    """Second harmonic over the fundamental when Ron moves linearly by ron_span over the input range.

    The tracking error is Ron(v)*Cs*dv/dt. With Ron = R0 + (ron_span/2)*sin(wt)
    its product with A*w*cos(wt) has a term (ron_span/2)*Cs*A*w/2 at 2w.
    """
    _positive(cs=cs, tone_hz=tone_hz)
    _not_negative(ron_span=abs(ron_span))
    return math.pi * tone_hz * cs * abs(ron_span) / 2


# BOOTSTRAP

def boosted_vgs(v_charge, cb, c_gate):
    """Switch VGS when Cb, charged to v_charge, shares its charge with the gate node."""
    _positive(v_charge=v_charge, cb=cb)
    _not_negative(c_gate=c_gate)
    return v_charge * cb / (cb + c_gate)


def cb_for_vgs(vgs, v_charge, c_gate):
    """Smallest Cb that gives the wanted VGS from v_charge onto c_gate."""
    _positive(vgs=vgs, v_charge=v_charge, c_gate=c_gate)
    if vgs >= v_charge:
        raise EquationError(f"VGS {vgs:g} V needs more than the charge level {v_charge:g} V")
    return c_gate * vgs / (v_charge - vgs)


# GAIN AND SYSTEMATIC OFFSET

def two_stage_gain(gm1, gm5, gds2, gds4, gds5, gds6):
    """Low-frequency gain (5.8)."""
    _positive(gm1=gm1, gm5=gm5, gds2=gds2, gds4=gds4, gds5=gds5, gds6=gds6)
    return gm1 * gm5 / ((gds2 + gds4) * (gds5 + gds6))


def offset_balance(wl3, wl5, wl6, wl7):
    """I6/I5 from the aspect ratios; 1 is the zero systematic offset of (5.14).

    M7 is the tail, M3 the diode of the mirror load, M5 the second stage and M6
    its load; M6 and M7 share the bias gate.
    """
    _positive(wl3=wl3, wl5=wl5, wl6=wl6, wl7=wl7)
    return wl3 * wl6 / (0.5 * wl7 * wl5)


def wl6_for_zero_offset(wl3, wl5, wl7):
    """(W/L)6 that meets (5.14)."""
    _positive(wl3=wl3, wl5=wl5, wl7=wl7)
    return 0.5 * wl7 * wl5 / wl3


# FREQUENCY RESPONSE

@dataclass(frozen=True, slots=True)
class MillerRoots:
    p1_rad_s: float
    p2_rad_s: float
    z_rad_s: float
    wt_rad_s: float


@dataclass(frozen=True, slots=True)
class Poles:
    p1_rad_s: complex
    p2_rad_s: complex


@dataclass(frozen=True, slots=True)
class Zero:
    z_rad_s: float


def admittance(c, *, frequency_hz):
    """Admittance of a capacitor, 2*pi*f*C."""
    _not_negative(c=c, frequency_hz=frequency_hz)
    return 2 * math.pi * frequency_hz * c


def gm_for_gbw(*, gbw_hz, cc):
    """Input-pair gm for a unity-gain frequency gbw_hz (5.42)."""
    _positive(gbw_hz=gbw_hz, cc=cc)
    return admittance(cc, frequency_hz=gbw_hz)


def miller_response(s, gm1, gm2, g1, g2, c1, c2, cc):
    """Open-loop transfer of the Miller-compensated OTA (5.38)."""
    r1, r2 = 1 / g1, 1 / g2
    return gm1 * r1 * r2 * (gm2 - s * cc) / (1 + s * r1 * r2 * gm2 * cc + s**2 * r1 * r2 * (c1 * c2 + (c1 + c2) * cc))


def miller_nodes(s, gm1, gm2, g1, g2, c1, c2, cc, rz=0.0):
    """vout/vin solved from the node equations (5.36, 5.37), Cc in series with Rz as (5.45)."""
    ycc = s * cc / (1 + s * rz * cc)
    matrix = np.array([[g1 + s * c1 + ycc, -ycc], [gm2 - ycc, g2 + s * c2 + ycc]], dtype=complex)
    return np.linalg.solve(matrix, np.array([-gm1, 0], dtype=complex))[1]


def miller_roots(gm1, gm2, g1, g2, c1, c2, cc):
    """Poles (5.39, 5.40), the right half-plane zero (5.41) and the unity-gain frequency (5.42)."""
    _positive(gm1=gm1, gm2=gm2, g1=g1, g2=g2, cc=cc)
    _not_negative(c1=c1, c2=c2)
    return MillerRoots(p1_rad_s=-g1 * g2 / (gm2 * cc),
                       p2_rad_s=-gm2 * cc / (c1 * c2 + (c1 + c2) * cc),
                       z_rad_s=gm2 / cc,
                       wt_rad_s=gm1 / cc)


def nulling_zero(gm2, cc, rz):
    """Zero with the nulling resistor Rz in series with Cc (5.46); inf at Rz = 1/gm2, negative in the left half-plane."""
    _positive(gm2=gm2, cc=cc)
    _not_negative(rz=rz)
    gap = 1 / gm2 - rz
    return Zero(z_rad_s=math.inf if gap == 0 else 1 / (cc * gap))


def current_buffer_response(s, gm1, gm2, g1, g2, c1, c2, cc):
    """Open-loop transfer with current-buffer compensation, from (5.54) and (5.55): no zero."""
    return gm1 * gm2 / ((g1 + s * c1) * (g2 + s * (c2 + cc)) + s * gm2 * cc)


def current_buffer_nodes(s, gm1, gm2, g1, g2, c1, c2, cc):
    """vout/vin solved from the node equations (5.54, 5.55), with ic = s*Cc*vout (5.53)."""
    matrix = np.array([[g1 + s * c1, -s * cc], [gm2, g2 + s * c2 + s * cc]], dtype=complex)
    return np.linalg.solve(matrix, np.array([-gm1, 0], dtype=complex))[1]


def current_buffer_poles(gm2, g1, g2, c1, c2, cc):
    """Both poles of the current-buffer OTA, the dominant first."""
    _positive(gm2=gm2, g1=g1, g2=g2, c1=c1, cc=cc)
    _not_negative(c2=c2)
    a = c1 * (c2 + cc)
    b = g1 * (c2 + cc) + g2 * c1 + gm2 * cc
    root = cmath.sqrt(b * b - 4 * a * g1 * g2)
    poles = sorted(((-b + root) / (2 * a), (-b - root) / (2 * a)), key=abs)
    slow, fast = (pole.real if abs(pole.imag) < 1e-12 * abs(pole) else pole for pole in poles)
    return Poles(p1_rad_s=slow, p2_rad_s=fast)


# PHASE MARGIN

@dataclass(frozen=True, slots=True)
class Margin:
    margin_deg: float
    crossover_rad_s: float


@dataclass(frozen=True, slots=True)
class SecondPole:
    p2_rad_s: float


def phase_margin(loop, *, low_rad_s=1e2, high_rad_s=1e14):
    """Phase margin of a loop gain loop(s), positive at DC, and its single crossover.

    A loop with a true attribute `vectorized` is called once with the whole grid.
    """
    _positive(low_rad_s=low_rad_s, high_rad_s=high_rad_s)
    w = np.logspace(math.log10(low_rad_s), math.log10(high_rad_s), 4000)
    if getattr(loop, "vectorized", False):
        values = np.asarray(loop(1j * w), dtype=complex)
    else:
        values = np.array([loop(1j * x) for x in w])
    if not np.all(np.isfinite(values)):
        raise EquationError("the loop gain is not finite over the search range")
    if abs(values[0]) <= 1 or abs(np.angle(values[0])) > math.pi / 2 + 1e-9:
        raise EquationError("at the low end the loop gain must exceed 1 with its phase within 90 degrees of zero")
    above = np.abs(values) > 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) != 1 or above[falls[0] + 1:].any():
        raise EquationError(f"the loop gain crosses 1 {len(falls)} times going down; need exactly one")
    phase = np.unwrap(np.angle(values))
    # a narrow resonance between grid points turns the phase by most of 180 degrees in one step
    jumps = np.abs(np.diff(phase)) > math.pi / 4
    if np.any(jumps & (np.maximum(np.abs(values[:-1]), np.abs(values[1:])) > 1e-2)):
        raise EquationError("the loop gain turns faster than the search grid resolves")
    edge = falls[0]
    crossing = brentq(lambda x: abs(loop(1j * 10**x)) - 1, math.log10(w[edge]), math.log10(w[edge + 1]), xtol=1e-12)
    step = math.log10(w[edge + 1]) - math.log10(w[edge])
    angle = phase[edge] + (phase[edge + 1] - phase[edge]) * (crossing - math.log10(w[edge])) / step
    return Margin(margin_deg=180 + math.degrees(angle), crossover_rad_s=10**crossing)


def two_pole_margin(*, wu_rad_s, p2_rad_s):
    """Phase margin of the loop wu/(s*(1 + s/|p2|)) and its crossover."""
    _positive(wu_rad_s=wu_rad_s, p2_rad_s=abs(p2_rad_s))
    p2 = abs(p2_rad_s)
    wc = p2 * math.sqrt((math.sqrt(1 + 4 * (wu_rad_s / p2) ** 2) - 1) / 2)
    return Margin(margin_deg=90 - math.degrees(math.atan(wc / p2)), crossover_rad_s=wc)


def p2_for_margin(*, wu_rad_s, margin_deg):
    """Magnitude of the second pole that gives the loop wu/(s*(1 + s/p2)) the wanted phase margin."""
    _positive(wu_rad_s=wu_rad_s)
    if not 0 < margin_deg < 90:
        raise EquationError(f"a two-pole loop has a phase margin between 0 and 90 degrees: {margin_deg!r}")
    ratio = math.tan(math.radians(90 - margin_deg))  # wc/p2
    wc = wu_rad_s / math.sqrt(1 + ratio**2)
    return SecondPole(p2_rad_s=wc / ratio)


# SLEW RATE

def slew_negative(i7, cc):
    """Falling slew rate, I7/Cc (5.56), as a magnitude."""
    _positive(i7=i7, cc=cc)
    return i7 / cc


def slew_positive_load(i6, cc, cl):
    """Rising slew rate that the second stage allows, I6/(Cc + CL) (5.57)."""
    _positive(i6=i6, cc=cc)
    _not_negative(cl=cl)
    return i6 / (cc + cl)


def slew_rates(i6, i7, cc, cl):
    """(rising, falling) slew rates; the rising one is also held to I7/Cc by the first stage."""
    return min(slew_positive_load(i6, cc, cl), slew_negative(i7, cc)), slew_negative(i7, cc)


def i6_for_symmetric_slew(i7, cc, cl):
    """Smallest second-stage current for equal slew rates (5.58)."""
    _positive(i7=i7, cc=cc)
    _not_negative(cl=cl)
    return i7 * (cc + cl) / cc


def slew_from_overdrive(i1, gm1, *, ft_hz):
    """Slew rate (I1/gm1)*2*pi*fT, the first form of (5.59) as printed, with I1 the current of one input device.

    With (5.19), I1/gm1 is half the overdrive in saturation, so this form is half
    of I7/Cc (5.56) for the same OTA, where I7 = 2*I1 and Cc = gm1/(2*pi*fT).
    Example 5.3 uses it; the sizing engine sizes the tail from (5.56).
    """
    _positive(i1=i1, gm1=gm1, ft_hz=ft_hz)
    return i1 / gm1 * 2 * math.pi * ft_hz


# SETTLING

def _closed_loop_roots(wu, p2):
    # wu/(s*(1 + s/p2)) closed with unity feedback is wu*p2/(s^2 + p2*s + wu*p2)
    root = cmath.sqrt(p2 * p2 - 4 * wu * p2)
    return (-p2 + root) / 2, (-p2 - root) / 2


def step_error(t, *, wu_rad_s, p2_rad_s):
    """Error left at time t after a unit step in the loop wu/(s*(1 + s/|p2|)) closed with unity feedback."""
    r1, r2 = _closed_loop_roots(wu_rad_s, abs(p2_rad_s))
    t = np.asarray(t, dtype=float)
    if abs(r1 - r2) < 1e-9 * abs(r1):
        return (-(1 - r1 * t) * np.exp(r1 * t)).real
    return ((r2 * np.exp(r1 * t) - r1 * np.exp(r2 * t)) / (r1 - r2)).real


def linear_settling(tolerance, *, wu_rad_s, p2_rad_s):
    """Time after which a small step stays within tolerance (a fraction of the step) in that loop."""
    _positive(wu_rad_s=wu_rad_s, p2_rad_s=abs(p2_rad_s), tolerance=tolerance)
    if tolerance >= 1:
        return 0.0
    loop = dict(wu_rad_s=wu_rad_s, p2_rad_s=abs(p2_rad_s))
    r1, r2 = _closed_loop_roots(wu_rad_s, abs(p2_rad_s))
    decay = min(-r1.real, -r2.real)
    spread = abs(r1 - r2)
    if spread < 1e-9 * abs(r1):
        def bound(t):
            return (1 + decay * t) * math.exp(-decay * t)
    else:
        def bound(t):
            return (abs(r1) + abs(r2)) / spread * math.exp(-decay * t)

    # the error stays under its bound, so nothing after the end can leave the band
    end = 1 / decay
    while bound(end) >= tolerance:
        end *= 2
    ring = 2 * math.pi / abs(r1.imag) if r1.imag else math.inf
    t = np.linspace(0, end, int(end / min(ring, 1 / decay) * 200) + 2)
    outside = np.nonzero(np.abs(step_error(t, **loop)) >= tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    return brentq(lambda x: abs(step_error(x, **loop)) - tolerance, t[last], t[last + 1], xtol=1e-15)


def settling(step, slew, tolerance, *, wu_rad_s, p2_rad_s):
    """(slewing time, linear time) for an output step, split as in the reference's section 5.6.

    The output slews until the linear slope wu*(remaining error) falls to the
    slew rate, and settles linearly from that remaining error.
    """
    _positive(step=abs(step), slew=slew, wu_rad_s=wu_rad_s, tolerance=tolerance)
    loop = dict(wu_rad_s=wu_rad_s, p2_rad_s=p2_rad_s)
    knee = slew / wu_rad_s
    if abs(step) <= knee:
        return 0.0, linear_settling(tolerance, **loop)
    return (abs(step) - knee) / slew, linear_settling(tolerance * abs(step) / knee, **loop)


# COUPLING

def coupling_capacitance(area, area_cap, edge, edge_cap):
    """Overlap plus fringe capacitance between two wires."""
    _not_negative(area=area, area_cap=area_cap, edge=edge, edge_cap=edge_cap)
    return area * area_cap + edge * edge_cap


def coupled_step(v, c_couple, c_node):
    """Step that an aggressor of swing v couples onto a node through c_couple (Example 5.8)."""
    _positive(c_node=c_node)
    _not_negative(c_couple=c_couple, swing=abs(v))
    return v * c_couple / (c_node + c_couple)
