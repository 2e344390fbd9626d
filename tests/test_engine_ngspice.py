from dataclasses import replace

import pytest

from quiet_sampler import op_compare, reset_edge, simulate, simulated, sized, sizing, spec
from quiet_sampler.design import DEFAULT_DESIGN

CI_CORNERS = ("tt", "ss_hot", "ff_cold")
MODELLED = {"m1", "m2", "m3", "m4", "m5", "m6", "m7", "mb", "mbn1", "mbn2", "mr1", "mr2", "mr3"}


# OPERATING POINT OF MILLER_OTA, ENGINE AGAINST NGSPICE

@pytest.mark.parametrize("corner", CI_CORNERS)
def test_every_device_lies_within_its_tolerance(design, corner):
    found = design.simulated[corner]
    print(op_compare.table(found.predicted, found.simulated))
    assert found.misses == []


def test_the_engine_predicts_every_conducting_device(design):
    cell = sized.cell(design.sizes)
    for corner, found in design.simulated.items():
        assert set(found.simulated.devices) == {device.name for device in cell.mos}, corner
        assert set(found.predicted.devices) == MODELLED | {"mz"}, corner
        for name in MODELLED:
            assert set(found.predicted.devices[name]) == {"id", "gm", "gds"}, (corner, name)


@pytest.mark.parametrize("corner", CI_CORNERS + ("ff_hot",))
def test_dc_gain_in_ngspice_holds_the_engine_floor(design, corner):
    floor = design.spec.row("dc_gain").min + sizing.GAIN_MARGIN_DB
    gain = design.simulated[corner].gain_db
    print(f"gain_db_{corner} = {gain:.2f}")
    assert gain >= floor


def test_a_gain_below_the_floor_in_ngspice_is_refused(design):
    found = design.simulated["ff_hot"]
    low = op_compare.Simulated(found.simulated.devices, 68.99, found.simulated.rz_gm2)
    changed = dict(design.simulated, ff_hot=simulated.Found(found.predicted, low))
    with pytest.raises(sizing.SizingError, match=r"gain_db in ngspice: 68\.99 at ff_hot .* misses by 0\.01"):
        sizing.check(replace(design, simulated=changed))


# UNIT FINGERS

def test_modelled_devices_use_the_table_finger(design):
    cell = sized.cell(design.sizes)
    for device in cell.mos:
        if device.name in MODELLED | {"mz"}:
            assert device.w == sizing.FINGER, device.name
    # m5 carries the current of a whole number of mirror fingers, so its density is that of m3
    assert cell.device("m5").fingers / cell.device("m3").fingers == pytest.approx(
        design.sizes.second / (design.sizes.tail / 2), rel=1e-12, abs=0)


def test_reset_switch_and_dummy_are_whole_narrow_fingers(design):
    for width in (design.sizes.w_reset, design.sizes.w_dummy):
        assert width / sizing.RESET_FINGER == pytest.approx(round(width / sizing.RESET_FINGER), abs=1e-9)


def test_a_fractional_m5_is_refused(design):
    odd = replace(design.sizes, n_second=design.sizes.n_second + 1)
    assert odd.n_m5 != round(odd.n_m5)
    with pytest.raises(sizing.SizingError, match="m5 is not a whole number"):
        sized.cell(odd)


# CORNERS

def test_every_corner_and_crossing_is_predicted(design):
    assert set(design.figures) == set(simulate.load(crossings=True))


# PEDESTAL WITH THE CHOSEN DUMMY, ENGINE AGAINST NGSPICE

PEDESTAL_TOLERANCE = 0.5e-3  # V


def pedestal_misses(predicted, simulated, tolerance=PEDESTAL_TOLERANCE, limit=sizing.PEDESTAL_LIMIT):
    """The corners whose simulated pedestal lies off the prediction by more than tolerance, or past the limit."""
    if sorted(predicted) != sorted(simulated):
        raise ValueError(f"predicted at {sorted(predicted)}, simulated at {sorted(simulated)}")
    return sorted(name for name in predicted
                  if abs(simulated[name] - predicted[name]) > tolerance or abs(simulated[name]) > limit)


@pytest.fixture(scope="module")
def pedestals(design, models, tmp_path_factory):
    cell = sized.cell(design.sizes)
    bench = simulated.edge(design.sizes, design.spec)
    folder = tmp_path_factory.mktemp("edge")
    return {name: reset_edge.pedestal(cell, bench, models[name].corner, folder / name).pedestal for name in CI_CORNERS}


def test_the_chosen_dummy_is_neither_none_nor_the_whole_switch(design):
    bench = simulated.edge(design.sizes, design.spec)
    assert 0 < bench.dummy_fingers < bench.reset_fingers


def test_pedestal_within_half_a_millivolt_of_ngspice_and_under_3_mv(design, pedestals):
    predicted = {name: design.figures[name]["pedestal_mv"] * 1e-3 for name in CI_CORNERS}
    for name in CI_CORNERS:
        print(f"pedestal_{name}_mv = {1e3 * pedestals[name]:.3f} (engine {1e3 * predicted[name]:.3f})")
    assert pedestal_misses(predicted, pedestals) == []


@pytest.mark.parametrize("shift, limit, missed", [
    (0.51e-3, 3e-3, ["ss_hot"]), (-0.51e-3, 3e-3, ["ss_hot"]), (0.49e-3, 3e-3, []), (0.0, 0.1e-3, ["ss_hot", "tt"]),
])
def test_pedestal_misses_just_past_each_tolerance(shift, limit, missed):
    predicted = {"tt": 1.5e-3, "ss_hot": 1.0e-3}
    simulated = {"tt": 1.5e-3, "ss_hot": 1.0e-3 + shift}
    assert pedestal_misses(predicted, simulated, limit=limit) == missed


def test_pedestal_over_the_limit_is_a_miss_whatever_the_prediction():
    assert pedestal_misses({"tt": 3.2e-3}, {"tt": 3.1e-3}) == ["tt"]
    assert pedestal_misses({"tt": -3.2e-3}, {"tt": -3.1e-3}) == ["tt"]


def test_a_corner_missing_from_the_run_fails():
    with pytest.raises(ValueError, match="simulated at"):
        pedestal_misses({"tt": 1e-3, "ss_hot": 1e-3}, {"tt": 1e-3})


# THE CURRENT-BUFFER STYLE'S CELL, ENGINE AGAINST NGSPICE

@pytest.fixture(scope="module")
def buffer_sizes():
    return sized.read_sizes(DEFAULT_DESIGN, "buffer")


def buffer_deck(cell, extra):
    """The operating-point deck of op_compare with more figures printed after the op."""
    return op_compare.deck(cell).replace("op\n", "op\n" + "".join(f"{line}\n" for line in extra), 1)


# 10 mV is a fortieth of ncb at tt, so a replica solved at half or twice its voltage fails by far; a 5% error in mcr1's
# current (op_compare's tolerance) moves ncb by about 18 mV at mcr1's gm/ID of 2.8 /V, so the check is tighter than that
NODE_TOLERANCE = 0.01  # V


def test_ncb_and_the_buffer_gate_against_ngspice_at_tt(buffer_sizes, models, tmp_path):
    ota = sizing.ota_point(buffer_sizes, models["tt"], spec.load())
    nodes = {"ncb_v": "ncb", "vcb_v": "vcb", "na_v": "na"}
    deck = buffer_deck(sized.cell(buffer_sizes), [f"let {name} = v(xdut.{node})" for name, node in nodes.items()]
                       + ["print " + " ".join(nodes)])
    found = simulate.run(deck, models["tt"].corner, tmp_path, tuple(nodes))
    engine = {"ncb_v": ota.v_ncb, "vcb_v": ota.v_cb, "na_v": ota.v_na}
    print(", ".join(f"{name} {engine[name]:.4f} (ngspice {found[name]:.4f})" for name in nodes))
    for name in nodes:
        assert engine[name] == pytest.approx(found[name], abs=NODE_TOLERANCE), name


@pytest.mark.parametrize("corner", CI_CORNERS)
def test_every_buffer_device_lies_within_its_tolerance(buffer_sizes, models, corner, tmp_path):
    ota = sizing.ota_point(buffer_sizes, models[corner], spec.load())
    predicted = simulated.predicted(ota, "buffer")
    found = op_compare.simulate(sized.cell(buffer_sizes), models[corner].corner, tmp_path)
    print(op_compare.table(predicted, found))
    assert set(predicted.devices) == MODELLED - {"mr1", "mr2", "mr3"} | {"mcb", "mcs", "mcp", "mcr1", "mcr2", "mcr3"}
    assert found.rz_gm2 is None and predicted.rz_gm2 is None
    assert op_compare.compare(predicted, found) == []


def test_power_down_leaves_the_buffer_branch_without_current(buffer_sizes, models, tmp_path):
    cell = sized.cell(buffer_sizes)
    deck = buffer_deck(cell, ["let idd = -i(vdd)", "let vcb_v = v(xdut.vcb)", "print idd vcb_v"])
    deck = deck.replace("Vpd pd 0 0", "Vpd pd 0 {vdd}")
    run = simulate.run(deck, models["tt"].corner, tmp_path, ("idd", "vcb_v") + tuple(op_compare.expected(cell)))
    found = op_compare.parse(cell, (tmp_path / "run.out").read_text())
    # the bench's 10 uA into ibias flows to vss through the power-down switch
    leak = run["idd"] - 10e-6
    print(f"leakage {leak * 1e9:.3f} nA, vcb {run['vcb_v']:.3f} V")
    assert abs(leak) < spec.load().row("powerdown_current").max
    for name in ("mcb", "mcs", "mcp", "mcr1", "mcr2", "mcr3"):
        assert found.devices[name]["id"] < 1e-9, name
