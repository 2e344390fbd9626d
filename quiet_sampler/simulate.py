"""Corners of the specification and ngspice runs at them."""

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .design import ROOT, read_toml

LIMITS = ROOT / "signoff" / "sample_hold.limits.toml"

MOS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
PASSIVE_SECTIONS = {"typ": "typ", "bcs": "bcs", "wcs": "wcs"}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def libraries(self):
        if self.process not in MOS_SECTIONS:
            raise CornerError(f"corner {self.name}: unknown process {self.process!r}")
        for part in (self.res, self.cap):
            if part not in PASSIVE_SECTIONS:
                raise CornerError(f"corner {self.name}: unknown passive corner {part!r}")
        return [f".lib cornerMOShv.lib {MOS_SECTIONS[self.process]}",
                f".lib cornerCAP.lib cap_{self.cap}",
                f".lib cornerRES.lib res_{self.res}"]


# crossings run outside CI before the corners count as closed
CROSSINGS = {
    "ss_cold": Corner("ss_cold", "ss", 3.3, -40),
    "ff_hot": Corner("ff_hot", "ff", 3.3, 125),
    "ss_hot_bcs": Corner("ss_hot_bcs", "ss", 3.3, 125, "bcs", "bcs"),
    "ff_cold_wcs": Corner("ff_cold_wcs", "ff", 3.3, -40, "wcs", "wcs"),
    "sf": Corner("sf", "sf", 3.3, 27),
    "fs": Corner("fs", "fs", 3.3, 27),
}


def load(path=LIMITS, crossings=False):
    data = read_toml(path, CornerError, "limits file")
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')}: {error}") from None
        corner.libraries()
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path}: no corner")
    return corners | (CROSSINGS if crossings else {})


# RUNNING A DECK

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


class SimulationError(RuntimeError):
    pass


def spiceinit():
    source = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.exists():
        raise SimulationError(f"{source}: the kit's .spiceinit is missing; is PDK_ROOT set?")
    return source


def figures(text):
    """The `name = number` lines that a deck printed; an ngspice error fails."""
    for line in text.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "fatal" in line.lower():
            raise SimulationError(f"ngspice: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def run(deck, corner, folder=None, expect=()):
    """Run a deck at a corner in a folder of its own, and return its figures."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    lines = deck.splitlines()
    body = [lines[0], *corner.libraries(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
            *[line for line in lines[1:] if not re.match(r"(?i)^\s*\.(lib|temp)\b", line)]]
    folder = Path(folder or tempfile.mkdtemp(prefix="quiet_sampler_"))
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / "run.sp").write_text("\n".join(body) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    (folder / "run.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode}; see {folder / 'run.out'}")
    values = figures(done.stdout + done.stderr)
    absent = [name for name in expect if name not in values]
    if absent:
        raise SimulationError(f"the deck printed no {', '.join(absent)}; see {folder / 'run.out'}")
    return values
