import re
from pathlib import Path

import numpy as np
import pytest

from quiet_sampler import cli, simulate, sizing, spec as specification, tables
from quiet_sampler.sizing import SizingError

CASES = Path(__file__).parent / "cases"
CORNERS = tuple(simulate.load(simulate.LIMITS, crossings=True))
AT_CORNER = rf"\bat ({'|'.join(CORNERS)})\b"


def refusal(step, *parts, style="rz"):
    """A step's refusal with its constraint, then every part anywhere after it, in any order."""
    prefix = f"{step} ({sizing.CONSTRAINTS[step]}): "
    if style:
        prefix = f"{style} style: {prefix}"
    return "^" + re.escape(prefix) + "".join(f"(?=.*{part})" for part in parts)


def by(unit):
    """How far a figure misses, as the engine words it (by 0.03 V, 0.12 V above, 29.3 deg short of)."""
    number = rf"\d+(\.\d+)? {unit}"
    return rf"(by {number}|{number} (above|below|short|over))"


def case(name):
    return specification.load(CASES / f"{name}.toml")


@pytest.fixture(scope="module")
def default():
    return specification.load()


# DOCTORED TABLES

class Doctored(sizing.Models):
    """A corner's tables with one device length seen through a wrapper."""

    def __init__(self, model, kind, l, wrap):
        super().__init__(model.corner, model.nmos, model.pmos, model.narrow)
        self.doctored = (kind, l)
        self.wrap = wrap

    def device(self, kind, l):
        device = super().device(kind, l)
        return self.wrap(device) if (kind, l) == self.doctored else device


class Changed:
    """The device with the lookups of one quantity passed through change."""

    def __init__(self, device, quantity, change):
        self.device = device
        self.table = device.table
        self.quantity = quantity
        self.change = change

    def lookup(self, quantity, *point):
        value = self.device.lookup(quantity, *point)
        return self.change(value) if quantity == self.quantity else value

    def vgs_at(self, *args, **kwargs):
        return self.device.vgs_at(*args, **kwargs)


def scaled_gm_id(factor):
    return lambda device: Changed(device, "gm_id", lambda value: factor * value)


def read_vth_higher(shift):
    """Only the threshold that the device reads moves; its curves stay."""
    return lambda device: Changed(device, "vth", lambda value: value + shift)


class RaisedThreshold:
    """The device with its curves moved up in vgs by shift."""

    def __init__(self, device, shift):
        self.device = device
        self.table = device.table
        self.shift = shift

    def lookup(self, quantity, vgs, vds, vsb=0.0):
        value = self.device.lookup(quantity, vgs - self.shift, vds, vsb)
        return value + self.shift if quantity == "vth" else value

    def vgs_at(self, quantity, value, vds, vsb=0.0):
        return self.device.vgs_at(quantity, value, vds, vsb) + self.shift


def without(table, quantity, l):
    """A copy of a table that holds no value of one quantity at one length."""
    arrays = dict(table.arrays)
    values = arrays[quantity].astype(float)
    values[list(table.axes["l"]).index(l)] = np.nan
    arrays[quantity] = values
    return tables.Table(table.path, table.meta, table.axes, arrays)


class FailingSimulation:
    def __init__(self, folder):
        self.folder = folder

    def operating_points(self, result, models):
        # worded as Simulation words a failed run, with its corner
        raise simulate.SimulationError(f"at tt: ngspice exited 1; see {self.folder / 'op' / 'tt' / 'run.out'}")

    def pedestals(self, spec, models):
        raise simulate.SimulationError(f"ngspice exited 1; see {self.folder / 'edge' / 'tt' / 'run.out'}")


# NOISE BUDGET

def test_noise_budget_refuses_a_5_v_supply(models):
    with pytest.raises(SizingError, match=refusal("noise budget", "at tt: ",
                                                  r"vds = \d+(\.\d+)? lies outside the grid \(0\.01 to 3\.3\)")):
        sizing.size(case("spec_vdd_5v"), models, style="rz")


# SLEW AND LINEAR SETTLING

# each amount is the one that fails there: the time over budget, the pole in the right half-plane, the gain short of 1
@pytest.mark.parametrize("name, amount", [
    ("spec_settling_5ns", by("ns")),
    ("spec_noise_5mv", r"a pole lies \d+(\.\d+)?(e[+-]\d+)? /s into the right half-plane"),
    ("spec_vcm_2v7", r"the gain is \d+(\.\d+)?(e[+-]\d+)? at 10 Hz, not above 1"),
])
def test_settling_step_refusals(models, name, amount):
    with pytest.raises(SizingError, match=refusal("slew and linear settling", AT_CORNER, amount)):
        sizing.size(case(name), models, style="rz")


# INPUT PAIR

def test_input_pair_refuses_n1_above_the_rz_gate_at_30_uv(models):
    with pytest.raises(SizingError, match=refusal("input pair", "at tt: ",
                                                  r"vgs = -\d+(\.\d+)? lies outside the grid \(0 to 3\.3\)")):
        sizing.size(case("spec_noise_30uv"), models, style="rz")


def test_input_pair_refuses_a_mirror_density_beyond_the_table_at_20_uv(models):
    with pytest.raises(SizingError, match=refusal("input pair", "at tt: ", r"id_w = \S+ is not reached",
                                                  r"spans \S+ to \S+")):
        sizing.size(case("spec_noise_20uv"), models, style="rz")


# MIRROR FINGERS AND RZ

def test_mirror_fingers_refuse_a_doctored_tt_nmos_with_a_quarter_of_its_gm_id(models, default):
    doctored = {**models, "tt": Doctored(models["tt"], "nmos", 0.6, scaled_gm_id(0.25))}
    with pytest.raises(SizingError, match=refusal("mirror fingers",
                                                  r"reaches gm/ID \d+\.\d /V at most at tt, below the 8\.0 /V needed")):
        sizing.size(default, doctored, style="rz")


def test_rz_refuses_a_doctored_ss_cold_rz_device_with_its_threshold_1_v_higher(models, default):
    raised = Doctored(models["ss_cold"], "nmos", sizing.L_RZ, lambda device: RaisedThreshold(device, 1.0))
    doctored = {**models, "ss_cold": raised}
    with pytest.raises(SizingError, match=refusal("Rz and its replica", "at ss_cold with 20 top fingers",
                                                  by("V") + r" 2\.6 V")):
        sizing.size(default, doctored, style="rz")


# PREDICTIONS

def test_a_doctored_tt_pmos_table_without_cgg_w_at_the_switch_length_is_refused_where_it_is_first_read(models, default):
    tt = models["tt"]
    doctored = sizing.Models(tt.corner, tt.nmos, without(tt.pmos, "cgg_w", sizing.L_SWITCH["pmos"]), tt.narrow)
    # the boosted gate's capacitance holds the gates of boot_switch's mtop, charge PMOS and mxu, which the noise step
    # reads, mtop's first
    with pytest.raises(SizingError, match=refusal("noise budget", "at tt: ",
                                                  r"cgg_w is not defined at l = 0\.5 um, vgs = 2\.6 V")):
        sizing.size(default, {"tt": doctored}, style="rz")


# RESET SWITCH AND FLIP GATE

@pytest.fixture(scope="module")
def points(models, default):
    return {name: sizing.evaluate(sizing.Sizes(), model, default, full=False)[0] for name, model in models.items()}


def zeroed(points, corner, figure):
    found = {name: dict(figures) for name, figures in points.items()}
    found[corner][figure] = 0.0
    return found


def test_reset_switch_refuses_a_doctored_zero_pole_ratio_at_ss_hot(models, default, points):
    with pytest.raises(SizingError, match=refusal("reset switch", "at ss_hot", r"\d+(\.\d+)? times", style=None)):
        with sizing.refusing("reset switch", sizing.CONSTRAINTS["reset switch"]):
            sizing.reset_step(sizing.Sizes(), default, models, zeroed(points, "ss_hot", "reset_pole_ratio"))


def test_flip_gate_refuses_a_doctored_zero_pole_ratio_at_ss_hot(models, default, points):
    with pytest.raises(SizingError, match=refusal("flip transmission gate", "at ss_hot", r"\d+(\.\d+)? times",
                                                  style=None)):
        with sizing.refusing("flip transmission gate", sizing.CONSTRAINTS["flip transmission gate"]):
            sizing.flip_step(sizing.Sizes(), default, models, zeroed(points, "ss_hot", "flip_pole_ratio"))


# CURRENT BUFFER

def test_current_buffer_refuses_a_doctored_tt_nmos_with_0_35_of_its_gm_id(models, default):
    # the buffer style's own step; the mirror's gm/ID of 8 still lies within reach
    doctored = {**models, "tt": Doctored(models["tt"], "nmos", 0.6, scaled_gm_id(0.35))}
    with pytest.raises(SizingError, match=refusal("current buffer",
                                                  r"reaches gm/ID \d+\.\d /V at most at tt, below the 12\.0 /V needed",
                                                  style="buffer")):
        sizing.size(default, doctored, style="buffer")


# BOOTSTRAP CAPACITOR

# This case was refused with "the 3.130 V boost that the 3.2 V stress target allows at vin = 2.25 V needs more than
# the 3.1 V charge rail". Design review finding 30 takes that refusal for a fault, so the case now checks the cap.
def test_a_fast_clock_with_a_small_load_and_range_takes_the_boost_under_the_rail(models):
    result = sizing.size(case("spec_fast_clock_small_range"), models, style="rz")
    chosen = next(item for item in result.steps if item.name == "bootstrap capacitor")
    assert chosen.binding.startswith("Cb at 12 boosted gates at ")
    assert chosen.chosen["boost_v"] == pytest.approx(3.1 * 12 / 13, abs=1e-9)


def test_size_command_refuses_without_a_traceback(tmp_path, capsys):
    out = tmp_path / "x.toml"
    code = cli.main(["size", "--spec", str(CASES / "spec_clock_100mhz.toml"), "--out", str(out), "--style", "rz"])
    printed = capsys.readouterr()
    assert code == 1
    assert re.search("^quiet-sampler: " + refusal("input switch", by("ns")).removeprefix("^"), printed.err,
                     re.MULTILINE)
    assert "Traceback" not in printed.err + printed.out
    assert not out.exists()


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: with the 1.05 to 2.25 V range and clock_gen's 7.06 ns gap the sizing passes do not settle "
    "(n_second still moves by 6.2% after 30 passes)"))
def test_a_narrow_input_range_takes_the_boost_that_twelve_gates_give(models):
    # the stress target allows 3.03 to 3.19 V at 2.25 V, so the rail caps the boost at 3.1*12/13 at every corner
    result = sizing.size(case("spec_narrow_range"), models, style="rz")
    chosen = next(item for item in result.steps if item.name == "bootstrap capacitor")
    assert chosen.corner == "ss_hot"
    assert chosen.binding == "Cb at 12 boosted gates at ss_hot"
    assert chosen.chosen["boost_v"] == pytest.approx(3.1 * 12 / 13, abs=1e-9)
    assert chosen.chosen["cb_pf"] == pytest.approx(0.774, abs=0.002)
    for name, model in models.items():
        sw = sizing.switches(result.sizes, model, result.spec, sizing.ota_point(result.sizes, model, result.spec))
        assert max(sizing.stress(result.sizes, model, result.spec, sw).values()) <= 3.2, name


# With the protection device's source held at the rail, the stress target allows 6.29 V less the top of the range, so up
# to the supply the rail's cap of 2.862 V sets the boost and Cb binds at ss_hot. The switch's threshold there moves by
# only 0.135 V a volt of VSB, so with the kit's own tables the 0.5 V floor lies far beyond the supply. With the ss_hot
# threshold read 1.164 V high the floor falls at a top of 3.03 V, where 3.02 V leaves 0.501 V of overdrive and 3.04 V
# leaves 0.499 V.
def high_threshold(models):
    raised = Doctored(models["ss_hot"], "nmos", sizing.L_SWITCH["nmos"], read_vth_higher(1.164))
    return {**models, "ss_hot": raised}


def test_bootstrap_capacitor_refuses_an_overdrive_under_0_5_v_at_3_04_v(models):
    overdrive = r"terminal_voltage: the boost allowed at ss_hot \(2\.86 V\) leaves the switch 0\.49\d V of overdrive"
    with pytest.raises(SizingError, match=refusal("bootstrap capacitor", overdrive, r"at 3\.04 V, below 0\.5 V")):
        sizing.size(case("spec_vin_max_3v04"), high_threshold(models), style="rz")


def test_bootstrap_capacitor_takes_an_overdrive_of_0_501_v_at_3_02_v(models):
    result = sizing.size(case("spec_vin_max_3v02"), high_threshold(models), style="rz")
    chosen = next(item for item in result.steps if item.name == "bootstrap capacitor")
    assert chosen.corner == "ss_hot"
    assert chosen.chosen["boost_v"] == pytest.approx(3.1 * 12 / 13, abs=1e-3)


# INPUT SWITCH AND GATE RISE

def test_input_switch_refuses_a_100_mhz_clock(models):
    with pytest.raises(SizingError, match=refusal("input switch", by("ns"))):
        sizing.size(case("spec_clock_100mhz"), models, style="rz")


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: with clock_gen's 7.06 ns gap every clock fast enough to leave the gate rise less than a quarter "
    "period is refused first by the input switch, whose track phase it leaves negative (at 80 MHz: -7.87 ns against "
    "the 2 ns rise), so the gate rise step's own refusal can no longer be reached from a specification"))
def test_gate_rise_refuses_an_80_mhz_clock(models):
    with pytest.raises(SizingError, match=refusal("gate rise", "at ss_hot", by("V"))):
        sizing.size(case("spec_clock_80mhz"), models, style="rz")


# SECOND POLE

def test_second_pole_refuses_an_active_current_of_100_ua(models):
    with pytest.raises(SizingError, match=refusal("second pole", "at ss_hot_bcs", by("deg") + r" of 63 deg")):
        sizing.size(case("spec_current_100ua"), models, style="rz")


# AFTER THE PASSES

def test_operating_point_refuses_a_failed_ngspice_run(models, default, tmp_path):
    # tt alone reaches the ngspice steps sooner
    with pytest.raises(SizingError, match=refusal("operating point", "at tt")):
        sizing.size(default, {"tt": models["tt"]}, style="rz", simulation=FailingSimulation(tmp_path))


def test_pedestal_dummy_refuses_a_one_finger_reset_switch_at_0_2_ua(models):
    with pytest.raises(SizingError, match=refusal("pedestal dummy", "has 1 finger", "needs at least two")):
        sizing.size(case("spec_ibias_200na"), models, style="rz")


def test_a_failed_ngspice_run_names_its_corner(models, default, tmp_path, monkeypatch):
    from quiet_sampler import op_compare, simulated

    def fails_at_ss_hot(cell, corner, folder):
        if corner.name == "ss_hot":
            raise simulate.SimulationError(f"ngspice exited 1; see {folder / 'run.out'}")
        return None

    monkeypatch.setattr(op_compare, "simulate", fails_at_ss_hot)
    result = sizing.Result(default, sizing.Sizes(n_second=18, n_tail=6), [], {}, 1)
    with pytest.raises(simulate.SimulationError, match="^at ss_hot: ngspice exited 1"):
        simulated.Simulation(tmp_path, workers=2).operating_points(result, models)
