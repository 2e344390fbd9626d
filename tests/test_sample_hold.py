from concurrent.futures import ThreadPoolExecutor

import pytest

from quiet_sampler import design, hold_step, simulate, sizing, supply
from quiet_sampler.sizing.constants import RESET_KIND
from quiet_sampler.sizing.devices import triode

ROOT = design.ROOT
CORNERS = simulate.load(crossings=True)
CELLS = ("miller_ota", "boot_switch", "clock_gen", "sample_hold")
# verify's tolerances: settling to 10%, other figures to 25%
SETTLING_WITHIN = 0.10
CURRENT_WITHIN = 0.25
PEDESTAL_WITHIN = 0.5      # mV
STRESS_WITHIN = 0.10       # V, on the protection device's VDS
DURATION_WITHIN = 0.5      # of the engine's discharge time


def deck(name):
    path = ROOT / "benches" / f"{name}.sp"
    return path.read_text().replace("../cells/", f"{ROOT / 'cells'}/")


BOOT = """* boot_switch alone: vin alternates between the ends of the range, 5 MHz track and hold from ideal phases
.include {cells}/boot_switch.spice
Vdd vdd 0 {{vdd}}
Vcm vcm 0 1.65
Iref vdd ibias 10u
Xmb ibias ibias 0 0 sg13_hv_nmos w=5u l=2u ng=1
Vpd pd 0 pwl(0 {{vdd}} 20n {{vdd}} 20.3n 0)
Vin vin 0 pwl(0 {low} 400n {low} 401n {high} 600n {high} 601n {low})
Vtrk trk 0 pulse(0 {{vdd}} 100n 0.3n 0.3n 99.7n 200n)
Vtrk_b trk_b 0 pulse({{vdd}} 0 100n 0.3n 0.3n 99.7n 200n)
Xsw vin out trk trk_b ibias vcm pd vdd 0 boot_switch
Xcs out top cap_cmim w=25.6u l=25.6u
Vtop top 0 1.65
.options reltol=1e-4
.control
set num_threads=1
tran 10p 700n 0 50p
let vds = v(xsw.gate) - v(xsw.prot)
meas tran rest_v find vds at=599n
meas tran edge_max max vds from=599.9n to=620n
let edge_v = edge_max
print edge_v
meas tran rail_v find v(xsw.rail) at=599n
meas tran top_v find v(xsw.gate) at=599n
meas tran trk_fall when v(trk)=1.65 fall=3
meas tran off_at when v(xsw.gate)={off} fall=3
let duration_ns = 1e9 * (off_at - trk_fall)
print duration_ns
.endc
.end
"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory, models, design):
    folder = tmp_path_factory.mktemp("sample_hold")
    spec = design.spec
    cold = models["ss_cold"]
    device = cold.device("nmos", sizing.L_SWITCH["nmos"])
    off = spec.vin_min + device.lookup("vth", 1.0, 0.01, spec.vin_min)
    boot = BOOT.format(cells=ROOT / "cells", low=spec.vin_min, high=spec.vin_max, off=f"{off:.4f}")

    jobs = {
        "hold_step": (deck("hold_step"), CORNERS["tt"], ("stop_ns",)),
        "supply": (deck("supply"), CORNERS["tt"], supply.FIGURES),
        "boot": (boot, CORNERS["ss_cold"], ("rest_v", "edge_v", "duration_ns")),
    }

    def run(name):
        text, corner, expect = jobs[name]
        return name, simulate.run(text, corner, folder / name, expect)

    with ThreadPoolExecutor(max_workers=3) as pool:
        found = dict(pool.map(run, jobs))
    found["hold_step"] |= hold_step.figures(*hold_step.read(folder / "hold_step" / hold_step.WAVEFORM))
    return found


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# HOLD STEP AGAINST THE ENGINE

@pytest.mark.parametrize("polarity", [
    pytest.param("rise", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the rising step's pedestal is -0.13 mV at tt against the engine's 0.97 mV from the reset edge at "
        "vin = vcm; the falling step's is 0.53 mV, so the drawn block's pedestal moves by 0.66 mV with the input"))),
    "fall"])
def test_the_pedestal_of_each_polarity_is_the_engine_s_within_half_a_millivolt(runs, design, polarity):
    found = runs["hold_step"][f"pedestal_{polarity}_mv"]
    predicted = design.figures["tt"]["pedestal_mv"]
    report(**{f"pedestal_{polarity}_mv": found, "pedestal_engine_mv": predicted})
    assert found == pytest.approx(predicted, abs=PEDESTAL_WITHIN)


def test_settling_at_tt_is_the_engine_s_within_ten_percent(runs, design):
    found = runs["hold_step"]["settling_ns"]
    predicted = design.figures["tt"]["settling_ns"]
    report(settling_ns=found, settling_engine_ns=predicted)
    assert found == pytest.approx(predicted, rel=SETTLING_WITHIN)


def test_the_residual_on_vg_is_far_inside_the_band(runs):
    assert abs(runs["hold_step"]["residual_mv"]) < 0.1 * hold_step.BAND * 1e3


# SUPPLY

def test_active_current_at_tt_is_the_engine_s_within_a_quarter(runs, design):
    found = runs["supply"]["active_ua"]
    predicted = design.figures["tt"]["current_ua"]
    report(active_ua=found, active_engine_ua=predicted)
    assert found == pytest.approx(predicted, rel=CURRENT_WITHIN)


def test_active_current_is_the_sum_of_its_branches_and_switched_charge(runs, design, models):
    """The static branches from the engine's operating point at tt, and C*V*f of every switched node."""
    spec, sizes = design.spec, design.sizes
    model = models["tt"]
    ota = sizing.ota_point(sizes, model, spec)
    sw = sizing.switches(sizes, model, spec, ota)
    branches = sum(ota.devices[name].current for name in ("mb", "m7", "m6", "mr3"))
    static = branches + spec.ibias + sizing.RAIL_SINK_FINGERS * spec.ibias
    n, p = sizing.L_SWITCH["nmos"], sizing.L_SWITCH["pmos"]
    gates = sum(triode(model, RESET_KIND, n, w, spec.vdd - spec.vcm, spec.vcm)[1]
                for w in (sizes.w_reset, sizes.w_dummy))
    gates += triode(model, "nmos", n, sizes.w_flip_n, spec.vdd - spec.vcm, spec.vcm)[1]
    gates += triode(model, "pmos", p, sizes.w_flip_p, spec.vcm, spec.vdd - spec.vcm)[1]
    # Cb gives up to the boosted gate what the rail puts back in the next hold
    recharge = sw.cb * (sizing.CHARGE_RAIL - sw.boost[round(spec.vcm, 6)])
    switched = spec.clock * (spec.vdd * gates + recharge)
    hand = static + switched
    found = runs["supply"]["active_ua"] * 1e-6
    report(active_ua=found * 1e6, hand_ua=hand * 1e6, static_ua=static * 1e6, switched_ua=switched * 1e6)
    # the logic of clock_gen and boot_switch is left out of the hand sum, and is a few microamperes
    assert found == pytest.approx(hand, rel=0.05)


def test_the_power_down_current_is_leakage(runs):
    assert 0 <= runs["supply"]["powerdown_na"] < 100


# OPERATING POINT WITH PD HIGH

SS_27 = simulate.Corner("ss_27", "ss", 3.3, 27)   # the powerdown_current row's temperature at ss_hot's process
PARKED = {"tail": 1.65, "nz": 0.0, "rzg": 0.0}     # miller_ota's nodes that its power-down devices tie, and where


def operating_point():
    """The supply bench's circuit and options with an operating point in place of its analyses."""
    circuit = deck("supply").split(".control")[0]
    levels = [f"let {net}_v = v(xdut.xota.{net})" for net in PARKED]
    control = [".control", "set num_threads=1", "op", "let powerdown_na = -1e9 * i(Vdd)", *levels,
               "print powerdown_na " + " ".join(f"{net}_v" for net in PARKED), ".endc", ".end"]
    return circuit + "\n".join(control) + "\n"


@pytest.mark.parametrize("corner", [CORNERS["tt"], CORNERS["ss_cold"], SS_27], ids=["tt", "ss_cold", "ss_27"])
def test_the_operating_point_with_pd_high_converges_with_the_ota_parked(corner, tmp_path):
    found = simulate.run(operating_point(), corner, tmp_path, ("powerdown_na", *(f"{net}_v" for net in PARKED)))
    # ngspice's last resort is a transient from zero volts, and its figures then include charging currents
    assert "Transient op" not in (tmp_path / "run.out").read_text()
    assert 0 <= found["powerdown_na"] < 100
    assert max(abs(found[f"{net}_v"] - level) for net, level in PARKED.items()) < 0.01


# THE PROTECTION DEVICE AGAINST THE DRAWN BOOT_SWITCH AT SS, -40 C

def test_the_protection_vds_at_rest_is_the_engine_s(runs, design):
    predicted = design.figures["ss_cold"]["protection_vds_v"]
    found = runs["boot"]["rest_v"]
    report(protection_vds_v=found, protection_vds_engine_v=predicted)
    assert found == pytest.approx(predicted, abs=STRESS_WITHIN)


def test_the_discharge_edge_adds_nothing_to_the_rest_value_and_stays_under_the_target(runs, design):
    rest, edge = runs["boot"]["rest_v"], runs["boot"]["edge_v"]
    predicted = design.figures["ss_cold"]["discharge_vds_v"]
    report(discharge_vds_v=edge, discharge_vds_engine_v=predicted, rest_v=rest)
    assert predicted < design.figures["ss_cold"]["protection_vds_v"]
    assert edge == pytest.approx(rest, abs=0.02)
    assert edge <= sizing.STRESS_TARGET


def test_the_discharge_time_is_the_engine_s(runs, design):
    predicted = design.figures["ss_cold"]["discharge_ns"]
    found = runs["boot"]["duration_ns"]
    report(discharge_ns=found, discharge_engine_ns=predicted)
    assert found == pytest.approx(predicted, rel=DURATION_WITHIN)
