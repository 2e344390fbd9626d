import pytest

from quiet_sampler import simulate, sizing

CROSSING = simulate.CROSSINGS["ss_cold"]
GATE = 2.45 + 2.81  # V, vin_max plus the boost at ss_cold
TOLERANCE = 0.02  # V on the protection VDS

STACK = """* protection NMOS under the boosted gate in track
Vgb gb 0 {gate}
Vchg chg 0 {rail}
Ikeep x 0 {keeper}
X1 gb chg x 0 sg13_hv_nmos w={width}u l={length}u ng={fingers}
.control
set num_threads=1
op
let vds_v = v(gb) - v(x)
let id_a = @n.x1.nsg13_hv_nmos[ids]
print vds_v id_a
.endc
.end
"""


def stack(keeper):
    width, fingers = sizing.fingers_for(sizing.PROTECTION_W, 5.0)  # um, the finger limit of sized.py
    return STACK.format(gate=GATE, rail=sizing.CHARGE_RAIL, keeper=keeper, width=width,
                        length=sizing.L_SWITCH["nmos"], fingers=fingers)


@pytest.fixture(scope="module")
def predicted():
    models = sizing.load_models()["ss_cold"]
    assert models.corner == CROSSING
    return GATE - sizing.protection_node(models, GATE)


# ENGINE AGAINST NGSPICE

def test_protection_vds_against_an_operating_point(predicted, tmp_path):
    values = simulate.run(stack(sizing.KEEPER_CURRENT), CROSSING, folder=tmp_path, expect=["vds_v", "id_a"])
    print(f"protection_vds_engine = {predicted:.4f}\nprotection_vds_ngspice = {values['vds_v']:.4f}")

    # the keeper's current must be the one through the channel
    assert values["id_a"] == pytest.approx(sizing.KEEPER_CURRENT, rel=1e-3)
    assert values["vds_v"] == pytest.approx(predicted, abs=TOLERANCE)


def test_a_hundredfold_keeper_falls_outside_the_tolerance(predicted, tmp_path):
    # The engine takes no other keeper current, so its own figure must miss this deck, or 20 mV
    # could not tell the keepers apart.
    keeper = 100 * sizing.KEEPER_CURRENT
    values = simulate.run(stack(keeper), CROSSING, folder=tmp_path, expect=["vds_v", "id_a"])
    print(f"protection_vds_engine = {predicted:.4f}\nprotection_vds_ngspice_100x = {values['vds_v']:.4f}")

    assert values["id_a"] == pytest.approx(keeper, rel=1e-3)
    assert abs(values["vds_v"] - predicted) > TOLERANCE


# RUNNER

def test_a_deck_printing_no_figure_fails(tmp_path):
    deck = stack(sizing.KEEPER_CURRENT).replace("print vds_v id_a\n", "")
    assert "print" not in deck
    with pytest.raises(simulate.SimulationError, match="printed no vds_v"):
        simulate.run(deck, CROSSING, folder=tmp_path, expect=["vds_v"])
