import shutil

import pytest

from quiet_sampler import sweep, tables


# SKEWED CORNERS

def test_sf_and_fs_tables_exist_at_27_c_only():
    for device in sweep.KINDS:
        for process in ("sf", "fs"):
            assert tables.load(device, process, 27).meta["process"] == process
            for temp in (-40, 125):
                assert not tables.path_of(device, process, temp).exists()
                with pytest.raises(tables.TableError, match=f"no table at {temp} C; the {process} tables are at 27 C"):
                    tables.load(device, process, temp)


# NARROW FINGERS

@pytest.mark.parametrize("point", [(0.6, 1.65, 0.05, 1.65), (0.6, 1.02, 1.23, 0.35)], ids=["triode", "saturation"])
def test_narrow_lookup_against_a_two_finger_1_um_device(loaded, tmp_path, point):
    errors = tables.compare(loaded("nmos_narrow"), point, tmp_path)
    assert "X1 d g 0 b sg13_hv_nmos w=2u l=0.6u ng=2" in (tmp_path / "run.sp").read_text()
    assert not tables.misses(errors), errors


def test_narrow_fingers_carry_more_current_per_width(loaded):
    point = (0.6, 1.0, 1.2)
    narrow, wide = loaded("nmos_narrow").lookup("id_w", *point), loaded("nmos").lookup("id_w", *point)
    print(f"id_w narrow / wide = {narrow / wide:.4f}")
    assert narrow > 1.1 * wide


def test_narrow_table_at_the_reset_switch_length(loaded):
    table = loaded("nmos_narrow", "ss", 125)
    assert (table.meta["width_um"], table.meta["fingers"]) == (2.0, 2)
    length = table.at_length(0.6)
    assert length.lookup("id_w", 1.5, 0.5, 0.3) == pytest.approx(table.lookup("id_w", 0.6, 1.5, 0.5, 0.3), rel=1e-3)


# BROKEN NARROW TABLES

@pytest.fixture
def narrow_copy(tmp_path):
    source = tables.path_of("nmos_narrow", "tt", 27)
    if not source.exists():
        pytest.fail(f"{source}: no table; run `make tables` first")
    return shutil.copy(source, tmp_path / source.name)


def test_a_missing_narrow_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no such table"):
        tables.load("nmos_narrow", "tt", 27, folder=tmp_path)


def test_a_wide_table_under_the_narrow_name_fails(tmp_path):
    shutil.copy(tables.path_of("nmos", "tt", 27), tmp_path / "nmos_narrow_tt_27.npz")
    with pytest.raises(tables.TableError, match="another device and width_um"):
        tables.load("nmos_narrow", "tt", 27, folder=tmp_path)


def test_a_garbled_narrow_table_fails(narrow_copy):
    data = narrow_copy.read_bytes()
    narrow_copy.write_bytes(data[:1000] + bytes(range(256)) * 16 + data[5096:])
    with pytest.raises(tables.TableError, match="garbled or truncated"):
        tables.load("nmos_narrow", "tt", 27, folder=narrow_copy.parent)


def test_an_unknown_kind_fails():
    with pytest.raises(tables.TableError, match="unknown device 'nmos_wide'"):
        tables.load("nmos_wide", "tt", 27)
    with pytest.raises(sweep.SweepError, match="unknown device 'nmos_wide'"):
        sweep.deck(sweep.Run("nmos_wide", "tt", 27), sweep.GRIDS["ci"])
