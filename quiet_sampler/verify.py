"""The engine's predictions against ngspice on the schematic: GBW, the hold and track loops, and hold settling."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches, characterise, design, netlist, pending, probe, simulate, sized, sizing
from .design import ROOT, DesignError, read_toml

TOLERANCE = 0.25                 # a figure more than this far from ngspice, relative to ngspice, is a miss
# settling from the flip-around bench is held closer (design review finding 29)
TOLERANCES = {"settling_ns": 0.10}
CORNERS = ("tt", "ss_hot", "ff_cold")
STUDY_CROSSINGS = ("sf", "fs")
STEP_START = 10e-9               # s, the bench's delay
STEP_RISE = 0.1e-9
STEP_SPAN = 300e-9               # s of transient
FLIP_SPAN = benches.FLIP_START + 500e-9  # s, 500 ns of the flip-around step after its clk edge
STEP_SAMPLE = 0.02e-9
SETTLED_SHARE = 0.2              # the last part of the run that must lie within a quarter of the band

# the engine's figures that ngspice checks, in the order of the table, with their units from the sizing report
FIGURES = ("gbw_mhz", "pm_hold_deg", "crossover_hold_mhz", "pm_track_deg", "crossover_track_mhz", "settling_ns")
UNITS = {name: unit for name, unit, _ in sized.PREDICTIONS if name in FIGURES}
PENDING_KEY = re.compile(r"verify:(\w+):(\w+)")


class VerifyError(RuntimeError):
    pass


# THE DESIGN'S PREDICTIONS

def shown(path):
    """A path as the report prints it, from the repository's root where it can."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def predicted(path, style=None):
    """The engine's figures of a style by corner; settling counts from the clk edge, with the clock gap."""
    data = read_toml(path, DesignError, "design file")
    style = style or design.chosen_style(path)
    try:
        found = data["style"][style]["prediction"]
    except (KeyError, TypeError) as error:
        raise VerifyError(f"{path}: no predictions of style {style!r} ({error})") from None
    rows = {}
    for corner, figures in found.items():
        rows[corner] = {name: figures[name] for name in FIGURES if name in figures}
    return rows


def predicted_pedestals(path, style=None):
    """The engine's pedestal of a style by corner, in mV."""
    data = read_toml(path, DesignError, "design file")
    style = style or design.chosen_style(path)
    try:
        return {corner: figures["pedestal_mv"] for corner, figures in data["style"][style]["prediction"].items()}
    except (KeyError, TypeError) as error:
        raise VerifyError(f"{path}: no pedestal of style {style!r} ({error})") from None


def by_polarity(simulated, pedestals):
    """The flip-around step's settling of each polarity, with its pedestal beside and the engine's."""
    lines = ["| corner | rising (ns) | falling (ns) | pedestal rising (mV) | pedestal falling (mV) | "
             "engine's pedestal (mV) |", "| --- | --- | --- | --- | --- | --- |"]
    for corner, figures in simulated.items():
        lines.append(f"| {corner} | {figures['step_rise']:.4g} | {figures['step_fall']:.4g} | "
                     f"{figures['pedestal_rise_mv']:.3g} | {figures['pedestal_fall_mv']:.3g} | "
                     f"{pedestals[corner]:.3g} |")
    return "\n".join(lines)


# DECKS

def with_params(text, **values):
    """A bench view with some of its .param values replaced; a parameter the bench does not have fails."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.lower().startswith(".param "):
            for name, value in values.items():
                line, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value}", line)
                if count != 1:
                    raise VerifyError(f"the bench has no parameter {name}")
            lines[number] = line
            return "\n".join(lines) + "\n"
    raise VerifyError("the bench has no .param line")


# current into vdd, with the bench's ibias source, which draws from vdd too
SUPPLY = "let supply_ua = -1e6*i(vdd)\nprint supply_ua"


def loop_deck(bench_text, cell_path, phase):
    far = {"hold": "cs_bot", "track": "vg"}[phase]
    cut = probe.insert(bench_text, "vout", far)
    return (f"* {phase} loop by the Tian probe at {', '.join(cut.devices)}\n.include {cell_path}\n" + cut.text
            + ".options reltol=1e-4\n" + probe.control(after_op=SUPPLY) + ".end\n")


# In a transient the bench's 1e12 H inductor upsets the truncation-error control on its own current, and vout jumps by
# tenths of a millivolt at random times with nothing driving it. 1e6 H still sets vg's DC level and passes 0.24 pA
# after 300 ns with 0.8 V across it.
STEP_INDUCTOR = 1e6


def transient_bench(bench_text, **params):
    """The hold bench with some parameters set and the transient's inductor from vout to vg."""
    text = with_params(bench_text, **params)
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if line.split()[:3] == ["Lvg", "vout", "vg"]]
    if len(found) != 1:
        raise VerifyError("the hold bench has no inductor Lvg from vout to vg")
    lines[found[0]] = f"Lvg vout vg {STEP_INDUCTOR:g}"
    return "\n".join(lines) + "\n"


def step_deck(bench_text, cell_path, step):
    text = transient_bench(bench_text, step=f"{step:g}", delay=f"{STEP_START:g}", rise=f"{STEP_RISE:g}")
    return (f"* hold step of {step:+g} V\n.include {cell_path}\n" + text + ".options reltol=1e-4\n"
            ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
            f"tran {STEP_SAMPLE:g} {STEP_SPAN:g}\nlinearize v(vout)\nwrdata step.txt v(vout)\n.endc\n.end\n")


def flip_deck(bench_text, cell_path, vin):
    """The flip-around step from track at vin: vout goes from vcm to vin, each polarity to its own final value."""
    text = with_params(bench_text, vin=f"{vin:g}")
    return (f"* flip-around step to vin = {vin:g} V\n.include {cell_path}\n" + text + ".options reltol=1e-4\n"
            ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
            f"tran {STEP_SAMPLE:g} {FLIP_SPAN:g}\nlinearize v(vout)\nwrdata step.txt v(vout)\n.endc\n.end\n")


# SETTLING

def waveform(path):
    """(time, value) columns of a wrdata file with its header; a missing, short or garbled file fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise VerifyError(f"{path}: no waveform") from None
    if not lines or lines[0].split()[:1] != ["time"]:
        raise VerifyError(f"{path}: no header line")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        parts = line.split()
        try:
            rows.append((float(parts[0]), float(parts[1])))
        except (IndexError, ValueError):
            raise VerifyError(f"{path}: line {number} is not two numbers: {line.strip()!r}") from None
    if len(rows) < 10:
        raise VerifyError(f"{path}: {len(rows)} samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def settling_time(time, value, start, band):
    """Time from start after which value stays within band of its final value.

    The final value is the last sample, and the last SETTLED_SHARE of the run must lie within a quarter of the band
    of it; a waveform that never leaves the band, or does not settle by the end, fails.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 10 or not np.all(np.diff(time) > 0):
        raise VerifyError("the waveform's time is not increasing")
    final = value[-1]
    tail = time >= time[-1] - SETTLED_SHARE * (time[-1] - time[0])
    if np.max(np.abs(value[tail] - final)) > band / 4:
        raise VerifyError(f"the waveform has not settled by {time[-1] * 1e9:.4g} ns")
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if len(outside) == 0:
        raise VerifyError("the waveform never leaves the band, so it holds no step")
    last = outside[-1]
    # the crossing into the band, between the last sample outside and the next
    error_out = abs(value[last] - final)
    error_in = abs(value[last + 1] - final)
    fraction = (error_out - band) / (error_out - error_in) if error_out != error_in else 0.0
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    if crossing < start:
        raise VerifyError(f"the waveform settles at {crossing * 1e9:.4g} ns, before its step at {start * 1e9:.4g} ns")
    return crossing - start


def worse_polarity(figures):
    """The longer settling of the rising and the falling step, in ns."""
    found = [figures.get(name) for name in ("step_rise", "step_fall")]
    if any(value is None or not math.isfinite(value) for value in found):
        raise VerifyError(f"settling needs both polarities, and has {found}")
    return max(found)


# RUNS

@dataclass(frozen=True)
class Job:
    corner: str
    kind: str     # ota_ac, hold_loop, track_loop, step_rise or step_fall


def _jobs(corners):
    return [Job(corner, kind) for corner in corners
            for kind in ("ota_ac", "hold_loop", "track_loop", "step_rise", "step_fall")]


class Runs:
    """The verification decks of one style of a design file, one folder and one ngspice thread a run."""

    def __init__(self, design_path, folder, style=None, workers=None):
        self.design_path = Path(design_path)
        # each run's deck includes the cell by this path from its own folder
        self.folder = Path(folder).resolve()
        self.style = style or design.chosen_style(design_path)
        self.workers = workers or len(os.sched_getaffinity(0))
        self.corners = simulate.load(crossings=True)
        cell = design.style_cell(self.design_path, self.style)
        self.cells = self.folder / "cells"
        self.cells.mkdir(parents=True, exist_ok=True)
        self.cell_path = self.cells / "miller_ota.spice"
        self.cell_path.write_text(netlist.subcircuit(cell, self.design_path.name))
        self.spec = benches.sized(self.design_path, self.style)[0]
        built = benches.build(self.design_path, self.style)
        self.benches = {name: benches.spice(bench, self.design_path.name) for name, bench in built.items()}

    def run(self, job):
        corner = self.corners[job.corner]
        folder = self.folder / job.corner / job.kind
        if job.kind == "ota_ac":
            found = simulate.run(characterise.deck_text("ota_ac", self.cells), corner, folder, ("gbw_mhz",))
            return {"gbw_mhz": found["gbw_mhz"]}
        if job.kind in ("hold_loop", "track_loop"):
            phase = job.kind.split("_")[0]
            deck = loop_deck(self.benches[f"{phase}_config"], self.cell_path, phase)
            found = simulate.run(deck, corner, folder, probe.FIGURES)
            # between the dominant pole and the crossover the loop is an integrator
            if not -135 < found["loop_1mhz_deg"] < -45:
                raise VerifyError(f"the loop gain's phase at 1 MHz is {found['loop_1mhz_deg']:.4g} deg, not near "
                                  "-90, so the loop is positive or not broken")
            return {f"pm_{phase}_deg": found["phase_margin_deg"], f"crossover_{phase}_mhz": found["crossover_mhz"],
                    f"supply_{phase}_ua": found["supply_ua"]}
        # the engine's settling: the flip-around step of half the input range from the clk edge, into the band of
        # its tracking error; what vout keeps off vin at the end is the pedestal
        step = self.spec.swing / 2 if job.kind == "step_rise" else -self.spec.swing / 2
        vin = self.spec.vcm + step
        simulate.run(flip_deck(self.benches["flip_step"], self.cell_path, vin), corner, folder)
        time, value = waveform(folder / "step.txt")
        polarity = job.kind.split("_")[1]
        return {job.kind: 1e9 * settling_time(time, value, benches.FLIP_START, sizing.TRACK_ERROR * self.spec.swing),
                f"pedestal_{polarity}_mv": 1e3 * (value[-1] - vin)}

    def all(self, corners=CORNERS):
        unknown = [name for name in corners if name not in self.corners]
        if unknown:
            raise VerifyError(f"unknown corners: {', '.join(unknown)}")
        jobs = _jobs(corners)

        def named(job):
            try:
                return job, self.run(job)
            except (simulate.SimulationError, probe.ProbeError, VerifyError) as error:
                raise VerifyError(f"{job.kind} at {job.corner}: {error}") from None

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            done = list(pool.map(named, jobs))
        rows = {name: {} for name in corners}
        for job, found in done:
            rows[job.corner].update(found)
        for figures in rows.values():
            figures["settling_ns"] = worse_polarity(figures)
        return rows


# PHASE MARGIN FROM A CLOSED-LOOP STEP

OVERSHOOT_STEP = 0.05      # V, well inside the linear range of both loops
OVERSHOOT_RELTOL = 1e-6    # the hold loop's overshoot is a few hundred microvolts


def margin_of_overshoot(overshoot):
    """Phase margin in degrees of the two-pole loop whose closed-loop step overshoots by this fraction."""
    if not 0 < overshoot < 1:
        raise VerifyError(f"an overshoot of {overshoot:.4g} has no two-pole phase margin")
    log = math.log(overshoot)
    zeta = -log / math.sqrt(math.pi ** 2 + log ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def overshoot(time, value, start):
    """Overshoot of a step response as a fraction of its step; the final value is the last sample."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    before = value[time < start]
    if len(before) == 0:
        raise VerifyError("the waveform has no sample before its step")
    initial, final = before.mean(), value[-1]
    step = final - initial
    if step == 0:
        raise VerifyError("the waveform holds no step")
    after = value[time >= start]
    peak = after.max() if step > 0 else after.min()
    return (peak - final) / step


def step_margin(runs, corner, phase, folder):
    """(overshoot, phase margin) of a small closed-loop step: Cs's series source in hold, vcm in track."""
    amplitude = OVERSHOOT_STEP
    if phase == "hold":
        text = transient_bench(runs.benches["hold_config"], step=f"{amplitude:g}", delay=f"{STEP_START:g}",
                               rise="0.01n")
    elif phase == "track":
        line = "Vcm vcm 0 {vcm}"
        if line not in runs.benches["track_config"]:
            raise VerifyError(f"the track bench has no line {line!r}")
        text = runs.benches["track_config"].replace(
            line, f"Vcm vcm 0 dc {{vcm}} pwl(0 {{vcm}} {STEP_START:g} {{vcm}} {STEP_START + 0.01e-9:g} "
                  f"{{vcm + {amplitude:g}}})")
    else:
        raise VerifyError(f"no loop {phase!r}")
    deck = (f"* {phase} loop: closed-loop step of {amplitude:g} V\n.include {runs.cell_path}\n" + text
            + f".options reltol={OVERSHOOT_RELTOL:g}\n.control\nset num_threads=1\nset wr_vecnames\n"
              "set wr_singlescale\ntran 5p 200n\nlinearize v(vout)\nwrdata step.txt v(vout)\n.endc\n.end\n")
    simulate.run(deck, runs.corners[corner], folder)
    fraction = overshoot(*waveform(Path(folder) / "step.txt"), STEP_START)
    return fraction, margin_of_overshoot(fraction)


# COMPARISON

@dataclass(frozen=True)
class Row:
    figure: str
    corner: str
    predicted: float
    simulated: float

    @property
    def error(self):
        return (self.predicted - self.simulated) / abs(self.simulated)

    @property
    def tolerance(self):
        return TOLERANCES.get(self.figure, TOLERANCE)

    @property
    def missed(self):
        return abs(self.error) > self.tolerance

    @property
    def key(self):
        return f"verify:{self.figure}:{self.corner}"

    @property
    def unit(self):
        return UNITS[self.figure]

    def __str__(self):
        return (f"{self.key}  predicted {self.predicted:.4g} {self.unit}, ngspice {self.simulated:.4g} {self.unit}, "
                f"error {100 * self.error:+.1f}%")


def compare(predictions, simulations, corners=CORNERS):
    """A row for every figure at every corner; a figure missing on either side, or not a finite number, fails."""
    rows = []
    for corner in corners:
        for figure in FIGURES:
            values = []
            for side, found in (("predicted", predictions), ("simulated", simulations)):
                value = found.get(corner, {}).get(figure)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise VerifyError(f"{figure} at {corner}: no {side} figure ({value!r})")
                values.append(float(value))
            if values[1] == 0:
                raise VerifyError(f"{figure} at {corner}: ngspice gives 0, so the error has no scale")
            rows.append(Row(figure, corner, *values))
    return rows


def table(rows):
    lines = ["| figure | corner | predicted | ngspice | error |", "| --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row.figure} ({row.unit}) | {row.corner} | {row.predicted:.4g} | {row.simulated:.4g} | "
                     f"{100 * row.error:+.1f}% |")
    return "\n".join(lines)


NAMED = re.compile(rf"predicted ({simulate.NUMBER}) \S*, ngspice ({simulate.NUMBER})")


def listed(text):
    """The verify rows of a pending list, by key."""
    found = {}
    for key, reason in pending.rows(text).items():
        if not key.startswith("verify:"):
            continue
        match = PENDING_KEY.fullmatch(key)
        if not match or match[1] not in FIGURES:
            raise VerifyError(f"{key} is not a verify key this project knows")
        found[key] = reason
    return found


def against_pending(rows, text):
    """What disagrees between the misses and the verify rows of the pending list; empty when they agree.

    A listed miss must name its predicted and ngspice figures, each within 2% of this run's.
    """
    rows_by_key = {row.key: row for row in rows}
    listed_rows = listed(text)
    problems = [f"{row.key} misses and is not listed ({row})" for row in rows if row.missed and row.key not in listed_rows]
    for key, reason in listed_rows.items():
        row = rows_by_key.get(key)
        if row is None:
            problems.append(f"{key} is listed but was not run")
            continue
        if not row.missed:
            problems.append(f"{key} is listed but no longer misses ({row})")
            continue
        match = NAMED.search(reason)
        if not match:
            problems.append(f"{key}: its reason names no 'predicted X unit, ngspice Y' figures")
            continue
        for named, value in zip((float(match[1]), float(match[2])), (row.predicted, row.simulated)):
            if not math.isclose(named, value, rel_tol=0.02):
                problems.append(f"{key}: its reason names {named:g}, and this run gives {value:.4g}")
    return problems
