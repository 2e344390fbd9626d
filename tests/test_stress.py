import math
import struct

import numpy as np
import pytest

from quiet_sampler import simulate, stress
from quiet_sampler.design import ROOT

CASE = ROOT / "tests" / "cases" / "stress_case.spice"
CASE_TOP = "xdut hot cool mid warm edge_in edge_out vhigh plate vin vout vss stress_case"
CASE_PLATES, CASE_SWITCH = "xdut.xcb", "xdut.xsw"
LEVELS = {"cool": 0.14, "mid": 1.7, "warm": 3.32, "edge_in": 3.41, "edge_out": 3.39, "vhigh": 3.0, "plate": 1.0,
          "vin": 1.0, "vout": 1.2}


# NETLIST

def test_flatten_names_nets_as_ngspice_does():
    text = (ROOT / "cells" / "boot_switch.spice").read_text() + (ROOT / "cells" / "sample_hold.spice").read_text()
    text += (ROOT / "cells" / "miller_ota.spice").read_text() + (ROOT / "cells" / "clock_gen.spice").read_text()
    parts = stress.flatten(text, stress.TOP_LINE)
    switch = stress.find(parts, stress.SWITCH)
    assert switch.nets == ("vin", "xdut.xboot.gate", "xdut.cs_bot", "vss")
    assert stress.find(parts, stress.BOOT_CAP).nets == ("xdut.xboot.cbt", "xdut.xboot.cbb")
    assert stress.find(parts, "xdut.xota.xm2").nets == ("xdut.xota.n1", "vcm", "xdut.xota.tail", "xdut.xota.tail")
    assert "0" not in stress.terminal_nets(parts)


def test_a_subcircuit_that_is_not_in_the_netlist_fails():
    with pytest.raises(stress.StressError, match="no subcircuit stress_case"):
        stress.flatten("* empty\n", CASE_TOP)


def test_an_instance_with_too_few_nets_fails():
    text = CASE.read_text().replace("Xsw vin mid vout vss", "Xsw vin mid vout")
    with pytest.raises(stress.StressError, match="four nets"):
        stress.flatten(text, CASE_TOP)


def test_a_port_count_that_differs_fails():
    with pytest.raises(stress.StressError, match="nets for the 11 ports"):
        stress.flatten(CASE.read_text(), CASE_TOP.replace(" vss stress_case", " stress_case"))


def test_a_line_that_cannot_be_read_fails():
    text = CASE.read_text().replace("Xwide", "Rwide warm vss 1k\nXwide")
    with pytest.raises(stress.StressError, match="cannot read"):
        stress.flatten(text, CASE_TOP)


def test_a_missing_device_fails():
    with pytest.raises(stress.StressError, match="no device xdut.xnone"):
        stress.find(stress.flatten(CASE.read_text(), CASE_TOP), "xdut.xnone")


# JUDGEMENT ON WAVEFORMS OF OUR OWN

def _parts():
    return stress.flatten(CASE.read_text(), CASE_TOP)


def _levels(**changes):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    levels = LEVELS | {"hot": 3.0, "vss": 0.0} | changes
    return {net: np.full(time.size, float(value)) if np.isscalar(value) else np.asarray(value, float)
            for net, value in levels.items()}, time


def _judge(runs):
    return stress.judge(runs, _parts(), 3.3, plates=CASE_PLATES, switch=CASE_SWITCH)


def _figures(result):
    return stress.figures(result, switch=CASE_SWITCH)


def test_a_net_0p11_v_past_vdd_is_judged_and_one_0p09_v_past_is_not():
    volts, time = _levels()
    result = _judge([("run", time, volts)])
    assert "xdut.xedge_in" in result.judged
    assert "xdut.xedge_out" not in result.judged
    assert {"xdut.xsw", "xdut.xplate"} <= result.judged
    assert "xdut.xwide" not in result.judged


def test_a_net_0p11_v_below_vss_is_judged():
    volts, time = _levels(edge_out=-0.11, vhigh=0.0)
    assert "xdut.xedge_out" in _judge([("run", time, volts)]).judged


def test_the_judged_figure_and_the_ungated_line_come_apart():
    volts, time = _levels(hot=[3.0, 3.45, 3.0, 3.0])
    found, peaks = _figures(_judge([("run", time, volts)]))
    assert found["terminal_v"] == pytest.approx(3.31)
    assert peaks["terminal_v"].device == "xdut.xhot" and peaks["terminal_v"].pair == "vds"
    assert found["terminal_t_ns"] == pytest.approx(1.0)
    assert found["unjudged_v"] == pytest.approx(3.32)
    assert peaks["unjudged_v"].device == "xdut.xwide"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_larger_of_two_runs_wins_in_either_order(order):
    first, time = _levels(hot=[3.0, 3.45, 3.0, 3.0])
    second, _ = _levels(hot=[3.0, 3.0, 3.5, 3.0])
    runs = [("first", time, first), ("second", time, second)]
    runs = [runs[index] for index in order]
    found, peaks = _figures(_judge(runs))
    assert found["terminal_v"] == pytest.approx(3.36)
    assert peaks["terminal_v"].run == "second" and found["terminal_t_ns"] == pytest.approx(2.0)


@pytest.mark.parametrize("hot, plate, winner, value", [(3.5, -1.5, "xdut.xhot", 3.36),
                                                        (3.45, -1.8, "xdut.xplate", 3.5)])
def test_the_larger_of_two_devices_wins_in_either_order(hot, plate, winner, value):
    # the plate's device has mid (1.7 V) on its gate, so its VGD is 1.7 V less the plate
    volts, time = _levels(hot=[3.0, hot, 3.0, 3.0], plate=[1.0, 1.0, plate, 1.0])
    found, peaks = _figures(_judge([("run", time, volts)]))
    assert peaks["terminal_v"].device == winner
    assert found["terminal_v"] == pytest.approx(value)


def test_bulk_pairs_are_printed_and_not_judged():
    volts, time = _levels(hot=[3.0, 3.45, 3.0, 3.0])
    found, peaks = _figures(_judge([("run", time, volts)]))
    assert found["bulk_v"] == pytest.approx(3.45)
    assert peaks["bulk_v"].pair == "vdb" and peaks["bulk_v"].device == "xdut.xhot"
    assert found["terminal_v"] < found["bulk_v"]
    # the switch's own bulk pair is printed beside: its source on vout at 1.2 V over vss
    assert found["switch_bulk_v"] == pytest.approx(1.7) and peaks["switch_bulk_v"].pair == "vgb"


def test_a_missing_net_fails():
    volts, time = _levels()
    del volts["plate"]
    with pytest.raises(stress.StressError, match="no waveform of net plate"):
        _judge([("run", time, volts)])


def test_no_switch_in_the_netlist_fails():
    volts, time = _levels()
    with pytest.raises(stress.StressError, match="no device xdut.xnone"):
        stress.judge([("run", time, volts)], _parts(), 3.3, plates=CASE_PLATES, switch="xdut.xnone")


def test_the_ota_nets_get_their_least_and_greatest_value():
    volts, time = _levels(mid=[1.7, 1.2, 2.1, 1.7])
    result = _judge([("run", time, volts)])
    result.nets["xdut.xota.n1"] = [-0.02, 1.9]
    found, _ = _figures(result)
    assert (found["ota_n1_min_v"], found["ota_n1_max_v"]) == (-0.02, 1.9)


# RAW FILES

def _raw(path, names, values, points=None, flags="real", cut=0):
    header = ["Title: case", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(values)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in values)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_a_raw_file_of_our_own_reads_back(tmp_path):
    path = _raw(tmp_path / "a.raw", ["time", "v(xdut.gate)", "v(vout)"], [(0.0, 1.0, 2.0), (1e-9, 3.0, 4.0)])
    time, volts = stress.read_raw(path)
    assert list(time) == [0.0, 1e-9]
    assert list(volts["xdut.gate"]) == [1.0, 3.0] and list(volts["vout"]) == [2.0, 4.0]


def test_a_truncated_raw_file_fails(tmp_path):
    path = _raw(tmp_path / "a.raw", ["time", "v(vout)"], [(0.0, 1.0), (1e-9, 3.0)], cut=3)
    with pytest.raises(stress.StressError, match="bytes of data"):
        stress.read_raw(path)


def test_a_raw_file_with_a_wrong_point_count_fails(tmp_path):
    path = _raw(tmp_path / "a.raw", ["time", "v(vout)"], [(0.0, 1.0), (1e-9, 3.0)], points=3)
    with pytest.raises(stress.StressError, match="bytes of data"):
        stress.read_raw(path)


def test_a_garbled_raw_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: case\nNo. Variables: two\nBinary:\n" + b"\0" * 32)
    with pytest.raises(stress.StressError, match="count"):
        stress.read_raw(path)


def test_a_raw_file_without_data_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: case\n")
    with pytest.raises(stress.StressError, match="no binary section"):
        stress.read_raw(path)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(stress.StressError, match="no raw file"):
        stress.read_raw(tmp_path / "none.raw")


def test_a_value_that_is_not_finite_fails(tmp_path):
    path = _raw(tmp_path / "a.raw", ["time", "v(vout)"], [(0.0, 1.0), (1e-9, math.nan)])
    with pytest.raises(stress.StressError, match="not finite"):
        stress.read_raw(path)


def test_an_ac_raw_file_fails(tmp_path):
    path = _raw(tmp_path / "a.raw", ["time", "v(vout)"], [(0.0, 1.0), (1e-9, 2.0)], flags="complex")
    with pytest.raises(stress.StressError, match="complex"):
        stress.read_raw(path)


# THE CASE IN NGSPICE

def _case_deck(header, hot_peak):
    parts = _parts()
    nets = stress.terminal_nets(parts)
    sources = [f"V{net} {net} 0 {value:g}" for net, value in LEVELS.items()]
    return "\n".join([
        "* stress case: one judged device with its drain pulsed above vdd",
        f".include {header}",
        f".include {CASE}",
        *sources,
        "Vvss vss 0 0",
        f"Vhot hot 0 pwl(0 3.0 5n 3.0 6n {hot_peak:g} 7n 3.0)",
        CASE_TOP,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {' '.join(f'v({net})' for net in nets)}",
        "tran 0.1n 10n",
        "write case.raw",
        "let stop_ns = 1e9 * time[length(time) - 1]",
        "print stop_ns",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("peak, past", [(3.451, True), (3.429, False)])
def test_a_judged_device_just_past_3p3_v_and_just_under(tmp_path, peak, past):
    corner = simulate.load()["tt"]
    header = stress.own_header(corner, tmp_path)
    run = stress.transient("case", _case_deck(header, peak), tmp_path, 10e-9)
    found, peaks = _figures(stress.judge([run], _parts(), corner.vdd, plates=CASE_PLATES, switch=CASE_SWITCH))
    assert peaks["terminal_v"].device == "xdut.xhot" and peaks["terminal_v"].pair == "vds"
    assert found["terminal_v"] == pytest.approx(peak - 0.14, abs=1e-6)
    assert found["terminal_t_ns"] == pytest.approx(6.0, abs=0.01)
    assert (found["terminal_v"] > 3.3) is past


def test_a_run_that_stops_short_fails(tmp_path):
    header = stress.own_header(simulate.load()["tt"], tmp_path)
    with pytest.raises(stress.StressError, match="stopped at"):
        stress.transient("case", _case_deck(header, 3.45), tmp_path, 20e-9)


def test_a_deck_with_an_error_fails(tmp_path):
    header = stress.own_header(simulate.load()["tt"], tmp_path)
    text = _case_deck(header, 3.45).replace("Vvss vss 0 0", "Vvss vss 0 nonsense(")
    with pytest.raises(stress.StressError):
        stress.transient("case", text, tmp_path, 10e-9)


# STIMULUS

def test_each_run_wakes_and_ends_in_power_down():
    low, high = stress.STIMULI
    for stimulus in (low, high):
        pd = stimulus.pd()
        assert pd[1] == (stress.WAKE, "vdd") and pd[-1][1] == "vdd"
        assert stimulus.stop == pytest.approx(stimulus.pd_entry + stress.PERIOD)
    # the low run enters power-down in a hold (clk low), the high run in a track (clk high)
    phase = [((stimulus.pd_entry - stress.FIRST_RISE) % stress.PERIOD) / stress.PERIOD for stimulus in (low, high)]
    assert phase[0] == pytest.approx(0.75) and phase[1] == pytest.approx(0.25)


def test_the_low_run_steps_both_ways_and_plays_the_tone():
    low = stress.STIMULI[0]
    times, levels = zip(*low.vin())
    assert levels[0] == stress.LOW and max(levels) == pytest.approx(stress.HIGH)
    held = [np.interp(stress.FIRST_HOLD + index * stress.PERIOD - 1e-9, times, levels) for index in range(7)]
    assert held == pytest.approx([0.85, 0.85, 0.85, 2.45, 2.45, 2.45, 0.85], abs=1e-4)
    sine = [level for at, level in zip(times, levels) if at > low.track_start(7)]
    assert min(sine) == pytest.approx(0.85, abs=0.01) and max(sine) == pytest.approx(2.45, abs=0.01)
    assert np.all(np.abs(np.diff(levels)) <= 1.6 + 1e-9)


def test_the_high_run_holds_the_top_of_the_range():
    times, levels = zip(*stress.STIMULI[1].vin())
    assert set(levels) == {stress.HIGH}


# VOUT FORCED TO THE TOP RAIL

# Without the extra period of track after the release, the clk-low half period after the release edge would be the
# first hold, with vout wherever the OTA left it. The force holds vout at vdd through that half period.
FORCE = (stress.FIRST_RISE + 1.5 * stress.PERIOD + 1e-9, stress.FIRST_RISE + 2 * stress.PERIOD - 5e-9)
FORCED = ["* vout forced to the top rail", "Sforce vout vdd force 0 forcing", ".model forcing sw vt=1.65 vh=0.1 ron=1",
          f"Vforce force 0 pwl(0 0 {FORCE[0] * 1e9:g}n 0 {FORCE[0] * 1e9 + 0.3:g}n 3.3 {FORCE[1] * 1e9:g}n 3.3 "
          f"{FORCE[1] * 1e9 + 0.3:g}n 0)"]


@pytest.fixture(scope="module")
def forced(tmp_path_factory):
    folder = tmp_path_factory.mktemp("forced")
    corner = simulate.load()["tt"]
    header, netlist = stress.own_header(corner, folder), stress.own_netlist(folder)
    parts, runs = stress.run(header, netlist, folder, stimuli=stress.STIMULI[1:], extra=FORCED)
    return parts, runs, stress.judge(runs, parts, corner.vdd)


def test_the_force_takes_vout_to_the_top_rail(forced):
    _, ((_, time, volts),), _ = forced
    inside = (time > FORCE[0] + 5e-9) & (time < FORCE[1])
    assert volts["vout"][inside].min() > 3.25


@pytest.mark.xfail(strict=True, reason="listed miss: when the 1 ohm force lets go, the OTA's output stage, saturated "
                                       "against it, drops vout and vg by 1.6 V within a nanosecond, Cs couples the fall "
                                       "onto cs_bot, and msw sees VGS 3.57 V at tt (runs/stress_wakeup_schematic.md)")
def test_the_input_switch_stays_within_3p2_v_with_vout_forced(forced):
    _, _, result = forced
    peaks = result.devices[stress.SWITCH]
    assert max(peaks[pair].value for pair in stress.PAIRS) <= 3.2


def test_the_first_hold_after_the_force_holds_the_input(forced):
    _, ((_, time, volts),), _ = forced
    end_of_first_hold = stress.FIRST_HOLD + stress.PERIOD / 2 - 2e-9
    assert np.interp(end_of_first_hold, time, volts["vout"]) == pytest.approx(stress.HIGH, abs=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: the force's step of vout to vdd kicks rst through the reset "
                                       "switch's gate, so rst's driver NMOS sees VDS 3.67 V at tt, and msw 3.57 V as the "
                                       "force lets go (runs/stress_wakeup_schematic.md)")
def test_every_judged_device_stays_within_3p3_v_with_vout_forced(forced):
    _, _, result = forced
    found, _ = stress.figures(result)
    assert found["terminal_v"] <= 3.3
