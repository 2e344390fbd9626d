import math

import numpy as np
import pytest
from scipy import integrate, signal

from quiet_sampler import equations as eq
from quiet_sampler.equations import EquationError

KT27 = eq.BOLTZMANN * 300.15


def close(expected, rel=1e-6):
    # relative only: the default absolute tolerance of 1e-12 would pass any picofarad
    return pytest.approx(expected, rel=rel, abs=0)


# NUMBERS OF THE REFERENCE CHAPTER

def test_example_5_2_admittance_of_cc():
    assert eq.admittance(2e-12, frequency_hz=70e6) == close(8.79e-4, rel=1e-3)


def test_example_5_1_gm_for_70_mhz_on_2_pf():
    assert eq.gm_for_gbw(gbw_hz=70e6, cc=2e-12) == close(0.879e-3, rel=1e-3)


def test_example_5_8_clock_coupling():
    assert eq.coupled_step(3.3, 2.25e-15, 0.2e-12) == pytest.approx(36.7e-3, abs=0.05e-3)


@pytest.mark.xfail(strict=True, reason="listed miss: the printed terms (30*25 + 50*100) aF sum to 5.75 fF, not 2.25 fF")
def test_example_5_8_coupling_capacitance_from_table_5_2():
    assert eq.coupling_capacitance(50 * 0.5, 30e-18, 2 * 50, 50e-18) == close(2.25e-15, rel=0.01)


def test_coupling_capacitance_hand_calculation():
    assert eq.coupling_capacitance(25, 30e-18, 100, 50e-18) == close(750e-18 + 5000e-18)


def test_example_5_3_slew_rates():
    assert eq.slew_negative(100e-6, 3e-12) == close(33e6, rel=0.015)
    assert eq.slew_positive_load(200e-6, 3e-12, 2e-12) == close(40e6, rel=1e-9)
    # both edges are held to I7/Cc, as the example says
    rising, falling = eq.slew_rates(200e-6, 100e-6, 3e-12, 2e-12)
    assert rising == falling == close(100e-6 / 3e-12)


@pytest.mark.xfail(strict=True, reason="listed miss: the printed gm1 of 0.88e-3 S gives 26.77 V/us, not 23.56")
def test_example_5_3_slew_from_overdrive_with_the_printed_figures():
    assert eq.slew_from_overdrive(50e-6, 0.88e-3, ft_hz=75e6) == close(23.56e6, rel=0.01)


def test_example_5_3_slew_from_overdrive_at_50_mv():
    # 23.56 V/us is 2*pi*75 MHz times exactly 50 mV, an I1/gm1 of 50 uA over 1 mS
    assert eq.slew_from_overdrive(50e-6, 1e-3, ft_hz=75e6) == close(23.56e6, rel=1e-3)


def test_section_5_6_slew_at_300_mv_and_40_mhz():
    slew = eq.slew_from_overdrive(0.3, 1.0, ft_hz=40e6)
    assert slew == close(75.4e6, rel=1e-3)
    assert 1.0 / slew * (2 * math.pi * 40e6) == pytest.approx(3.3, abs=0.05)


def test_example_5_1_gain_from_the_printed_conductances(capsys):
    gain = eq.two_stage_gain(gm1=0.85e-3, gm5=3.2e-3, gds2=15.31e-6, gds4=2.28e-6, gds5=9.81e-6, gds6=121.55e-6)
    with capsys.disabled():
        print(f"\nexample_5_1_gain_db = {eq.db(gain):.2f} (stated 74 dB, difference {eq.db(gain) - 74:+.2f} dB)")
    assert eq.db(gain) == pytest.approx(61.4, abs=0.05)


def test_example_5_1_sizes_meet_zero_systematic_offset():
    wl3, wl5, wl6, wl7 = 40 / 0.8, 160 / 0.8, 200 / 0.6, 100 / 0.6
    assert eq.offset_balance(wl3, wl5, wl6, wl7) == close(1.0)
    assert eq.wl6_for_zero_offset(wl3, wl5, wl7) == close(wl6)
    assert eq.offset_balance(wl3, 2 * wl5, wl6, wl7) == close(0.5)
    assert eq.offset_balance(wl3, wl5, 2 * wl6, wl7) == close(2.0)


def test_gain_hand_calculation_and_the_sums_of_conductances():
    assert eq.two_stage_gain(1e-3, 2e-3, 1e-6, 3e-6, 2e-6, 6e-6) == close(1e-3 * 2e-3 / (4e-6 * 8e-6))
    assert eq.two_stage_gain(1e-3, 2e-3, 3e-6, 1e-6, 6e-6, 2e-6) == close(1e-3 * 2e-3 / (4e-6 * 8e-6))


# NOISE

def test_ktc_at_one_picofarad():
    assert math.sqrt(eq.ktc(1e-12, 27)) == close(64.4e-6, rel=2e-3)
    assert eq.ktc(1e-12, 125) / eq.ktc(1e-12, -40) == close(398.15 / 233.15)


def test_sampled_noise_against_the_thermal_noise_of_both_switches():
    cs, c_vg, r_in, r_reset = 1e-12, 0.3e-12, 300.0, 2000.0

    # charge on vg from each resistor's noise current, nodes cs_bot and vg
    def charge_density(frequency):
        s = 2j * math.pi * frequency
        nodes = np.array([[1 / r_in + s * cs, -s * cs], [-s * cs, 1 / r_reset + s * (cs + c_vg)]])
        total = 0.0
        for node, resistance in ((0, r_in), (1, r_reset)):
            drive = np.zeros(2, dtype=complex)
            drive[node] = 1.0
            v_bot, v_g = np.linalg.solve(nodes, drive)
            charge = -cs * v_bot + (cs + c_vg) * v_g
            total += abs(charge) ** 2 * 4 * KT27 / resistance
        return total

    pieces = np.logspace(3, 14, 45)
    charge = sum(integrate.quad(charge_density, low, high, epsrel=1e-9)[0] for low, high in zip(pieces, pieces[1:]))
    assert charge / cs**2 == close(eq.sampled_noise(cs, c_vg, 27), rel=0.01)
    assert eq.sampled_noise(cs, c_vg, 27) == close(KT27 / cs * 1.3)


def test_ota_noise_against_an_integral_over_the_closed_loop():
    beta, cc, gm1, ratio = 0.75, 1.5e-12, 400e-6, 0.6
    density = 8 * KT27 * (2 / 3) * (1 + ratio) / gm1
    corner = beta * gm1 / (2 * math.pi * cc)
    bandwidth = corner * integrate.quad(lambda x: 1 / (1 + x * x), 0, np.inf, epsabs=0, epsrel=1e-10)[0]
    output = density / beta**2 * bandwidth
    assert eq.ota_noise(beta, cc, 27, load_ratio=ratio) == close(output, rel=1e-6)


def test_ota_noise_at_the_case_of_design_review_finding_12(capsys):
    # 125 degC, beta = 0.9, Cc = 0.5 pF, gm3 = gm1: (4/3)*2*kT/(beta*Cc) by hand
    hand = math.sqrt(4 / 3 * 2 * eq.BOLTZMANN * 398.15 / (0.9 * 0.5e-12))
    figure = math.sqrt(eq.ota_noise(0.9, 0.5e-12, 125, load_ratio=1.0))
    assert figure == close(180.5e-6, rel=1e-3)
    assert figure == close(hand, rel=1e-9)
    with capsys.disabled():
        print(f"\nota_noise_review_case_uv = {figure * 1e6:.1f} (the review's estimate is 249 uV)")


# TRACK PHASE AND BOOTSTRAP

def test_track_time_constant_hand_calculation():
    ron = eq.ron_for_track(1e-12, 50e-9, 1e-3)
    assert ron == close(50e-9 / (1e-12 * math.log(1000)))
    assert eq.track_error(ron, 1e-12, 50e-9) == close(1e-3)
    assert eq.track_error(2 * ron, 1e-12, 50e-9) > 1e-3


def test_rc_second_harmonic_against_an_integrated_track():
    tone, cs, amplitude, r0, span = 2.421875e6, 1e-12, 0.8, 1000.0, 200.0

    def current(t, v):
        vin = amplitude * math.sin(2 * math.pi * tone * t)
        return [(vin - v[0]) / ((r0 + span / 2 * vin / amplitude) * cs)]

    periods, points = 12, 256
    times = np.arange(points * periods) / (points * tone)
    held = integrate.solve_ivp(current, (0, times[-1]), [0.0], t_eval=times, rtol=1e-10, atol=1e-13,
                               method="Radau").y[0]
    spectrum = np.abs(np.fft.rfft(held[-points * 8:]))
    measured = spectrum[16] / spectrum[8]
    assert measured == close(eq.rc_second_harmonic(span, cs, tone_hz=tone), rel=0.02)


def test_bootstrap_charge_sharing():
    assert eq.boosted_vgs(3.2, 1e-12, 0.1e-12) == close(3.2 / 1.1)
    cb = eq.cb_for_vgs(3.0, 3.2, 0.2e-12)
    assert cb == close(3e-12)
    assert eq.boosted_vgs(3.2, cb, 0.2e-12) == close(3.0)
    with pytest.raises(EquationError, match="needs more than the charge level"):
        eq.cb_for_vgs(3.2, 3.2, 0.2e-12)


# FREQUENCY RESPONSE

OTA = dict(gm1=300e-6, gm2=2e-3, g1=2e-6, g2=10e-6, c1=0.1e-12, c2=1.5e-12, cc=1e-12)


def test_miller_poles_against_the_node_equations():
    roots = eq.miller_roots(**OTA)
    assert roots.wt_rad_s == close(OTA["gm1"] / OTA["cc"])
    exact = np.roots([OTA["c1"] * OTA["c2"] + (OTA["c1"] + OTA["c2"]) * OTA["cc"],
                      OTA["g1"] * (OTA["c2"] + OTA["cc"]) + OTA["g2"] * (OTA["c1"] + OTA["cc"]) + OTA["gm2"] * OTA["cc"],
                      OTA["g1"] * OTA["g2"]])
    slow, fast = sorted(exact, key=abs)
    assert roots.p1_rad_s == close(slow.real, rel=0.01)
    assert roots.p2_rad_s == close(fast.real, rel=0.05)
    assert abs(eq.miller_nodes(roots.z_rad_s, **OTA)) < 1e-9 * abs(eq.miller_nodes(0, **OTA))
    for frequency in (1e3, 1e6, 30e6):
        s = 2j * math.pi * frequency
        assert eq.miller_response(s, **OTA) == close(eq.miller_nodes(s, **OTA), rel=0.05)


def test_nulling_resistor_moves_the_zero():
    gm2, cc = OTA["gm2"], OTA["cc"]
    assert eq.nulling_zero(gm2, cc, 0).z_rad_s == close(gm2 / cc)
    assert eq.nulling_zero(gm2, cc, 1 / gm2).z_rad_s == math.inf
    left = eq.nulling_zero(gm2, cc, 2 / gm2).z_rad_s
    assert left == close(-gm2 / cc)
    assert abs(eq.miller_nodes(left, rz=2 / gm2, **OTA)) < 1e-9 * abs(eq.miller_nodes(0, **OTA))
    assert abs(eq.miller_nodes(gm2 / cc, rz=1 / gm2, **OTA)) > 1e6 * abs(eq.miller_nodes(gm2 / cc, **OTA))


def test_current_buffer_has_no_zero_and_splits_the_poles():
    values = {key: OTA[key] for key in ("gm2", "g1", "g2", "c1", "c2", "cc")}
    for frequency in (1e3, 1e6, 100e6):
        s = 2j * math.pi * frequency
        assert eq.current_buffer_response(s, **OTA) == close(eq.current_buffer_nodes(s, **OTA), rel=1e-9)
    poles = eq.current_buffer_poles(**values)
    assert poles.p1_rad_s == close(-OTA["g1"] * OTA["g2"] / (OTA["gm2"] * OTA["cc"]), rel=0.02)
    assert poles.p2_rad_s == close(-OTA["gm2"] * OTA["cc"] / (OTA["c1"] * (OTA["c2"] + OTA["cc"])), rel=0.05)
    magnitudes = [abs(eq.current_buffer_response(2j * math.pi * f, **OTA)) for f in np.logspace(2, 10, 50)]
    assert all(later < earlier for earlier, later in zip(magnitudes, magnitudes[1:]))


def test_two_pole_margin_at_p2_equal_to_wu():
    # x^2 (1 + x^2) = 1 gives the crossover x = wc/wu = 0.786
    margin = eq.two_pole_margin(wu_rad_s=1e8, p2_rad_s=1e8)
    assert margin.crossover_rad_s == close(1e8 * math.sqrt((math.sqrt(5) - 1) / 2))
    assert margin.margin_deg == pytest.approx(90 - math.degrees(math.atan(0.78615)), abs=1e-3)
    assert margin.margin_deg == pytest.approx(51.83, abs=0.01)


@pytest.mark.parametrize("ratio", [0.5, 1.0, 2.0, 4.0])
def test_numerical_margin_agrees_with_the_two_pole_form(ratio):
    wu, gain = 1e8, 1e5
    p2 = ratio * wu

    def loop(s):
        return gain / ((1 + s * gain / wu) * (1 + s / p2))

    numerical = eq.phase_margin(loop)
    closed = eq.two_pole_margin(wu_rad_s=wu, p2_rad_s=p2)
    assert numerical.margin_deg == pytest.approx(closed.margin_deg, abs=0.01)
    assert numerical.crossover_rad_s == close(closed.crossover_rad_s, rel=1e-6)
    assert eq.p2_for_margin(wu_rad_s=wu, margin_deg=closed.margin_deg).p2_rad_s == close(p2, rel=1e-9)


def test_a_right_half_plane_zero_costs_margin():
    wu, gain, p2, z = 1e8, 1e5, 3e8, 5e8

    def loop(s):
        return gain * (1 - s / z) / ((1 + s * gain / wu) * (1 + s / p2))

    without = eq.phase_margin(lambda s: gain / ((1 + s * gain / wu) * (1 + s / p2)))
    assert eq.phase_margin(loop).margin_deg < without.margin_deg - 5


def test_margin_of_a_loop_that_never_crosses_fails():
    with pytest.raises(EquationError, match="crosses 1 0 times"):
        eq.phase_margin(lambda s: 1e5 / (1 + s / 1e20))
    with pytest.raises(EquationError, match="must exceed 1"):
        eq.phase_margin(lambda s: 0.5 / (1 + s))
    with pytest.raises(EquationError, match="within 90 degrees"):
        eq.phase_margin(lambda s: -1e5 / (1 + s / 1e3))


# SETTLING

def test_single_pole_settling_is_ln_1000_time_constants():
    assert eq.linear_settling(1e-3, wu_rad_s=1e8, p2_rad_s=1e16) == close(math.log(1000) / 1e8, rel=1e-4)


def test_critically_damped_settling():
    # p2 = 4 wu: (1 + x) exp(-x) = 1e-3 at x = 9.2334, with x = 2 wu t
    assert eq.linear_settling(1e-3, wu_rad_s=1e8, p2_rad_s=4e8) == close(9.2334 / 2e8, rel=1e-4)
    assert eq.two_pole_margin(wu_rad_s=1e8, p2_rad_s=4e8).margin_deg == pytest.approx(76.35, abs=0.01)


@pytest.mark.parametrize("margin", [45, 60, 70, 80])
def test_settling_against_a_simulated_step(margin):
    wu = 1e8
    p2 = eq.p2_for_margin(wu_rad_s=wu, margin_deg=margin).p2_rad_s
    system = signal.lti([wu * p2], [1, p2, wu * p2])
    times = np.linspace(0, 200 / wu, 400001)
    _, response = signal.step(system, T=times)
    outside = np.nonzero(np.abs(response - 1) >= 1e-3)[0][-1]
    assert eq.linear_settling(1e-3, wu_rad_s=wu, p2_rad_s=p2) == pytest.approx(times[outside], abs=2 * (times[1] - times[0]))


def test_ringing_settles_later_at_low_margin():
    wu = 1e8
    low, high = (eq.p2_for_margin(wu_rad_s=wu, margin_deg=margin).p2_rad_s for margin in (45, 76.35))
    assert eq.linear_settling(1e-3, wu_rad_s=wu, p2_rad_s=low) > eq.linear_settling(1e-3, wu_rad_s=wu, p2_rad_s=high)


def test_slew_then_linear_split_hand_calculation():
    # knee at 20 V/us over 1e8 rad/s is 0.2 V: slew 0.6 V in 30 ns, then settle 0.2 V to 1.6 mV
    loop = dict(wu_rad_s=1e8, p2_rad_s=1e16)
    slewing, linear = eq.settling(0.8, 20e6, 1.6e-3 / 0.8, **loop)
    assert slewing == close(30e-9)
    assert linear == close(math.log(0.2 / 1.6e-3) / 1e8, rel=1e-4)
    assert eq.settling(0.1, 20e6, 1e-3, **loop) == (0.0, close(math.log(1000) / 1e8, rel=1e-4))
    faster = eq.settling(0.8, 40e6, 1.6e-3 / 0.8, **loop)
    assert sum(faster) < slewing + linear


@pytest.mark.parametrize("call", [
    lambda: eq.ktc(0, 27),
    lambda: eq.ktc(-1e-12, 27),
    lambda: eq.ron_for_track(1e-12, 50e-9, 1.5),
    lambda: eq.two_stage_gain(1e-3, 1e-3, 0, 0, 1e-6, 1e-6),
    lambda: eq.p2_for_margin(wu_rad_s=1e8, margin_deg=95),
    lambda: eq.linear_settling(math.nan, wu_rad_s=1e8, p2_rad_s=1e8),
    lambda: eq.sampled_noise(1e-12, -1e-13, 27),
    lambda: eq.nulling_zero(1e-3, 1e-12, -10),
])
def test_bad_arguments_fail(call):
    with pytest.raises(EquationError):
        call()


# UNITS IN NAMES

@pytest.mark.parametrize("call", [
    lambda: eq.gm_for_gbw(70e6, 2e-12),
    lambda: eq.gm_for_gbw(gbw_rad_s=2 * math.pi * 70e6, cc=2e-12),
    lambda: eq.gm_for_gbw(wt_rad_s=2 * math.pi * 70e6, cc=2e-12),
    lambda: eq.gm_for_gbw(gbw=70e6, cc=2e-12),
    lambda: eq.admittance(2e-12, 70e6),
    lambda: eq.admittance(2e-12, frequency_rad_s=2 * math.pi * 70e6),
    lambda: eq.p2_for_margin(1e8, 60),
    lambda: eq.p2_for_margin(1e8, margin_deg=60),
    lambda: eq.p2_for_margin(wu_rad_s=1e8, margin_rad=math.radians(60)),
    lambda: eq.p2_for_margin(wu_hz=1e8 / (2 * math.pi), margin_deg=60),
    lambda: eq.two_pole_margin(1e8, 1e8),
    lambda: eq.two_pole_margin(wu_hz=1e8 / (2 * math.pi), p2_rad_s=1e8),
    lambda: eq.phase_margin(lambda s: 1e5 / (1 + s / 1e3), 1e2, 1e12),
    lambda: eq.phase_margin(lambda s: 1e5 / (1 + s / 1e3), low_hz=1e2, high_hz=1e12),
    lambda: eq.rc_second_harmonic(200.0, 1e-12, 2.4e6),
    lambda: eq.rc_second_harmonic(200.0, 1e-12, tone_rad_s=2 * math.pi * 2.4e6),
    lambda: eq.slew_from_overdrive(50e-6, 1e-3, 75e6),
    lambda: eq.slew_from_overdrive(50e-6, 1e-3, wt_rad_s=2 * math.pi * 75e6),
    lambda: eq.step_error(1e-8, 1e8, 4e8),
    lambda: eq.linear_settling(1e8, 4e8, 1e-3),
    lambda: eq.linear_settling(1e-3, wu_hz=1e8 / (2 * math.pi), p2_rad_s=4e8),
    lambda: eq.settling(0.8, 20e6, 1e8, 1e16, 2e-3),
    lambda: eq.settling(0.8, 20e6, 2e-3, wu_rad_s=1e8, p2_hz=1e16 / (2 * math.pi)),
])
def test_a_frequency_or_angle_without_its_unit_name_fails(call):
    with pytest.raises(TypeError):
        call()


@pytest.mark.parametrize("read", [
    lambda: eq.miller_roots(**OTA)["wt"],
    lambda: eq.miller_roots(**OTA).wt,
    lambda: eq.miller_roots(**OTA).wt_hz,
    lambda: eq.nulling_zero(2e-3, 1e-12, 0) * 2 * math.pi,
    lambda: eq.nulling_zero(2e-3, 1e-12, 0).z_hz,
    lambda: eq.current_buffer_poles(**{key: OTA[key] for key in ("gm2", "g1", "g2", "c1", "c2", "cc")})[0],
    lambda: eq.two_pole_margin(wu_rad_s=1e8, p2_rad_s=1e8)[0],
    lambda: eq.two_pole_margin(wu_rad_s=1e8, p2_rad_s=1e8).margin_rad,
    lambda: eq.phase_margin(lambda s: 1e5 / ((1 + s / 1e3) * (1 + s / 1e8))) > 60,
    lambda: eq.p2_for_margin(wu_rad_s=1e8, margin_deg=60) / 1e8,
    lambda: eq.p2_for_margin(wu_rad_s=1e8, margin_deg=60).p2_hz,
])
def test_a_result_read_without_its_unit_name_fails(read):
    with pytest.raises((TypeError, AttributeError)):
        read()


def test_a_result_cannot_be_unpacked_past_its_unit_names():
    with pytest.raises(TypeError):
        margin, crossover = eq.two_pole_margin(wu_rad_s=1e8, p2_rad_s=1e8)
    with pytest.raises(TypeError):
        slow, fast = eq.current_buffer_poles(**{key: OTA[key] for key in ("gm2", "g1", "g2", "c1", "c2", "cc")})


def test_gm_for_gbw_takes_the_unity_gain_frequency_of_miller_roots_in_hz():
    roots = eq.miller_roots(**OTA)
    assert eq.gm_for_gbw(gbw_hz=roots.wt_rad_s / (2 * math.pi), cc=OTA["cc"]) == close(OTA["gm1"])
