import pytest

from quiet_sampler import block_runs, wakeup

FIGURES = {"settling_ns": 37.15, "settling_rise_ns": 37.15, "settling_fall_ns": 30.89, "pedestal_rise_mv": -0.12,
           "pedestal_fall_mv": 0.55, "residual_mv": 0.016, "wall_s": 44.0, "cpu_s": 40.0}
SUPPLY = {"active_ua": 615.6, "powerdown_na": 0.016, "wall_s": 35.0, "cpu_s": 34.5}


def test_the_table_gives_each_corner_s_figures_and_cpu_per_simulated_microsecond():
    text = block_runs.table({("hold_step", "tt"): FIGURES, ("supply", "tt"): SUPPLY})
    assert "| tt | 37.15 | 37.15 | 30.89 | -0.12 | 0.55 | 0.016 | 615.6 | 0.016 |" in text
    # 40 s of CPU over the bench's 2.9 us
    assert "| hold_step | tt | 2.9 | 44.0 | 40.0 | 13.79 |" in text


def test_a_failed_run_is_printed_as_failed_with_its_reason():
    text = block_runs.table({("hold_step", "ss_cold"): {"failed": "ngspice exited 1"},
                             ("supply", "ss_cold"): SUPPLY})
    assert "| ss_cold | failed | failed | failed | failed | failed | failed | 615.6 | 0.016 |" in text
    assert "- hold_step at ss_cold: ngspice exited 1" in text
    assert "| hold_step | ss_cold |" not in text


WAKEUP = {"wakeup_ns": 599.0, "wakeup_phase_ns": 101.0, "wakeup_99_ns": 401.0, "wakeup_101_ns": 599.0,
          "wakeup_199_ns": 501.0, "wakeup_201_ns": 499.0, "wall_s": 83.0, "cpu_s": 82.5, "simulated_us": 6.6}


def test_wakeup_gives_its_worst_phase_and_a_row_of_phases():
    text = block_runs.table({("hold_step", "tt"): FIGURES, ("supply", "tt"): SUPPLY, ("wakeup", "tt"): WAKEUP})
    assert "| tt | 37.15 | 37.15 | 30.89 | -0.12 | 0.55 | 0.016 | 615.6 | 0.016 | 599 | 101 |" in text
    assert "| wakeup_ns at t0 (ns) | 99 | 101 | 199 | 201 |" in text
    assert "| tt | 401 | 599 | 501 | 499 |" in text
    # 82.5 s of CPU over four phases, 6.6 us in all
    assert "| wakeup | tt | 6.6 | 83.0 | 82.5 | 12.50 |" in text


def test_wakeup_alone_has_its_own_columns_and_a_corner_without_it_fails():
    text = block_runs.table({("wakeup", "tt"): WAKEUP, ("wakeup", "ss_hot"): {"failed": "t0 = 99 ns: never settled"}})
    assert text.splitlines()[0] == "| corner | wakeup_ns | wakeup_phase_ns |"
    assert "| ss_hot | failed | failed |" in text
    assert "- wakeup at ss_hot: t0 = 99 ns: never settled" in text


def test_the_simulated_time_of_wakeup_follows_its_phases():
    assert block_runs.simulated_us("wakeup") == pytest.approx(6.6)
    assert block_runs.simulated_us("wakeup", wakeup.LONG_PHASES) == pytest.approx(1.5 + 15 * 1.7)
