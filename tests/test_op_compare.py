import math
from dataclasses import replace

import pytest

from quiet_sampler import characterise, design, op_compare, simulate
from quiet_sampler.op_compare import Simulated


def simulated_point():
    return Simulated({"m1": {"id": 30e-6, "gm": 320e-6, "gds": 0.33e-6},
                      "m2": {"id": 30e-6, "gm": 320e-6, "gds": 0.33e-6},
                      "mz": {"id": 3e-15, "gm": 1e-15, "gds": 1.4e-3},
                      "mpd1": {"id": 5e-14, "gm": 1e-12, "gds": 6e-15}},
                     gain_db=80.0, rz_gm2=1.0)


def predicted_point(**changes):
    """The simulated figures as predictions, each change scaling one (gain_db: added in dB)."""
    devices = {"m1": {"id": 30e-6, "gm": 320e-6, "gds": 0.33e-6},
               "m2": {"id": 30e-6, "gm": 320e-6, "gds": 0.33e-6},
               "mz": {"gds": 1.4e-3}}
    gain_db, rz_gm2 = 80.0, 1.0
    for key, change in changes.items():
        if key == "gain_db":
            gain_db -= change
        elif key == "rz_gm2":
            rz_gm2 /= 1 + change
        else:
            device, quantity = key.split("_")
            devices[device][quantity] /= 1 + change
    return Simulated(devices, gain_db, rz_gm2)


# COMPARE ON SYNTHETIC FIGURES

def test_equal_figures_have_no_miss():
    assert op_compare.compare(predicted_point(), simulated_point()) == []


@pytest.mark.parametrize("key, tolerance", [("m1_id", 0.05), ("m2_gm", 0.05), ("mz_gds", 0.15),
                                            ("gain_db", 1.0), ("rz_gm2", 0.10)])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_tolerance_inside_and_past(key, tolerance, sign):
    inside = op_compare.compare(predicted_point(**{key: sign * 0.98 * tolerance}), simulated_point())
    assert inside == []

    past = op_compare.compare(predicted_point(**{key: sign * 1.02 * tolerance}), simulated_point())
    assert len(past) == 1
    assert past[0].error == pytest.approx(sign * 1.02 * tolerance, rel=1e-9)
    quantity = key if key in ("gain_db", "rz_gm2") else key.split("_")[1]
    assert past[0].quantity == quantity
    assert past[0].device == (None if key in ("gain_db", "rz_gm2") else key.split("_")[0])


@pytest.mark.parametrize("small, large", [("m1", "m2"), ("m2", "m1")])
def test_the_device_past_tolerance_is_named(small, large):
    misses = op_compare.compare(predicted_point(**{f"{small}_gm": 0.03, f"{large}_gm": -0.07}), simulated_point())
    assert [(miss.device, miss.quantity) for miss in misses] == [(large, "gm")]
    assert misses[0].simulated == 320e-6
    assert misses[0].predicted == pytest.approx(320e-6 / 0.93)
    assert large in str(misses[0])


def test_device_missing_from_simulation_fails():
    simulated = simulated_point()
    del simulated.devices["m2"]
    with pytest.raises(op_compare.CompareError, match="m2"):
        op_compare.compare(predicted_point(), simulated)
    with pytest.raises(op_compare.CompareError, match="m2"):
        op_compare.table(predicted_point(), simulated)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -30e-6, None])
def test_prediction_not_finite_positive_fails(value):
    predicted = predicted_point()
    predicted.devices["m1"]["id"] = value
    with pytest.raises(op_compare.CompareError, match="m1.id"):
        op_compare.compare(predicted, simulated_point())


def test_cell_prediction_not_finite_positive_fails():
    devices = predicted_point().devices
    with pytest.raises(op_compare.CompareError, match="gain_db"):
        op_compare.compare(Simulated(devices, math.nan, 1.0), simulated_point())
    with pytest.raises(op_compare.CompareError, match="rz_gm2"):
        op_compare.compare(Simulated(devices, 80.0, 0.0), simulated_point())


def test_unknown_quantity_fails():
    predicted = predicted_point()
    predicted.devices["m1"]["vgs"] = 0.9
    with pytest.raises(op_compare.CompareError, match="vgs"):
        op_compare.compare(predicted, simulated_point())


def test_table_has_every_device_and_marks_a_miss():
    text = op_compare.table(predicted_point(m1_gm=0.07), simulated_point())
    rows = text.splitlines()
    assert [row.split("|")[1].strip() for row in rows[2:]] == ["m1", "m2", "mz", "mpd1", "DC gain (dB)", "Rz*gm2"]
    assert "**+7.0%**" in rows[2]
    assert rows[4].startswith("| mz | - / 3e-09 | - / 1e-09 | 1400 / 1400 (+0.0%) |")


# NGSPICE AT TT ON THE COMMITTED MILLER_OTA

@pytest.fixture(scope="module")
def ota():
    return design.load()["miller_ota"]


@pytest.fixture(scope="module")
def typical(ota, tmp_path_factory):
    folder = tmp_path_factory.mktemp("op_compare")
    tt = simulate.load()["tt"]
    point = op_compare.simulate(ota, tt, folder / "op_compare")
    bench = {name: simulate.run(characterise.deck_text(name), tt, folder / name, characterise.DECKS[name])
             for name in ("ota_ac", "ota_op")}
    return point, bench, (folder / "op_compare" / "run.out").read_text()


def test_simulation_at_tt(ota, typical):
    point, bench, _ = typical
    print(f"\ntt: gain_db {point.gain_db:.4f} (ota_ac {bench['ota_ac']['gain_db']:.4f}), "
          f"rz_gm2 {point.rz_gm2:.5f} (ota_op {bench['ota_op']['rz_gm5']:.5f}), "
          f"id m1 {point.devices['m1']['id'] * 1e6:.3f} uA, id m7 {point.devices['m7']['id'] * 1e6:.3f} uA")
    print(op_compare.table(Simulated({}, point.gain_db, point.rz_gm2), point))

    assert list(point.devices) == [mos.name for mos in ota.mos]
    assert all(set(values) == {"id", "gm", "gds"} for values in point.devices.values())
    assert point.gain_db == pytest.approx(bench["ota_ac"]["gain_db"], abs=0.01)
    assert point.devices["m1"]["id"] == pytest.approx(point.devices["m7"]["id"] / 2, rel=0.01)
    assert point.rz_gm2 == pytest.approx(bench["ota_op"]["rz_gm5"], rel=1e-3)


def test_garbled_output_fails(ota, typical):
    text = typical[2]
    assert op_compare.parse(ota, text).devices["m1"]["id"] == typical[0].devices["m1"]["id"]

    cut = text[:text.index("gain_db")]
    with pytest.raises(simulate.SimulationError, match="gain_db"):
        op_compare.parse(ota, cut)
    closing = text.rindex("devices =")
    with pytest.raises(simulate.SimulationError, match="devices"):
        op_compare.parse(ota, text[:closing + len("devices = 1")])
    with pytest.raises(simulate.SimulationError, match="m5_gm"):
        op_compare.parse(ota, text.replace("m5_gm = ", "m5_gm = x", 1))
    with pytest.raises(simulate.SimulationError, match="m7_id"):
        op_compare.parse(ota, text + "m7_id = 1.0e-05\n")
    with pytest.raises(simulate.SimulationError):
        op_compare.parse(ota, text.replace("m1_id = ", "Error: no such vector m1_id\nm1_id = ", 1))


def test_device_left_out_of_the_deck_fails(ota, tmp_path):
    deck = "\n".join(line for line in op_compare.deck(ota).splitlines() if "m7_" not in line)
    simulate.run(deck, simulate.load()["tt"], tmp_path)
    with pytest.raises(simulate.SimulationError, match="m7_id, m7_gm, m7_gds"):
        op_compare.parse(ota, (tmp_path / "run.out").read_text())
    with pytest.raises(simulate.SimulationError, match="m7_id"):
        simulate.run(deck, simulate.load()["tt"], tmp_path, op_compare.expected(ota))


# A CELL WITHOUT THE NULLING DEVICE

def without_nulling(point):
    return Simulated({name: values for name, values in point.devices.items() if name != "mz"}, point.gain_db)


def test_a_cell_without_mz_is_judged_without_rz_gm2():
    predicted, simulated = without_nulling(predicted_point(m1_gm=0.07)), without_nulling(simulated_point())
    misses = op_compare.compare(predicted, simulated)
    assert [(miss.device, miss.quantity) for miss in misses] == [("m1", "gm")]
    rows = op_compare.table(predicted, simulated).splitlines()
    assert [row.split("|")[1].strip() for row in rows[2:]] == ["m1", "m2", "mpd1", "DC gain (dB)"]


def test_rz_gm2_on_one_side_only_fails():
    predicted, simulated = without_nulling(predicted_point()), without_nulling(simulated_point())
    with pytest.raises(op_compare.CompareError, match="simulated rz_gm2"):
        op_compare.compare(replace(predicted, rz_gm2=1.0), simulated)
    with pytest.raises(op_compare.CompareError, match="prediction rz_gm2"):
        op_compare.compare(predicted, replace(simulated, rz_gm2=1.0))


def test_deck_and_parse_of_a_cell_without_mz(ota):
    trimmed = replace(ota, mos=tuple(mos for mos in ota.mos if mos.name not in ("mz", "mr1", "mr2", "mr3")))
    assert "xmz" not in op_compare.deck(trimmed)
    names = [mos.name for mos in trimmed.mos]
    text = "".join(f"{name}_{quantity} = 1e-05\n" for name in names for quantity in op_compare.QUANTITIES)
    point = op_compare.parse(trimmed, text + f"gain_db = 70\ndevices = {len(names)}\n")
    assert point.rz_gm2 is None and point.gain_db == 70
    assert list(point.devices) == names


def test_a_cell_without_m5_fails(ota):
    with pytest.raises(op_compare.CompareError, match="no device m5"):
        op_compare.deck(replace(ota, mos=tuple(mos for mos in ota.mos if mos.name != "m5")))
