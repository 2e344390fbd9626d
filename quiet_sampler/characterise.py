"""Design-work runs of miller_ota on the schematic: operating point, open-loop AC and slew at each corner."""

from pathlib import Path

from . import design, simulate

DECKS = {
    "ota_op": ("supply_ua", "gm1_us", "gm_id1", "gm5_us", "gm_id5", "id7_ua", "rz_ohm", "rz_gm5", "gain_eq58_db"),
    "ota_ac": ("gain_db", "gbw_mhz", "pm_unity_deg"),
    "ota_slew": ("slew_rise_v_us", "slew_fall_v_us"),
}


def deck_text(name, cells=design.ROOT / "cells"):
    path = design.ROOT / "benches" / f"{name}.sp"
    return path.read_text().replace("../cells/", f"{Path(cells).resolve()}/")


def run(corners, folder, cells=design.ROOT / "cells"):
    rows = {}
    for corner in corners:
        values = {}
        for name, expect in DECKS.items():
            values |= simulate.run(deck_text(name, cells), corner, Path(folder) / corner.name / name, expect)
        rows[corner.name] = values
    return rows


def table(rows):
    columns = [name for expect in DECKS.values() for name in expect]
    lines = ["| corner | " + " | ".join(columns) + " |", "|" + " --- |" * (len(columns) + 1)]
    for corner, values in rows.items():
        lines.append(f"| {corner} | " + " | ".join(f"{values[name]:.4g}" for name in columns) + " |")
    return "\n".join(lines)
