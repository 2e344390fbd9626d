"""The sizing engine's passes and its check of a sized design."""

import math
from dataclasses import dataclass, field, replace

from ..corners import worst
from .constants import (BUFFER_GM_RATIO, BUFFER_SOURCE_LENGTHS, FINGER, FLIP_POLE_RATIO, GAIN_MARGIN_DB,
                        GATE_NOISE_SHARE, L_PAIR, MIRROR_GM_ID, MIRROR_LENGTHS, NOISE_SHARE_OF_LIMIT, PAIR_GM_ID,
                        PEDESTAL_LIMIT, PHASE_MARGIN_TARGET, RESET_FINGER, RESET_POLE_DESIGN, RESET_POLE_RATIO,
                        RZ_GATE_MAX, RZ_WINDOW, SETTLING_SHARE_OF_LIMIT, SFDR_MARGIN_DB, STRESS_TARGET, STYLES,
                        TRACK_ERROR, Missed, SizingError, refusing)
from .devices import cap_side, cap_value, whole
from .loops import switch_figures
from .ota import Sizes, ota_point
from .predictions import evaluate
from .steps import (Step, _count, boost_step, buffer_step, dummy_step, even, flip_step, lumped_pedestals, margin_step,
                    mirror_fingers, noise_step, pair_step, refuse_rz, replica_step, reset_step, rise_step,
                    settling_step, switch_step)
from .switch import switches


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
