import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from quiet_sampler import design, simulate, wakeup
from quiet_sampler.hold_step import BAND, FIRST_RISE, PERIOD
from quiet_sampler.wakeup import CI_PHASES, LONG_PHASES, READ, WakeupError

ROOT = design.ROOT
VCM = 1.65
SETTLED = 2.4505
STEP = 0.5e-9


def release(t0):
    return wakeup.rising_edges(t0, t0 + PERIOD)[0]


def waveform(t0, errors=None, first_good=None, stop=None, pd_fall=None):
    """The columns of one phase's file: vcm until the first hold, then each hold's value and vcm in every track.

    errors maps the index of a hold (0 is the first after the release) to its error from SETTLED in V; holds before
    first_good (an index) sit at vcm.
    """
    stop = wakeup.stop(t0) if stop is None else stop
    pd_fall = t0 if pd_fall is None else pd_fall
    time = np.arange(0.0, stop + STEP / 2, STEP)
    vout = np.full_like(time, VCM)
    first_end = release(t0) + 2 * PERIOD
    for index, end in enumerate(wakeup.rising_edges(first_end - PERIOD / 2, stop)):
        if first_good is not None and index < first_good:
            continue
        inside = (time >= end - PERIOD / 2) & (time < end)
        vout[inside] = SETTLED + (errors or {}).get(index, 0.0)
    pd = np.where(time < pd_fall, 3.3, 0.0)
    ibias = np.where(time < t0, 0.0, 0.88)
    pbias = np.where(time < t0, 3.3, 2.11)
    return {"time": time, "v(vout)": vout, "v(pd)": pd, "v(ibias)": ibias, "v(xdut.xota.pbias)": pbias}


def write(path, columns):
    np.savetxt(path, np.column_stack([columns[name] for name in wakeup.COLUMNS]), header=" ".join(wakeup.COLUMNS),
               comments="")


def woken(t0, **options):
    columns = waveform(t0, **options)
    return wakeup.wakeup(columns["time"], columns["v(vout)"], t0)


# KNOWN ANSWERS

@pytest.mark.parametrize("t0, expected", [(99e-9, 401e-9), (101e-9, 599e-9), (199e-9, 501e-9), (201e-9, 499e-9)])
def test_a_clean_wakeup_ends_with_the_first_hold_after_the_release(t0, expected):
    time, settled = woken(t0)
    assert time == pytest.approx(expected, abs=1e-12)
    assert settled == pytest.approx(SETTLED)


def test_held_values_that_halve_each_period_enter_the_band_with_the_fourth_hold():
    # 10, 5, 2.5 and 1.25 mV: the fourth hold, at 1300 ns, is the first within 1.6 mV
    errors = {index: 10e-3 * 0.5 ** index for index in range(4)}
    time, _ = woken(101e-9, errors=errors)
    assert time == pytest.approx(1300e-9 - 101e-9, abs=1e-12)


def test_a_late_first_hold_counts_from_its_own_end():
    time, _ = woken(101e-9, first_good=2)
    assert time == pytest.approx(1100e-9 - 101e-9, abs=1e-12)


def test_a_hold_that_leaves_the_band_again_restarts_the_count():
    # the first hold is inside and the second 5 mV out, so vout is settled from the third, which ends at 1100 ns
    time, _ = woken(101e-9, errors={1: 5e-3})
    assert time == pytest.approx(1100e-9 - 101e-9, abs=1e-12)


def test_each_hold_is_read_two_nanoseconds_before_the_edge_that_ends_it():
    columns = waveform(101e-9)
    time, vout = columns["time"], columns["v(vout)"]
    # a glitch after the reading point of the first hold is not seen
    vout[(time > 700e-9 - READ + 0.5e-9) & (time < 700e-9)] = VCM
    assert wakeup.wakeup(time, vout, 101e-9)[0] == pytest.approx(599e-9, abs=1e-12)
    vout[(time > 700e-9 - READ - 1e-9) & (time < 700e-9)] = VCM
    assert wakeup.wakeup(time, vout, 101e-9)[0] == pytest.approx(799e-9, abs=1e-12)


@pytest.mark.parametrize("error, expected", [(1.61e-3, 799e-9), (-1.61e-3, 799e-9), (1.59e-3, 599e-9),
                                             (-1.59e-3, 599e-9)])
def test_a_hold_just_outside_the_band_counts_and_one_just_inside_does_not(error, expected):
    time, _ = woken(101e-9, errors={0: error})
    assert time == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("early, late", [(99e-9, 101e-9), (101e-9, 99e-9)])
def test_the_worst_phase_is_the_larger_in_both_orders(tmp_path, early, late):
    # phase late wakes two periods after its first hold, so it is the worse whichever comes first
    write(tmp_path / wakeup.waveform(early), waveform(early))
    write(tmp_path / wakeup.waveform(late), waveform(late, first_good=2))
    found = wakeup.figures(tmp_path, (early, late))
    expected = release(late) + 4 * PERIOD - late
    assert found["wakeup_ns"] == pytest.approx(1e9 * expected, abs=1e-6)
    assert found["wakeup_phase_ns"] == pytest.approx(1e9 * late)
    assert found[wakeup.figure(early)] == pytest.approx(1e9 * (release(early) + 2 * PERIOD - early), abs=1e-6)


def test_the_post_script_prints_the_worst_its_phase_and_every_phase(tmp_path, capsys):
    for t0 in CI_PHASES:
        write(tmp_path / wakeup.waveform(t0), waveform(t0))
    assert wakeup.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"wakeup_ns", "wakeup_phase_ns", *(wakeup.figure(t0) for t0 in CI_PHASES)}
    assert float(printed["wakeup_ns"]) == pytest.approx(599)
    assert float(printed["wakeup_phase_ns"]) == pytest.approx(101)
    assert float(printed["wakeup_199_ns"]) == pytest.approx(501)


def test_the_post_script_reads_signoff_s_folder(tmp_path, monkeypatch, capsys):
    for t0 in CI_PHASES:
        write(tmp_path / wakeup.waveform(t0), waveform(t0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wakeup.main([]) == 0
    assert "wakeup_ns = 599" in capsys.readouterr().out


# FAILURES

@pytest.mark.parametrize("errors", [
    {3: 5e-3},                                  # the third hold from the end
    {4: -2e-3},                                 # the one before the last
    {index: 5e-3 * (-1) ** index for index in range(10)},
])
def test_a_phase_whose_last_three_holds_spread_beyond_the_band_never_settled(errors):
    with pytest.raises(WakeupError, match="never settled"):
        woken(101e-9, errors=errors)


def test_a_drift_that_leaves_the_last_holds_just_inside_the_band_is_settled():
    # held values 1.5 mV apart at the end keep within 1.6 mV of the last
    errors = {3: 1.5e-3, 4: 0.75e-3}
    time, _ = woken(101e-9, errors=errors)
    assert time == pytest.approx(599e-9, abs=1e-12)


def test_a_waveform_that_never_leaves_vcm_fails():
    columns = waveform(101e-9)
    vout = np.full_like(columns["time"], VCM)
    vout += 1e-2 * np.sin(2 * np.pi * columns["time"] / (3 * PERIOD))
    with pytest.raises(WakeupError, match="never settled"):
        wakeup.wakeup(columns["time"], vout, 101e-9)


def test_a_run_that_stopped_short_fails(tmp_path):
    t0 = 101e-9
    columns = waveform(t0, stop=wakeup.stop(t0) - PERIOD)
    with pytest.raises(WakeupError, match="ends at"):
        wakeup.wakeup(columns["time"], columns["v(vout)"], t0)
    for other in CI_PHASES:
        write(tmp_path / wakeup.waveform(other), columns if other == t0 else waveform(other))
    assert wakeup.main([str(tmp_path)]) == 1


def test_a_missing_file_fails(tmp_path, capsys):
    for t0 in CI_PHASES[1:]:
        write(tmp_path / wakeup.waveform(t0), waveform(t0))
    assert wakeup.main([str(tmp_path)]) == 1
    assert "no waveform" in capsys.readouterr().err
    with pytest.raises(WakeupError, match="no waveform"):
        wakeup.read(tmp_path / wakeup.waveform(CI_PHASES[0]))


@pytest.mark.parametrize("text, message", [
    ("time v(vout) v(pd) v(ibias) v(xdut.xota.pbias)\n0 1.65 3.3 0 3.3\n1e-9 garbled 3.3 0 3.3\n", "numbers"),
    # cut within a row
    ("time v(vout) v(pd) v(ibias) v(xdut.xota.pbias)\n0 1.65 3.3 0 3.3\n1e-9 1.65 3.3 0 3.3\n2e-9 1.6\n", "numbers"),
    ("time v(vout) v(pd)\n0 1.65 3.3\n1e-9 1.65 3.3\n", "3 columns"),
    ("time v(vout) v(pd) v(ibias) v(xdut.xota.pbias)\n0 1.65 3.3 0 3.3\n", "1 rows"),
    ("time v(vout) v(pd) v(ibias) v(xdut.xota.pbias)\n0 1.65 3.3 0 3.3\n1e-9 nan 3.3 0 3.3\n", "not finite"),
    ("time v(vout) v(pd) v(ibias) v(xdut.xota.pbias)\n0 1.65 3.3 0 3.3\n1e-9 inf 3.3 0 3.3\n", "not finite"),
    ("time v(vout) v(pd) v(ibias) v(xdut.xota.pbias)\n1e-9 1.65 3.3 0 3.3\n0 1.65 3.3 0 3.3\n", "does not rise"),
    ("", "columns|numbers|rows"),
])
def test_a_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / wakeup.waveform(99e-9)
    path.write_text(text)
    with pytest.raises(WakeupError, match=message):
        wakeup.read(path)
    assert wakeup.main([str(tmp_path)]) == 1


def test_a_file_of_another_phase_fails_on_its_pd_edge(tmp_path):
    # what a deck whose sources kept the first t0 after reset would write
    for t0 in CI_PHASES:
        write(tmp_path / wakeup.waveform(t0), waveform(t0, pd_fall=CI_PHASES[0]))
    assert wakeup.main([str(tmp_path)]) == 1
    columns = waveform(101e-9, pd_fall=99e-9)
    with pytest.raises(WakeupError, match="did not fall at t0"):
        wakeup.check_sources(columns, 101e-9)


def test_the_long_form_needs_all_sixteen_files(tmp_path):
    for t0 in CI_PHASES:
        write(tmp_path / wakeup.waveform(t0), waveform(t0))
    assert wakeup.main([str(tmp_path)]) == 0
    assert wakeup.main([str(tmp_path), "--long"]) == 1


def test_no_phase_fails(tmp_path):
    with pytest.raises(WakeupError, match="no phase"):
        wakeup.figures(tmp_path, ())


# THE DECK

def test_the_ci_phases_lie_a_nanosecond_either_side_of_each_clk_edge():
    edges = [FIRST_RISE, FIRST_RISE + PERIOD / 2]
    assert sorted(CI_PHASES) == pytest.approx(sorted(at + side for at in edges for side in (-1e-9, 1e-9)))


def test_the_long_form_holds_the_ci_phases_and_twelve_more_across_the_period():
    assert len(LONG_PHASES) == len(set(LONG_PHASES)) == 16
    assert set(CI_PHASES) <= set(LONG_PHASES)
    offsets = sorted((t0 - FIRST_RISE) % PERIOD for t0 in LONG_PHASES)
    gaps = np.diff(offsets + [offsets[0] + PERIOD])
    assert max(gaps) < PERIOD / 8


@pytest.mark.parametrize("phases", [CI_PHASES, LONG_PHASES])
def test_the_deck_runs_one_transient_a_phase_with_its_own_t0_file_and_stop(phases):
    text = wakeup.deck(phases)
    assert text.splitlines()[0].startswith("* wakeup: generated by quiet-sampler views")
    assert re.findall(r"^\.param t0=(\S+)$", text, re.M) == [f"{phases[0]:.6g}"]
    assert [float(value) for value in re.findall(r"^alterparam t0=(\S+)$", text, re.M)] == pytest.approx(phases[1:])
    assert len(re.findall(r"^reset$", text, re.M)) == len(phases) - 1
    stops = [float(value) * 1e-9 for value in re.findall(r"^tran \S+ (\S+)n 0 \S+$", text, re.M)]
    assert stops == pytest.approx([wakeup.stop(t0) for t0 in phases])
    assert re.findall(r"^wrdata (\S+) ", text, re.M) == [wakeup.waveform(t0) for t0 in phases]
    assert re.findall(r"^print (\S+)$", text, re.M) == [f"stop_{wakeup.label(t0)}_ns" for t0 in phases]
    # each reset comes before its save, tran and wrdata
    blocks = text.split("* PHASE ")[1:]
    assert all(block.index("tran") < block.index("wrdata") for block in blocks)
    assert all(block.index("reset") < block.index("save") for block in blocks[1:])


def test_the_deck_s_edges_and_sources():
    text = wakeup.deck()
    assert "Vclk clk 0 pulse(0 {vdd} 100n 0.3n 0.3n 99.7n 200n)" in text
    assert "Vpd pd 0 pwl(0 {vdd} {t0} {vdd} {t0+3e-10} 0)" in text
    assert "Iref vdd ibias pwl(0 0 {t0} 0 {t0+3e-10} 10u)" in text
    assert "Vin vin 0 2.45" in text
    # the transient's own operating point, with pd high, is where each phase starts
    assert not re.search(r"^(op|\.ic|\.nodeset)\b", text, re.M | re.I)
    assert not re.search(r"^tran .* uic$", text, re.M)
    assert "set num_threads=1" in text


def test_each_run_ends_three_holds_after_the_limit():
    for t0 in LONG_PHASES:
        ends = wakeup.rising_edges(t0 + wakeup.LIMIT, wakeup.stop(t0))
        assert len(ends) == 3 and ends[-1] == pytest.approx(wakeup.stop(t0))
    assert wakeup.stop(99e-9) == pytest.approx(1500e-9)
    assert wakeup.stop(101e-9) == pytest.approx(1700e-9)


def test_the_committed_deck_is_the_ci_form():
    assert (ROOT / "benches" / "wakeup.sp").read_text() == wakeup.deck()


def test_a_deck_without_phases_is_refused():
    with pytest.raises(WakeupError):
        wakeup.deck(())


# AGAINST NGSPICE AT TT

# hold_step's settling at tt (runs/sample_hold_schematic.md)
HOLD_SETTLING = 37.32e-9
BIAS_WITHIN = 0.3
PBIAS_SETTLED = 0.01           # of pbias's swing from vdd


def gates(cell, net):
    """(drain, w, l) in um of every device of a cell whose gate is net."""
    found = []
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        parts = line.split()
        if len(parts) < 6 or not parts[0].upper().startswith("X") or not parts[5].startswith("sg13_hv_"):
            continue
        values = dict(part.split("=") for part in parts[6:])
        if parts[2] == net:
            found.append((parts[1], float(values["w"].rstrip("u")), float(values["l"].rstrip("u"))))
    if not found:
        pytest.fail(f"cells/{cell}.spice: no gate on {net}")
    return found


def diode_vgs(table, current, w, l):
    return brentq(lambda vgs: table.lookup("id_w", l, vgs, vgs) * w - current, 0.3, 2.5)


def node_charge(table, devices, vgs):
    """Gate charge in C of the devices at vgs, with each one's cgg taken in saturation."""
    return sum(w * table.lookup("cgg_w", l, vgs, vgs) for _, w, l in devices) * vgs


@pytest.fixture(scope="module")
def estimate(loaded):
    """The hand estimate of the bias start-up in s, and the numbers it is built from."""
    nmos, pmos = loaded("nmos"), loaded("pmos")
    ota = {name: gates("miller_ota", name) for name in ("ibias", "pbias")}

    # Iref charges the gates of the OTA's mirror and of boot_switch's sink and rail mirrors
    on_ibias = ota["ibias"] + gates("boot_switch", "ibias")
    (_, diode_w, diode_l), = [device for device in ota["ibias"] if device[0] == "ibias"]
    (_, mirror_w, _), = [device for device in ota["ibias"] if device[0] == "pbias"]
    vgs = diode_vgs(nmos, wakeup.IBIAS, diode_w, diode_l)
    ibias_s = node_charge(nmos, on_ibias, vgs) / wakeup.IBIAS

    # the mirror then pulls pbias down from vdd against the gates of every PMOS source
    current = wakeup.IBIAS * mirror_w / diode_w
    (_, reference_w, reference_l), = [device for device in ota["pbias"] if device[0] == "pbias"]
    vsg = diode_vgs(pmos, current, reference_w, reference_l)
    pbias_s = node_charge(pmos, ota["pbias"], vsg) / current

    numbers = {"ibias_gate_um": sum(w for _, w, _ in on_ibias), "vgs_v": vgs, "ibias_ns": 1e9 * ibias_s,
               "pbias_gate_um": sum(w for _, w, _ in ota["pbias"]), "pbias_current_ua": 1e6 * current,
               "vsg_v": vsg, "pbias_ns": 1e9 * pbias_s}
    return ibias_s + pbias_s, numbers


def expected_wakeup(t0, bias):
    """The end of the first hold that starts after the bias is up and the track has settled, from t0.

    clock_gen releases the clocks at the next rising clk edge and tracks one more whole period, so the first hold
    ends two periods after the release.
    """
    assert HOLD_SETTLING < PERIOD / 2 - READ
    end = release(t0) + 2 * PERIOD
    while end - PERIOD / 2 < t0 + bias + HOLD_SETTLING:
        end += PERIOD
    return end - t0


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wakeup")
    text = (ROOT / "benches" / "wakeup.sp").read_text().replace("../cells/", f"{ROOT / 'cells'}/")
    printed = simulate.run(text, simulate.load()["tt"], folder, [f"stop_{wakeup.label(t0)}_ns" for t0 in CI_PHASES])
    return folder, printed


def bias_start(columns, t0):
    """From t0 until pbias first lies within PBIAS_SETTLED of its swing from its value at the end of the run."""
    time, pbias = columns["time"], columns["v(xdut.xota.pbias)"]
    final = pbias[-1]
    near = np.nonzero((time > t0) & (np.abs(pbias - final) <= PBIAS_SETTLED * (pbias[0] - final)))[0]
    if near.size == 0:
        pytest.fail(f"t0 = {wakeup.label(t0)} ns: pbias never comes within {PBIAS_SETTLED:.0%} of its final value")
    return time[near[0]] - t0


def test_every_phase_ran_to_its_stop(simulated):
    _, printed = simulated
    for t0 in CI_PHASES:
        assert printed[f"stop_{wakeup.label(t0)}_ns"] == pytest.approx(1e9 * wakeup.stop(t0))


@pytest.mark.parametrize("t0", CI_PHASES)
def test_the_bias_starts_up_in_the_hand_estimate_s_time(simulated, estimate, t0):
    folder, _ = simulated
    columns = wakeup.read(folder / wakeup.waveform(t0))
    found = bias_start(columns, t0)
    hand, numbers = estimate
    print(" ".join(f"{name} = {value:.4g}" for name, value in numbers.items()))
    print(f"bias_start_ns = {1e9 * found:.4g} against {1e9 * hand:.4g}")
    assert found == pytest.approx(hand, rel=BIAS_WITHIN)


RELEASED_BEFORE_CB_CHARGES = pytest.mark.xfail(strict=True, reason=(
    "listed miss: with pd falling 1 ns before the release edge the first track comes before boot_switch has charged "
    "Cb, its hold lies outside the band, and ngspice gives 601 ns at tt against the estimate's 401 ns, which does "
    "not model Cb's charge"))


@pytest.mark.parametrize("t0", [pytest.param(CI_PHASES[0], marks=RELEASED_BEFORE_CB_CHARGES), *CI_PHASES[1:]])
def test_each_phase_wakes_when_the_release_rule_and_the_bias_say(simulated, estimate, t0):
    folder, _ = simulated
    found = wakeup.figures(folder)
    expected = expected_wakeup(t0, estimate[0])
    print(f"wakeup_{wakeup.label(t0)}_ns = {found[wakeup.figure(t0)]:.4g} against {1e9 * expected:.4g}")
    # wakeup moves in whole periods, so a nanosecond is a match
    assert found[wakeup.figure(t0)] == pytest.approx(1e9 * expected, abs=1.0)


def test_the_worst_phase_is_inside_the_specification(simulated):
    folder, _ = simulated
    found = wakeup.figures(folder)
    assert found["wakeup_ns"] == max(found[wakeup.figure(t0)] for t0 in CI_PHASES)
    assert found["wakeup_ns"] <= 1e9 * wakeup.LIMIT
    assert math.isfinite(found["wakeup_phase_ns"])
