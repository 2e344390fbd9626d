"""Drawn devices, taps, cuts and wires, all in nanometres."""

from dataclasses import dataclass, field

import klayout.db as db

from . import tech


class Canvas:
    """One cell of a layout, drawn in integer nanometres."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    @classmethod
    def new(cls, name):
        layout = db.Layout()
        layout.dbu = 0.001
        return cls(layout, layout.create_cell(name))

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty box on {layer}: {left} {bottom} {right} {top}")
        shape = db.Box(left, bottom, right, top)
        self.shapes(layer).insert(shape)
        return shape

    def text(self, layer, string, x, y):
        self.shapes(layer).insert(db.Text(string, db.Trans(x, y)))

    def region(self, layer):
        return db.Region(self.shapes(layer)).merged()

    def write(self, path):
        self.layout.write(str(path))


def grow(box, dx, dy=None):
    return db.Box(box.left - dx, box.bottom - (dx if dy is None else dy), box.right + dx, box.top + (dx if dy is None else dy))


# CUTS

def cut_positions(low, high, size, space, margin):
    """Starts of the cuts that fit between low and high, centred, at least one."""
    room = high - low - 2 * margin
    count = max(1, (room + space) // (size + space))
    used = count * size + (count - 1) * space
    start = low + margin + (room - used) // 2
    start -= start % tech.GRID
    return [start + index * (size + space) for index in range(count)]


def cuts(canvas, layer, box, size, space, margin):
    """A centred array of square cuts inside box; returns the array's extent."""
    xs = cut_positions(box.left, box.right, size, space, margin)
    ys = cut_positions(box.bottom, box.top, size, space, margin)
    for x in xs:
        for y in ys:
            canvas.box(layer, x, y, x + size, y + size)
    return db.Box(xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def via(canvas, level, x, y):
    """One cut between metal level and level + 1 (1 = Metal1), centred on x, y."""
    half = tech.VIA_SIZE // 2
    canvas.box(tech.VIAS[level - 1], x - half, y - half, x + half + tech.VIA_SIZE % 2, y + half + tech.VIA_SIZE % 2)


def via_stack(canvas, x, y, bottom, top, pad=400):
    """Vias from metal bottom up to metal top at one point, with square pads on the metals in between."""
    for level in range(bottom, top):
        via(canvas, level, x, y)
        if level > bottom:
            canvas.box(tech.METALS[level - 1], x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)


# WIRES

def hwire(canvas, layer, left, right, y, width):
    return canvas.box(layer, min(left, right), y - width // 2, max(left, right), y + width // 2)


def vwire(canvas, layer, x, bottom, top, width):
    return canvas.box(layer, x - width // 2, min(bottom, top), x + width // 2, max(bottom, top))


# MOS

STRAP_WIDTH = tech.CONT_SIZE + 2 * 50
BAR_HEIGHT = tech.CONT_SIZE + 2 * tech.CONT_IN_POLY
BAR_GAP = tech.POLY_ENDCAP
PAD_GAP = 250  # gate contact above the active; keeps its Metal1 clear of the drain straps


@dataclass
class Gate:
    device: str
    net: str
    box: db.Box  # poly over active


@dataclass
class Segment:
    """A drawn active strip with its fingers: where its straps and gate pads are, for routing."""
    active: db.Box
    columns: list = field(default_factory=list)  # (x, net, Metal1 box)
    pads: list = field(default_factory=list)  # (net, Metal1 box)
    gates: list = field(default_factory=list)


def finger_columns(fingers):
    """Nets of the diffusion columns of a finger sequence, or None when no orientation fits."""
    first = fingers[0]
    for start in (first.s, first.d):
        columns = [start]
        for mos in fingers:
            if columns[-1] == mos.s:
                columns.append(mos.d)
            elif columns[-1] == mos.d:
                columns.append(mos.s)
            else:
                break
        else:
            return columns
    return None


def segment_width(fingers):
    column = tech.CONT_SIZE + 2 * tech.CONT_ACTIV_TO_POLY
    ends = 2 * (tech.CONT_IN_ACTIV - tech.CONT_ACTIV_TO_POLY)
    return sum(tech.nm(mos.l) for mos in fingers) + (len(fingers) + 1) * column + ends


def mos_segment(canvas, x, y, fingers):
    """Fingers of one or more hv devices that share an active strip, gates up, active from (x, y).

    fingers holds a design Mos for each finger, left to right; they must share w.
    """
    widths = {tech.nm(mos.w) for mos in fingers}
    if len(widths) != 1:
        raise ValueError(f"fingers of unequal width in one active: {sorted(widths)}")
    width = widths.pop()
    if width < tech.MIN_FINGER_WIDTH:
        raise ValueError(f"{fingers[0].name}: a finger of {width} nm is below {tech.MIN_FINGER_WIDTH} nm")
    nets = finger_columns(fingers)
    if nets is None:
        raise ValueError(f"no source and drain order fits the fingers {[mos.name for mos in fingers]}")

    active = db.Box(x, y, x + segment_width(fingers), y + width)
    canvas.box(tech.ACTIV, active.left, active.bottom, active.right, active.top)
    segment = Segment(active)

    # Diffusion columns and poly fingers
    contact_ys = cut_positions(y, y + width, tech.CONT_SIZE, tech.CONT_SPACE, tech.CONT_IN_ACTIV)
    cursor = x + tech.CONT_IN_ACTIV
    bar_bottom = y + width + BAR_GAP
    bar_top = bar_bottom + BAR_HEIGHT
    for index, net in enumerate(nets):
        for contact_y in contact_ys:
            canvas.box(tech.CONT, cursor, contact_y, cursor + tech.CONT_SIZE, contact_y + tech.CONT_SIZE)
        strap = db.Box(cursor - 50, contact_ys[0] - 50, cursor + tech.CONT_SIZE + 50, contact_ys[-1] + tech.CONT_SIZE + 50)
        segment.columns.append((cursor + tech.CONT_SIZE // 2, net, strap))
        cursor += tech.CONT_SIZE + tech.CONT_ACTIV_TO_POLY
        if index == len(fingers):
            break
        mos = fingers[index]
        length = tech.nm(mos.l)
        canvas.box(tech.GATPOLY, cursor, y - tech.POLY_ENDCAP, cursor + length, bar_top)
        gate = db.Box(cursor, y, cursor + length, y + width)
        segment.gates.append(Gate(mos.name, mos.g, gate))
        canvas.text(tech.TEXT, mos.name, gate.center().x, gate.center().y)
        cursor += length + tech.CONT_ACTIV_TO_POLY

    # Gate bars over runs of fingers of one device, each with a contacted pad
    runs = []
    for gate in segment.gates:
        if runs and runs[-1][0].device == gate.device:
            runs[-1].append(gate)
        else:
            runs.append([gate])
    for run in runs:
        left, right = run[0].box.left, run[-1].box.right
        canvas.box(tech.GATPOLY, left, bar_bottom, right, bar_top)
        contact_bottom = y + width + PAD_GAP
        xs = cut_positions(left, right, tech.CONT_SIZE, tech.CONT_SPACE, tech.CONT_IN_POLY)
        for contact_x in xs:
            canvas.box(tech.CONT, contact_x, contact_bottom, contact_x + tech.CONT_SIZE, contact_bottom + tech.CONT_SIZE)
        pad = db.Box(xs[0] - 50, contact_bottom - 50, xs[-1] + tech.CONT_SIZE + 50, contact_bottom + tech.CONT_SIZE + 50)
        canvas.box(tech.METAL1, pad.left, pad.bottom, pad.right, pad.top)
        segment.pads.append((run[0].net, pad))
    return segment


# TAPS

RING_ACTIV = 360
RING_METAL = 300
TAP_CONT_PITCH = 500


def tap_ring(canvas, inner, kind):
    """A contacted ring of active around inner: kind "p" ties the substrate, "n" an n-well.

    Returns the ring's outer box; its Metal1 is centred on the active.
    """
    outer = grow(inner, RING_ACTIV)
    ring = db.Region(outer) - db.Region(inner)
    canvas.shapes(tech.ACTIV).insert(ring)
    if kind == "p":
        canvas.shapes(tech.PSD).insert(db.Region(grow(outer, 100)) - db.Region(grow(inner, -100)))
    inset = (RING_ACTIV - RING_METAL) // 2
    canvas.shapes(tech.METAL1).insert(db.Region(grow(outer, -inset)) - db.Region(grow(inner, inset)))

    # Contacts along each side; the bottom and top rows take the corners
    half = tech.CONT_SIZE // 2
    middle = RING_ACTIV // 2
    left, right = outer.left + middle, outer.right - middle
    bottom, top = outer.bottom + middle, outer.top - middle
    centres = [(x, y) for x in spread(left, right) for y in (bottom, top)]
    centres += [(x, y) for x in (left, right) for y in spread(bottom + TAP_CONT_PITCH, top - TAP_CONT_PITCH)]
    for x, y in centres:
        canvas.box(tech.CONT, x - half, y - half, x + half, y + half)
    return outer


def spread(low, high, pitch=TAP_CONT_PITCH):
    """Points from low to high, both included, at least pitch apart, on the grid."""
    if high < low:
        return []
    count = (high - low) // pitch + 1
    if count == 1:
        return [tech.GRID * round((low + high) / 2 / tech.GRID)]
    step = (high - low) / (count - 1)
    return [tech.GRID * round((low + index * step) / tech.GRID) for index in range(count)]


# MIM CAPACITOR

VMIM_PITCH = tech.VMIM_SIZE + tech.VMIM_SPACE


@dataclass
class MimCap:
    mim: db.Box
    bottom: db.Box  # Metal5 plate
    top: db.Box  # TopMetal1 plate


def mim_cap(canvas, x, y, width, length):
    """A cap_cmim of width by length nm with its MIM corner at (x, y)."""
    mim = db.Box(x, y, x + width, y + length)
    canvas.box(tech.MIM, mim.left, mim.bottom, mim.right, mim.top)
    bottom = grow(mim, tech.MIM_METAL5_OVER)
    canvas.box(tech.METAL5, bottom.left, bottom.bottom, bottom.right, bottom.top)

    def places(low, high):
        count = (high - low - 2 * tech.MIM_OVER_VIA + tech.VMIM_SPACE) // VMIM_PITCH
        used = count * VMIM_PITCH - tech.VMIM_SPACE
        start = low + tech.MIM_OVER_VIA + (high - low - 2 * tech.MIM_OVER_VIA - used) // 2
        start -= start % tech.GRID
        return [start + index * VMIM_PITCH for index in range(count)]

    xs, ys = places(mim.left, mim.right), places(mim.bottom, mim.top)
    if not xs or not ys:
        raise ValueError(f"a MIM of {width} by {length} nm holds no Vmim")
    for via_x in xs:
        for via_y in ys:
            canvas.box(tech.VMIM, via_x, via_y, via_x + tech.VMIM_SIZE, via_y + tech.VMIM_SIZE)
    over = tech.TOPMETAL1_OVER_TOPVIA1
    top = db.Box(xs[0] - over, ys[0] - over, xs[-1] + tech.VMIM_SIZE + over, ys[-1] + tech.VMIM_SIZE + over)
    canvas.box(tech.TOPMETAL1, top.left, top.bottom, top.right, top.top)
    return MimCap(mim, bottom, top)
