import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from quiet_sampler import simulate, sweep, tables

CASES = tomllib.loads((Path(__file__).parent / "cases" / "table_points.toml").read_text())
KNOWN_MISSES = {(entry["device"], *entry["corner"], *entry["point"]): entry["reason"]
                for entry in CASES.get("known_misses", [])}
COMPARED = [(device, process, temp, tuple(point)) for process, temp in CASES["corners"]
            for device in sweep.KINDS for point in CASES[device]]

# a length of every kind's grid, for checks at one length
LENGTH = {"nmos": 1.0, "pmos": 1.0, "nmos_narrow": 0.6}


# LOOKUP AGAINST A DIRECT OPERATING POINT

def marked(case):
    reason = KNOWN_MISSES.get((*case[:3], *case[3]))
    return pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=reason) if reason else ())


@pytest.mark.parametrize("device, process, temp, point", [marked(case) for case in COMPARED], ids=str)
def test_lookup_against_an_operating_point(loaded, tmp_path, device, process, temp, point):
    missed = tables.misses(tables.compare(loaded(device, process, temp), point, tmp_path))
    assert not missed, f"{device} {process} {temp} C at {point}: {missed}"


def test_every_known_miss_is_a_compared_point():
    assert set(KNOWN_MISSES) <= {(*case[:3], *case[3]) for case in COMPARED}


def test_misses_are_judged_just_past_each_limit():
    assert tables.misses({"gm_id": 0.0199, "id_w": -0.0199, "gm_gds": 0.0499, "ft": -0.0499}) == {}
    assert set(tables.misses({"gm_id": -0.0201, "id_w": 0.0201, "gm_gds": -0.0501, "ft": 0.0501})) == {
        "gm_id", "id_w", "gm_gds", "ft"}


# CAPACITANCES AND FT AGAINST AN AC RUN

AC_DECK = """* {device} at l = {l} um, capacitances at 1 MHz
Vg g 0 dc {vg} ac 1
Vd d 0 dc {vd} ac 0
Vb b 0 {vb}
X1 d g 0 b {model} w={width}u l={l}u ng={fingers}
.control
set num_threads=1
ac lin 1 1e6 1e6
let cgg_ac = -imag(i(vg))/(2*pi*1e6)
let gm_ac = -real(i(vd))
print cgg_ac gm_ac
alter vg ac = 0
alter vd ac = 1
ac lin 1 1e6 1e6
let cdd_ac = -imag(i(vd))/(2*pi*1e6)
let cgd_ac = imag(i(vg))/(2*pi*1e6)
print cdd_ac cgd_ac
.endc
.end
"""


@pytest.mark.parametrize("device, point", [("nmos", (1.0, 1.2, 1.5, 0.3)), ("pmos", (1.0, 1.2, 1.5, 0.3)),
                                           ("nmos_narrow", (0.6, 1.2, 1.5, 0.3))])
def test_capacitances_and_ft_against_an_ac_run(loaded, tmp_path, device, point):
    l, vgs, vds, vsb = point
    kind = sweep.KINDS[device]
    sign = kind.sign
    deck = AC_DECK.format(device=device, model=kind.model, l=l, vg=sign * vgs, vd=sign * vds, vb=-sign * vsb,
                          width=kind.width, fingers=kind.fingers)
    measured = simulate.run(deck, simulate.Corner("tt", "tt", 3.3, 27), tmp_path, ["cgg_ac", "gm_ac", "cdd_ac", "cgd_ac"])
    table = loaded(device)
    width = kind.width
    pairs = {"cgg": (table.lookup("cgg_w", *point) * width, measured["cgg_ac"]),
             "cgd": (table.lookup("cgd_w", *point) * width, measured["cgd_ac"]),
             "cdd": (table.lookup("cdd_w", *point) * width, measured["cdd_ac"]),
             "ft": (table.lookup("ft", *point), measured["gm_ac"] / (2 * math.pi * measured["cgg_ac"]))}
    for name, (looked_up, simulated) in pairs.items():
        print(f"{device}_{name}_table = {looked_up:.4e}\n{device}_{name}_ac = {simulated:.4e}")
    for name, (looked_up, simulated) in pairs.items():
        assert looked_up == pytest.approx(simulated, rel=0.1, abs=0), name


# SENSE OF CORNERS, TEMPERATURES AND DEVICES

def test_fast_corner_conducts_more_than_slow(loaded):
    for device in sweep.KINDS:
        point = (LENGTH[device], 1.5, 1.5)
        assert loaded(device, "ff", 27).lookup("id_w", *point) > loaded(device, "ss", 27).lookup("id_w", *point)


@pytest.mark.parametrize("device", sweep.KINDS)
def test_skewed_corners_slow_one_device_and_speed_up_the_other(loaded, device):
    point = (LENGTH[device], 1.5, 1.5)
    current = {process: loaded(device, process, 27).lookup("id_w", *point) for process in sweep.PROCESSES}

    # sf is the slow nmos with the fast pmos
    slow, fast = ("sf", "fs") if sweep.KINDS[device].sign > 0 else ("fs", "sf")
    assert current["ss"] < current[slow] < current["tt"] < current[fast] < current["ff"]


def test_threshold_falls_with_temperature_and_rises_with_body_bias(loaded):
    for device in sweep.KINDS:
        point = (LENGTH[device], 1.2, 1.0)
        assert loaded(device, "tt", -40).lookup("vth", *point) > loaded(device, "tt", 125).lookup("vth", *point)
        table = loaded(device)
        assert table.lookup("vth", *point, 1.5) > table.lookup("vth", *point, 0.0)


def test_nmos_carries_more_current_than_pmos(loaded):
    assert loaded("nmos").lookup("id_w", 1.0, 1.5, 1.5) > 2 * loaded("pmos").lookup("id_w", 1.0, 1.5, 1.5)


# INVERSE LOOKUPS

@pytest.mark.parametrize("device", sweep.KINDS)
def test_vgs_at_a_gm_id_against_an_operating_point(loaded, tmp_path, device):
    table = loaded(device)
    l = LENGTH[device]
    vgs = table.vgs_at("gm_id", 12.0, l, 1.0)
    assert table.lookup("gm_id", l, vgs, 1.0) == pytest.approx(12.0, rel=1e-4)
    direct = sweep.operating_point(sweep.Run(device, "tt", 27), l, vgs, 1.0, 0.0, tmp_path)
    assert direct["gm_id"] == pytest.approx(12.0, rel=0.02)
    assert table.at("id_w", "gm_id", 12.0, l, 1.0) == pytest.approx(direct["id_w"], rel=0.02, abs=0)


def test_inverse_of_current_density(loaded):
    table = loaded("nmos")
    target = table.lookup("id_w", 2.0, 1.1, 1.2, 0.4)
    assert table.vgs_at("id_w", target, 2.0, 1.2, 0.4) == pytest.approx(1.1, abs=1e-4)


def test_stronger_inversion_gives_lower_gm_id(loaded):
    table = loaded("nmos")
    assert table.vgs_at("gm_id", 8.0, 1.0, 1.0) > table.vgs_at("gm_id", 16.0, 1.0, 1.0)


def test_gm_id_out_of_reach_fails(loaded):
    with pytest.raises(tables.TableError, match="not reached"):
        loaded("nmos").vgs_at("gm_id", 60.0, 1.0, 1.0)


# BAD INPUT

@pytest.mark.parametrize("point, axis", [
    ((0.3, 1.0, 1.0, 0.0), "l"), ((12.0, 1.0, 1.0, 0.0), "l"), ((1.0, 3.4, 1.0, 0.0), "vgs"),
    ((1.0, 1.0, 0.005, 0.0), "vds"), ((1.0, 1.0, 1.0, -0.1), "vsb"), ((1.0, 1.0, 1.0, 3.4), "vsb"),
])
def test_a_point_outside_the_grid_fails(loaded, point, axis):
    with pytest.raises(tables.TableError, match=f"{axis} = .* outside the grid"):
        loaded("nmos").lookup("gm_id", *point)


def test_pmos_below_its_shortest_length_fails(loaded):
    with pytest.raises(tables.TableError, match="outside the grid"):
        loaded("pmos").lookup("id_w", 0.38, 1.2, 1.0)


def test_a_point_that_is_not_a_number_fails(loaded):
    with pytest.raises(tables.TableError, match="not a number"):
        loaded("nmos").lookup("gm_id", 1.0, float("nan"), 1.0)


def test_off_device_has_no_gm_id(loaded):
    with pytest.raises(tables.TableError, match="off"):
        loaded("pmos").lookup("gm_id", 0.4, 0.0, 3.3)


@pytest.mark.parametrize("arguments, message", [
    (("nmos", "tt", 27, "nokit"), "unknown kit 'nokit'"),
    (("nmos", "nocorner", 27), "unknown process corner 'nocorner'"),
    (("npn", "tt", 27), "unknown device"),
    (("nmos", "tt", 85), "no table at 85 C"),
    (("nmos", "sf", 125), "no table at 125 C; the sf tables are at 27 C"),
    (("pmos", "fs", -40), "no table at -40 C; the fs tables are at 27 C"),
    (("nmos_narrow", "tt", 27, "nokit"), "unknown kit 'nokit'"),
    (("nmos_narrow", "sf", 125), "no table at 125 C"),
])
def test_unknown_kit_corner_device_or_temperature_fails(arguments, message):
    with pytest.raises(tables.TableError, match=message):
        tables.load(*arguments)


def test_unknown_quantity_fails(loaded):
    with pytest.raises(tables.TableError, match="unknown quantity"):
        loaded("nmos").lookup("gain", 1.0, 1.0, 1.0)


def test_corner_of_the_specification_picks_its_table():
    table = tables.for_corner("nmos", simulate.load()["ss_hot"])
    assert (table.process, table.temp) == ("ss", 125)
    table = tables.for_corner("nmos_narrow", simulate.CROSSINGS["sf"])
    assert (table.device, table.process, table.temp) == ("nmos_narrow", "sf", 27)
    with pytest.raises(tables.TableError, match="no table at 125 C"):
        tables.for_corner("nmos", simulate.Corner("sf_hot", "sf", 3.3, 125))


def test_a_missing_table_names_make_tables(tmp_path):
    with pytest.raises(tables.TableError, match="make tables"):
        tables.load("nmos", "tt", 27, folder=tmp_path)


def test_a_garbled_table_fails(copied):
    copied.write_bytes(bytes(range(256)) * 64)
    with pytest.raises(tables.TableError, match="garbled or truncated"):
        tables.load("nmos", "tt", 27, folder=copied.parent)


def test_a_truncated_table_fails(copied):
    data = copied.read_bytes()
    copied.write_bytes(data[:len(data) // 2])
    with pytest.raises(tables.TableError, match="garbled or truncated"):
        tables.load("nmos", "tt", 27, folder=copied.parent)


def test_a_changed_value_fails_the_checksum(copied):
    with np.load(copied, allow_pickle=False) as stored:
        contents = {name: stored[name] for name in stored.files}
    contents["gm_id"][2, 3, 4, 30] *= 1.01
    np.savez_compressed(copied, **contents)
    with pytest.raises(tables.TableError, match="checksum"):
        tables.load("nmos", "tt", 27, folder=copied.parent)


def test_a_table_under_another_corner_name_fails(copied):
    copied.rename(copied.with_name("nmos_ss_27.npz"))
    with pytest.raises(tables.TableError, match="another process"):
        tables.load("nmos", "ss", 27, folder=copied.parent)


def test_a_table_without_a_quantity_fails(copied):
    with np.load(copied, allow_pickle=False) as stored:
        contents = {name: stored[name] for name in stored.files if name != "vdsat"}
    np.savez_compressed(copied, **contents)
    with pytest.raises(tables.TableError, match="no vdsat"):
        tables.load("nmos", "tt", 27, folder=copied.parent)
