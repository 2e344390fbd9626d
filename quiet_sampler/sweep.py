"""gm/ID tables of the kit's 3.3 V devices, swept in batch ngspice."""

import hashlib
import json
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .design import ROOT
from .simulate import PDK_ROOT, Corner, CornerError, SimulationError
from .simulate import run as simulate_deck

KIT = "ihp-sg13g2"
FORMAT = 2
STORED = "<f4"
TABLES = ROOT / "build" / "tables"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)

# the skewed corners sf and fs are crossings at room temperature only
CORNERS = tuple((process, temp) for process in ("tt", "ss", "ff") for temp in TEMPERATURES) + (("sf", 27), ("fs", 27))

QUANTITIES = ("id_w", "gm_id", "gm_gds", "gds_w", "ft", "cgg_w", "cgd_w", "cdd_w", "vth", "vdsat")
UNITS = {"id_w": "A/um", "gm_id": "1/V", "gm_gds": "", "gds_w": "S/um", "ft": "Hz", "cgg_w": "F/um",
         "cgd_w": "F/um", "cdd_w": "F/um", "vth": "V", "vdsat": "V"}

# undefined where the device is off and gate-induced drain leakage makes gm negative (hv pmos, low vsg, high vsd)
GM_DERIVED = ("gm_id", "gm_gds", "ft")

# PSP reports intrinsic capacitances, so the overlaps, the drain junction and the gate-bulk overlap of each finger
# (lp_cgbov, a model parameter) are added back
OPERATING_POINT = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "lp_cgbov", "cgd", "cdd", "cjd", "vth", "vdss")


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kind:
    model: str
    sign: int  # 1 for an nmos, -1 for a pmos
    finger_width: float  # um
    fingers: int

    @property
    def width(self):
        return self.finger_width * self.fingers


# Each kind is swept on a reference device of its own, so per-width figures carry that device's junction areas. The
# narrow nmos serves the reset switch and its dummy, whose 1 um fingers carry up to 40% more current per width.
KINDS = {
    "nmos": Kind("sg13_hv_nmos", 1, 5.0, 2),
    "pmos": Kind("sg13_hv_pmos", -1, 5.0, 2),
    "nmos_narrow": Kind("sg13_hv_nmos", 1, 1.0, 2),
}


def kind_of(device):
    if device not in KINDS:
        raise SweepError(f"unknown device {device!r}; the tables are of {', '.join(KINDS)}")
    return KINDS[device]


def _steps(start, stop, step):
    count = int(round((stop - start) / step))
    return tuple(round(start + index * step, 6) for index in range(count + 1))


@dataclass(frozen=True)
class Grid:
    name: str
    lengths: dict  # um, by kind
    vgs: tuple  # magnitudes in V; vgs is a uniform dc sweep
    vds: tuple
    vsb: tuple

    @property
    def vgs_step(self):
        return round(self.vgs[1] - self.vgs[0], 6)

    def points(self, device):
        return len(self.lengths[device]) * len(self.vgs) * len(self.vds) * len(self.vsb)


# vds is dense where the device leaves triode in weak inversion; vsb is coarser where the body effect flattens
VDS = (0.01, 0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25) + _steps(0.3, 3.3, 0.1)

# the lengths of the reset switch and its dummy; the lookup needs four lengths around a point
NARROW_LENGTHS = (0.45, 0.5, 0.6, 0.8)

GRIDS = {
    "ci": Grid(
        "ci",
        {"nmos": (0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0),
         "pmos": (0.4, 0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0),
         "nmos_narrow": NARROW_LENGTHS},
        _steps(0.0, 3.3, 0.05),
        VDS,
        _steps(0.0, 1.5, 0.15) + _steps(1.8, 3.3, 0.3),
    ),
    "full": Grid(
        "full",
        {"nmos": (0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0),
         "pmos": (0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0),
         "nmos_narrow": NARROW_LENGTHS},
        _steps(0.0, 3.3, 0.025),
        VDS,
        _steps(0.0, 3.3, 0.15),
    ),
}


@dataclass(frozen=True)
class Run:
    device: str
    process: str
    temp: float

    @property
    def name(self):
        return table_name(self.device, self.process, self.temp)


def table_name(device, process, temp):
    temp = float(temp)
    if temp != int(temp):
        raise SweepError(f"temperature {temp} is not a whole degree")
    label = f"m{-int(temp)}" if temp < 0 else f"{int(temp)}"
    return f"{device}_{process}_{label}"


def runs():
    return [Run(device, process, temp) for device in KINDS for process, temp in CORNERS]


def check_kit(kit):
    if kit != KIT:
        raise SweepError(f"unknown kit {kit!r}; the tables are of {KIT}")
    models = PDK_ROOT / kit / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    if not models.exists():
        raise SweepError(f"{models}: the kit's models are missing; is PDK_ROOT set?")


# DECKS

def _volts(value):
    return f"{value + 0.0:g}"


def _vector(index, device, name):
    return f"@n.x{index}.n{KINDS[device].model}[{name}]"


def _instance(index, kind, length):
    return f"X{index} d g 0 b {kind.model} w={kind.width:g}u l={length:g}u ng={kind.fingers}"


def deck(run, grid, kit=KIT):
    """The ngspice deck of one table: every length at once, vgs swept, vds and vsb stepped."""
    check_kit(kit)
    kind = kind_of(run.device)
    if run.process not in PROCESSES:
        raise SweepError(f"unknown process corner {run.process!r}")
    if (run.process, run.temp) not in CORNERS:
        raise SweepError(f"{run.name}: {run.process} is not swept at {run.temp:g} C")
    sign = kind.sign
    lines = [f"* {run.name}: {grid.name} grid of quiet-sampler tables", "Vg g 0 0", "Vd d 0 0", "Vb b 0 0"]
    for index, length in enumerate(grid.lengths[run.device], 1):
        lines.append(_instance(index, kind, length))
    saved = ["v(g)", "v(d)", "v(b)"]
    for index, _ in enumerate(grid.lengths[run.device], 1):
        saved += [_vector(index, run.device, name) for name in OPERATING_POINT]
    lines += [".control", "set num_threads=1", "set filetype=binary", "set appendwrite"]
    for start in range(0, len(saved), 8):
        lines.append(("save " if start == 0 else "+ ") + " ".join(saved[start:start + 8]))
    dc = f"dc vg {_volts(sign * grid.vgs[0])} {_volts(sign * grid.vgs[-1])} {_volts(sign * grid.vgs_step)}"
    for vsb in grid.vsb:
        lines.append(f"alter vb = {_volts(-sign * vsb)}")
        for vds in grid.vds:
            lines += [f"alter vd = {_volts(sign * vds)}", dc, "write sweep.raw", "destroy all"]
    lines += ["echo sweep done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING NGSPICE'S BINARY OUTPUT

def _bare(name):
    """@n.x1.nsg13_hv_nmos[ids] for i(@n.x1.nsg13_hv_nmos[ids]), as ngspice names op-point vectors by kind."""
    match = re.fullmatch(r"[iv]\((@.*)\)", name)
    return (match[1] if match else name).lower()


def read_raw(path):
    """Every plot of an ngspice binary raw file, as (names, array of points by vectors)."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise SweepError(f"{path}: ngspice wrote no output") from None
    plots, position = [], 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise SweepError(f"{path}: a plot header without data at byte {position}")
        header = data[position:marker].decode("ascii", errors="replace")
        fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", header, re.M))
        try:
            variables = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise SweepError(f"{path}: a garbled plot header at byte {position}") from None
        if "complex" in fields.get("Flags", ""):
            raise SweepError(f"{path}: a complex plot where a dc sweep was expected")
        listing = header.split("\nVariables:\n", 1)[-1] if "\nVariables:\n" in header else ""
        names = [_bare(name) for name in re.findall(r"^\t\d+\t(\S+)\t\S+", listing, re.M)]
        if len(names) != variables:
            raise SweepError(f"{path}: {len(names)} vector names for {variables} vectors")
        start = marker + len(b"Binary:\n")
        end = start + 8 * variables * points
        if end > len(data):
            raise SweepError(f"{path}: truncated after {len(plots)} plots")
        values = np.frombuffer(data[start:end], dtype="<f8").reshape(points, variables)
        plots.append((names, values))
        position = end
    if not plots:
        raise SweepError(f"{path}: no plot")
    return plots


# FROM A RUN TO A TABLE

def quantities(column, kind):
    """The stored quantities from the operating-point vectors of one device of a kind."""
    width = kind.width
    ids, gm, gds = column("ids"), column("gm"), column("gds")
    cgg = column("cgg") + column("cgsol") + column("cgdol") + kind.fingers * column("lp_cgbov")
    if np.any(ids <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise SweepError("a point with no drain current, output conductance or gate capacitance")
    gm = np.where(gm > 0, gm, np.nan)
    return {
        "id_w": ids / width,
        "gm_id": gm / ids,
        "gm_gds": gm / gds,
        "gds_w": gds / width,
        "ft": gm / (2 * np.pi * cgg),
        "cgg_w": cgg / width,
        "cgd_w": (column("cgd") + column("cgdol")) / width,
        "cdd_w": (column("cdd") + column("cjd") + column("cgdol")) / width,
        "vth": column("vth"),
        "vdsat": column("vdss"),
    }


def assemble(plots, run, grid):
    """Arrays indexed by (length, vsb, vds, vgs) from the plots of one run, in the deck's order."""
    kind = kind_of(run.device)
    sign = kind.sign
    lengths = grid.lengths[run.device]
    expected = len(grid.vsb) * len(grid.vds)
    if len(plots) != expected:
        raise SweepError(f"{run.name}: {len(plots)} sweeps in the output, {expected} planned")
    shape = (len(lengths), len(grid.vsb), len(grid.vds), len(grid.vgs))
    arrays = {name: np.empty(shape) for name in QUANTITIES}
    vgs = sign * np.array(grid.vgs)
    for number, (names, values) in enumerate(plots):
        vsb, vds = grid.vsb[number // len(grid.vds)], grid.vds[number % len(grid.vds)]
        index = {name.lower(): position for position, name in enumerate(names)}
        if values.shape[0] != len(grid.vgs):
            raise SweepError(f"{run.name}: sweep {number} has {values.shape[0]} points, {len(grid.vgs)} planned")
        try:
            bias = values[:, index["v(g)"]], values[:, index["v(d)"]], values[:, index["v(b)"]]
        except KeyError as missing:
            raise SweepError(f"{run.name}: sweep {number} saved no {missing}") from None
        if (np.abs(bias[0] - vgs).max() > 1e-9 or np.abs(bias[1] - sign * vds).max() > 1e-9
                or np.abs(bias[2] + sign * vsb).max() > 1e-9):
            raise SweepError(f"{run.name}: sweep {number} is not at vds = {vds} V, vsb = {vsb} V")
        for position in range(len(lengths)):
            def column(name, position=position):
                key = _vector(position + 1, run.device, name).lower()
                if key not in index:
                    raise SweepError(f"{run.name}: sweep {number} saved no {key}")
                return values[:, index[key]]
            try:
                found = quantities(column, kind)
            except SweepError as error:
                raise SweepError(f"{run.name}, l = {lengths[position]} um, vds = {vds} V, vsb = {vsb} V: {error}") from None
            for name in QUANTITIES:
                arrays[name][position, number // len(grid.vds), number % len(grid.vds)] = found[name]
    problem = validate(arrays)
    if problem:
        raise SweepError(f"{run.name}: {problem}")
    return arrays


def validate(arrays):
    """What is wrong with a table's arrays, or None."""
    stored = {name: np.asarray(array, dtype=STORED) for name, array in arrays.items()}
    off = np.isnan(stored["gm_id"])
    for name, array in stored.items():
        if name in GM_DERIVED:
            if not np.array_equal(np.isnan(array), off) or not np.all(np.isfinite(array[~off])):
                return f"{name} is undefined where gm_id is defined, or the other way round"
        elif not np.all(np.isfinite(array)):
            return f"{name} is not a number everywhere"
    if off.all():
        return "gm is nowhere positive"
    positive = ("id_w", "gds_w", "cgg_w")
    for name in positive:
        if np.any(stored[name] <= 0):
            return f"{name} is not positive everywhere"
    for name in GM_DERIVED:
        if np.any(stored[name][~off] <= 0):
            return f"{name} is not positive where it is defined"
    return None


def digest(arrays, axes, meta):
    """A checksum of a table's quantities, axes and description."""
    hasher = hashlib.sha256()
    described = {key: value for key, value in meta.items() if key != "sha256"}
    hasher.update(json.dumps(described, sort_keys=True).encode())
    for name in ("l", "vsb", "vds", "vgs"):
        hasher.update(name.encode())
        hasher.update(np.ascontiguousarray(axes[name], dtype="<f8").tobytes())
    for name in QUANTITIES:
        hasher.update(name.encode())
        hasher.update(np.ascontiguousarray(arrays[name], dtype=STORED).tobytes())
    return hasher.hexdigest()


def save(path, arrays, run, grid, kit=KIT):
    kind = kind_of(run.device)
    meta = {"format": FORMAT, "kit": kit, "device": run.device, "model": kind.model, "process": run.process,
            "temp": run.temp, "grid": grid.name, "width_um": kind.width, "fingers": kind.fingers, "units": UNITS}
    axes = {"l": np.array(grid.lengths[run.device]), "vsb": np.array(grid.vsb),
            "vds": np.array(grid.vds), "vgs": np.array(grid.vgs)}
    meta["sha256"] = digest(arrays, axes, meta)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part.npz")
    np.savez_compressed(partial, meta=np.array(json.dumps(meta, sort_keys=True)), **axes,
                        **{name: arrays[name].astype(STORED) for name in QUANTITIES})
    partial.replace(path)
    return path


# RUNNING

def _ngspice(deck, run, folder, expect=()):
    """Run a deck at the run's corner with the project's ngspice runner."""
    corner = Corner(run.name, run.process, 3.3, run.temp)
    try:
        return simulate_deck(deck, corner, folder, expect)
    except (CornerError, SimulationError) as error:
        raise SweepError(f"{run.name}: {error}") from None


def simulate(run, grid, folder, kit=KIT):
    check_kit(kit)
    folder = Path(folder)

    # the deck appends to sweep.raw, so nothing of an earlier run may stay
    if folder.exists():
        shutil.rmtree(folder)
    _ngspice(deck(run, grid, kit), run, folder)
    if "sweep done" not in (folder / "run.out").read_text():
        raise SweepError(f"{run.name}: ngspice stopped before the end of the deck; see {folder / 'run.out'}")
    return folder / "sweep.raw"


def operating_point(run, l, vgs, vds, vsb, folder, kit=KIT):
    """The stored quantities of a kind's reference device by a direct operating point, for checking the tables."""
    check_kit(kit)
    kind = kind_of(run.device)
    sign = kind.sign
    names = [f"{name}_op" for name in OPERATING_POINT]
    lines = [f"* {run.name}: operating point at l = {l:g} um",
             f"Vg g 0 {_volts(sign * vgs)}", f"Vd d 0 {_volts(sign * vds)}", f"Vb b 0 {_volts(-sign * vsb)}",
             _instance(1, kind, l),
             ".control", "set num_threads=1", "op"]
    lines += [f"let {label} = {_vector(1, run.device, name)}" for label, name in zip(names, OPERATING_POINT)]
    lines += [f"print {' '.join(names)}", ".endc", ".end"]
    found = _ngspice("\n".join(lines) + "\n", run, folder, names)
    values = {name: np.array([found[f"{name}_op"]]) for name in OPERATING_POINT}
    return {name: float(value[0]) for name, value in quantities(values.__getitem__, kind).items()}


def build_one(run, grid, folder, kit=KIT):
    raw = simulate(run, grid, Path(folder) / "runs" / run.name, kit)
    arrays = assemble(read_raw(raw), run, grid)
    path = save(Path(folder) / f"{run.name}.npz", arrays, run, grid, kit)
    raw.unlink()
    return path


def build(grid="ci", folder=None, workers=None, kit=KIT, planned=None, out=sys.stdout):
    """Sweep every table of a grid, one ngspice thread and one folder a run, as many runs at once as cores."""
    if not isinstance(grid, Grid):
        if grid not in GRIDS:
            raise SweepError(f"unknown grid {grid!r}; the grids are {', '.join(GRIDS)}")
        grid = GRIDS[grid]
    check_kit(kit)
    folder = Path(folder or TABLES / grid.name)
    planned = list(planned or runs())
    workers = workers or len(os.sched_getaffinity(0))
    print(f"tables: {len(planned)} runs of the {grid.name} grid planned, {workers} at once, into {folder}", file=out, flush=True)
    written = []
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = {pool.submit(build_one, run, grid, folder, kit): run for run in planned}
        for future in as_completed(futures):
            written.append(future.result())
            print(f"tables: {len(written)}/{len(planned)} runs done ({futures[future].name})", file=out, flush=True)
    finally:
        pool.shutdown(cancel_futures=True)
    return sorted(written)
