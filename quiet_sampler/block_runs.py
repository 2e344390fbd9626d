"""hold_step, supply and wakeup of sample_hold on the schematic at a list of corners, with each run's simulated and CPU
time."""

import resource
import time
from pathlib import Path

from . import design, hold_step, simulate, supply, wakeup

BENCHES = ("hold_step", "supply", "wakeup")
COLUMNS = {"hold_step": ("settling_ns", "settling_rise_ns", "settling_fall_ns", "pedestal_rise_mv", "pedestal_fall_mv",
                         "residual_mv"),
           "supply": ("active_ua", "powerdown_na"),
           "wakeup": ("wakeup_ns", "wakeup_phase_ns")}


def simulated_us(name, phases=wakeup.CI_PHASES):
    if name == "hold_step":
        return hold_step.Timeline().stop * 1e6
    if name == "supply":
        return (hold_step.FIRST_RISE + (supply.SETTLE + supply.MEASURE) * hold_step.PERIOD) * 1e6
    # one transient a phase, each from t = 0
    return sum(wakeup.stop(t0) for t0 in phases) * 1e6


def deck(name, cells=design.ROOT / "cells", phases=wakeup.CI_PHASES):
    """The committed deck of a bench, or wakeup's at phases other than CI's, with the cells' folder made absolute."""
    if name == "wakeup" and phases != wakeup.CI_PHASES:
        return wakeup.deck(phases, Path(cells).resolve())
    return (design.ROOT / "benches" / f"{name}.sp").read_text().replace("../cells/", f"{Path(cells).resolve()}/")


def run_one(name, corner, folder, phases=wakeup.CI_PHASES):
    """The figures of one bench at one corner, with its wall and CPU seconds."""
    expect = {"hold_step": ("stop_ns",), "supply": supply.FIGURES,
              "wakeup": [f"stop_{wakeup.label(t0)}_ns" for t0 in phases]}[name]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    found = simulate.run(deck(name, phases=phases), corner, folder, expect)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if name == "hold_step":
        found |= hold_step.figures(*hold_step.read(Path(folder) / hold_step.WAVEFORM))
    if name == "wakeup":
        found |= wakeup.figures(folder, phases)
    return found | {"wall_s": wall, "cpu_s": cpu, "simulated_us": simulated_us(name, phases)}


def run(corners, folder, benches=BENCHES, phases=wakeup.CI_PHASES):
    """One run at a time, so that each run's CPU time is its own; a run that fails is kept with its reason."""
    found = {}
    for corner in corners:
        for name in benches:
            try:
                found[(name, corner.name)] = run_one(name, corner, Path(folder) / corner.name / name, phases)
            except (simulate.SimulationError, hold_step.SettlingError, wakeup.WakeupError) as error:
                found[(name, corner.name)] = {"failed": str(error)}
    return found


def table(found):
    benches = [name for name in BENCHES if any(bench == name for bench, _ in found)]
    columns = [column for name in benches for column in COLUMNS[name]]
    corners = sorted({corner for _, corner in found}, key=list(simulate.load(crossings=True)).index)
    lines = ["| corner | " + " | ".join(columns) + " |", "|" + " --- |" * (len(columns) + 1)]
    failures = []
    for corner in corners:
        values = {}
        for name in benches:
            result = found.get((name, corner), {"failed": "not run"})
            values |= result
            if "failed" in result:
                failures.append(f"- {name} at {corner}: {result['failed']}")
        cells = [f"{values[name]:.4g}" if name in values else "failed" for name in columns]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    # wakeup of each phase
    woken = [(corner, values) for (name, corner), values in found.items() if name == "wakeup" and "failed" not in values]
    phases = [t0 for t0 in wakeup.LONG_PHASES if any(wakeup.figure(t0) in values for _, values in woken)]
    if phases:
        lines += ["", "| wakeup_ns at t0 (ns) | " + " | ".join(wakeup.label(t0) for t0 in phases) + " |",
                  "|" + " --- |" * (len(phases) + 1)]
        for corner, values in woken:
            cells = [f"{values[wakeup.figure(t0)]:.4g}" if wakeup.figure(t0) in values else "" for t0 in phases]
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    lines += ["", "| bench | corner | simulated_us | wall_s | cpu_s | cpu_s_per_simulated_us |",
              "| --- | --- | --- | --- | --- | --- |"]
    for (name, corner), values in found.items():
        if "failed" in values:
            continue
        simulated = values.get("simulated_us", simulated_us(name))
        lines.append(f"| {name} | {corner} | {simulated:.3g} | {values['wall_s']:.1f} | {values['cpu_s']:.1f} | "
                     f"{values['cpu_s'] / simulated:.2f} |")
    if failures:
        lines += ["", "Runs that failed:", *failures]
    return "\n".join(lines)
