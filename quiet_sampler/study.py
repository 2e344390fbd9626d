"""The compensation study: every sized style of a design file verified in ngspice, side by side."""

from pathlib import Path

from . import design, verify
from .design import DesignError, read_toml

CORNERS = verify.CORNERS + verify.STUDY_CROSSINGS

# figure, source, unit and label of each line of the comparison
LINES = [
    ("pm_hold_deg", "ngspice", "deg", "phase margin in hold"),
    ("pm_track_deg", "ngspice", "deg", "phase margin in track"),
    ("settling_ns", "ngspice", "ns", "settling of the 0.8 V step, worse polarity"),
    ("gbw_mhz", "ngspice", "MHz", "GBW into the load"),
    ("supply_hold_ua", "ngspice", "uA", "OTA and ibias current, hold operating point"),
    ("current_ua", "engine", "uA", "block current with the switches' charge"),
    ("noise_uv", "engine", "uV", "sampled noise, both shares"),
    ("rz_gm2", "engine", "", "Rz*gm2"),
]


def styles(path):
    """(style, refusal or None) of every style of a design file that has a cell to simulate."""
    data = read_toml(path, DesignError, "design file")
    chosen = data.get("sizing", {}).get("style")
    found = []
    for name, body in data.get("style", {}).items():
        if name == chosen or "cell" in body:
            found.append((name, body.get("refused")))
    if not found:
        raise DesignError(f"{path}: no style with a cell")
    return found


def device_area(cell):
    """Gate area of every MOS device and the area of every capacitor, in um2."""
    return sum(mos.total_w * mos.l for mos in cell.mos) + sum(cap.w * cap.l for cap in cell.caps)


def run(path, folder, corners=CORNERS, workers=None):
    results = {}
    for style, refused in styles(path):
        runs = verify.Runs(path, Path(folder) / style, style, workers)
        simulated = runs.all(corners)
        predictions = verify.predicted(path, style)
        found = read_toml(path, DesignError, "design file")["style"][style]["prediction"]
        engine = {corner: found.get(corner, {}) for corner in corners}
        cell = design.style_cell(path, style)
        results[style] = {"rows": verify.compare(predictions, simulated, corners), "simulated": simulated,
                          "engine": engine, "area": device_area(cell), "refused": refused}
    return results


def comparison(results, corners=CORNERS):
    head = "| figure | source | style | " + " | ".join(corners) + " |"
    lines = [head, "|" + " --- |" * (3 + len(corners))]
    for figure, source, unit, label in LINES:
        for style, result in results.items():
            values = result["simulated"] if source == "ngspice" else result["engine"]
            cells = [values[corner].get(figure) for corner in corners]
            if all(value is None for value in cells):
                continue
            text = " | ".join("" if value is None else f"{value:.4g}" for value in cells)
            lines.append(f"| {label}{f' ({unit})' if unit else ''} | {source} | {style} | {text} |")
    for style, result in results.items():
        lines.append(f"| gate and capacitor area (um2) | cell | {style} | {result['area']:.0f} |"
                     + " |" * (len(corners) - 1))
    return "\n".join(lines)
