"""Operating point of miller_ota from the sizing engine against ngspice, device by device."""

import math
import numbers
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import netlist
from .simulate import FIGURE, SimulationError, figures, run

QUANTITIES = ("id", "gm", "gds")  # A, S, S
PARAMETERS = {"id": "ids", "gm": "gm", "gds": "gds"}

# bounds on |error|: relative for id, gm, gds and rz_gm2, in dB for the gain
TOLERANCES = {"id": 0.05, "gm": 0.05, "gds": 0.15, "gain_db": 1.0, "rz_gm2": 0.10}

SECOND_STAGE = "m5"
NULLING = "mz"
BENCH_PORTS = ("inp", "inn", "out", "ibias", "pd", "vdd", "vss")
DEVICE_NAME = re.compile(r"[a-z]\w*")

BENCH = """\
* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Iref vdd ibias 10u
Vpd pd 0 0

* LOAD AND INPUT, inn held at ac ground by the T network
Cload out 0 1p
Vin inp vcm dc 0 ac 1
Rt1 out t 1G
Rt2 t inn 1G
Ct t 0 1
Cin inn vcm 1
"""


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Simulated:
    devices: dict  # device name: {quantity: magnitude}
    gain_db: float
    rz_gm2: float = None  # None for a cell without the nulling device


@dataclass(frozen=True)
class Miss:
    device: str  # None for gain_db and rz_gm2
    quantity: str
    predicted: float
    simulated: float
    error: float

    def __str__(self):
        where = f"{self.device}.{self.quantity}" if self.device else self.quantity
        return (f"{where}: predicted {self.predicted:.4g}, simulated {self.simulated:.4g}, "
                f"error {_error_text(self.quantity, self.error)} (tolerance {TOLERANCES[self.quantity]:g})")


# DECK AND ITS OUTPUT

def _figure(device, quantity):
    return f"{device.lower()}_{quantity}"


def _check_names(cell):
    names = [mos.name.lower() for mos in cell.mos]
    for name in names:
        if not DEVICE_NAME.fullmatch(name):
            raise CompareError(f"{cell.name}: device name {name!r} cannot name an ngspice vector")
    if len(set(names)) != len(names):
        raise CompareError(f"{cell.name}: device names repeat when lowercased")
    if SECOND_STAGE not in [mos.name for mos in cell.mos]:
        raise CompareError(f"{cell.name}: no device {SECOND_STAGE} for the second stage")


def _nulled(cell):
    """Whether cell has the nulling device, so that rz_gm2 is judged."""
    return NULLING in [mos.name for mos in cell.mos]


def expected(cell):
    """Every figure that the deck of cell prints, the closing device count last."""
    return [_figure(mos.name, quantity) for mos in cell.mos for quantity in QUANTITIES] + ["gain_db", "devices"]


def deck(cell):
    _check_names(cell)
    if sorted(cell.ports) != sorted(BENCH_PORTS):
        raise CompareError(f"{cell.name}: ports {list(cell.ports)} do not fit the bench {list(BENCH_PORTS)}")
    lines = [f"* op_compare: {cell.name} operating point and open-loop gain, bench of ota_ac",
             netlist.subcircuit(cell, "quiet_sampler.op_compare"), BENCH,
             "* DUT", f"Xdut {' '.join(cell.ports)} {cell.name}", "",
             ".control", "set num_threads=1", "op"]
    for mos in cell.mos:
        path = f"@n.xdut.x{mos.name.lower()}.n{mos.model}"
        lines += [f"let {_figure(mos.name, quantity)} = abs({path}[{parameter}])"
                  for quantity, parameter in PARAMETERS.items()]
        lines.append("print " + " ".join(_figure(mos.name, quantity) for quantity in QUANTITIES))

    # the count comes last, so a truncated output cannot pass with a cut number
    lines += ["ac dec 10 1 10", "meas ac gain_db find vdb(out) at=1",
              f"let devices = {len(cell.mos)}", "print devices", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(cell, text):
    """The Simulated of cell from the ngspice output of its deck; a missing, repeated or unreadable figure fails."""
    _check_names(cell)
    values = figures(text)
    counts = Counter(match[1] for match in map(FIGURE.match, text.splitlines()) if match)
    names = expected(cell)
    absent = [name for name in names if name not in values]
    if absent:
        raise SimulationError(f"{cell.name}: ngspice printed no {', '.join(absent)}")
    repeated = [name for name in names if counts[name] > 1]
    if repeated:
        raise SimulationError(f"{cell.name}: ngspice printed {', '.join(repeated)} more than once")
    unreadable = [name for name in names if not math.isfinite(values[name])]
    if unreadable:
        raise SimulationError(f"{cell.name}: {', '.join(unreadable)} not finite")
    if values["devices"] != len(cell.mos):
        raise SimulationError(f"{cell.name}: the deck printed {values['devices']:g} devices, "
                              f"the cell has {len(cell.mos)}")

    devices = {mos.name: {quantity: abs(values[_figure(mos.name, quantity)]) for quantity in QUANTITIES}
               for mos in cell.mos}
    if not _nulled(cell):
        return Simulated(devices, values["gain_db"])
    gds_nulling = devices[NULLING]["gds"]
    if gds_nulling == 0:
        raise SimulationError(f"{cell.name}: gds of {NULLING} is zero, so rz_gm2 has no value")
    return Simulated(devices, values["gain_db"], devices[SECOND_STAGE]["gm"] / gds_nulling)


def simulate(cell, corner, folder):
    """Drain current, gm and gds of every MOS device of cell, DC gain and rz_gm2 (with mz), from one run in folder."""
    folder = Path(folder)
    run(deck(cell), corner, folder, expected(cell))
    return parse(cell, (folder / "run.out").read_text())


# PREDICTION AGAINST SIMULATION

def _error(quantity, predicted, simulated):
    return simulated - predicted if quantity == "gain_db" else (simulated - predicted) / predicted


def _error_text(quantity, error):
    return f"{error:+.2f} dB" if quantity == "gain_db" else f"{100 * error:+.1f}%"


def _prediction(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise CompareError(f"prediction {where} is not a finite positive number: {value!r}")
    return float(value)


def _result(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise CompareError(f"simulated {where} is not a finite number: {value!r}")
    return float(value)


def _pairs(predicted, simulated):
    """(device, quantity, predicted, simulated) of every judged figure; gain_db and rz_gm2 have no device.

    rz_gm2 is judged when either side has it, and then both must.
    """
    pairs = []
    for device, quantities in predicted.devices.items():
        if device not in simulated.devices:
            raise CompareError(f"{device} is predicted but was not simulated")
        for quantity, value in quantities.items():
            if quantity not in QUANTITIES:
                raise CompareError(f"{device}: unknown quantity {quantity!r}, not one of {', '.join(QUANTITIES)}")
            where = f"{device}.{quantity}"
            if quantity not in simulated.devices[device]:
                raise CompareError(f"{where} is predicted but was not simulated")
            pairs.append((device, quantity, _prediction(value, where),
                          _result(simulated.devices[device][quantity], where)))
    judged = ("gain_db", "rz_gm2") if predicted.rz_gm2 is not None or simulated.rz_gm2 is not None else ("gain_db",)
    for quantity in judged:
        pairs.append((None, quantity, _prediction(getattr(predicted, quantity), quantity),
                      _result(getattr(simulated, quantity), quantity)))
    return pairs


def compare(predicted, simulated):
    """The misses, in the order of predicted; error is simulated - predicted, over predicted except for gain_db."""
    misses = []
    for device, quantity, expected_value, value in _pairs(predicted, simulated):
        error = _error(quantity, expected_value, value)
        if abs(error) > TOLERANCES[quantity]:
            misses.append(Miss(device, quantity, expected_value, value, error))
    return misses


def table(predicted, simulated):
    judged = {(device, quantity): (expected_value, value)
              for device, quantity, expected_value, value in _pairs(predicted, simulated)}

    # judged cells read predicted / simulated (error), the others - / simulated

    def cell_text(device, quantity, value, scale=1.0):
        if (device, quantity) not in judged:
            return f"- / {value * scale:.4g}"
        expected_value = judged[device, quantity][0]
        error = _error(quantity, expected_value, value)
        text = _error_text(quantity, error)
        if abs(error) > TOLERANCES[quantity]:
            text = f"**{text}**"
        return f"{expected_value * scale:.4g} / {value * scale:.4g} ({text})"

    lines = ["| device | current (uA) | gm (uS) | gds (uS) |", "| --- | --- | --- | --- |"]
    for device, values in simulated.devices.items():
        lines.append(f"| {device} | " + " | ".join(cell_text(device, quantity, values[quantity], 1e6)
                                                   for quantity in QUANTITIES) + " |")
    lines.append(f"| DC gain (dB) | {cell_text(None, 'gain_db', simulated.gain_db)} | | |")
    if simulated.rz_gm2 is not None:
        lines.append(f"| Rz*gm2 | {cell_text(None, 'rz_gm2', simulated.rz_gm2)} | | |")
    return "\n".join(lines) + "\n"
