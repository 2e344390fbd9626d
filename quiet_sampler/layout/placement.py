"""Rows of fingers inside a guard ring, and the Metal2 lines and Metal3 trunks that join them."""

from dataclasses import dataclass, field

import klayout.db as db

from . import primitives, tech
from .primitives import grow

LINE_WIDTH = 300
LINE_PITCH = 600
TRUNK_WIDTH = 300
TRUNK_PITCH = 600
SEGMENT_GAP = 600
ROW_GAP = 300
GATE_LINE_OFFSET = 1000  # first gate line above the tallest active
BUS_LINE_OFFSET = 600  # first source and drain line below the actives
VIA_REACH = tech.VIA_SIZE // 2 + tech.VIA_ENDCAP
RING_CLEARANCE = 300  # thick oxide to tap active, TGO.b
OXIDE_MARGIN = tech.OXIDE_OVER_GATE
WELL_MARGIN = 400  # n-well beyond its tap ring, NW.e


# FINGER ORDER

def _mix(count_a, count_b, a, b):
    """count_a of a and count_b of b, as evenly mixed as a line allows."""
    total, out, used = count_a + count_b, [], 0
    for index in range(total):
        if used < round((index + 1) * count_a / total):
            out.append(a)
            used += 1
        else:
            out.append(b)
    return out


def _mirrored(count_a, count_b, a, b):
    """Units in a sequence that reads the same from both ends where the counts allow."""
    half = _mix(count_a // 2, count_b // 2, a, b)
    middle = [a] * (count_a % 2) + [b] * (count_b % 2)
    return half + middle + half[::-1]


def interleave(first, second, first_fingers=None, second_fingers=None):
    """Fingers of two devices that share source and width, paired on their drains, with common centroid.

    A device with an odd count keeps one finger alone at an end of the strip.
    """
    count_a = first.fingers if first_fingers is None else first_fingers
    count_b = second.fingers if second_fingers is None else second_fingers
    if first.s != second.s or tech.nm(first.w) != tech.nm(second.w) or not count_a or not count_b:
        raise ValueError(f"{first.name} and {second.name} can't share an active strip")
    alone_a, alone_b = count_a % 2, count_b % 2
    if alone_a or alone_b:
        pairs = _mirrored(count_b // 2, count_a // 2, second, first)  # lead with the other device after a lone finger
    else:
        pairs = _mirrored(count_a // 2, count_b // 2, first, second)
    fingers = [first] * alone_a
    for mos in pairs:
        fingers += [mos, mos]
    return fingers + [second] * alone_b


def fingers_of(mos):
    return [mos] * mos.fingers


# GROUPS

@dataclass
class Line:
    """A horizontal Metal2 line of one net, with the Via1 places it must cover."""
    net: str
    y: int
    hooks: list = field(default_factory=list)


@dataclass
class Group:
    lines: list
    ring: db.Box  # outer edge of the tap ring
    ring_net: str
    gates: list
    well: db.Box = None


def _row(canvas, x, bottom, segments):
    """One row of active strips, its source and drain lines below and its gate lines above."""
    bus_nets, gate_nets = [], []
    for fingers in segments:
        for net in primitives.finger_columns(fingers) or []:
            if net not in bus_nets:
                bus_nets.append(net)
        for mos in fingers:
            if mos.g not in gate_nets:
                gate_nets.append(mos.g)
    active_bottom = bottom + LINE_WIDTH // 2 + (len(bus_nets) - 1) * LINE_PITCH + BUS_LINE_OFFSET
    bus_y = {net: active_bottom - BUS_LINE_OFFSET - index * LINE_PITCH for index, net in enumerate(bus_nets)}

    drawn, cursor = [], x
    for fingers in segments:
        drawn.append(primitives.mos_segment(canvas, cursor, active_bottom, fingers))
        cursor = drawn[-1].active.right + SEGMENT_GAP
    active_top = max(segment.active.top for segment in drawn)
    gate_y = {net: active_top + GATE_LINE_OFFSET + index * LINE_PITCH for index, net in enumerate(gate_nets)}

    lines = {("bus", net): Line(net, y) for net, y in bus_y.items()}
    lines.update({("gate", net): Line(net, y) for net, y in gate_y.items()})
    for segment in drawn:
        for column_x, net, strap in segment.columns:
            y = bus_y[net]
            canvas.box(tech.METAL1, strap.left, y - VIA_REACH, strap.right, strap.top)
            primitives.via(canvas, 1, column_x, y)
            lines[("bus", net)].hooks.append(column_x)
        for net, pad in segment.pads:
            y = gate_y[net]
            stub_x = tech.GRID * (pad.center().x // tech.GRID)
            primitives.vwire(canvas, tech.METAL1, stub_x, pad.bottom, y + VIA_REACH, primitives.STRAP_WIDTH)
            primitives.via(canvas, 1, stub_x, y)
            lines[("gate", net)].hooks.append(stub_x)
    top = active_top + GATE_LINE_OFFSET + (len(gate_nets) - 1) * LINE_PITCH + LINE_WIDTH // 2
    extent = db.Box(x, bottom, max(segment.active.right for segment in drawn), top)
    return list(lines.values()), extent, [gate for segment in drawn for gate in segment.gates]


def draw_group(canvas, x, y, rows, kind, ring_net):
    """Rows of devices, bottom up, in thick oxide inside a tap ring with its lower left outer corner at (x, y).

    kind "n" draws NMOS in a substrate ring, "p" PMOS in an n-well with its own ring.
    """
    inset = primitives.RING_ACTIV + RING_CLEARANCE + OXIDE_MARGIN
    if kind == "p":
        inset += WELL_MARGIN
    cursor, lines, gates, extent = y + inset, [], [], db.Box()
    for segments in rows:
        row_lines, row_extent, row_gates = _row(canvas, x + inset, cursor, segments)
        lines += row_lines
        gates += row_gates
        extent += row_extent
        cursor = row_extent.top + ROW_GAP + LINE_WIDTH

    oxide = grow(extent, OXIDE_MARGIN)
    canvas.box(tech.THICK_OXIDE, oxide.left, oxide.bottom, oxide.right, oxide.top)
    inner = grow(oxide, RING_CLEARANCE)
    if kind == "p":
        psd = grow(inner, -100)
        canvas.box(tech.PSD, psd.left, psd.bottom, psd.right, psd.top)
    ring = primitives.tap_ring(canvas, inner, "p" if kind == "n" else "n")
    group = Group(lines, ring, ring_net, gates)
    if kind == "p":
        group.well = grow(ring, WELL_MARGIN)
        canvas.box(tech.NWELL, group.well.left, group.well.bottom, group.well.right, group.well.top)
    return group


# ROUTING

def ring_metal_x(ring):
    """Centre of the Metal1 of a ring's right side."""
    return ring.right - primitives.RING_ACTIV // 2


def route(canvas, groups, channel_x, taps=None, labels=()):
    """Run every line right to its net's Metal3 trunk in a channel that starts at channel_x.

    taps gives extra heights {net: [y]} where a net's trunk must reach, for Metal4 leaving the channel.
    Returns {net: trunk x}.
    """
    taps = taps or {}
    lines = [line for group in groups for line in group.lines]
    count = {}
    for line in lines:
        count[line.net] = count.get(line.net, 0) + 1
    trunk_nets = sorted(net for net in count if count[net] > 1 or net in taps or net in labels)
    trunk_x = {net: channel_x + TRUNK_WIDTH // 2 + index * TRUNK_PITCH for index, net in enumerate(trunk_nets)}

    heights = {net: list(taps.get(net, [])) for net in trunk_nets}
    for group in groups:
        for line in group.lines:
            left = min(line.hooks) - VIA_REACH
            right = trunk_x[line.net] + VIA_REACH if line.net in trunk_x else ring_metal_x(group.ring) + VIA_REACH
            primitives.hwire(canvas, tech.METAL2, left, right, line.y, LINE_WIDTH)
            if line.net == group.ring_net:
                primitives.via(canvas, 1, ring_metal_x(group.ring), line.y)
            if line.net in trunk_x:
                primitives.via(canvas, 2, trunk_x[line.net], line.y)
                heights[line.net].append(line.y)
    for net, x in trunk_x.items():
        primitives.vwire(canvas, tech.METAL3, x, min(heights[net]) - VIA_REACH, max(heights[net]) + VIA_REACH, TRUNK_WIDTH)
        for y in taps.get(net, []):
            primitives.via(canvas, 3, x, y)
    return trunk_x, heights
