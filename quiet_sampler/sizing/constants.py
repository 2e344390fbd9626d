"""The sizing engine's choices, constants and refusals."""

from contextlib import contextmanager

from .. import simulate, tables
from ..equations import EquationError


# ENGINE CHOICES
NOISE_SHARE_OF_LIMIT = 0.9          # the rms noise is designed to this fraction of its limit
SETTLING_SHARE_OF_LIMIT = 0.8       # the same for the settling time
GAIN_MARGIN_DB = 3.0                # over the dc_gain row, for extraction and mismatch
SFDR_MARGIN_DB = 10.0               # the switch's HD2 lies this far below the SFDR limit
PHASE_MARGIN_TARGET = 63.0          # deg, on the schematic in both loops (design review finding 20)
TRACK_ERROR = 1e-3                  # full-scale tracking error at the end of track
RESET_POLE_RATIO = 4.0              # reset pole over the track-loop crossover, at least
RESET_POLE_DESIGN = 6.0             # and where the engine puts it
FLIP_POLE_RATIO = 8.0               # flip-gate pole over the hold-loop crossover
PEDESTAL_LIMIT = 3e-3               # V, before mismatch (design review finding 18)
STRESS_TARGET = 3.2                 # V on every judged pair at the worst crossing
CHARGE_RAIL = 3.1                   # V, Cb's charge level and the protection gate's bias
# Where the stress target allows more boost than the rail can give, Cb is sized to twelve boosted gates, which keeps
# 92% of the rail (2.86 V). The 0.85 to 2.45 V range needs 10.6 gates at ss_cold, so stress still sets its Cb.
CB_GATE_RATIO = 12.0
RZ_WINDOW = (0.7, 1.4)              # Rz*gm2 at every corner
RZ_GATE_MAX = 2.7                   # V (design review finding 21)
CLOCK_GAP = 7.06e-9                 # s, from the reset gate's edge to the flip gate's, clock_gen at tt
TRACK_END = 1.26e-9                 # s, from the reset gate's edge to the end of track (trk falling), clock_gen at tt
PEDESTAL_EVALUATIONS = 20000        # of the lumped pedestal model's slope, for one edge and its settling
RESET_EDGE = 0.3e-9                 # s, fall time of the reset gate and rise of its dummy
WAKE_STEP_START = 0.0               # V, cs_bot before the first track after a wake-up

# lengths in um; switch and clock devices see the full 3.3 V on their gates
L_SWITCH = {"nmos": 0.6, "pmos": 0.5}
L_PAIR = 1.0
MIRROR_LENGTHS = (0.6, 0.8, 1.0, 1.5)  # m3, m4, m5 and the replica diode, the shortest that meets the gain
L_SOURCE = 2.0
L_RZ = 1.0

# UNIT FINGERS
# Every device that the engine models is drawn from the 5 um finger on which the tables are swept, because the current
# per width of the hv devices moves by more than the lookup tolerance half a micron either side of it. The reset switch
# and its dummy need a fine width ratio, so they are drawn from a 1 um finger that has a table of its own.
FINGER = tables.sweep.KINDS["nmos"].finger_width
RESET_KIND = "nmos_narrow"
RESET_FINGER = tables.sweep.KINDS[RESET_KIND].finger_width

# the PMOS unit of the current mirrors (one 5/2 um finger) and what the bias gives it
UNIT_W = tables.sweep.KINDS["pmos"].finger_width
UNIT_CURRENT = 10e-6
BIAS_FINGERS = 2
L_BIAS = 2.0                        # the NMOS input mirror of ibias

PAIR_GM_ID = (6.0, 10.0)            # 1/V, the range the input pair may take
MIRROR_GM_ID = 8.0                  # m3, m4, m5 and the replica diode
PROTECTION_W = FINGER
CHARGE_PMOS_W = FINGER

# boot_switch as drawn (quiet_sampler/block.py)
BOTTOM_W = 1.0                      # um, vin to Cb's bottom plate
BOTTOM_L = 2.0                      # um, that switch, whose drive bounds the gate's rise at the start of track
TOP_W = FINGER                      # um, the PMOS from Cb's top plate to the gate, at the switch length
PULL_DOWN = (2.0, 2.0)              # um, w and l of the bottom plate's pull-down at the end of track, gate at the rail
HOLD_FINGERS = 2                    # of FINGER, the pull-down that holds the bottom plate through hold
DISCHARGE_FINGERS = 8               # of the ibias unit, the current that discharges the gate
RAIL_SINK_FINGERS = 3               # of the same unit, through the rail's PMOS in triode
RAIL_L = 3.0                        # um, that PMOS, one 5 um finger: about 0.22 V across it at tt
SEQUENCE_STAGES = 3                 # inverters from trk_b to the discharge's start
STAGE_CAP = 5.0                     # um, side of the cap_cmim on each node of the sequence
SLOW_STAGE = (1.0, 1.0)             # um, w and l of the sequence's devices that switch on at the start of track
BUFFER_GM_RATIO = 4.0               # gm of the current buffer over the Cc admittance at the track crossover
BUFFER_GM_ID = 12.0                 # the buffer device and its replica diode, for a small VDSAT under node n1
BUFFER_SOURCE_LENGTHS = (2.0, 3.0, 5.0)
GATE_NOISE_SHARE = 0.1              # the replica's noise on the held output, as a fraction of the sampled_noise row
NOISE_GAMMA = 2 / 3                 # channel noise of the replica devices, as in equations.ota_noise

# wiring estimates until the layout is extracted
WIRE_VG = 30e-15
WIRE_GATE = 20e-15
WIRE_CS_BOT = 20e-15

# cap_cmim (cornerCAP.lib): area density by passive corner, and the sidewall term
CAP_AREA = 1.5e-15                  # F/um2
CAP_EDGE = 40e-18                   # F/um
CAP_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

PREDICTED_CORNERS = ("tt", "ss_hot", "ff_cold")
STYLES = ("rz", "buffer")


class SizingError(ValueError):
    pass


class Missed(SizingError):
    """A design that every step sized but that misses a requirement at the final check; result holds it."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result

    def __reduce__(self):
        # rebuilt with its result when it crosses a process pool
        return type(self), (str(self), self.result)


# REFUSALS

# what a lookup, an equation or a root finder raises when a step asks for something out of its reach
FAILURES = (EquationError, tables.TableError, simulate.SimulationError, ArithmeticError, ValueError)


@contextmanager
def refusing(step, constraint):
    """Turn whatever a step raises into a refusal that names the step and its constraint.

    The error's own text says the corner (lookups name it, and so do the steps' own refusals) and by how much.
    """
    try:
        yield
    except FAILURES as error:
        raise SizingError(f"{step} ({constraint}): {error}") from None


@contextmanager
def at_corner(name):
    """Name the corner in whatever a computation at one corner raises, unless the error names it already."""
    try:
        yield
    except FAILURES as error:
        why = str(error)
        if why.startswith("at "):
            raise
        raise SizingError(f"at {name}: {why}") from None


class _Named:
    """One table length whose failed lookups name the corner they were made at."""

    def __init__(self, length, corner):
        self.length = length
        self.table = length.table
        self.corner = corner

    def lookup(self, *args):
        try:
            return self.length.lookup(*args)
        except tables.TableError as error:
            raise tables.TableError(f"at {self.corner}: {error}") from None

    def vgs_at(self, *args, **kwargs):
        try:
            return self.length.vgs_at(*args, **kwargs)
        except tables.TableError as error:
            raise tables.TableError(f"at {self.corner}: {error}") from None
