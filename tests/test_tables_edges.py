import json
import zipfile

import numpy as np
import pytest

from quiet_sampler import sweep, tables

# a length of every kind's grid, for checks at one length
LENGTH = {"nmos": 1.0, "pmos": 1.0, "nmos_narrow": 0.6}


def missed(loaded, folder, device, process, temp, point):
    return tables.misses(tables.compare(loaded(device, process, temp), point, folder))


# EDGES OF THE GRID AGAINST A DIRECT OPERATING POINT

@pytest.mark.parametrize("device, process, temp, point", [
    ("nmos", "tt", 27, (0.47, 1.2, 1.5, 0.0)),
    ("pmos", "tt", 27, (0.42, 0.5, 1.5, 0.0)),
    ("nmos", "tt", 27, (9.0, 0.5, 1.5, 0.0)),
    ("pmos", "ss", 125, (0.41, 2.9, 3.17, 0.0)),
    ("nmos", "tt", 27, (1.0, 3.28, 1.5, 0.0)),
    ("pmos", "tt", 27, (1.0, 2.0, 1.5, 3.25)),
    ("nmos", "tt", 27, (1.0, 1.5, 0.632, 0.0)),
    ("pmos", "tt", 27, (1.0, 1.0, 0.273, 0.0)),
    ("nmos", "tt", 27, (1.0, 0.02, 1.23, 0.0)),
    ("pmos", "tt", 27, (1.0, 0.377, 3.25, 0.0)),
    ("pmos", "tt", 27, (3.0, 0.437, 1.57, 0.8)),
], ids=str)
def test_lookup_holds_near_the_edges(loaded, tmp_path, device, process, temp, point):
    assert not missed(loaded, tmp_path, device, process, temp, point)


@pytest.mark.parametrize("device, process, temp, point", [
    ("nmos", "tt", 27, (1.0, 1.2, 0.02, 0.0)),
    ("pmos", "tt", 27, (1.0, 1.4, 0.07, 0.0)),
    ("nmos", "tt", 27, (1.0, 0.3, 0.03, 0.0)),
    ("pmos", "tt", 27, (1.0, 0.3, 0.13, 0.0)),
    ("nmos", "tt", 27, (0.52, 0.6, 2.5, 0.0)),
    ("nmos", "ss", -40, (0.52, 0.6, 2.5, 0.0)),
    ("nmos", "ff", -40, (0.5, 0.3, 3.23, 0.0)),
    ("pmos", "tt", 27, (0.45, 0.92, 1.0, 3.3)),
], ids=str)
def test_lookup_holds_at_low_vds_and_short_length(loaded, tmp_path, device, process, temp, point):
    assert not missed(loaded, tmp_path, device, process, temp, point)


# DEVICE OFF AND SIGNED VOLTAGES

def test_body_biased_pmos_off_between_grid_points_fails(loaded, tmp_path):
    point = (1.0, 0.5, 2.5, 1.65)
    direct = sweep.operating_point(sweep.Run("pmos", "tt", 27), *point, folder=tmp_path)
    assert np.isnan(direct["gm_id"])
    for name in sweep.GM_DERIVED:
        with pytest.raises(tables.TableError, match="off"):
            loaded("pmos").lookup(name, *point)
    assert loaded("pmos").lookup("id_w", *point) == pytest.approx(direct["id_w"], rel=0.02, abs=0)


def test_signed_pmos_voltages_fail(loaded):
    with pytest.raises(tables.TableError, match="vgs = -1.2 lies outside the grid"):
        loaded("pmos").lookup("gm_id", 1.0, -1.2, 1.0)


def test_ints_and_numpy_scalars_give_the_same_lookup(loaded):
    table = loaded("nmos")
    expected = table.lookup("gm_id", 1.0, 1.0, 1.0, 0.0)
    for kind in (int, np.int64, np.float32, np.float64):
        assert table.lookup("gm_id", kind(1), kind(1), kind(1), kind(0)) == expected
    assert table.vgs_at("gm_id", np.float32(12), 1, 1) == pytest.approx(table.vgs_at("gm_id", 12.0, 1.0, 1.0), abs=1e-6)
    assert tables.load("nmos", "tt", np.int64(27)).temp == tables.load("nmos", "tt", 27.0).temp == 27


# INVERSE LOOKUPS

@pytest.mark.parametrize("device", [
    "nmos", "pmos",
    pytest.param("nmos_narrow", marks=pytest.mark.xfail(strict=True, reason=(
        "at l = 0.6 um the interpolated gm/ID peak lies 0.15% above the top grid sample (29.19 against 29.15 1/V), "
        "so 1.001 times the sample is still reached"))),
])
def test_gm_id_just_below_its_peak(loaded, tmp_path, device):
    table = loaded(device)
    l = LENGTH[device]
    samples = table.curve("gm_id", l, table.axes["vgs"], 1.0)
    peak = np.nanmax(samples)
    vgs = table.vgs_at("gm_id", 0.999 * peak, l, 1.0)
    assert vgs > table.axes["vgs"][np.nanargmax(samples)]
    direct = sweep.operating_point(sweep.Run(device, "tt", 27), l, vgs, 1.0, 0.0, tmp_path)
    assert direct["gm_id"] == pytest.approx(0.999 * peak, rel=0.02)
    with pytest.raises(tables.TableError, match="not reached"):
        table.vgs_at("gm_id", 1.001 * peak, l, 1.0)


@pytest.mark.parametrize("device", sweep.KINDS)
def test_vgs_at_gm_gds_on_the_falling_side(loaded, device):
    table = loaded(device)
    l = LENGTH[device]
    target = 0.5 * np.nanmax(table.curve("gm_gds", l, table.axes["vgs"], 1.0))
    assert table.lookup("gm_gds", l, table.vgs_at("gm_gds", target, l, 1.0), 1.0) == pytest.approx(target, rel=1e-4)


@pytest.mark.parametrize("device", sweep.KINDS)
def test_vgs_at_an_ft_on_the_rising_side(loaded, tmp_path, device):
    table = loaded(device)
    l = LENGTH[device]
    samples = table.curve("ft", l, table.axes["vgs"], 1.0)
    vgs = table.vgs_at("ft", 1e9, l, 1.0)
    assert vgs < table.axes["vgs"][np.nanargmax(samples)]
    direct = sweep.operating_point(sweep.Run(device, "tt", 27), l, vgs, 1.0, 0.0, tmp_path)
    assert direct["ft"] == pytest.approx(1e9, rel=0.05)


# DAMAGED TABLES

def rewrite(path, change):
    with np.load(path, allow_pickle=False) as stored:
        contents = {name: stored[name] for name in stored.files}
    change(contents)
    np.savez_compressed(path, **contents)


def shift_vgs(contents):
    contents["vgs"] = contents["vgs"] + 0.05


def blank_vds(contents):
    contents["vds"] = contents["vds"].copy()
    contents["vds"][5] = np.nan


@pytest.mark.parametrize("change", [shift_vgs, blank_vds], ids=["shifted vgs", "nan in vds"])
def test_a_changed_axis_fails(copied, change):
    rewrite(copied, change)
    with pytest.raises(tables.TableError):
        tables.load("nmos", "tt", 27, folder=copied.parent)


def meta_as_list(path):
    rewrite(path, lambda contents: contents.__setitem__("meta", np.array(json.dumps([sweep.FORMAT]))))


def plain_array(path):
    with open(path, "wb") as file:
        np.save(file, np.zeros(3))


def broken_deflate(path):
    with zipfile.ZipFile(path) as archive:
        offset = archive.getinfo("gm_id.npy").header_offset
    data = bytearray(path.read_bytes())
    # a deflate block header with the reserved block type
    data[offset + 30 + int.from_bytes(data[offset + 26:offset + 28], "little")
         + int.from_bytes(data[offset + 28:offset + 30], "little")] = 0x07
    path.write_bytes(bytes(data))


@pytest.mark.parametrize("damage", [meta_as_list, plain_array, broken_deflate],
                         ids=["meta not an object", "npy under the name", "broken deflate"])
def test_a_garbled_table_fails_with_a_table_error(copied, damage):
    damage(copied)
    with pytest.raises(tables.TableError, match="garbled or truncated"):
        tables.load("nmos", "tt", 27, folder=copied.parent)


def test_target_between_the_top_sample_and_the_interpolated_peak(loaded):
    table = loaded("nmos")
    samples = table.curve("gm_id", 1.0, table.axes["vgs"], 1.0)
    peak = table.curve("gm_id", 1.0, table._peak("gm_id", 1.0, 1.0, 0.0, samples), 1.0)[0]
    assert peak > np.nanmax(samples)
    target = (peak + np.nanmax(samples)) / 2
    assert table.lookup("gm_id", 1.0, table.vgs_at("gm_id", target, 1.0, 1.0), 1.0) == pytest.approx(target, rel=1e-6)
