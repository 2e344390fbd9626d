"""The sizing report and the generated design file."""

import math
import tomllib
from dataclasses import fields
from pathlib import Path

from . import sizing
from .corners import worst
from .design import ROOT, Cap, Cell, Mos

STYLE_NAMES = {"rz": "Cc with the NMOS Rz and its replica (Fig. 5.23)", "buffer": "current buffer (Fig. 5.25)"}
CHOSEN_STYLE = "rz"

# figure, unit and label of each prediction, in the order of the report
PREDICTIONS = [
    ("gbw_mhz", "MHz", "GBW, open loop into the load"),
    ("pm_hold_deg", "deg", "phase margin in hold"),
    ("pm_track_deg", "deg", "phase margin in track"),
    ("crossover_hold_mhz", "MHz", "hold-loop crossover"),
    ("crossover_track_mhz", "MHz", "track-loop crossover"),
    ("settling_ns", "ns", "settling of the 0.8 V step to 1.6 mV, from the clk edge"),
    ("residual_uv", "uV", "residual on vg at the end of track"),
    ("pedestal_mv", "mV", "pedestal with the dummy"),
    ("pedestal_alone_mv", "mV", "pedestal of the reset switch alone"),
    ("peak_vgd_v", "V", "switch gate to cs_bot, first track after a wake-up"),
    ("peak_vgd_steady_v", "V", "switch gate to cs_bot, 1.6 V step"),
    ("stress_v", "V", "largest judged pair of the boosted path"),
    ("protection_vds_v", "V", "protection NMOS VDS in track"),
    ("discharge_vds_v", "V", "protection NMOS VDS once the discharge current flows"),
    ("discharge_ns", "ns", "trk falling to the input switch off"),
    ("current_ua", "uA", "supply current into vdd and ibias"),
    ("gain_db", "dB", "DC gain (5.8)"),
    ("noise_uv", "uV", "sampled noise, both shares"),
    ("noise_sampled_uv", "uV", "sampled share"),
    ("noise_ota_uv", "uV", "OTA share, frozen in track and held"),
    ("switch_hd2_db", "dB", "switch HD2 below the tone"),
    ("slew_v_per_us", "V/us", "slew rate in hold"),
    ("boost_v", "V", "boosted VGS at the top of the range"),
    ("rz_gm2", "", "Rz*gm2"),
    ("rz_gate_v", "V", "Rz gate"),
    ("buffer_ratio", "", "buffer gm over the Cc admittance"),
    ("vcb_v", "V", "buffer gate vcb"),
    ("ncb_v", "V", "replica node ncb"),
    ("na_v", "V", "buffer source na"),
    ("buffer_headroom_v", "V", "least of the sink's and the buffer's VDS over VDSAT"),
]

SIZES = {  # field: (unit, scale)
    "cs": ("pF", 1e12), "cc": ("pF", 1e12), "cb": ("pF", 1e12), "rise": ("ns", 1e9), "boost": ("V", 1.0),
    "ccb": ("pF", 1e12),
}


def _number(value):
    value = float(value)
    if not math.isfinite(value):
        raise sizing.SizingError(f"a figure to write is not finite: {value!r}")
    return f"{value:.4g}" if "e" not in f"{value:.4g}" else f"{value:.4e}"


# sizes that belong to one style only
OWN = {"rz": {"n_buffer", "n_buffer_replica", "l_buffer_bias", "ccb", "l_buffer_source"},
       "buffer": {"n_rz", "n_top", "n_replica"}}


def _sizes(result):
    found = {}
    for item in fields(result.sizes):
        value = getattr(result.sizes, item.name)
        if isinstance(value, str) or item.name in OWN[result.sizes.style]:
            continue
        if item.name.startswith("l_"):
            found[f"{item.name}_um"] = value
            continue
        if item.name in SIZES:
            unit, scale = SIZES[item.name]
            found[f"{item.name}_{unit.lower()}" if unit else item.name] = value * scale
        elif isinstance(value, int):
            found[item.name] = value
        else:
            found[f"{item.name}_um"] = value
    return found


def read_sizes(path, style):
    """A style's Sizes from a design file, to the four figures that the file holds."""
    data = tomllib.loads(Path(path).read_text())
    entries = data.get("style", {}).get(style, {}).get("sizes")
    if entries is None:
        raise sizing.SizingError(f"{path}: style {style!r} has no sizes")
    scaled = {f"{name}_{unit.lower()}": (name, scale) for name, (unit, scale) in SIZES.items()}
    values = {}
    for key, value in entries.items():
        if key in scaled:
            values[scaled[key][0]] = value / scaled[key][1]
        else:
            values[key.removesuffix("_um")] = value
    return sizing.Sizes(style=style, **values)


def _table(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for number, row in enumerate(rows):
        lines.append("| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |")
        if number == 0:
            lines.append("|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def report(result):
    """The printed report of one style: each step, the sizes and the predictions."""
    lines = [f"{STYLE_NAMES[result.sizes.style]}: settled in {result.iterations} passes", ""]
    rows = [("step", "corner", "binding constraint", "chosen")]
    for step in result.steps:
        chosen = ", ".join(f"{name} = {_number(value) if not isinstance(value, int) else value}"
                           for name, value in step.chosen.items())
        rows.append((step.name, step.corner, step.binding, chosen))
    lines += [_table(rows), ""]
    rows = [("size", "value")] + [(name, _number(value) if not isinstance(value, int) else str(value))
                                  for name, value in _sizes(result).items()]
    lines += [_table(rows), ""]
    names = [name for name in sizing.PREDICTED_CORNERS if name in result.figures]
    rows = [("prediction", "unit", *names, "worst corner")]
    limits = {figure: (lower, upper) for figure, lower, upper, _ in sizing.requirements(result.spec)}
    for figure, unit, label in PREDICTIONS:
        values = {name: figures[figure] for name, figures in result.figures.items() if figure in figures}
        if not values:
            continue
        lower, upper = limits.get(figure, (None, None))
        if lower is None and upper is None:
            least = ""
        else:
            pick = worst(values, lower=lower, upper=upper)
            least = f"{_number(pick.value)} ({pick.corner})"
        rows.append((label, unit, *(_number(values[name]) for name in names), least))
    lines += [_table(rows), "", f"pedestal: {result.pedestal_source}"]
    if result.simulated:
        from . import op_compare

        for corner, found in result.simulated.items():
            lines += ["", f"miller_ota at {corner}: engine against an ngspice operating point", "",
                      op_compare.table(found.predicted, found.simulated)]
            misses = op_compare.compare(found.predicted, found.simulated)
            lines += ["", f"misses = {len(misses)}"] + [f"- {miss}" for miss in misses]
    else:
        lines += ["", "miller_ota's operating point was not simulated"]
    return "\n".join(lines)


def miller_ota(sizes):
    """Device list of miller_ota in the format of the design files: with Cc, Rz and the Rz replica in the rz style,
    and with Cc, the current buffer, its sink and source and the replica that sets its gate in the buffer style."""
    if sizes.n_m5 != round(sizes.n_m5):
        raise sizing.SizingError(f"m5 is not a whole number of mirror fingers ({sizes.n_m5:g})")
    finger, unit = sizing.FINGER, sizing.UNIT_W
    n, p, l_source, l_mirror = sizing.L_SWITCH["nmos"], sizing.L_SWITCH["pmos"], sizing.L_SOURCE, sizes.l_mirror
    pair = round(sizes.w_pair / finger)
    side = sizing.cap_side(sizes.cc)
    if sizes.style == "buffer":
        source = round(sizes.w_buffer_source / unit)
        compensation = [
            ("mcb", "nmos", "n1", "vcb", "na", "vss", finger, l_mirror, sizes.n_buffer * sizes.n_buffer_replica),
            ("mcs", "nmos", "na", "ibias", "vss", "vss", finger, sizing.L_BIAS, sizes.n_buffer),
            ("mcp", "pmos", "n1", "pbias", "vdd", "vdd", unit, sizes.l_buffer_source, source),
            ("mcr3", "pmos", "vcb", "pbias", "vdd", "vdd", unit, l_source, 1),
            ("mcr2", "nmos", "vcb", "vcb", "ncb", "vss", finger, l_mirror, sizes.n_buffer_replica),
            ("mcr1", "nmos", "ncb", "vcb", "vss", "vss", finger, sizes.l_buffer_bias, 1),
        ]
        bypass = sizing.cap_side(sizes.ccb)
        caps = [("cc", "na", "out", side, side), ("ccb", "vcb", "vss", bypass, bypass)]
        ties = []
    else:
        compensation = [
            ("mz", "nmos", "n1", "rzg", "nz", "vss", finger, sizing.L_RZ, sizes.n_rz),
            ("mr3", "pmos", "rzg", "pbias", "vdd", "vdd", unit, l_source, sizes.n_replica),
            ("mr2", "nmos", "rzg", "rzg", "rr", "vss", finger, sizing.L_RZ, sizes.n_top),
            ("mr1", "nmos", "rr", "rr", "vss", "vss", finger, l_mirror, 1),
        ]
        caps = [("cc", "nz", "out", side, side)]
        ties = [("mpd5", "nmos", "nz", "pd", "vss", "vss", 1.0, n, 1),
                ("mpd6", "nmos", "rzg", "pd", "vss", "vss", 1.0, n, 1)]
    mos = [
        ("m1", "pmos", "n1a", "inn", "tail", "tail", finger, sizing.L_PAIR, pair),
        ("m2", "pmos", "n1", "inp", "tail", "tail", finger, sizing.L_PAIR, pair),
        ("m3", "nmos", "n1a", "n1a", "vss", "vss", finger, l_mirror, sizes.n_mirror),
        ("m4", "nmos", "n1", "n1a", "vss", "vss", finger, l_mirror, sizes.n_mirror),
        ("m5", "nmos", "out", "n1", "vss", "vss", finger, l_mirror, round(sizes.n_m5)),
        ("m6", "pmos", "out", "pbias", "vdd", "vdd", unit, l_source, sizes.n_second),
        ("m7", "pmos", "tail", "pbias", "vdd", "vdd", unit, l_source, sizes.n_tail),
        ("mb", "pmos", "pbias", "pbias", "vdd", "vdd", unit, l_source, sizing.BIAS_FINGERS),
        ("mbn1", "nmos", "ibias", "ibias", "vss", "vss", finger, sizing.L_BIAS, 1),
        ("mbn2", "nmos", "pbias", "ibias", "vss", "vss", finger, sizing.L_BIAS, sizing.BIAS_FINGERS),
        *compensation,
        ("mpd1", "pmos", "pbias", "pdb", "vdd", "vdd", 1.0, p, 1),
        ("mpd2", "nmos", "ibias", "pd", "vss", "vss", 1.0, n, 1),
        ("mpd3", "nmos", "n1", "pd", "vss", "vss", 1.0, n, 1),
        # The tail is tied to inp and Rz's gate and Cc's far plate to vss with pd high. Every other device on them
        # is off then, and the operating point fails at -40 C where only the model's leakage sets a node. The tail
        # rests at inp, where the pair is off, because its rise from vss at wake-up would lift vg through the pair's
        # gates.
        ("mpd4", "nmos", "tail", "pd", "inp", "vss", 1.0, n, 1),
        *ties,
        ("minvp", "pmos", "pdb", "pd", "vdd", "vdd", 2.0, p, 1),
        ("minvn", "nmos", "pdb", "pd", "vss", "vss", 1.0, n, 1),
        # a gate on pdb takes the kick of pd's edge through the inverter, which would lift pdb past vdd
        ("mpdc", "nmos", "vss", "pdb", "vss", "vss", 4.0, 1.0, 1),
    ]
    return mos, caps


def cell(sizes):
    """miller_ota of a sized design as a cell, for the engine's ngspice runs."""
    mos, caps = miller_ota(sizes)
    return Cell("miller_ota", PORTS,
                tuple(Mos(*entry) for entry in mos), tuple(Cap(*entry) for entry in caps))


PORTS = ("inp", "inn", "out", "ibias", "pd", "vdd", "vss")


def _cell(header, sizes):
    """miller_ota's device list under a TOML header."""
    mos, caps = miller_ota(sizes)
    lines = [header, "ports = [" + ", ".join(f'"{port}"' for port in PORTS) + "]", "mos = ["]
    for name, kind, d, g, s, b, w, l, count in mos:
        lines.append(f'  {{name = "{name}", type = "{kind}", d = "{d}", g = "{g}", s = "{s}", b = "{b}", '
                     f"w = {_number(w)}, l = {_number(l)}, fingers = {count}}},")
    lines += ["]", "cap = ["]
    for name, plus, minus, w, l in caps:
        lines.append(f'  {{name = "{name}", plus = "{plus}", minus = "{minus}", w = {_number(w)}, l = {_number(l)}}},')
    return lines + ["]"]


def _text(value):
    return value.replace("\\", "\\\\").replace('"', '\\"')


def write(results, spec_path, path, tables_folder, refused=None):
    """The design file of every sized style; the block's own style also as the miller_ota cell.

    A style in both results and refused was sized but missed the final check. It is written in full with its refusal
    and its own cell, so that it can be simulated beside the block's style.
    """
    refused = refused or {}
    path = Path(path)
    try:
        spec_name = Path(spec_path).resolve().relative_to(ROOT)
    except ValueError:
        spec_name = Path(spec_path)
    lines = [f"# Generated by `quiet-sampler size` from {spec_name} and the device tables in "
             f"{Path(tables_folder).name}; do not edit.", ""]
    chosen = results[CHOSEN_STYLE] if CHOSEN_STYLE in results else next(iter(results.values()))
    lines += ["[sizing]", f'specification = "{spec_name}"', f'style = "{chosen.sizes.style}"',
              "corners = [" + ", ".join(f'"{name}"' for name in chosen.figures) + "]", ""]
    for style, result in results.items():
        lines += [f"[style.{style}]", f'name = "{STYLE_NAMES[style]}"', f"passes = {result.iterations}"]
        if style in refused:
            lines.append(f'refused = "{_text(refused[style])}"')
        lines += [""]
        lines += [f"[style.{style}.sizes]"]
        lines += [f"{name} = {value if isinstance(value, int) else _number(value)}"
                  for name, value in _sizes(result).items()]
        lines += [""]
        for step in result.steps:
            lines += [f"[[style.{style}.step]]", f'name = "{step.name}"', f'corner = "{step.corner}"',
                      f'binding = "{step.binding}"']
            lines += [f"{name} = {value if isinstance(value, int) else _number(value)}"
                      for name, value in step.chosen.items()]
            lines += [""]
        for corner, figures in result.figures.items():
            lines += [f"[style.{style}.prediction.{corner}]"]
            lines += [f"{name} = {_number(value)}" for name, value in figures.items()]
            lines += [""]
        for corner, found in result.simulated.items():
            lines += [f"[style.{style}.ngspice.{corner}]", f"gain_db = {_number(found.simulated.gain_db)}"]
            if found.simulated.rz_gm2 is not None:
                lines.append(f"rz_gm2 = {_number(found.simulated.rz_gm2)}")
            lines += [""]
        if result is not chosen:
            lines += _cell(f"[style.{style}.cell]", result.sizes) + [""]
    for style, why in refused.items():
        if style not in results:
            lines += [f"[style.{style}]", f'name = "{STYLE_NAMES[style]}"', f'refused = "{_text(why)}"', ""]
    lines += _cell("[cells.miller_ota]", chosen.sizes)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
