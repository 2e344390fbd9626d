"""Layout of the two-stage Miller OTA, sized from its design file."""

from pathlib import Path

from .. import design
from . import placement, primitives, tech
from .placement import fingers_of, interleave

CELL = "miller_ota"
DEFAULT_GDS = design.ROOT / "build" / "gds" / f"{CELL}.gds"

GROUP_GAP = 1000
WELL_GAP = 2000  # n-wells on different nets, NW.b1
CHANNEL_GAP = 1000
CAP_GAP = 2000
ISLAND = 1000  # Metal5 under the TopVia1 that feeds the top plate


def _shared(first, second, first_fingers=None, second_fingers=None):
    """One interdigitated strip where the two devices allow it, else two strips side by side."""
    try:
        return [interleave(first, second, first_fingers, second_fingers)]
    except ValueError:
        counts = (first.fingers if first_fingers is None else first_fingers,
                  second.fingers if second_fingers is None else second_fingers)
        return [[mos] * count for mos, count in zip((first, second), counts) if count]


def plan(cell):
    """Groups bottom up: (kind, ring net, rows of finger strips)."""
    mos = {item.name: item for item in cell.mos}
    m1, m2 = mos["m1"], mos["m2"]
    pair_rows = [_shared(m1, m2, (m1.fingers + 1) // 2, m2.fingers // 2),
                 _shared(m2, m1, (m2.fingers + 1) // 2, m1.fingers // 2)]
    return [
        ("n", "vss", [
            _shared(mos["m3"], mos["m4"]) + [fingers_of(mos["m5"])],
            [fingers_of(mos["mz"]), fingers_of(mos["mr2"]), fingers_of(mos["mr1"])],
            _shared(mos["mbn1"], mos["mbn2"])
            + [fingers_of(mos[name]) for name in ("mpd2", "mpd3", "mpd4", "mpd5", "mpd6", "minvn", "mpdc")],
        ]),
        ("p", "vdd", [
            [fingers_of(mos["m6"])],
            _shared(mos["mb"], mos["m7"]) + [fingers_of(mos[name]) for name in ("mr3", "mpd1", "minvp")],
        ]),
        ("p", "tail", pair_rows),
    ]


def _check(cell):
    needed = {"m1", "m2", "m3", "m4", "m5", "m6", "m7", "mb", "mbn1", "mbn2", "mz", "mr1", "mr2", "mr3",
              "mpd1", "mpd2", "mpd3", "mpd4", "mpd5", "mpd6", "minvp", "minvn", "mpdc"}
    names = {item.name for item in cell.mos}
    if names != needed or [cap.name for cap in cell.caps] != ["cc"]:
        raise design.DesignError(f"{cell.name}: the layout plan draws {sorted(needed)} and cc, "
                                 f"the design has {sorted(names)} and {[cap.name for cap in cell.caps]}")


def draw(cell):
    _check(cell)
    canvas = primitives.Canvas.new(CELL)

    # Device groups, stacked
    groups, y, previous = [], 0, None
    for kind, ring_net, rows in plan(cell):
        if previous is not None:
            y += WELL_GAP if kind == "p" and previous == "p" else GROUP_GAP
        group = placement.draw_group(canvas, 0, y, rows, kind, ring_net)
        groups.append(group)
        y = (group.well or group.ring).top
        previous = kind
    right = max((group.well or group.ring).right for group in groups)

    # Miller capacitor heights, then the trunks
    cap = cell.caps[0]
    mim_bottom = tech.MIM_METAL5_OVER
    out_y = mim_bottom + 2000
    feed_y = mim_bottom + tech.nm(cap.l) - 2000
    channel_x = right + CHANNEL_GAP
    trunk_x, heights = placement.route(canvas, groups, channel_x, {cap.minus: [out_y], cap.plus: [feed_y]}, cell.ports)

    # Miller capacitor and its feeds on Metal4
    island_x = max(trunk_x.values()) + CAP_GAP
    plate_left = island_x + ISLAND // 2 + 2 * tech.MIM_METAL5_OVER
    mim = primitives.mim_cap(canvas, plate_left + tech.MIM_METAL5_OVER, mim_bottom, tech.nm(cap.w), tech.nm(cap.l))
    via_x = mim.bottom.left + tech.MIM_METAL5_OVER // 2
    primitives.hwire(canvas, tech.METAL4, trunk_x[cap.minus] - placement.VIA_REACH, via_x + placement.VIA_REACH,
                     out_y, placement.LINE_WIDTH)
    primitives.via(canvas, 4, via_x, out_y)
    primitives.hwire(canvas, tech.METAL4, trunk_x[cap.plus] - placement.VIA_REACH, island_x + placement.VIA_REACH,
                     feed_y, placement.LINE_WIDTH)
    primitives.via(canvas, 4, island_x, feed_y)
    half = ISLAND // 2
    canvas.box(tech.METAL5, island_x - half, feed_y - half, island_x + half, feed_y + half)
    half = tech.TOPVIA1_SIZE // 2
    canvas.box(tech.TOPVIA1, island_x - half, feed_y - half, island_x + half, feed_y + half)
    strap = tech.TOPMETAL1_WIDTH // 2
    canvas.box(tech.TOPMETAL1, island_x - half - tech.TOPMETAL1_OVER_TOPVIA1, feed_y - strap,
               mim.top.left + strap, feed_y + strap)

    # Port labels on the trunks
    for port in cell.ports:
        canvas.text(tech.label_layer(tech.METAL3), port, trunk_x[port], max(heights[port]))
    return canvas


def build(design_path=design.DEFAULT_DESIGN, gds_path=DEFAULT_GDS):
    cells = design.load(design_path)
    if CELL not in cells:
        raise design.DesignError(f"{design_path}: no [{CELL}]")
    canvas = draw(cells[CELL])
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(gds_path)
    return canvas

