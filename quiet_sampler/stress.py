"""The stress command of sample_hold: the largest terminal pair of the devices that boosting stresses."""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import design, simulate
from .hold_step import EDGE, FIRST_RISE, PERIOD, VIN_DELAY, VIN_RAMP, _pwl
from .probe import KIT_MOS, logical_lines
from .supply import AMPLITUDE, TONE

PASSIVES = ("cap_cmim",)
GROUND = ("0", "gnd")
RAIL_MARGIN = 0.1         # V, a net further than this past vss or vdd makes its devices judged
SWITCH = "xdut.xboot.xmsw"
BOOT_CAP = "xdut.xboot.xcb"
OTA = "xdut.xota"
PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s")}
BULK_PAIRS = {"vgb": ("g", "b"), "vdb": ("d", "b"), "vsb": ("s", "b")}
TERMINALS = "dgsb"

LOW, HIGH, MID = 0.85, 2.45, 1.65
WAKE = FIRST_RISE + 1e-9      # s, pd falls just after a rising clk edge, the latest release
FIRST_HOLD = FIRST_RISE + 2.5 * PERIOD   # the release edge, one more period of track, then the first hold
MAX_STEP = 0.2e-9


class StressError(ValueError):
    pass


# NETLIST

@dataclass(frozen=True)
class Part:
    path: str             # hierarchical instance name, as ngspice names it
    model: str
    nets: tuple           # flat net names, d g s b for a MOS device

    @property
    def kind(self):
        return "pmos" if self.model.endswith("pmos") else "nmos"

    def net(self, terminal):
        return self.nets[TERMINALS.index(terminal)]


def subcircuits(text):
    """{name: (ports, instance token lists)} of a SPICE netlist; any element but an instance fails."""
    found, current = {}, None
    for number, line in enumerate(logical_lines(text), 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None or len(tokens) < 2:
                raise StressError(f"line {number}: a .subckt inside {current} or without a name")
            current = tokens[1].lower()
            found[current] = ([token.lower() for token in tokens[2:] if "=" not in token], [])
        elif head == ".ends":
            if current is None:
                raise StressError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif head.startswith("x") and current is not None:
            found[current][1].append([token.lower() for token in tokens])
        elif head in (".end", ".param") or (head.startswith(".") and current is None):
            continue
        else:
            raise StressError(f"line {number}: cannot read {line.strip()!r}")
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")
    return found


def _instance(tokens):
    """(name, nets, model) of an instance line, its parameters left out."""
    plain = [token for token in tokens if "=" not in token]
    if len(plain) < 3:
        raise StressError(f"cannot read the instance {' '.join(tokens)!r}")
    return plain[0], plain[1:-1], plain[-1]


def flatten(text, top_line):
    """Every kit device below the instance top_line (for example 'xdut vin vout ... sample_hold'), with its nets
    named as ngspice names them."""
    library = subcircuits(text)
    parts = []

    def expand(tokens, prefix, outer):
        name, nets, model = _instance(tokens)
        path = f"{prefix}{name}"
        if model in KIT_MOS or model in PASSIVES:
            if model in KIT_MOS and len(nets) != 4:
                raise StressError(f"{path}: a MOS device needs four nets, not {len(nets)}")
            parts.append(Part(path, model, tuple(outer(net) for net in nets)))
            return
        if model not in library:
            raise StressError(f"{path}: no subcircuit {model} in the netlist")
        ports, body = library[model]
        if len(ports) != len(nets):
            raise StressError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {model}")
        mapping = dict(zip(ports, (outer(net) for net in nets)))

        def inner(net):
            return "0" if net in GROUND else mapping.get(net, f"{path}.{net}")

        for line in body:
            expand(line, f"{path}.", inner)

    expand(top_line.lower().split(), "", lambda net: "0" if net in GROUND else net)
    if not any(part.model in KIT_MOS for part in parts):
        raise StressError("the netlist has no MOS device of the kit")
    return parts


def find(parts, path):
    for part in parts:
        if part.path == path:
            return part
    raise StressError(f"no device {path} in the netlist")


def terminal_nets(parts):
    """Every net on a MOS terminal, ground left out."""
    return sorted({net for part in parts if part.model in KIT_MOS for net in part.nets} - {"0"})


# RAW FILES

def read_raw(path):
    """(time, {net: voltage}) from an ngspice binary raw file of a transient; a garbled or truncated file fails."""
    path = Path(path)
    if not path.exists():
        raise StressError(f"{path}: no raw file; did the run finish?")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no binary section")
    header = data[:marker].decode("latin-1").splitlines()
    fields, names = {}, []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split() for row in header[index + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path}: complex data, not a transient")
    if len(names) != count or any(len(row) < 3 for row in names) or count < 2 or points < 2:
        raise StressError(f"{path}: {len(names)} variables listed against a count of {count}, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data where {count} variables at {points} points need "
                          f"{8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: a value is not finite")
    time = values[:, 0]
    if names[0][1].lower() != "time" or not np.all(np.diff(time) >= 0):
        raise StressError(f"{path}: the first variable is not a rising time")
    voltages = {}
    for column, row in enumerate(names[1:], 1):
        match = re.fullmatch(r"v\((.+)\)", row[1].lower())
        voltages[match[1] if match else row[1].lower()] = values[:, column]
    return time, voltages


# JUDGEMENT

@dataclass
class Peak:
    value: float = -1.0
    device: str = ""
    pair: str = ""
    time: float = math.nan
    run: str = ""

    def take(self, value, device, pair, time, run):
        if value > self.value:
            self.value, self.device, self.pair, self.time, self.run = value, device, pair, time, run

    def line(self, name):
        return f"{name}: {self.device} {self.pair} {self.value:.4f} V at {self.time * 1e9:.2f} ns in run {self.run}"


@dataclass
class Result:
    judged: set = field(default_factory=set)
    devices: dict = field(default_factory=dict)      # device: {pair: Peak}
    nets: dict = field(default_factory=dict)         # net: [least, greatest]

    def peak(self, pairs, judged=None):
        """The largest of pairs over the judged devices, the others, or all of them (judged None)."""
        best = Peak()
        for device, peaks in sorted(self.devices.items()):
            if judged is None or (device in self.judged) == judged:
                for pair in pairs:
                    peak = peaks[pair]
                    best.take(peak.value, device, pair, peak.time, peak.run)
        return best


def judge(runs, parts, vdd, plates=BOOT_CAP, switch=SWITCH, margin=RAIL_MARGIN):
    """Peaks of every MOS device over a list of (run name, time, voltages).

    A device is judged when a terminal lies on a net that leaves vss - margin to vdd + margin in any run, on a plate
    of the capacitor plates, or when it is the switch.
    """
    mos = [part for part in parts if part.model in KIT_MOS]
    result = Result()
    result.judged.add(find(parts, switch).path)
    plate_nets = set(find(parts, plates).nets[:2])
    for name, time, voltages in runs:
        def volts(net):
            if net == "0":
                return np.zeros_like(time)
            if net not in voltages:
                raise StressError(f"run {name}: no waveform of net {net}")
            return voltages[net]

        for net in {net for part in mos for net in part.nets}:
            wave = volts(net)
            least, greatest = float(wave.min()), float(wave.max())
            known = result.nets.setdefault(net, [least, greatest])
            known[0], known[1] = min(known[0], least), max(known[1], greatest)
        for part in mos:
            peaks = result.devices.setdefault(part.path, {pair: Peak() for pair in {**PAIRS, **BULK_PAIRS}})
            for pair, (first, second) in {**PAIRS, **BULK_PAIRS}.items():
                difference = np.abs(volts(part.net(first)) - volts(part.net(second)))
                index = int(np.argmax(difference))
                peaks[pair].take(float(difference[index]), part.path, pair, float(time[index]), name)
    leaving = {net for net, (least, greatest) in result.nets.items() if least < -margin or greatest > vdd + margin}
    for part in mos:
        if leaving & set(part.nets) or plate_nets & set(part.nets):
            result.judged.add(part.path)
    return result


def figures(result, ota=OTA, switch=SWITCH):
    """The printed figures: terminal_v over the judged devices, the ungated peaks beside it, the input switch's
    largest bulk pair, and the least and greatest voltage of every net inside the OTA."""
    judged = result.peak(PAIRS, True)
    if judged.value < 0:
        raise StressError("no judged device")
    found = {"terminal_v": judged.value, "terminal_t_ns": judged.time * 1e9}
    others = result.peak(PAIRS, False)
    if others.value >= 0:
        found |= {"unjudged_v": others.value, "unjudged_t_ns": others.time * 1e9}
    bulk = result.peak(BULK_PAIRS)
    found |= {"bulk_v": bulk.value, "bulk_t_ns": bulk.time * 1e9, "judged_devices": float(len(result.judged))}
    switch_bulk = max((result.devices[switch][pair] for pair in BULK_PAIRS), key=lambda peak: peak.value)
    found |= {"switch_bulk_v": switch_bulk.value, "switch_bulk_t_ns": switch_bulk.time * 1e9}
    inside = sorted(net for net in result.nets if net.startswith(ota + "."))
    for net in inside:
        short = net[len(ota) + 1:].replace(".", "_")
        found[f"ota_{short}_min_v"], found[f"ota_{short}_max_v"] = result.nets[net]
    return found, {"terminal_v": judged, "unjudged_v": others, "bulk_v": bulk, "switch_bulk_v": switch_bulk}


def report(result):
    """One line a device: judged or not, its largest pair and its largest bulk pair, each with time and run."""
    lines = ["device judged pair volts ns run bulk_pair bulk_volts bulk_ns bulk_run"]
    for device, peaks in sorted(result.devices.items()):
        top = max((peaks[pair] for pair in PAIRS), key=lambda peak: peak.value)
        bulk = max((peaks[pair] for pair in BULK_PAIRS), key=lambda peak: peak.value)
        lines.append(f"{device} {'yes' if device in result.judged else 'no'} {top.pair} {top.value:.4f} "
                     f"{top.time * 1e9:.2f} {top.run} {bulk.pair} {bulk.value:.4f} {bulk.time * 1e9:.2f} {bulk.run}")
    return "\n".join(lines) + "\n"


# STIMULUS

@dataclass(frozen=True)
class Stimulus:
    """One transient from the operating point with pd high: vin of each sample from the first hold on, and the
    power-down entry that ends it."""
    name: str
    samples: tuple        # V, or "sine" for a sample of the full-scale tone
    pd_entry: float       # s

    @property
    def stop(self):
        return self.pd_entry + PERIOD

    def track_start(self, index):
        return FIRST_HOLD - PERIOD / 2 + index * PERIOD

    def vin(self):
        points = [(0.0, self.samples[0])]
        for index, level in enumerate(self.samples):
            at = self.track_start(index) + VIN_DELAY
            if level == "sine":
                start = self.track_start(self.samples.index("sine"))
                end = self.stop if index == len(self.samples) - 1 else at + PERIOD
                for step in np.arange(at, end, 1e-9):
                    points.append((float(step), MID - AMPLITUDE * math.cos(2 * math.pi * TONE * (step - start))))
                continue
            points.append((at, points[-1][1]))
            points.append((at + VIN_RAMP, level))
        return points

    def pd(self):
        return [(0.0, "vdd"), (WAKE, "vdd"), (WAKE + EDGE, 0.0), (self.pd_entry, 0.0), (self.pd_entry + EDGE, "vdd")]

    def ibias(self):
        return [(0.0, 0.0), (WAKE, 0.0), (WAKE + EDGE, 10e-6), (self.pd_entry, 10e-6), (self.pd_entry + EDGE, 0.0)]


def _after(samples, phase):
    """pd entry a quarter period into the track (phase 0) or the hold (phase 0.5) of the last sample."""
    index = len(samples) - 1
    return FIRST_HOLD - PERIOD / 2 + index * PERIOD + phase * PERIOD + PERIOD / 4


# A wake-up at each end of vin. The low run then holds three samples at each end, the 1.6 V step each way and four
# periods of the tone, and enters power-down in a hold; the high run enters it in a track, with the gate boosted.
LOW_SAMPLES = (LOW,) * 3 + (HIGH,) * 3 + (LOW,) + ("sine",) * 4
HIGH_SAMPLES = (HIGH,) * 4
STIMULI = (Stimulus("low", LOW_SAMPLES, _after(LOW_SAMPLES, 0.5)),
           Stimulus("high", HIGH_SAMPLES, _after(HIGH_SAMPLES, 0.0)))


def _current_pwl(points):
    return "pwl(" + " ".join(f"{at * 1e9:.6g}n {level * 1e6:g}u" for at, level in points) + ")"


def deck(stimulus, header, netlist, nets, extra=()):
    """The deck of one stimulus; it writes every net of nets to NAME.raw."""
    saves = [f"save {' '.join(f'v({net})' for net in nets[start:start + 16])}" for start in range(0, len(nets), 16)]
    lines = [
        f"* stress {stimulus.name}: generated by quiet-sampler stress; do not edit",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLIES AND BIAS",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vcm vcm 0 1.65",
        f"Iref vdd ibias {_current_pwl(stimulus.ibias())}",
        f"Vpd pd 0 {_pwl(stimulus.pd())}",
        "",
        "* CLOCK AND INPUT",
        f"Vclk clk 0 pulse(0 {{vdd}} {FIRST_RISE * 1e9:g}n {EDGE * 1e9:g}n {EDGE * 1e9:g}n "
        f"{(PERIOD / 2 - EDGE) * 1e9:g}n {PERIOD * 1e9:g}n)",
        f"Vin vin 0 {_pwl(stimulus.vin())}",
        "",
        "* DUT AND LOAD",
        "Xdut vin vout vcm ibias clk pd vdd vss sample_hold",
        "Cload vout 0 1p",
        *extra,
        "",
        "* KLU solves the operating point with pd high, which Sparse 1.3 fails at -40 C and at ss, 27 C",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        *saves,
        f"tran {MAX_STEP * 1e9 / 4:g}n {stimulus.stop * 1e9:g}n 0 {MAX_STEP * 1e9:g}n",
        f"write {stimulus.name}.raw",
        "let stop_ns = 1e9 * time[length(time) - 1]",
        "print stop_ns",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

TOP_LINE = "xdut vin vout vcm ibias clk pd vdd vss sample_hold"


def transient(name, text, folder, stop):
    """Run a deck that writes NAME.raw and prints stop_ns in folder; returns (name, time, voltages)."""
    if shutil.which("ngspice") is None:
        raise StressError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(simulate.spiceinit(), folder / ".spiceinit")
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=1800)
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StressError(f"run {name}: ngspice exited {done.returncode}; see {folder / (name + '.out')}")
    try:
        reached = simulate.figures(done.stdout + done.stderr).get("stop_ns")
    except simulate.SimulationError as error:
        raise StressError(f"run {name}: {error}") from None
    if reached is None or reached < stop * 1e9 - 1e-3:
        raise StressError(f"run {name} stopped at {reached} ns, before {stop * 1e9:g} ns")
    return (name, *read_raw(raw))


def run(header, netlist, folder, stimuli=STIMULI, extra=(), top_line=TOP_LINE):
    """Each stimulus in folder, one ngspice run after another; returns the parts and (name, time, voltages) of each."""
    parts = flatten(Path(netlist).read_text(), top_line)
    nets = terminal_nets(parts)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    runs = [transient(stimulus.name, deck(stimulus, header, netlist, nets, extra), folder, stimulus.stop)
            for stimulus in stimuli]
    return parts, runs


def measure(header, netlist, folder, vdd, stimuli=STIMULI, extra=(), top_line=TOP_LINE):
    """Every figure of the command, the peaks behind them and the per-device report."""
    parts, runs = run(header, netlist, folder, stimuli, extra, top_line)
    result = judge(runs, parts, vdd)
    found, peaks = figures(result)
    text = report(result)
    (Path(folder) / "stress.txt").write_text(text)
    return found, peaks, result


def lines(found, peaks):
    out = [peaks[name].line(name) for name in ("terminal_v", "unjudged_v", "bulk_v", "switch_bulk_v")
           if peaks[name].value >= 0]
    out += [f"{name} = {value:.6g}" for name, value in found.items()]
    return out


def own_header(corner, folder):
    """The models, temperature and supply of a corner, as signoff's header gives them."""
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"* {corner.name}", *corner.libraries(), ".option seed=1 reltol=1e-4",
                               f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]) + "\n")
    return path


def own_netlist(folder, cells=design.ROOT / "cells"):
    path = Path(folder) / "cells.spice"
    path.write_text("".join((Path(cells) / f"{name}.spice").read_text()
                            for name in ("miller_ota", "boot_switch", "clock_gen", "sample_hold")))
    return path


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"stress: run by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD "
              f"({error})", file=sys.stderr)
        return 1
    try:
        found, peaks, _ = measure(header, netlist, folder, vdd)
    except (StressError, simulate.SimulationError, subprocess.TimeoutExpired) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(found, peaks)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
