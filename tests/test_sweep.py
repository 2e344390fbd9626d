import io
import re

import numpy as np
import pytest

from quiet_sampler import sweep, tables

TINY = sweep.Grid("tiny", {"nmos": (0.45, 1.0, 2.0, 5.0), "pmos": (0.4, 1.0, 2.0, 5.0),
                           "nmos_narrow": (0.45, 0.5, 0.6, 0.8)},
                  (0.0, 0.5, 1.0, 1.5), (0.05, 0.5, 1.0, 1.5), (0.0, 0.5, 1.0, 1.5))


# GRIDS AND DECKS

def test_grids_cover_the_lengths_of_both_devices():
    for grid in sweep.GRIDS.values():
        assert grid.lengths["nmos"][0] <= 0.45 and grid.lengths["pmos"][0] <= 0.40
        assert grid.lengths["nmos"][-1] >= 10 and grid.lengths["pmos"][-1] >= 10
        assert grid.vgs[-1] == grid.vds[-1] == grid.vsb[-1] == 3.3


def test_narrow_kind_has_the_lengths_of_the_reset_switch():
    for grid in sweep.GRIDS.values():
        assert grid.lengths["nmos_narrow"] == (0.45, 0.5, 0.6, 0.8)
    narrow = sweep.KINDS["nmos_narrow"]
    assert (narrow.model, narrow.sign, narrow.finger_width, narrow.fingers) == ("sg13_hv_nmos", 1, 1.0, 2)
    assert narrow.width == 2.0
    assert sweep.KINDS["nmos"].width == sweep.KINDS["pmos"].width == 10.0


def test_points_are_counted_not_timed():
    grid = sweep.GRIDS["ci"]
    assert grid.points("nmos") == 10 * 67 * 39 * 17
    full = sweep.GRIDS["full"]
    assert full.vgs_step < grid.vgs_step and len(full.lengths["pmos"]) > len(grid.lengths["pmos"])
    assert len(sweep.runs()) == 3 * (3 * 3 + 2)


def test_runs_cover_every_kind_at_the_eleven_corners():
    planned = sweep.runs()
    names = [run.name for run in planned]
    assert len(names) == len(set(names)) == 33
    for device in ("nmos", "pmos", "nmos_narrow"):
        corners = {(run.process, run.temp) for run in planned if run.device == device}
        assert corners == {(process, temp) for process in ("tt", "ss", "ff") for temp in (-40, 27, 125)} | {
            ("sf", 27), ("fs", 27)}
    assert {run.device for run in planned} == set(sweep.KINDS) == {"nmos", "pmos", "nmos_narrow"}


def test_skewed_corners_are_swept_at_27_c_only():
    assert {run.temp for run in sweep.runs() if run.process in ("sf", "fs")} == {27}
    with pytest.raises(sweep.SweepError, match="sf is not swept at 125 C"):
        sweep.deck(sweep.Run("nmos", "sf", 125), TINY)
    with pytest.raises(sweep.SweepError, match="fs is not swept at -40 C"):
        sweep.deck(sweep.Run("nmos_narrow", "fs", -40), TINY)


def test_table_names():
    assert sweep.table_name("pmos", "ss", -40) == "pmos_ss_m40"
    assert sweep.table_name("nmos", "ff", 125) == "nmos_ff_125"
    assert sweep.table_name("nmos_narrow", "sf", 27) == "nmos_narrow_sf_27"


@pytest.mark.parametrize("device, model, width, gate, bulk", [
    ("nmos", "sg13_hv_nmos", "10u", "dc vg 0 1.5 0.5", "alter vb = -1.5"),
    ("pmos", "sg13_hv_pmos", "10u", "dc vg 0 -1.5 -0.5", "alter vb = 1.5"),
    ("nmos_narrow", "sg13_hv_nmos", "2u", "dc vg 0 1.5 0.5", "alter vb = -1.5"),
])
def test_deck_sweeps_every_length_with_the_signs_of_its_device(device, model, width, gate, bulk):
    deck = sweep.deck(sweep.Run(device, "ss", -40), TINY)
    assert "set num_threads=1" in deck and ".lib" not in deck
    assert len(re.findall(rf"^X\d+ d g 0 b {model} w={width} l=\S+ ng=2$", deck, re.M)) == 4
    assert deck.count(gate) == 16
    assert bulk in deck


@pytest.mark.parametrize("run, kit, message", [
    (sweep.Run("nmos", "tt", 27), "nokit", "unknown kit 'nokit'"),
    (sweep.Run("nmos", "nocorner", 27), sweep.KIT, "unknown process corner 'nocorner'"),
    (sweep.Run("nmos_narrow", "tt", 27), "nokit", "unknown kit 'nokit'"),
    (sweep.Run("npn", "tt", 27), sweep.KIT, "unknown device"),
])
def test_deck_refuses_what_the_kit_does_not_have(run, kit, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.deck(run, TINY, kit)


def test_unknown_grid_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="unknown grid 'huge'"):
        sweep.build("huge", tmp_path)


# A TINY BUILD WITH NGSPICE

@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny")
    out = io.StringIO()
    planned = [sweep.Run("nmos", "tt", 27), sweep.Run("pmos", "ss", 125)]
    written = sweep.build(TINY, folder, workers=2, planned=planned, out=out)
    raw = sweep.simulate(planned[0], TINY, folder / "kept")
    return folder, written, out.getvalue(), sweep.read_raw(raw), raw


def test_tiny_build_reports_its_progress(tiny):
    folder, written, progress, _, _ = tiny
    assert [path.name for path in written] == ["nmos_tt_27.npz", "pmos_ss_125.npz"]
    assert "2 runs of the tiny grid planned" in progress
    assert re.search(r"^tables: 2/2 runs done", progress, re.M)
    assert not list(folder.glob("runs/*/sweep.raw"))
    deck = (folder / "runs" / "pmos_ss_125" / "run.sp").read_text()
    assert ".lib cornerMOShv.lib mos_ss" in deck and ".temp 125" in deck


@pytest.mark.parametrize("device, process, temp, index", [("nmos", "tt", 27, (2, 1, 3, 2)),
                                                          ("pmos", "ss", 125, (1, 3, 2, 3))])
def test_tiny_table_holds_the_operating_point_at_its_grid_point(tiny, tmp_path, device, process, temp, index):
    folder = tiny[0]
    table = tables.load(device, process, temp, folder=folder)
    length, vsb, vds, vgs = (TINY.lengths[device][index[0]], TINY.vsb[index[1]], TINY.vds[index[2]], TINY.vgs[index[3]])
    direct = sweep.operating_point(sweep.Run(device, process, temp), length, vgs, vds, vsb, tmp_path)
    for name in sweep.QUANTITIES:
        assert float(table.arrays[name][index]) == pytest.approx(direct[name], rel=1e-3, abs=0), name


@pytest.fixture(scope="module")
def narrow(tmp_path_factory):
    folder = tmp_path_factory.mktemp("narrow")
    written = sweep.build(TINY, folder, workers=1, planned=[sweep.Run("nmos_narrow", "sf", 27)], out=io.StringIO())
    return folder, written


def test_narrow_table_is_swept_on_1_um_fingers(narrow):
    folder, written = narrow
    assert [path.name for path in written] == ["nmos_narrow_sf_27.npz"]
    deck = (folder / "runs" / "nmos_narrow_sf_27" / "run.sp").read_text()
    assert ".lib cornerMOShv.lib mos_sf" in deck and ".temp 27" in deck
    assert re.findall(r"^X\d+ d g 0 b (\S+) w=(\S+) l=\S+ ng=(\d+)$", deck, re.M) == [("sg13_hv_nmos", "2u", "2")] * 4
    table = tables.load("nmos_narrow", "sf", 27, folder=folder)
    assert (table.meta["model"], table.meta["width_um"], table.meta["fingers"]) == ("sg13_hv_nmos", 2.0, 2)


def test_narrow_table_holds_the_operating_point_of_a_1_um_finger_device(narrow, tmp_path):
    table = tables.load("nmos_narrow", "sf", 27, folder=narrow[0])
    index = (2, 3, 0, 3)
    direct = sweep.operating_point(sweep.Run("nmos_narrow", "sf", 27), 0.6, 1.5, 0.05, 1.5, tmp_path)
    assert "sg13_hv_nmos w=2u l=0.6u ng=2" in (tmp_path / "run.sp").read_text()
    for name in sweep.QUANTITIES:
        assert float(table.arrays[name][index]) == pytest.approx(direct[name], rel=1e-3, abs=0), name


def test_raw_plots_come_in_the_planned_order(tiny):
    plots = tiny[3]
    assert len(plots) == 16
    names, values = plots[5]
    column = names.index("v(d)")
    assert np.allclose(values[:, column], TINY.vds[1])
    assert "@n.x1.nsg13_hv_nmos[ids]" in names and "@n.x4.nsg13_hv_nmos[lp_cgbov]" in names


def test_plots_out_of_order_fail(tiny):
    with pytest.raises(sweep.SweepError, match="is not at vds"):
        sweep.assemble(tiny[3][::-1], sweep.Run("nmos", "tt", 27), TINY)


def test_a_missing_sweep_fails(tiny):
    with pytest.raises(sweep.SweepError, match="15 sweeps in the output, 16 planned"):
        sweep.assemble(tiny[3][:-1], sweep.Run("nmos", "tt", 27), TINY)


def test_a_missing_vector_fails(tiny):
    names, values = tiny[3][0]
    dropped = [(list(names[:-1]), values[:, :-1])] + tiny[3][1:]
    with pytest.raises(sweep.SweepError, match="saved no"):
        sweep.assemble(dropped, sweep.Run("nmos", "tt", 27), TINY)


def test_truncated_raw_fails(tiny, tmp_path):
    path = tmp_path / "cut.raw"
    data = tiny[4].read_bytes()
    path.write_bytes(data[:len(data) - 100])
    with pytest.raises(sweep.SweepError, match="truncated"):
        sweep.read_raw(path)


def test_garbled_raw_header_fails(tiny, tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(tiny[4].read_bytes().replace(b"No. Points: 4", b"No. Points: x", 1))
    with pytest.raises(sweep.SweepError, match="garbled"):
        sweep.read_raw(path)


def test_empty_or_missing_raw_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(sweep.SweepError, match="no plot"):
        sweep.read_raw(tmp_path / "empty.raw")
    with pytest.raises(sweep.SweepError, match="no output"):
        sweep.read_raw(tmp_path / "absent.raw")


def test_ngspice_error_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "deck", lambda run, grid, kit: "* broken\nX1 d g 0 b nosuchmodel\n.end\n")
    with pytest.raises(sweep.SweepError):
        sweep.simulate(sweep.Run("nmos", "tt", 27), TINY, tmp_path / "broken")


# VALIDATION OF STORED ARRAYS

def good_arrays():
    shape = (4, 4, 4, 4)
    return {name: np.full(shape, 1.0) for name in sweep.QUANTITIES}


def test_good_arrays_pass():
    assert sweep.validate(good_arrays()) is None


@pytest.mark.parametrize("change, message", [
    (lambda arrays: arrays["id_w"].__setitem__((0, 0, 0, 0), np.nan), "id_w is not a number"),
    (lambda arrays: arrays["gds_w"].__setitem__((1, 0, 0, 0), -1.0), "gds_w is not positive"),
    (lambda arrays: arrays["gm_id"].__setitem__((0, 0, 0, 0), np.nan), "undefined where gm_id is defined"),
    (lambda arrays: arrays["ft"].__setitem__((0, 0, 0, 1), -5.0), "ft is not positive where it is defined"),
    (lambda arrays: [arrays[name].fill(np.nan) for name in sweep.GM_DERIVED], "nowhere positive"),
])
def test_bad_arrays_fail(change, message):
    arrays = good_arrays()
    change(arrays)
    assert message in sweep.validate(arrays)


def test_off_points_are_undefined_together():
    arrays = good_arrays()
    for name in sweep.GM_DERIVED:
        arrays[name][0, 0, 0, 0] = np.nan
    assert sweep.validate(arrays) is None
