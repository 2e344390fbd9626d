"""xschem's netlist of a schematic against the SPICE view it was drawn from, device by device."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .design import ROOT

RCFILE = ROOT / "xschem" / "xschemrc"
TIMEOUT = 120  # s, one schematic
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
TWO_TERMINAL = set("VICLR")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple
    model: str           # subcircuit or model of an X line, value of a source or passive
    params: tuple = ()   # (key, value) pairs, m=1 left out


@dataclass
class Circuit:
    ports: tuple = ()
    elements: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)


def number(text):
    """A SPICE number such as 50u or 1e+12, or None."""
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def _value(text):
    found = number(text)
    return found if found is not None else text.lower()


def _params(tokens, where):
    found = {}
    for token in tokens:
        key, _, value = token.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: parameter {token!r} is not key=value")
        found[key.lower()] = _value(value)
    if found.get("m", 1.0) == 1.0:
        found.pop("m", None)
    return tuple(sorted(found.items()))


def _element(line, where):
    tokens = line.split()
    name, letter = tokens[0].lower(), tokens[0][0].upper()
    if letter == "X":
        positional = [token for token in tokens[1:] if "=" not in token]
        keyed = [token for token in tokens[1:] if "=" in token]
        if len(positional) < 2 or any("=" not in token for token in tokens[1 + len(positional):]):
            raise NetlistError(f"{where}: can't read {line!r}")
        return Element(name, tuple(net.lower() for net in positional[:-1]), positional[-1].lower(),
                       _params(keyed, where))
    if letter in TWO_TERMINAL:
        if len(tokens) < 4:
            raise NetlistError(f"{where}: can't read {line!r}")
        rest = tokens[3:]
        keyed = [token for token in rest if re.match(r"^[A-Za-z]\w*=", token)] if letter in "CLR" else []
        value = " ".join(token for token in rest if token not in keyed)
        value = str(_value(value)) if letter in "CLR" else " ".join(value.lower().split())
        return Element(name, (tokens[1].lower(), tokens[2].lower()), value, _params(keyed, where))
    raise NetlistError(f"{where}: an element of kind {letter} is not expected: {line!r}")


def parse(text, where="netlist"):
    """{subcircuit name or '' for the top level: Circuit} of a netlist; anything it can't read fails."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    circuits = {"": Circuit()}
    current, ended = "", False
    for index, line in enumerate(lines, 1):
        place = f"{where}:{index}"
        stripped = line.strip()
        if "IS MISSING" in stripped:
            raise NetlistError(f"{place}: xschem found no symbol: {stripped}")
        # xschem writes the top level's own .subckt line as a comment; its ports are the schematic's pins
        top = re.match(r"^\*\*\.subckt\s+\S+(.*)$", stripped, re.IGNORECASE)
        if top and not current:
            circuits[""].ports = tuple(port.lower() for port in top[1].split())
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if ended:
            raise NetlistError(f"{place}: a line after .end: {stripped!r}")
        card = stripped.split()[0].lower()
        if card == ".subckt":
            parts = stripped.split()
            if len(parts) < 2 or current:
                raise NetlistError(f"{place}: can't read {stripped!r}")
            current = parts[1].lower()
            if current in circuits:
                raise NetlistError(f"{place}: subcircuit {current} twice")
            circuits[current] = Circuit(tuple(port.lower() for port in parts[2:]))
        elif card == ".ends":
            if not current:
                raise NetlistError(f"{place}: .ends outside a subcircuit")
            current = ""
        elif card == ".end":
            ended = True
        elif card == ".param":
            for token in stripped.split()[1:]:
                key, _, value = token.partition("=")
                if not key or not value:
                    raise NetlistError(f"{place}: can't read {token!r} of {stripped!r}")
                circuits[current].params[key.lower()] = _value(value)
        elif card.startswith("."):
            raise NetlistError(f"{place}: {card} is not expected in a view")
        else:
            element = _element(stripped, place)
            if element.name in circuits[current].elements:
                raise NetlistError(f"{place}: {element.name} twice")
            circuits[current].elements[element.name] = element
    if current:
        raise NetlistError(f"{where}: subcircuit {current} has no .ends")
    return circuits


def _same(first, second):
    if isinstance(first, float) and isinstance(second, float):
        return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-30)
    return first == second


def _show(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def compare(expected, found, what):
    """Differences of found from expected, two Circuits, each a line naming the device."""
    differences = []
    if expected.ports != found.ports:
        differences.append(f"{what}: ports {' '.join(found.ports)}, expected {' '.join(expected.ports)}")
    for name in expected.elements.keys() - found.elements.keys():
        differences.append(f"{what}: {name} is missing")
    for name in found.elements.keys() - expected.elements.keys():
        differences.append(f"{what}: {name} is not in the SPICE view")
    for name in expected.elements.keys() & found.elements.keys():
        want, got = expected.elements[name], found.elements[name]
        if want.nets != got.nets:
            differences.append(f"{what}: {name} on nets {' '.join(got.nets)}, expected {' '.join(want.nets)}")
        if want.model != got.model:
            differences.append(f"{what}: {name} is {got.model}, expected {want.model}")
        want_params, got_params = dict(want.params), dict(got.params)
        for key in sorted(want_params.keys() | got_params.keys()):
            if not _same(want_params.get(key), got_params.get(key)):
                differences.append(f"{what}: {name} has {key} = {_show(got_params.get(key))}, "
                                   f"expected {_show(want_params.get(key))}")
    for key in sorted(expected.params.keys() | found.params.keys()):
        if not _same(expected.params.get(key), found.params.get(key)):
            differences.append(f"{what}: parameter {key} = {_show(found.params.get(key))}, "
                               f"expected {_show(expected.params.get(key))}")
    return sorted(differences)


# XSCHEM

def netlist(schematic, folder, home, rcfile=RCFILE):
    """xschem's SPICE netlist of a schematic, written into folder; HOME gets the .xschem folder that xschem needs."""
    program = shutil.which("xschem")
    if program is None:
        raise NetlistError("xschem is not on PATH")
    schematic, folder = Path(schematic), Path(folder)
    if not schematic.is_file():
        raise NetlistError(f"{schematic}: no such schematic")
    folder.mkdir(parents=True, exist_ok=True)
    (Path(home) / ".xschem").mkdir(parents=True, exist_ok=True)
    out = folder / f"{schematic.stem}.spice"
    out.unlink(missing_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")
    try:
        done = subprocess.run([program, "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "--rcfile", str(rcfile),
                               "-o", str(folder), str(schematic)], capture_output=True, text=True, env=environment,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem did not end within {TIMEOUT} s on {schematic}") from None
    (folder / f"{schematic.stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise NetlistError(f"xschem exited {done.returncode} on {schematic}: {done.stderr.strip()[-500:]}")
    if not out.is_file() or not out.read_text().strip():
        raise NetlistError(f"xschem wrote no netlist of {schematic}")
    text = out.read_text()
    if not re.search(r"^\.end\s*$", text, re.MULTILINE):
        raise NetlistError(f"{out}: the netlist has no .end")
    return text


def check(schematic, expected, folder, home, rcfile=RCFILE):
    """Differences between xschem's netlist of a schematic and the circuits it must equal.

    expected maps '' (the top level) and the name of each subcircuit below it to a Circuit of its SPICE view.
    """
    drawn = parse(netlist(schematic, folder, home, rcfile), f"{Path(schematic).stem} (xschem)")
    differences = []
    for name, circuit in expected.items():
        what = name or Path(schematic).stem
        if name not in drawn:
            differences.append(f"{what}: xschem wrote no such subcircuit")
            continue
        differences += compare(circuit, drawn[name], what)
    for name in drawn.keys() - expected.keys():
        differences.append(f"{name}: a subcircuit that no SPICE view holds")
    return differences


def view(path, name=""):
    """The circuit of one subcircuit, or of the top level, of a SPICE view."""
    circuits = parse(Path(path).read_text(), str(path))
    if name not in circuits:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return circuits[name]
