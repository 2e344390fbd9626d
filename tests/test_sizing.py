import math
import pickle
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from quiet_sampler import cli, equations, sized, sizing, spec as specification, tables
from quiet_sampler.design import DEFAULT_DESIGN, ROOT, DesignError, load, style_cell
from quiet_sampler.equations import BOLTZMANN
from quiet_sampler.sizing import SizingError, bootstrap

CASES = Path(__file__).parent / "cases"
DESIGN_NAME = "sample_hold_5msps.toml"


def close(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


def at(design, models, corner):
    model = models[corner]
    ota = sizing.ota_point(design.sizes, model, design.spec)
    return model, ota, sizing.switches(design.sizes, model, design.spec, ota)


def step(design, name):
    return next(item for item in design.steps if item.name == name)


# NOISE

def test_noise_shares_at_ss_hot_bcs_by_hand(design, models):
    model, ota, sw = at(design, models, "ss_hot_bcs")
    assert (model.temp, model.cap) == (125, 0.9)
    kt = BOLTZMANN * (125 + 273.15)
    cs, cc = 0.9 * design.sizes.cs, 0.9 * design.sizes.cc
    assert (sw.cs, ota.cc) == (close(cs, 1e-12), close(cc, 1e-12))
    beta = cs / (cs + sw.c_vg)
    ratio = ota.mirror.gm / ota.pair.gm
    sampled, amplifier, _ = sizing.noise(design.sizes, model, design.spec, ota, sw)
    assert sampled == close(math.sqrt(kt * (cs + sw.c_vg) / cs**2), 1e-3)
    assert amplifier == close(math.sqrt(2 * kt * (2 / 3) * (1 + ratio) * (1 + 1 / beta) / (beta * cc)), 1e-3)
    assert design.figures["ss_hot_bcs"]["noise_sampled_uv"] == close(1e6 * sampled, 1e-9)


def test_noise_step_cs_is_the_root_of_its_share(design, models):
    model, ota, sw = at(design, models, "ss_hot_bcs")
    assert step(design, "noise budget").corner == "ss_hot_bcs"
    found, cs, cc = sizing.noise_step(design.sizes, design.spec, {"ss_hot_bcs": model})
    kt = BOLTZMANN * (125 + 273.15)
    budget = (0.9 * design.spec.row("sampled_noise").max) ** 2
    cs, cc = 0.9 * cs, 0.9 * cc
    beta = cs / (cs + sw.c_vg)
    sampled = kt * (cs + sw.c_vg) / cs**2
    amplifier = 2 * kt * (2 / 3) * (1 + ota.noise_ratio) * (1 + 1 / beta) / (beta * cc)
    assert sampled / budget == pytest.approx(found.chosen["sampled_share"], abs=0.006)
    assert sampled + amplifier == close(budget, 1e-6)
    assert design.sizes.cs == close(found.chosen["cs_pf"] * 1e-12, 0.02)


# SETTLING AND INPUT PAIR

def test_hold_slew_is_the_lesser_of_5_56_and_5_57(design, models):
    sizes, spec = design.sizes, design.spec
    for corner in models:
        _, ota, sw = at(design, models, corner)
        c_hold = spec.load + ota.c2 + sw.c_cs_bot + sw.cs * sw.c_vg / (sw.cs + sw.c_vg)
        falling = sizes.tail / ota.cc
        rising = sizes.second / (ota.cc + c_hold)
        assert design.figures[corner]["slew_v_per_us"] == close(min(rising, falling) / 1e6, 1e-6), corner
    chosen = step(design, "slew and linear settling")
    assert design.figures[chosen.corner]["slew_v_per_us"] >= chosen.chosen["slew_v_per_us"]


def test_pair_gm_at_ss_hot_from_the_slow_lookup(design, models):
    model, ota, _ = at(design, models, "ss_hot")
    gm_id = model.pmos.lookup("gm_id", sizing.L_PAIR, ota.pair.vgs, ota.pair.vds, 0.0)
    # the tail carries what pbias gives its units at their own vds, a few percent off the nominal count
    assert ota.tail.current == close(design.sizes.tail, 0.05)
    assert ota.gm1 == close(gm_id * ota.tail.current / 2, 1e-3)
    assert 6.0 <= gm_id <= 10.0


def test_pair_step_meets_its_gm1_at_its_corner(design, models):
    target = step(design, "slew and linear settling").chosen["gm1_ms"] * 1e-3
    pair = step(design, "input pair")
    _, ota, _ = at(design, models, pair.corner)
    # the width is rounded up to a whole pair of fingers on each side, which only raises gm1
    assert design.sizes.w_pair == sizing.whole(pair.chosen["w_exact_um"], step=2)
    assert design.sizes.w_pair - pair.chosen["w_exact_um"] < 2 * sizing.FINGER
    assert ota.gm1 >= target * 0.99
    assert min(at(design, models, corner)[1].gm1 for corner in models) == close(ota.gm1, 1e-9)


# SWITCHES

def test_reset_pole_ratio_by_hand(design, models):
    spec = design.spec
    for corner in models:
        model, _, sw = at(design, models, corner)
        ron = 1 / (model.narrow.lookup("gds_w", 0.6, spec.vdd - spec.vcm, 0.01, spec.vcm) * design.sizes.w_reset)
        assert sw.r_reset == close(ron, 2e-3), corner
        figures = design.figures[corner]
        pole = 1 / (2 * math.pi * ron * (sw.cs + sw.c_vg))
        assert figures["reset_pole_ratio"] == close(pole / (figures["crossover_track_mhz"] * 1e6), 3e-3), corner
        assert figures["reset_pole_ratio"] >= 4.0 * 0.99, corner
    assert design.figures[step(design, "reset switch").corner]["reset_pole_ratio"] == close(6.0, 0.05)


def test_boost_and_protection_vds_by_hand(design, models):
    vin = design.spec.vin_max
    for corner in models:
        model, _, sw = at(design, models, corner)
        cb = model.cap * design.sizes.cb
        boost = sw.boost[round(vin, 6)]
        assert boost == close(3.1 * cb / (cb + sw.c_gate), 1e-5), corner
        # boot_switch holds the protection device's source at the rail through track
        assert sw.protection_node == 3.1
        vds = sizing.stress(design.sizes, model, design.spec, sw)["protection_vds"]
        assert vds == close(vin + boost - 3.1, 1e-9), corner
        assert vds <= 3.2, corner
    chosen = step(design, "bootstrap capacitor")
    assert chosen.binding.startswith("Cb at 12 boosted gates")
    assert design.figures[chosen.corner]["boost_v"] == pytest.approx(3.1 * 12 / 13, abs=0.002)


def test_switch_hd2_at_ss_hot_by_hand(design, models):
    spec = design.spec
    model, _, sw = at(design, models, "ss_hot")

    def ron(v):
        return 1 / (model.nmos.lookup("gds_w", 0.6, sw.boost[round(v, 6)], 0.01, v) * design.sizes.w_switch)

    span = ron(spec.vin_max) - ron(spec.vin_min)
    hd2 = -20 * math.log10(math.pi * spec.tone * sw.cs * span / 2)
    assert design.figures["ss_hot"]["switch_hd2_db"] == pytest.approx(hd2, abs=0.05)
    chosen = step(design, "input switch")
    assert chosen.corner == "ss_hot"
    # HD2 goes with 1/W; the width is rounded up to whole fingers
    exact = hd2 - 20 * math.log10(design.sizes.w_switch / chosen.chosen["w_exact_um"])
    assert exact == pytest.approx(spec.row("sfdr").min + 10, abs=0.2)
    assert design.sizes.w_switch == sizing.whole(chosen.chosen["w_exact_um"])


def test_gate_rise_is_at_least_two_time_constants_at_every_corner(design, models):
    vcm = design.spec.vcm
    for corner in models:
        model, _, sw = at(design, models, corner)
        vgs = sw.boost[round(vcm, 6)]
        ron = 1 / (model.nmos.lookup("gds_w", 0.6, vgs, 0.01, vcm) * design.sizes.w_switch)
        assert sw.r_switch == close(ron, 2e-3), corner
        assert design.sizes.rise >= 2 * ron * sw.cs, corner


def test_rz_by_hand_and_its_window_at_every_corner(design, models):
    for corner in models:
        model, ota, _ = at(design, models, corner)
        vgs = ota.v_rz_gate - ota.v_n1
        rz = 1 / (model.nmos.lookup("gds_w", sizing.L_RZ, vgs, 0.01, ota.v_n1) * design.sizes.w_rz)
        assert ota.rz == close(rz, 2e-3), corner
        figures = design.figures[corner]
        assert figures["rz_gm2"] == close(rz * ota.gm5, 2e-3), corner
        assert 0.7 <= figures["rz_gm2"] <= 1.4, corner
        assert figures["rz_gate_v"] <= 2.7, corner


def static_by_hand(sizes, figures, ota, spec):
    """ibias and boot_switch's rail sink, and each PMOS source's modelled current, within 6% of its units at 10 uA each."""
    units = {"mb": 2, "m7": sizes.n_tail, "m6": sizes.n_second}
    units |= {"mr3": sizes.n_replica} if sizes.style == "rz" else {"mcp": sizes.n_buffer, "mcr3": 1}
    for name, count in units.items():
        assert ota.devices[name].current == close(count * 10e-6, 0.06), name
    return spec.ibias * (1 + sizing.RAIL_SINK_FINGERS) + sum(ota.devices[name].current for name in units)


def test_static_current_by_hand(design, models):
    for corner, figures in design.figures.items():
        ota = sizing.ota_point(design.sizes, models[corner], design.spec)
        total = static_by_hand(design.sizes, figures, ota, design.spec)
        assert figures["current_static_ua"] == close(1e6 * total, 1e-9), corner


# PEDESTAL

def test_lumped_pedestal_at_the_design_edge(design, models):
    model, ota, sw = at(design, models, "tt")
    alone = sizing.pedestal(design.sizes, model, design.spec, ota, sw, dummy=False)
    textbook = sizing.pedestal_by_hand(design.sizes, model, design.spec, sw)
    assert 0.5 * textbook <= alone <= 2 * textbook
    # the lumped model splits the channel half and half, so a half-width dummy cancels it there
    half = replace(design.sizes, w_dummy=design.sizes.w_reset / 2)
    cancelled = sizing.pedestal(half, model, design.spec, ota, sw)
    assert abs(cancelled) <= alone / 10


def test_pedestal_of_a_30_ps_edge_is_the_full_swing(design, models):
    model, ota, sw = at(design, models, "tt")
    fast = sizing.pedestal(design.sizes, model, design.spec, ota, sw, dummy=False, edge=3e-11)
    assert fast == close(sizing.pedestal_by_hand(design.sizes, model, design.spec, sw, design.spec.vdd), 0.05)


def test_pedestal_of_a_10_fs_edge_is_the_full_swing(design, models):
    model, ota, sw = at(design, models, "tt")
    # the model once capped its step at edge/200 over the whole settling too, and a 10 fs edge never returned;
    # its own evaluation count now bounds it
    fast = sizing.pedestal(design.sizes, model, design.spec, ota, sw, dummy=False, edge=1e-14)
    assert fast == close(sizing.pedestal_by_hand(design.sizes, model, design.spec, sw, design.spec.vdd), 0.05)


def test_the_pedestal_model_stops_at_its_evaluation_count(design, models):
    model, ota, sw = at(design, models, "tt")
    with pytest.raises(SizingError, match="more than 300 evaluations .*edge 1e-14 s"):
        sizing.pedestal(design.sizes, model, design.spec, ota, sw, dummy=False, edge=1e-14, evaluations=300)


# CORNER PICKERS

def test_pickers_do_not_depend_on_the_corner_order(design, models):
    sizes, spec = design.sizes, design.spec
    backwards = dict(reversed(models.items()))
    points = {name: sizing.evaluate(sizes, model, spec, full=False)[0] for name, model in models.items()}
    switch_points = {name: sizing.switch_figures(sizes, model, spec, at(design, models, name)[2])
                     for name, model in models.items()}
    for name, pick in [
        ("reset switch", lambda order: sizing.reset_step(sizes, spec, order, {key: points[key] for key in order})),
        ("flip transmission gate",
         lambda order: sizing.flip_step(sizes, spec, order, {key: points[key] for key in order})),
        ("input switch",
         lambda order: sizing.switch_step(sizes, spec, order, {key: switch_points[key] for key in order})),
        ("bootstrap capacitor", lambda order: sizing.boost_step(sizes, spec, order)),
    ]:
        forward, reverse = pick(models), pick(backwards)
        assert forward[0].corner == reverse[0].corner == step(design, name).corner, name
        assert forward[1:] == reverse[1:], name


# REFUSALS

def test_settling_of_5_ns_is_refused(models):
    with pytest.raises(SizingError, match=r"slew and linear settling \(.*\): at \w+: .*over by \d+(\.\d+)? ns"):
        sizing.size(specification.load(CASES / "spec_settling_5ns.toml"), models)


def test_a_pmos_rz_is_refused(models):
    with pytest.raises(SizingError, match="design review finding 7"):
        sizing.size(specification.load(), models, rz_device="pmos")


def test_missing_tables_ask_for_make_tables(tmp_path):
    with pytest.raises(tables.TableError, match="make tables"):
        sizing.load_models(folder=tmp_path)


def test_a_misspelled_key_is_named():
    with pytest.raises(specification.SpecError, match="unknown key 'vin_mx'"):
        specification.load(CASES / "spec_misspelled_key.toml")


def test_size_command_without_tables_asks_for_make_tables(tmp_path, capsys):
    empty = tmp_path / "tables"
    empty.mkdir()
    # --out keeps the committed design file out of reach if the command ever gets past the tables
    assert cli.main(["size", "--tables", str(empty), "--out", str(tmp_path / DESIGN_NAME)]) == 1
    assert "make tables" in capsys.readouterr().err


# DESIGN FILE

def flatten(value, prefix=""):
    if isinstance(value, dict):
        return {key: item for name, entry in value.items() for key, item in flatten(entry, f"{prefix}{name}.").items()}
    if isinstance(value, list):
        return {key: item for number, entry in enumerate(value)
                for key, item in flatten(entry, f"{prefix}{number}.").items()}
    return {prefix.rstrip("."): value}


def test_the_committed_design_file_matches_the_one_make_test_writes():
    committed = ROOT / "designs" / DESIGN_NAME
    fresh = ROOT / "build" / "designs" / DESIGN_NAME
    assert committed.read_text().startswith("# Generated by `quiet-sampler size`")
    if not fresh.exists():
        pytest.fail(f"{fresh} is missing; run `make test`, which sizes the block into it")
    ours, theirs = (flatten(tomllib.loads(path.read_text())) for path in (committed, fresh))
    assert sorted(ours) == sorted(theirs)
    for key, value in ours.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            # the cancelled pedestal is a small difference of large charges, so it gets an absolute floor of 1e-3
            # in the file's units (mV, uV, ns)
            assert math.isclose(value, theirs[key], rel_tol=1e-3, abs_tol=1e-3), key
        else:
            assert value == theirs[key], key


# CURRENT-BUFFER STYLE

@pytest.mark.xfail(strict=True, reason="listed miss: the current-buffer style draws 994.6 uA at ff_cold_wcs against the "
                   "800 uA active_current row, with each source at its modelled current (about 10.4 uA a unit); its "
                   "sizes are kept for the compensation study, and the Rz style is the block's own")
def test_the_current_buffer_style_sizes_the_default_specification():
    # the sizing that make test writes holds both styles, so this reads it rather than sizing again
    fresh = ROOT / "build" / "designs" / DESIGN_NAME
    if not fresh.exists():
        pytest.fail(f"{fresh} is missing; run `make test`, which sizes the block into it")
    buffer = tomllib.loads(fresh.read_text())["style"]["buffer"]
    assert "refused" not in buffer
    pair = next(item for item in buffer["step"] if item["name"] == "input pair")
    assert pair["gm_id"] <= sizing.PAIR_GM_ID[1]
    assert buffer["sizes"]["n_buffer"] >= 1


BUFFER_DEVICES = {  # type, drain, gate, source, body
    "mcb": ("nmos", "n1", "vcb", "na", "vss"),
    "mcs": ("nmos", "na", "ibias", "vss", "vss"),
    "mcp": ("pmos", "n1", "pbias", "vdd", "vdd"),
    "mcr3": ("pmos", "vcb", "pbias", "vdd", "vdd"),
    "mcr2": ("nmos", "vcb", "vcb", "ncb", "vss"),
    "mcr1": ("nmos", "ncb", "vcb", "vss", "vss"),
}


def test_the_buffer_cell_draws_the_devices_the_engine_models(models):
    sizes = sized.read_sizes(DEFAULT_DESIGN, "buffer")
    cell = sized.cell(sizes)
    nets = {mos.name: (mos.type, mos.d, mos.g, mos.s, mos.b) for mos in cell.mos}
    assert {name: nets[name] for name in BUFFER_DEVICES} == BUFFER_DEVICES
    assert not set(nets) & {"mz", "mr1", "mr2", "mr3"}
    assert [(cap.name, cap.plus, cap.minus) for cap in cell.caps] == [("cc", "na", "out"), ("ccb", "vcb", "vss")]
    assert cell.ports == load()["miller_ota"].ports

    buffer, sink, replica, bottom = (cell.device(name) for name in ("mcb", "mcs", "mcr2", "mcr1"))
    # the buffer is n_buffer copies of its replica diode, which sets the density that puts na on ncb
    assert (buffer.w, buffer.l) == (replica.w, replica.l) == (sizing.FINGER, sizes.l_mirror)
    assert buffer.fingers == sizes.n_buffer * replica.fingers
    # the sink is n_buffer copies of the ibias diode's finger, so it carries n_buffer units
    assert sink.fingers == sizes.n_buffer
    assert (sink.w, sink.l) == (cell.device("mbn1").w, cell.device("mbn1").l)
    source, unit = cell.device("mcp"), cell.device("mcr3")
    assert (unit.w, unit.l, unit.fingers) == (sizing.UNIT_W, sizing.L_SOURCE, 1)
    assert (source.l, source.total_w) == (sizes.l_buffer_source, sizes.w_buffer_source)
    assert bottom.w == sizing.FINGER and bottom.fingers == 1
    assert bottom.l in list(models["tt"].nmos.axes["l"])

    # the committed cell is the one the engine models
    assert style_cell(DEFAULT_DESIGN, "buffer").mos == cell.mos


def test_buffer_static_current_by_hand(models):
    sizes = sized.read_sizes(DEFAULT_DESIGN, "buffer")
    spec = specification.load()
    predictions = tomllib.loads(DEFAULT_DESIGN.read_text())["style"]["buffer"]["prediction"]
    for corner, figures in predictions.items():
        ota = sizing.ota_point(sizes, models[corner], spec)
        assert figures["current_static_ua"] == close(1e6 * static_by_hand(sizes, figures, ota, spec), 1e-3), corner


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: with clock_gen's 7.06 ns gap the buffer style's sizing leaves 0.094 V of headroom at ff_hot, under "
    "the 0.1 V it aims at; the buffer style is refused for active_current and is not the block's"))
def test_the_buffer_sits_on_its_replica_with_headroom_at_every_corner():
    predictions = tomllib.loads(DEFAULT_DESIGN.read_text())["style"]["buffer"]["prediction"]
    for corner, figures in predictions.items():
        # the buffer runs at its replica's density, less the sink's few percent of mirror error
        assert figures["na_v"] == pytest.approx(figures["ncb_v"], abs=0.01), corner
        assert figures["buffer_headroom_v"] >= 0.1, corner


# A STYLE REFUSED AT THE FINAL CHECK

def test_a_check_refusal_crosses_a_process_pool_with_its_result():
    error = pickle.loads(pickle.dumps(sizing.Missed("buffer style: current_ua: 801", {"n_buffer": 36})))
    assert isinstance(error, sizing.Missed)
    assert (str(error), error.result) == ("buffer style: current_ua: 801", {"n_buffer": 36})


def with_active_current(folder, limit):
    text = specification.DEFAULT_SPEC.read_text()
    assert text.count('max = "800 uA"') == 1
    path = folder / "spec.toml"
    path.write_text(text.replace('max = "800 uA"', f'max = "{limit}"'))
    return path


def block(text, header):
    start = text.index(header)
    return text[start:text.index("\n\n", start)]


def test_a_style_short_at_the_check_is_written_with_its_refusal():
    # the default specification: the buffer style sizes at every step and misses the active_current row at the check
    short_of_current = DEFAULT_DESIGN
    text = short_of_current.read_text()
    data = tomllib.loads(text)
    assert data["sizing"]["style"] == "rz"
    assert "refused" not in data["style"]["rz"]
    buffer = data["style"]["buffer"]
    assert re.fullmatch(r"buffer style: current_ua: \d+(\.\d+)? at \w+ against a limit of 800 \(active_current row\); "
                        r"misses by \d+(\.\d+)?", buffer["refused"])
    assert buffer["passes"] >= 1 and buffer["sizes"]["n_buffer"] >= 1
    assert {step["name"] for step in buffer["step"]} >= {"current buffer", "second pole", "pedestal dummy"}
    assert list(buffer["prediction"]) == data["sizing"]["corners"]
    assert list(buffer["ngspice"]) == ["tt", "ss_hot", "ff_cold", "ff_hot"]
    assert all(set(found) == {"gain_db"} for found in buffer["ngspice"].values())

    # its cell in the format of the block's own, which stays the Rz style's
    nets = {mos.name: (mos.type, mos.d, mos.g, mos.s, mos.b) for mos in style_cell(short_of_current, "buffer").mos}
    assert {name: nets[name] for name in BUFFER_DEVICES} == BUFFER_DEVICES
    assert load(short_of_current)["miller_ota"] == load()["miller_ota"] == style_cell(short_of_current, "rz")

    def shapes(lines):
        return {re.sub(r"= -?[\d.e+-]+", "= 0", re.sub(r'"[^"]*"', '""', line)) for line in lines.splitlines()[1:]}

    assert shapes(block(text, "[style.buffer.cell]")) == shapes(text[text.index("[cells.miller_ota]"):])


def test_a_style_refused_by_a_step_keeps_its_refusal_alone(design, tmp_path):
    why = "buffer style: current buffer (buffer gm 4 times the Cc admittance): no ncb at ss_hot"
    out = sized.write({"rz": design}, specification.DEFAULT_SPEC, tmp_path / DESIGN_NAME, tables.DEFAULT,
                      {"buffer": why})
    assert tomllib.loads(out.read_text())["style"]["buffer"] == {"name": sized.STYLE_NAMES["buffer"], "refused": why}
    with pytest.raises(DesignError, match="has no cell; it was refused"):
        style_cell(out, "buffer")
    assert style_cell(out, "rz") == sized.cell(design.sizes)


def test_the_block_style_short_at_the_check_stops_the_command(tmp_path, capsys):
    # the Rz style draws 598.9 uA at its worst corner
    out = tmp_path / DESIGN_NAME
    spec = with_active_current(tmp_path, "590 uA")
    assert cli.main(["size", "--spec", str(spec), "--style", "rz", "--out", str(out)]) == 1
    assert re.search(r"^quiet-sampler: rz style: current_ua: .* against a limit of 590", capsys.readouterr().err,
                     re.MULTILINE)
    assert not out.exists()


# THE FINAL CHECK

def nudged(design, corner, figure, value):
    figures = {name: dict(values) for name, values in design.figures.items()}
    figures[corner][figure] = value
    return replace(design, figures=figures)


def test_the_check_passes_the_design_as_sized(design):
    sizing.check(design)


@pytest.mark.parametrize("figure, value", [("pm_track_deg", 62.99), ("settling_ns", 60.01), ("rz_gm2", 1.401),
                                           ("rz_gm2", 0.699), ("pedestal_mv", -3.001), ("stress_v", 3.201)])
def test_the_check_refuses_a_figure_just_past_its_limit(design, figure, value):
    with pytest.raises(sizing.SizingError, match=f"{figure}: .* at ss_hot"):
        sizing.check(nudged(design, "ss_hot", figure, value))


def test_the_check_names_the_worse_of_two_misses_in_either_order(design):
    first = nudged(nudged(design, "tt", "pm_hold_deg", 62.0), "ff_cold", "pm_hold_deg", 61.0)
    second = nudged(nudged(design, "tt", "pm_hold_deg", 61.0), "ff_cold", "pm_hold_deg", 62.0)
    with pytest.raises(sizing.SizingError, match="at ff_cold"):
        sizing.check(first)
    with pytest.raises(sizing.SizingError, match="at tt"):
        sizing.check(second)


def test_the_check_refuses_a_missing_figure(design):
    figures = {name: dict(values) for name, values in design.figures.items()}
    del figures["ss_hot"]["noise_uv"]
    with pytest.raises(sizing.SizingError, match="noise_uv: no prediction at ss_hot"):
        sizing.check(replace(design, figures=figures))


# PREDICTIONS AGAINST HAND CALCULATIONS

def test_gbw_against_gm1_over_cc(design, models):
    model, ota, sw = at(design, models, "tt")
    hand = ota.gm1 / (2 * math.pi * ota.cc) / 1e6
    print(f"gbw_mhz = {design.figures['tt']['gbw_mhz']:.2f} (gm1/(2 pi Cc) = {hand:.2f})")
    assert design.figures["tt"]["gbw_mhz"] == close(hand, 0.15)


def test_settling_against_the_two_pole_loop(design, models):
    model, ota, sw = at(design, models, "tt")
    figures = design.figures["tt"]
    wc = 2 * math.pi * figures["crossover_hold_mhz"] * 1e6
    p2 = equations.p2_for_margin(wu_rad_s=wc, margin_deg=figures["pm_hold_deg"]).p2_rad_s
    step = design.spec.swing / 2
    slew, linear = equations.settling(step, figures["slew_v_per_us"] * 1e6, 1e-3 * design.spec.swing / step,
                                      wu_rad_s=wc, p2_rad_s=p2)
    hand = 1e9 * (sizing.CLOCK_GAP + slew + linear)
    print(f"settling_ns = {figures['settling_ns']:.2f} (two-pole loop {hand:.2f})")
    assert figures["settling_ns"] == close(hand, 0.25)


def test_a_slow_gate_rise_leaves_the_switch_at_its_boost(design, models):
    model, ota, sw = at(design, models, "ss_hot")
    top = design.spec.vin_max
    slow = sizing.track_start(design.sizes, model, design.spec, sw, 0.0, top, 100e-9)
    assert slow == pytest.approx(sw.boost[round(top, 6)], abs=0.02)


def test_a_fast_gate_rise_overstresses_the_switch(design, models):
    model, ota, sw = at(design, models, "ss_hot")
    top = design.spec.vin_max
    fast = sizing.track_start(design.sizes, model, design.spec, sw, 0.0, top, 0.05e-9)
    assert fast > sizing.STRESS_TARGET


# END OF TRACK

def bottom_currents(model, vin, boost, bottom, width):
    down = model.device("nmos", sizing.PULL_DOWN[1]).lookup("id_w", sizing.CHARGE_RAIL, bottom, 0.0) * width
    through = model.device("nmos", sizing.BOTTOM_L).lookup("id_w", boost, vin - bottom, bottom) * sizing.BOTTOM_W
    return down, through


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_the_bottom_plate_stops_where_the_pull_down_carries_mbot_s_current(design, models, corner):
    model, _, sw = at(design, models, corner)
    vin = design.spec.vin_max
    boost = sw.boost[round(vin, 6)]
    bottom = bootstrap.bottom_plate(model, vin, boost)
    down, through = bottom_currents(model, vin, boost, bottom, sizing.PULL_DOWN[0])
    assert 0.01 < bottom < vin / 2
    assert down == close(through, 1e-3)
    assert design.figures[corner]["discharge_gate_v"] == pytest.approx(bottom + boost, abs=1e-3)


@pytest.mark.parametrize("scale, refused", [(0.98, True), (1.02, False)])
def test_a_pull_down_that_cannot_carry_mbot_s_current_is_refused(design, models, monkeypatch, scale, refused):
    model, _, sw = at(design, models, "ss_hot")
    vin = design.spec.vin_max
    boost = sw.boost[round(vin, 6)]
    # the width at which the pull-down just carries mbot's current with the bottom plate 10 mV below vin
    down, through = bottom_currents(model, vin, boost, vin - 0.01, 1.0)
    monkeypatch.setattr(bootstrap, "PULL_DOWN", (scale * through / down, sizing.PULL_DOWN[1]))
    if refused:
        with pytest.raises(SizingError, match="does not win against mbot"):
            bootstrap.bottom_plate(model, vin, boost)
    else:
        assert bootstrap.bottom_plate(model, vin, boost) > vin / 2
