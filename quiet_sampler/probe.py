"""Double-injection loop probe (Tian) at the switch devices between the output and the feedback network."""

import re
from dataclasses import dataclass

KIT_MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
PROBE_NET = "probe_a"
VOLTAGE = "Vprobe"
CURRENT = "Iprobe"


class ProbeError(ValueError):
    pass


def piece_of(net, base):
    """Whether a net is base itself or one of the pieces that extraction splits it into (base__...)."""
    net, base = net.lower(), base.lower()
    return net == base or net.startswith(base + "__")


def logical_lines(text):
    """SPICE lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@dataclass(frozen=True)
class Cut:
    text: str
    devices: tuple       # instance names whose output-side terminal moved
    total_w: float       # um, summed over them


def _width(tokens):
    for token in tokens:
        match = re.fullmatch(r"(?i)w=([0-9.eE+-]+)(u?)", token)
        if match:
            return float(match[1]) * (1.0 if match[2] else 1e6)
    raise ProbeError(f"{tokens[0]}: no w= on the device")


def insert(text, output="vout", far="cs_bot", node=PROBE_NET):
    """Move the output-side terminal of every kit MOS device between a piece of output and a piece of far onto node,
    and place the probe between node and output.

    The voltage source carries an AC of 1 and the current source none; the deck swaps them for its second run.
    """
    found, width, lines = [], 0.0, []
    for line in logical_lines(text):
        tokens = line.split()
        if node in (token.lower() for token in tokens[1:]):
            raise ProbeError(f"the netlist already has a net {node}")
        if tokens and tokens[0].lower() in (VOLTAGE.lower(), CURRENT.lower()):
            raise ProbeError(f"the netlist already has a device {tokens[0]}")
        if len(tokens) > 5 and tokens[0][0] in "Xx" and tokens[5].lower() in KIT_MOS:
            for side, other in ((1, 3), (3, 1)):
                if piece_of(tokens[side], output) and piece_of(tokens[other], far):
                    tokens[side] = node
                    found.append(tokens[0])
                    width += _width(tokens)
                    line = " ".join(tokens)
                    break
        lines.append(line)
    if not found:
        raise ProbeError(f"no device lies between a piece of {output} and a piece of {far}")
    lines += [f"{VOLTAGE} {node} {output} dc 0 ac 1", f"{CURRENT} 0 {node} dc 0 ac 0"]
    return Cut("\n".join(lines) + "\n", tuple(found), width)


# The two AC runs and the return ratio (Tian). In the first the voltage source injects: tv is the voltage return
# ratio. In the second the current source injects into the probe net: ti is the current through the voltage source
# (towards the output) over the current into the devices. T = (tv*ti - 1)/(tv + ti + 2).
CONTROL = """\
.control
set num_threads=1
op
let offset_mv = 1e3*(v({output}) - v({inverting}))
print offset_mv
{after_op}ac dec {points} {start} {stop}
let tv = -v({output})/v({node})
alter {voltage} acmag=0
alter {current} acmag=1
ac dec {points} {start} {stop}
let iy = i({voltage})
let ti = iy/(1 - iy)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac crossover_hz when t_db=0 fall=1
meas ac crossing_deg find t_deg at=crossover_hz
meas ac loop_1mhz_db find t_db at=1e6
meas ac loop_1mhz_deg find t_deg at=1e6
let crossover_mhz = crossover_hz/1e6
let phase_margin_deg = 180 + crossing_deg
print crossover_mhz phase_margin_deg loop_1mhz_db loop_1mhz_deg
.endc
"""

FIGURES = ("offset_mv", "crossover_mhz", "phase_margin_deg", "loop_1mhz_db", "loop_1mhz_deg")


def control(output="vout", inverting="vg", node=PROBE_NET, points=40, start=1e3, stop=1e10, after_op=""):
    """The control block; after_op holds lines of the deck's own that run on the operating point."""
    return CONTROL.format(output=output, inverting=inverting, node=node, points=points, start=f"{start:g}",
                          stop=f"{stop:g}", voltage=VOLTAGE, current=CURRENT,
                          after_op=after_op + "\n" if after_op else "")
