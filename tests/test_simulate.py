import pytest

from quiet_sampler import simulate

DIVIDER = """* divider
V1 top 0 {vdd}
R1 top mid 2k
R2 mid 0 1k
.control
op
let mid_v = v(mid)
print mid_v
.endc
.end
"""


def test_corners_of_the_lock():
    corners = simulate.load()
    assert list(corners) == ["tt", "ss_hot", "ff_cold"]
    assert corners["ss_hot"].libraries() == [".lib cornerMOShv.lib mos_ss", ".lib cornerCAP.lib cap_wcs", ".lib cornerRES.lib res_wcs"]
    assert corners["ff_cold"].temp == -40


def test_unknown_process_fails():
    with pytest.raises(simulate.CornerError, match="nokit"):
        simulate.Corner("x", "nokit", 3.3, 27).libraries()


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "three"\ntemp = 27\n')
    with pytest.raises(simulate.CornerError):
        simulate.load(path)
    with pytest.raises(simulate.CornerError, match="no such"):
        simulate.load(tmp_path / "absent.toml")


def test_divider_against_hand_calculation(tmp_path):
    values = simulate.run(DIVIDER, simulate.load()["tt"], tmp_path, expect=["mid_v"])
    assert values["mid_v"] == pytest.approx(3.3 / 3, rel=1e-6)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="printed no gain_db"):
        simulate.run(DIVIDER, simulate.load()["tt"], tmp_path, expect=["gain_db"])


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.run(DIVIDER.replace("R2 mid 0 1k", "R2 mid 0 1k\nXbad mid 0 nosuchcell"), simulate.load()["tt"], tmp_path)


def test_figures_reads_only_whole_lines():
    assert simulate.figures("a = 1.5e-3\nnoise b = 2\nc = 3 V\n") == {"a": 1.5e-3}
    with pytest.raises(simulate.SimulationError):
        simulate.figures("Error: no such vector v(x)\n")
