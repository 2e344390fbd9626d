import pytest

from quiet_sampler import design, probe, simulate, verify
from quiet_sampler.probe import ProbeError

ROOT = design.ROOT
HOLD = (ROOT / "benches" / "hold_config.spice").read_text()
TRACK = (ROOT / "benches" / "track_config.spice").read_text()


def device_line(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


# FINDING THE DEVICES

def test_hold_probe_moves_both_halves_of_the_flip_gate():
    cut = probe.insert(HOLD, "vout", "cs_bot")
    assert cut.devices == ("Xflip_n", "Xflip_p")
    assert cut.total_w == pytest.approx(15.0)
    assert device_line(cut.text, "Xflip_n").split()[1:5] == ["cs_bot", "hold", "probe_a", "vss"]
    assert device_line(cut.text, "Xflip_p").split()[1:5] == ["cs_bot", "hold_b", "probe_a", "vdd"]
    assert "Vprobe probe_a vout dc 0 ac 1" in cut.text and "Iprobe 0 probe_a dc 0 ac 0" in cut.text
    # the reset switch lies between vout and vg, and stays where it was
    assert device_line(cut.text, "Xreset") == device_line(HOLD, "Xreset")


def test_track_probe_takes_the_reset_switch_and_leaves_the_dummy():
    cut = probe.insert(TRACK, "vout", "vg")
    assert cut.devices == ("Xreset",)
    assert device_line(cut.text, "Xreset").split()[1:4] == ["probe_a", "reset", "vg"]
    assert device_line(cut.text, "Xdummy") == device_line(TRACK, "Xdummy")


def test_extracted_pieces_and_either_orientation_are_found():
    text = ("X0 vout__label2xt3 hold cs_bot__a_1t2 vss sg13_hv_nmos w=2.5u l=0.6u\n"
            "X1 cs_bot hold vout__label2xt9 vss sg13_hv_nmos w=2.5u l=0.6u\n"
            "X2 cs_bot__x hold_b\n+ vout vdd sg13_hv_pmos w=10u l=0.5u\n"
            "X3 vout2 hold cs_bot vss sg13_hv_nmos w=1u l=0.6u\n"
            "X4 vout hold cs_botx vss sg13_hv_nmos w=1u l=0.6u\n")
    cut = probe.insert(text, "vout", "cs_bot")
    assert cut.devices == ("X0", "X1", "X2")
    assert cut.total_w == pytest.approx(15.0)
    assert device_line(cut.text, "X0").split()[1] == "probe_a"
    assert device_line(cut.text, "X1").split()[3] == "probe_a"
    assert device_line(cut.text, "X2").split()[3] == "probe_a"
    assert device_line(cut.text, "X3").split()[1] == "vout2"


@pytest.mark.parametrize("text, message", [
    (HOLD.replace("Xflip_n cs_bot", "Xflip_n other").replace("Xflip_p cs_bot", "Xflip_p other"), "no device"),
    ("Rflip vout cs_bot 100\n", "no device"),
    ("", "no device"),
    (HOLD + "Rx probe_a 0 1\n", "already has a net probe_a"),
    (HOLD + "Vprobe a b 0\n", "already has a device Vprobe"),
    (HOLD.replace("w=5u l=0.6u ng=1", "l=0.6u ng=1"), "no w="),
])
def test_a_netlist_without_a_clean_cut_fails(text, message):
    with pytest.raises(ProbeError, match=message):
        probe.insert(text, "vout", "cs_bot")


# IN NGSPICE

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return verify.Runs(design.DEFAULT_DESIGN, tmp_path_factory.mktemp("probe"))


def margin(runs, bench, phase, folder):
    deck_text = verify.loop_deck(bench, runs.cell_path, phase)
    return simulate.run(deck_text, runs.corners["tt"], folder, probe.FIGURES)


def test_the_flip_gate_split_into_four_pieces_gives_the_same_margin(runs, tmp_path):
    # extraction puts each finger on a piece of vout and of cs_bot, joined to the net by a few ohms
    bench = runs.benches["hold_config"]
    whole = margin(runs, bench, "hold", tmp_path / "whole")
    split = [line for line in bench.splitlines() if not line.startswith(("Xflip_n", "Xflip_p"))]
    split += ["Xflip_n1 cs_bot__a1 hold vout__a1 vss sg13_hv_nmos w=2.5u l=0.6u ng=1",
              "Xflip_n2 vout__a2 hold cs_bot__a2 vss sg13_hv_nmos w=2.5u l=0.6u ng=1",
              "Xflip_p1 cs_bot__a3 hold_b vout__a3 vdd sg13_hv_pmos w=5u l=0.5u ng=1",
              "Xflip_p2 cs_bot__a4 hold_b vout__a4 vdd sg13_hv_pmos w=5u l=0.5u ng=1"]
    split += [f"Rpiece{side}{number} {side}__a{number} {side} 5" for side in ("vout", "cs_bot") for number in range(1, 5)]
    pieces = margin(runs, "\n".join(split) + "\n", "hold", tmp_path / "split")
    assert pieces["phase_margin_deg"] == pytest.approx(whole["phase_margin_deg"], abs=1.0)
    assert pieces["crossover_mhz"] == pytest.approx(whole["crossover_mhz"], rel=0.02)


def test_a_probe_on_half_the_flip_gate_finds_no_crossover_and_fails(runs, tmp_path):
    # the n half sits on a net that is no piece of vout, so only the p half is cut and the loop stays closed
    bench = runs.benches["hold_config"]
    half = bench.replace("Xflip_n cs_bot hold vout", "Xflip_n cs_bot hold other") + "Rjoin other vout 1\n"
    assert probe.insert(half, "vout", "cs_bot").devices == ("Xflip_p",)
    with pytest.raises(simulate.SimulationError, match="crossover_hz"):
        simulate.run(verify.loop_deck(half, runs.cell_path, "hold"), runs.corners["tt"], tmp_path / "half",
                     probe.FIGURES)
