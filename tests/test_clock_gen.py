import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from quiet_sampler import clock_gen, netlist, simulate

CORNERS = ("tt", "ss_hot", "ff_cold")
FALL = 700   # ns, the falling clk edge of the measured cycle
PD_LOW = (50, 950)   # ns, pd falls at the first time and rises again at the second
STOP = 1300   # ns

LOADS = """* LOADS
Vmid mid 0 1.65
Vrail rail 0 3.1
Xrst_load mid rst mid vss sg13_hv_nmos w=14u l=0.6u ng=14
Xrst_b_load mid rst_b mid vss sg13_hv_nmos w=6u l=0.6u ng=6
Xtrk_n mid trk mid vss sg13_hv_nmos w=2u l=0.6u ng=1
Xtrk_p rail trk rail rail sg13_hv_pmos w=5u l=0.5u ng=1
Xtrk_b_n1 mid trk_b mid vss sg13_hv_nmos w=5u l=0.6u ng=1
Xtrk_b_n2 mid trk_b mid vss sg13_hv_nmos w=5u l=0.6u ng=1
Xtrk_b_p rail trk_b rail rail sg13_hv_pmos w=1u l=0.5u ng=1
Xhld_load mid hld mid vss sg13_hv_nmos w=5u l=0.6u ng=1
Xhld_b_load mid hld_b mid vdd sg13_hv_pmos w=10u l=0.5u ng=2
"""

GAPS = ("g1_ns", "g2_ns", "g3_rst_ns", "g3_trk_ns")
EDGES = tuple(f"{net}_{edge}_ns" for net in ("rst", "rst_b", "hld", "hld_b") for edge in ("fall", "rise"))
FIGURES = ("release_ns", "waiting_ns", "wait_rst_v", "wait_rst_b_v", "first_hold_ns", "hold_early_v", "track_kept_v",
           *GAPS, "stage_ns",
           "rst_skew_fall_ns", "rst_skew_rise_ns", *EDGES, "rst_hld_v", "trk_hld_v",
           "pd_on_start_v", "pd_on_end_v", "pd_off_start_v", "pd_off_end_v", "idle_on_v", "idle_off_v",
           "static_track_na", "static_hold_na", "rail_excess_mv", "rail_excess_all_mv")


def _crossing(name, net, edge, after):
    return f"meas tran {name} when v({net})=1.65 {edge}=1 td={after}n"


def _lesser(a, b):
    return f"(({a}) + ({b}) - abs(({a}) - ({b}))) / 2"


def _greater(a, b):
    return f"(({a}) + ({b}) + abs(({a}) - ({b}))) / 2"


def _excess(nets, name, start, stop):
    """The furthest that any net of the cell goes beyond vss or vdd between start and stop, in mV."""
    lines = [f"let {name} = 0"]
    for net in nets:
        probe = f"v({net})" if net in clock_gen.PORTS else f"v(xclock.{net})"
        lines += [f"meas tran top max {probe} from={start}n to={stop}n",
                  f"meas tran bottom min {probe} from={start}n to={stop}n",
                  f"let {name} = {_greater(name, _greater('top - 3.3', '-bottom'))}"]
    return lines + [f"let {name} = 1e3 * {name}"]


def deck(stages=clock_gen.DELAY_STAGES):
    cell = clock_gen.cell(stages)
    rise = FALL + 100
    nets = sorted({net for mos in cell.mos for net in (mos.d, mos.g, mos.s, mos.b)} - {"vdd", "vss"})
    edges = []
    for net, falls_at, rises_at in (("rst", FALL, rise), ("rst_b", rise, FALL), ("hld", rise, FALL),
                                    ("hld_b", FALL, rise)):
        edges += [f"meas tran {net}_fall trig v({net}) val=2.97 fall=1 td={falls_at}n "
                  f"targ v({net}) val=0.33 fall=1 td={falls_at}n",
                  f"meas tran {net}_rise trig v({net}) val=0.33 rise=1 td={rises_at}n "
                  f"targ v({net}) val=2.97 rise=1 td={rises_at}n",
                  f"let {net}_fall_ns = 1e9 * {net}_fall",
                  f"let {net}_rise_ns = 1e9 * {net}_rise"]
    lines = [
        "* clock_gen: phases, edges and pd synchroniser with the S/H switch gates as loads",
        netlist.subcircuit(cell, "quiet_sampler.clock_gen"),
        "* SUPPLIES AND CLOCKS",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vclk clk 0 pulse(0 {vdd} 0 0.3n 0.3n 99.7n 200n)",
        f"Vpd pd 0 pwl(0 {{vdd}} {PD_LOW[0]}n {{vdd}} {PD_LOW[0] + 0.3}n 0 {PD_LOW[1]}n 0 {PD_LOW[1] + 0.3}n {{vdd}})",
        f"Xclock {' '.join(cell.ports)} {cell.name}",
        LOADS,
        # Newton's first pass from zero volts runs into NaN in the PSP model at -40 C on some netlists, and every
        # later method then starts from the NaN, so the operating point begins with gmin stepping. The tight
        # truncation limit refines the step on every edge, where a 200 ps ceiling alone stretches the edge times.
        ".options noopiter trtol=1",
        ".control",
        "set num_threads=1",
        f"tran 10p {STOP}n 0 200p",

        # RELEASE AND FIRST HOLD
        _crossing("release", "trk", "rise", PD_LOW[0]),
        _crossing("waiting", "rst", "rise", PD_LOW[0]),
        _crossing("first_hold", "hld", "rise", 0),
        "meas tran hold_early_v max v(hld) from=0 to=499n",
        f"let kept = {_lesser('v(rst)', 'v(trk)')}",
        "meas tran track_kept_v min kept from=250n to=350n",
        "let release_ns = 1e9 * release",
        "let waiting_ns = 1e9 * waiting",
        "let first_hold_ns = 1e9 * first_hold",

        # GAPS
        _crossing("rst_down", "rst", "fall", FALL),
        _crossing("trk_down", "trk", "fall", FALL),
        _crossing("hld_up", "hld", "rise", FALL),
        _crossing("hld_down", "hld", "fall", rise),
        _crossing("rst_up", "rst", "rise", rise),
        _crossing("trk_up", "trk", "rise", rise),
        _crossing("rst_b_up", "rst_b", "rise", FALL),
        _crossing("rst_b_down", "rst_b", "fall", rise),
        _crossing("line_down", f"xclock.line{stages}", "fall", FALL),
        "let g1_ns = 1e9 * (trk_down - rst_down)",
        "let g2_ns = 1e9 * (hld_up - trk_down)",
        "let g3_rst_ns = 1e9 * (rst_up - hld_down)",
        "let g3_trk_ns = 1e9 * (trk_up - hld_down)",
        f"let stage_ns = 1e9 * (line_down - trk_down) / {stages}",
        "let rst_skew_fall_ns = 1e9 * (rst_b_up - rst_down)",
        "let rst_skew_rise_ns = 1e9 * (rst_b_down - rst_up)",

        # EDGES
        *edges,

        # OVERLAP
        f"let rst_hld = {_lesser('v(rst)', 'v(hld)')}",
        f"let trk_hld = {_lesser('v(trk)', 'v(hld)')}",
        "meas tran rst_hld_v max rst_hld",
        "meas tran trk_hld_v max trk_hld",

        # PD HIGH
        f"let on = {_greater(_greater('v(rst)', 'v(trk)'), 'v(hld)')}",
        f"let off = {_lesser(_lesser('v(rst_b)', 'v(trk_b)'), 'v(hld_b)')}",
        f"let idle_on = {_greater('v(trk)', 'v(hld)')}",
        f"let idle_off = {_lesser('v(trk_b)', 'v(hld_b)')}",
        f"meas tran pd_on_start_v max on from=0 to={PD_LOW[0] - 5}n",
        f"meas tran pd_on_end_v max on from={PD_LOW[1] + 10}n to={STOP}n",
        f"meas tran pd_off_start_v min off from=0 to={PD_LOW[0] - 5}n",
        f"meas tran pd_off_end_v min off from={PD_LOW[1] + 10}n to={STOP}n",
        f"meas tran idle_on_v max idle_on from={PD_LOW[0] + 1}n to=199n",
        f"meas tran idle_off_v min idle_off from={PD_LOW[0] + 1}n to=199n",
        f"meas tran wait_rst_v min v(rst) from={PD_LOW[0] + 5}n to=350n",
        f"meas tran wait_rst_b_v max v(rst_b) from={PD_LOW[0] + 5}n to=350n",

        # STATIC CURRENT AND RAILS
        f"meas tran supply_hold avg i(Vdd) from={FALL + 50}n to={FALL + 95}n",
        f"meas tran supply_track avg i(Vdd) from={rise + 50}n to={rise + 95}n",
        "let static_hold_na = -1e9 * supply_hold",
        "let static_track_na = -1e9 * supply_track",
        *_excess(nets, "rail_excess_mv", 450, PD_LOW[1] - 5),
        *_excess(nets, "rail_excess_all_mv", 0, STOP),

        *[f"print {' '.join(FIGURES[index:index + 8])}" for index in range(0, len(FIGURES), 8)],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    corners = simulate.load()
    text = deck()

    def run(name):
        return simulate.run(text, corners[name], tmp_path_factory.mktemp(name), expect=FIGURES)

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        found = dict(zip(CORNERS, pool.map(run, CORNERS)))
    print("\n" + f"{'':20s}" + "".join(f"{corner:>12s}" for corner in CORNERS))
    for name in FIGURES:
        print(f"{name:20s}" + "".join(f"{found[corner][name]:>12.4g}" for corner in CORNERS))
    return found


# THE CELL

def test_ports_state_nets_and_devices():
    cell = clock_gen.cell()
    nets = {net for mos in cell.mos for net in (mos.d, mos.g, mos.s, mos.b)}
    assert cell.name == "clock_gen" and cell.ports == clock_gen.PORTS
    assert set(clock_gen.PORTS) <= nets and set(clock_gen.STATE_NETS) <= nets
    assert len({mos.name for mos in cell.mos + cell.caps}) == len(cell.mos) + len(cell.caps)
    for mos in cell.mos:
        assert mos.l >= {"nmos": 0.6, "pmos": 0.5}[mos.type], mos.name


def test_each_delay_stage_adds_the_same_devices():
    shorter, longer = clock_gen.cell(3), clock_gen.cell(4)

    def sizes(stage):
        return [(mos.type, mos.w, mos.l, mos.fingers) for mos in longer.mos if mos.name.startswith(f"delay{stage}_")]

    assert sizes(4) == sizes(3) == sizes(1)
    assert len(longer.mos) - len(shorter.mos) == len(sizes(4))


@pytest.mark.parametrize("stages", [0, 2.5, True])
def test_delay_stages_must_be_a_whole_number(stages):
    with pytest.raises(ValueError):
        clock_gen.cell(stages)


# PHASES

@pytest.mark.parametrize("corner", CORNERS)
def test_gaps(measured, corner):
    found = measured[corner]
    assert 0.7 <= found["g1_ns"] <= 2.0
    assert 4.0 <= found["g2_ns"] <= 8.0
    assert 0.7 <= found["g3_rst_ns"] <= 2.0
    assert 0.7 <= found["g3_trk_ns"] <= 2.0


def test_the_gap_before_the_flip_gate_covers_the_engine_s_discharge_time(measured, design):
    # boot_switch's gate must be discharged, and its switch off, before the flip gate closes (design review finding 23)
    shortest = min(measured[corner]["g2_ns"] for corner in CORNERS)
    slowest = max(figures["discharge_ns"] for figures in design.figures.values())
    print(f"g2_least_ns = {shortest:.4g}\ndischarge_engine_most_ns = {slowest:.4g}")
    assert shortest >= slowest


@pytest.mark.parametrize("corner", CORNERS)
def test_edges_and_rst_b_against_rst(measured, corner):
    found = measured[corner]
    assert max(found[name] for name in EDGES) <= 0.5
    assert abs(found["rst_skew_fall_ns"]) <= 0.15
    assert abs(found["rst_skew_rise_ns"]) <= 0.15


@pytest.mark.parametrize("corner", CORNERS)
def test_hld_never_overlaps_rst_or_trk(measured, corner):
    assert measured[corner]["rst_hld_v"] < 0.3
    assert measured[corner]["trk_hld_v"] < 0.3


# PD SYNCHRONISER

@pytest.mark.parametrize("corner", CORNERS)
def test_track_from_the_release_edge_and_the_first_hold_a_period_and_a_half_later(measured, corner):
    found = measured[corner]
    assert 200 < found["release_ns"] < 205
    assert found["track_kept_v"] > 3.2
    assert found["hold_early_v"] < 0.3
    assert 500 < found["first_hold_ns"] < 520


@pytest.mark.parametrize("corner", CORNERS)
def test_outputs_held_off_while_pd_is_high_and_until_the_release_edge(measured, corner):
    found = measured[corner]
    assert max(found["pd_on_start_v"], found["pd_on_end_v"], found["idle_on_v"]) < 0.05
    assert min(found["pd_off_start_v"], found["pd_off_end_v"], found["idle_off_v"]) > 3.25


@pytest.mark.parametrize("corner", CORNERS)
def test_rst_closes_when_pd_falls_and_stays_closed_through_the_release(measured, corner):
    found = measured[corner]
    assert PD_LOW[0] < found["waiting_ns"] < PD_LOW[0] + 3
    assert found["wait_rst_v"] > 3.25 and found["wait_rst_b_v"] < 0.05
    assert found["track_kept_v"] > 3.2


@pytest.mark.parametrize("corner", CORNERS)
def test_static_current_is_leakage(measured, corner):
    assert max(measured[corner]["static_track_na"], measured[corner]["static_hold_na"]) < 100


@pytest.mark.parametrize("corner", CORNERS)
def test_no_net_leaves_the_rails_by_more_than_0p1_v(measured, corner):
    assert measured[corner]["rail_excess_all_mv"] < 100


# BROKEN OUTPUT

def test_a_deck_that_prints_no_figure_fails(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\necho 'g1_ns = 1.0e+00'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(simulate.SimulationError, match="printed no"):
        simulate.run(deck(), simulate.load()["tt"], tmp_path / "run", expect=FIGURES)
