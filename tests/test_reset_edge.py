import os

import pytest

from quiet_sampler import design, reset_edge, simulate, sizing
from quiet_sampler.reset_edge import Edge

CELL = design.load(design.ROOT / "designs" / "sample_hold_5msps.toml")["miller_ota"]
TT = simulate.load()["tt"]
BLOCK = {"cs": 1.01e-12, "reset_fingers": 14, "w_switch": 8.5, "w_flip_n": 2.5, "w_flip_p": 5.0, "boost": 2.8}
VCM = 1.65

# PSP's cgg leaves out the overlaps (cgsol, cgdol), so in strong inversion at VDS = 0 it is Cox*W*L
RESET_POINT = """* reset switch alone at the end of track
Vg g 0 {vdd}
Vs s 0 %(vcm)g
Xreset s g s 0 sg13_hv_nmos w=%(w)gu l=%(l)gu ng=%(fingers)d
.control
set num_threads=1
op
let channel = @n.xreset.nsg13_hv_nmos[cgg]
let vth = @n.xreset.nsg13_hv_nmos[vth]
let turnoff = v(s) + vth
print channel vth turnoff
alter vg = turnoff
op
let overlap_top = @n.xreset.nsg13_hv_nmos[cgsol]
print overlap_top
alter vg = 0
op
let overlap_bottom = @n.xreset.nsg13_hv_nmos[cgsol]
print overlap_bottom
.endc
.end
"""


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    runs = {}

    def run(dummy_fingers, vin=VCM):
        key = (dummy_fingers, vin)
        if key not in runs:
            folder = tmp_path_factory.mktemp(f"dummy{dummy_fingers}_vin{vin:g}")
            edge = Edge(**BLOCK, dummy_fingers=dummy_fingers, vin=vin, vcm=VCM)
            runs[key] = reset_edge.pedestal(CELL, edge, TT, folder)
        return runs[key]

    return run


def reset_charge(corner, folder):
    """Half the channel charge plus the overlap charge of the gate's fall below vcm + VTH, in C."""
    fingers = BLOCK["reset_fingers"]
    deck = RESET_POINT % {"vcm": VCM, "w": fingers * 1.0, "l": sizing.L_SWITCH["nmos"], "fingers": fingers}
    values = simulate.run(deck, corner, folder, expect=("channel", "vth", "turnoff", "overlap_top", "overlap_bottom"))
    channel = values["channel"] * (corner.vdd - VCM - values["vth"])
    overlap = (values["overlap_top"] + values["overlap_bottom"]) / 2 * values["turnoff"]
    return channel / 2 + overlap


# AGAINST THE HAND CALCULATION

def test_pedestal_without_dummy_against_the_switch_charge(held, tmp_path):
    alone = held(0)
    cs = sizing.cap_value(sizing.cap_side(BLOCK["cs"]))
    by_hand = reset_charge(TT, tmp_path) / cs
    print(f"\npedestal without dummy: ngspice {alone.pedestal * 1e3:.3f} mV (vg step {alone.vg_step * 1e3:.3f} mV), "
          f"by hand {by_hand * 1e3:.3f} mV")
    assert alone.vg_step < 0
    assert 0.8 < alone.pedestal / by_hand < 1.25


# DUMMY

def test_a_half_width_dummy_cancels_most_of_the_pedestal(held):
    alone, half = held(0).pedestal, held(7).pedestal
    print(f"\npedestal: no dummy {alone * 1e3:.3f} mV, 7 of 14 fingers {half * 1e3:.3f} mV")
    assert abs(half) < 0.1 * abs(alone)


def off_line(held, counts):
    low, middle, high = counts
    pedestals = [held(count).pedestal for count in counts]
    line = pedestals[0] + (pedestals[2] - pedestals[0]) * (middle - low) / (high - low)
    print(f"\npedestal at dummies of {counts} fingers: {', '.join(f'{p * 1e3:.3f}' for p in pedestals)} mV, "
          f"middle {(pedestals[1] - line) * 1e3:+.3f} mV off the line")
    return pedestals[1] - line


def test_the_pedestal_is_linear_in_the_dummy_fingers(held):
    assert abs(off_line(held, (1, 7, 14))) < 0.2e-3


@pytest.mark.xfail(strict=True, reason="the kit's model adds a charge to each dummy instance: at tt the pedestal is "
                                       "20.19, -1.56 and -22.55 mV with 0, 7 and 14 fingers, 0.38 mV off the "
                                       "line, while dummies of 1 finger and more lie on one line within 0.01 mV")
def test_no_dummy_lies_on_the_same_line(held):
    assert abs(off_line(held, (0, 7, 14))) < 0.2e-3


# INPUT INDEPENDENCE

@pytest.mark.parametrize("vin", [1.25, 2.05])
def test_the_pedestal_does_not_follow_the_input(held, vin):
    moved = held(7, vin).pedestal - held(7).pedestal
    print(f"\npedestal at vin = {vin} V with 7 of 14 fingers: {moved * 1e3:+.3f} mV from vin = vcm")
    assert abs(moved) < 0.5e-3


# BROKEN OUTPUT

PRINTED = "pedestal_mv = 2.0e+01\nvg_step_mv = -1.8e+01\ndrift_mv = 0.0e+00\nstop_ns = 2.05e+02\n"


@pytest.fixture
def printing(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the given text."""
    def install(text):
        folder = tmp_path / "bin"
        folder.mkdir()
        (folder / "printed.txt").write_text(text)
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat '{folder / 'printed.txt'}'\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    return install


def test_a_whole_output_reads(printing, tmp_path):
    printing(PRINTED)
    found = reset_edge.pedestal(CELL, Edge(**BLOCK), TT, tmp_path / "run")
    assert found == reset_edge.Injection(pytest.approx(20e-3), pytest.approx(-18e-3))


@pytest.mark.parametrize("text", [
    PRINTED.replace("pedestal_mv = 2.0e+01\n", ""),
    PRINTED.replace("2.0e+01", "2.0e+0l"),
    PRINTED.replace("2.0e+01", "nan"),
    PRINTED[:PRINTED.index("drift_mv")],
    PRINTED.replace("2.05e+02", "6.0e+00"),
    PRINTED.replace("drift_mv = 0.0e+00", "drift_mv = 5.0e-02"),
], ids=["no pedestal", "garbled", "not a number", "truncated", "stopped early", "unsettled"])
def test_a_broken_output_fails(printing, tmp_path, text):
    printing(text)
    with pytest.raises(simulate.SimulationError):
        reset_edge.pedestal(CELL, Edge(**BLOCK), TT, tmp_path / "run")
