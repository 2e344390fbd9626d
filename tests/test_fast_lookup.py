import math

import numpy as np
import pytest

from quiet_sampler import sweep, tables
from quiet_sampler.equations import EquationError
from quiet_sampler.smallsignal import Network, unity_frequency

LENGTHS = {"nmos": 0.6, "pmos": 0.5, "nmos_narrow": 0.6}
TABLES = [("nmos", "tt", 27), ("nmos", "ss", 125), ("pmos", "tt", 27), ("pmos", "ss", 125),
          ("nmos_narrow", "tt", 27), ("nmos_narrow", "sf", 27), ("pmos", "fs", 27)]


def drawn(count=20):
    """Off-grid (vgs, vds, vsb) inside the grid; vds is drawn on a log scale like its axis."""
    generator = np.random.default_rng(7)
    vgs = generator.uniform(0.0, 3.3, count)
    vds = np.exp(generator.uniform(math.log(0.01), math.log(3.3), count))
    vsb = generator.uniform(0.0, 3.3, count)
    return [tuple(float(value) for value in point) for point in zip(vgs, vds, vsb)]


POINTS = drawn()

# Table.lookup runs RegularGridInterpolator(method="cubic"), whose spline coefficients scipy 1.13 and later find with an
# iterative solver, so the slow lookup lies up to about 1.3e-3 off the exact cubic that Length computes.
SLOW_SOLVER = ("Table.lookup is not the exact cubic: scipy's iterative spline solver puts gds_w 1.34e-3 off at "
               "l = 0.6 um, vgs = 0.017 V, vds = 0.149 V, vsb = 0.302 V (nmos tt 27 C)")


def exact_cubic(table, quantity, l, vgs, vds, vsb):
    """The tensor-product Lagrange cubic through the 4 x 4 x 4 x 4 grid points around a point."""
    point = (math.log(l), vsb, math.log(vds), vgs)
    windows = [tables._window(axis, value) for axis, value in zip(table._points, point)]
    local = table._values(quantity)[tuple(windows)]
    weights = []
    for axis, window, value in zip(table._points, windows, point):
        nodes = axis[window]
        weights.append([math.prod((value - nodes[m]) / (nodes[j] - nodes[m]) for m in range(4) if m != j)
                        for j in range(4)])
    result = float(np.einsum("i,j,k,m,ijkm->", *weights, local))
    return math.exp(result) if quantity in tables.LOGARITHMIC else result


# FAST AGAINST SLOW LOOKUP

@pytest.mark.parametrize("device, process, temp", [
    pytest.param(*TABLES[0], marks=pytest.mark.xfail(strict=True, reason=SLOW_SOLVER)),
    *TABLES[1:4],
    pytest.param(*TABLES[4], marks=pytest.mark.xfail(strict=True, reason=SLOW_SOLVER + "; gds_w 1.34e-3 off at the "
                                                     "same point in nmos_narrow tt 27 C")),
    TABLES[5],
    pytest.param(*TABLES[6], marks=pytest.mark.xfail(strict=True, reason=SLOW_SOLVER + "; gds_w 1.02e-3 off at the "
                                                     "same vgs, vds and vsb with l = 0.5 um in pmos fs 27 C")),
])
def test_fast_lookup_matches_the_slow_one(loaded, device, process, temp):
    table = loaded(device, process, temp)
    l = LENGTHS[device]
    length = table.at_length(l)
    missed, compared = [], 0
    for point in POINTS:
        for quantity in sweep.QUANTITIES:
            try:
                slow = table.lookup(quantity, l, *point)
            except tables.TableError:
                with pytest.raises(tables.TableError):
                    length.lookup(quantity, *point)
                continue
            fast = length.lookup(quantity, *point)
            compared += 1
            if fast != pytest.approx(slow, rel=1e-3, abs=0):
                missed.append(f"{quantity} at {point}: {fast:.6g} against {slow:.6g} ({fast / slow - 1:+.2e})")

    # most of the draw must be compared, not skipped as off
    assert compared >= 0.8 * len(POINTS) * len(sweep.QUANTITIES)
    assert not missed, "\n".join(missed)


@pytest.mark.parametrize("device, process, temp", TABLES)
def test_fast_lookup_is_the_exact_cubic(loaded, device, process, temp):
    table = loaded(device, process, temp)
    l = LENGTHS[device]
    length = table.at_length(l)
    for point in POINTS:
        for quantity in sweep.QUANTITIES:
            expected = exact_cubic(table, quantity, l, *point)
            if math.isnan(expected):
                continue
            assert length.lookup(quantity, *point) == pytest.approx(expected, rel=1e-9, abs=0), (quantity, point)


@pytest.mark.xfail(strict=True, reason=SLOW_SOLVER)
def test_slow_lookup_is_the_exact_cubic(loaded):
    point = (0.6, 0.01737550506639659, 0.14932976224502573, 0.30193549670805064)
    table = loaded("nmos", "tt", 27)
    assert table.lookup("gds_w", *point) == pytest.approx(exact_cubic(table, "gds_w", *point), rel=1e-6, abs=0)


# WHERE THE DEVICE IS OFF

@pytest.mark.parametrize("process, temp, point", [("tt", 27, (0.31, 3.21, 0.48)), ("ss", 125, (0.24, 3.27, 1.28))])
def test_both_lookups_refuse_an_off_pmos(loaded, process, temp, point):
    table = loaded("pmos", process, temp)
    for quantity in sweep.GM_DERIVED:
        with pytest.raises(tables.TableError, match="off"):
            table.lookup(quantity, 0.5, *point)
        with pytest.raises(tables.TableError, match="off"):
            table.at_length(0.5).lookup(quantity, *point)


@pytest.mark.xfail(strict=True, reason="Table.lookup refuses a point when any of the four lengths around it is off, "
                   "while Length.lookup looks only at its own length and returns gm_id = 27.7")
def test_fast_lookup_refuses_where_the_slow_one_does(loaded):
    table = loaded("pmos", "tt", 27)
    point = (0.36, 1.97, 0.87)
    with pytest.raises(tables.TableError):
        table.lookup("gm_id", 0.5, *point)
    with pytest.raises(tables.TableError):
        table.at_length(0.5).lookup("gm_id", *point)


# OUTSIDE THE GRID

@pytest.mark.parametrize("device, l", [("nmos", 0.7), ("pmos", 0.7), ("nmos", 0.4), ("pmos", 12.0),
                                       ("nmos_narrow", 1.0), ("nmos_narrow", 0.55)])
def test_a_length_off_the_grid_fails(loaded, device, l):
    with pytest.raises(tables.TableError, match="not a length of the grid"):
        loaded(device).at_length(l)


@pytest.mark.parametrize("vgs, vds, vsb", [(3.4, 1.0, 0.0), (-0.05, 1.0, 0.0), (1.0, 3.4, 0.0), (1.0, 0.005, 0.0),
                                           (1.0, 1.0, 3.4), (1.0, 1.0, -0.05), (math.nan, 1.0, 0.0)])
def test_a_bias_outside_the_grid_fails(loaded, vgs, vds, vsb):
    length = loaded("nmos").at_length(0.6)
    with pytest.raises(tables.TableError):
        length.lookup("id_w", vgs, vds, vsb)


# INVERSE LOOKUP

@pytest.mark.parametrize("value", [1.0, 1e-30])
def test_an_unreachable_density_fails(loaded, value):
    with pytest.raises(tables.TableError, match="not reached"):
        loaded("nmos").at_length(0.6).vgs_at("id_w", value, 1.0, 0.3)


@pytest.mark.parametrize("device, process, temp", TABLES)
@pytest.mark.parametrize("quantity, vgs, vds, vsb", [("id_w", 1.234, 1.1, 0.4), ("id_w", 0.47, 0.06, 1.7),
                                                      ("gds_w", 2.05, 0.01, 0.9)])
def test_vgs_at_inverts_lookup(loaded, device, process, temp, quantity, vgs, vds, vsb):
    length = loaded(device, process, temp).at_length(LENGTHS[device])
    value = length.lookup(quantity, vgs, vds, vsb)
    assert length.vgs_at(quantity, value, vds, vsb) == pytest.approx(vgs, abs=1e-6)


# SMALL-SIGNAL NETWORKS

R = 10e3
C = 2e-12


def rc():
    network = Network(["out"])
    network.resistance("out", "0", R)
    network.capacitance("out", "0", C)
    return network


def test_rc_impedance_scalar_and_vector():
    network = rc()
    frequencies = np.array([1e6, 50e6])
    s = 2j * math.pi * frequencies
    expected = 1 / (1 / R + s * C)
    scalar = [network.voltage(value, {"out": 1.0}, "out") for value in s]
    vector = network.voltage(s, {"out": 1.0}, "out")
    assert all(isinstance(value, complex) for value in scalar)
    assert vector.shape == (2,)
    np.testing.assert_allclose(scalar, expected, rtol=1e-12, atol=0)
    np.testing.assert_allclose(vector, scalar, rtol=1e-12, atol=0)


def test_unity_frequency_of_an_integrator():
    gm = 1e-3
    expected = gm / (2 * math.pi * C)
    assert unity_frequency(lambda s: gm / (s * C)) == pytest.approx(expected, rel=1e-6, abs=0)

    # the same integrator as a network takes the vectorized path
    network = Network(["out"])
    network.capacitance("out", "0", C)
    assert unity_frequency(network.transfer({"out": gm}, "out")) == pytest.approx(expected, rel=1e-6, abs=0)


def test_rc_free_response_decays_with_rc():
    times = np.linspace(0.0, 5 * R * C, 11)
    np.testing.assert_allclose(rc().trace({"out": 1.0}, times, "out"), np.exp(-times / (R * C)), rtol=1e-6, atol=0)


def test_a_node_without_capacitance_has_no_free_response():
    network = Network(["out", "mid"])
    network.resistance("out", "mid", R)
    network.resistance("mid", "0", R)
    network.capacitance("out", "0", C)
    with pytest.raises(EquationError, match="capacitance"):
        network.free_response({"out": 1.0}, [0.0, R * C])


def test_positive_feedback_is_unstable():
    network = rc()

    # a current of 2/R per volt pushed into out outweighs the resistor
    network.transconductance("out", "0", "out", 2 / R)
    with pytest.raises(EquationError, match="unstable"):
        network.free_response({"out": 1.0}, [0.0, R * C])


def test_a_gain_that_stays_above_1_has_no_unity_frequency():
    with pytest.raises(EquationError, match="stays above 1"):
        unity_frequency(lambda s: 10.0)
    with pytest.raises(EquationError, match="not above 1"):
        unity_frequency(lambda s: 0.5)
