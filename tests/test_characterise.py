import math

import pytest

from quiet_sampler import characterise, design, simulate


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return characterise.run([simulate.load()["tt"]], tmp_path_factory.mktemp("characterise"))["tt"]


def test_gain_of_equation_5_8_against_the_ac_run(typical):
    assert typical["gain_eq58_db"] == pytest.approx(typical["gain_db"], abs=1.0)


def test_unity_gain_frequency_against_gm1_over_cc(typical):
    cc = design.load()["miller_ota"].device("cc")
    hand = typical["gm1_us"] * 1e-6 / (2 * math.pi * 1.5e-15 * cc.w * cc.l) / 1e6
    assert typical["gbw_mhz"] == pytest.approx(hand, rel=0.25)


def test_slew_against_tail_current_over_cc(typical):
    cc = design.load()["miller_ota"].device("cc")
    hand = typical["id7_ua"] * 1e-6 / (1.5e-15 * cc.w * cc.l) / 1e6
    assert typical["slew_rise_v_us"] == pytest.approx(hand, rel=0.25)
    assert typical["slew_fall_v_us"] == pytest.approx(hand, rel=0.25)


def test_table_has_a_row_a_corner():
    rows = {"tt": {name: 1.0 for expect in characterise.DECKS.values() for name in expect}}
    assert characterise.table(rows).splitlines()[2].startswith("| tt | 1 |")
    with pytest.raises(KeyError):
        characterise.table({"tt": {}})
