# sample_hold on the schematic

These figures are of the block at commit 3b0a4fd. The next issue changed boot_switch, clock_gen and miller_ota to meet the terminal_voltage row, and runs/stress_wakeup_schematic.md gives the figures of the block as it is now.

The block is drawn as schematics: miller_ota (with its layout), boot_switch, clock_gen and sample_hold, all generated from designs/sample_hold_5msps.toml by `quiet-sampler views` at the commit that adds this report. signoff judges settling and active_current on the schematic until sample_hold has a layout, and keeps the layout items of both rows in signoff/pending. ngspice-45 ran every figure below, on an 8-core machine, with reltol = 1e-4.

## hold_step and supply at the CI corners

Run: `quiet-sampler block --corner tt --corner ss_hot --corner ff_cold` on the tree of the commit that adds this report, one run at a time.

| corner | settling_ns | settling_rise_ns | settling_fall_ns | pedestal_rise_mv | pedestal_fall_mv | residual_mv | active_ua | powerdown_na |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 37.32 | 37.32 | 30.92 | -0.1057 | 0.5566 | 0.02155 | 615.8 | 0.01569 |
| ss_hot | 39.56 | 35.31 | 39.56 | 0.004682 | 0.6818 | 0.0481 | 610.4 | 2.626 |
| ff_cold | 32.2 | 32.2 | 29.7 | -0.4765 | 0.2176 | 0.01367 | 622.2 | 0.05975 |

`signoff run signoff/sample_hold.toml` on the same tree gave settling/schematic 39.563 ns at ss_hot against the 60 ns limit and active_current/schematic 622.19 uA at ff_cold against 800 uA. The stretch row powerdown_current (at 27 °C, as the row asks) was not measured at the ss_hot corner: its operating point with pd high did not converge there. In an earlier run of the same benches, before mbd's gate was moved to the rail, it converged at all three corners and gave 0.196 nA at most.

The settling row counts from the clk edge and includes clock_gen's gap to the flip gate, 5.8 ns at tt from the end of track (see below). At tt the engine predicts 34.14 ns and the block gives 37.32 ns (+9.3%, inside the 10% that tests/test_sample_hold.py holds it to). The engine predicts 594 uA at tt against 615.8 uA (tests/test_sample_hold.py holds the active current to a hand sum of the branches and the switched charge within 5%, and it lies 3.7% above it). The rest of the supply current is clock_gen's and boot_switch's logic, which neither counts.

The pedestal moves with the input. At tt it is -0.11 mV for the rising step (to 2.45 V) and 0.56 mV for the falling one (to 0.85 V), against the engine's 0.97 mV from its reset-edge runs at vin = vcm. The falling step lies within 0.5 mV of the engine, and the rising step is a listed miss of tests/test_sample_hold.py.

## The crossings, outside CI

Run: `quiet-sampler block --crossings --corner ss_cold --corner ff_hot --corner ss_hot_bcs --corner ff_cold_wcs --corner sf --corner fs` on the tree of the commit that adds this report.

| corner | settling_ns | settling_rise_ns | settling_fall_ns | pedestal_rise_mv | pedestal_fall_mv | residual_mv | active_ua | powerdown_na |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | failed | failed | failed | failed | failed | failed | failed | failed |
| ff_hot | 42.21 | 42.21 | 31.84 | -0.2376 | 0.519 | 0.03685 | 617.1 | 9.519 |
| ss_hot_bcs | 43.16 | 43.16 | 42.37 | -0.0276 | 0.7032 | 0.04442 | 610.3 | 2.626 |
| ff_cold_wcs | 32.84 | 32.84 | 28.98 | -0.297 | 0.3442 | 0.04216 | 622.2 | 0.05975 |
| sf | 37.13 | 37.13 | 30.21 | 0.02609 | 0.662 | 0.00621 | 615.4 | 0.05217 |
| fs | 37.56 | 37.56 | 31.69 | -0.2526 | 0.4331 | 0.02797 | 616.3 | 0.00477 |

Every crossing that ran meets both rows. At ss, -40 °C neither bench runs. The operating point with pd high, where both start, fails to converge there even with the options noopiter and klu, which make it converge at the CI corners and the other crossings. This is unmet and is named in the closing note of the issue. The boot_switch run at the same crossing in tests/test_sample_hold.py, which has no clock_gen, does converge.

## boot_switch at ss, -40 °C

Run: tests/test_sample_hold.py (its `boot` deck: boot_switch alone with ideal phases, vin between 0.85 and 2.45 V) on the tree of the commit that adds this report.

| figure | drawn cell | engine |
| --- | --- | --- |
| protection VDS at rest in track, vin = 2.45 V (V) | 2.190 | 2.189 |
| protection VDS on the discharge edge (V) | 2.190 (its rest value) | 1.516 once the current flows |
| trk falling to the switch off (ns) | 1.770 | 1.911 |
| boosted gate at the end of track (V) | 5.272 | 5.289 |
| rail (V) | 3.082 | 3.1 |

## clock_gen

Run: `pytest -s tests/test_clock_gen.py` (its `measured` fixture) in the worktree where the cell was drawn, with the cell as committed.

| ns | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| g1, rst falling to trk falling | 1.262 | 1.564 | 0.967 |
| g2, trk falling to hld rising | 5.797 | 7.412 | 4.412 |
| g3, hld falling to rst rising | 1.189 | 1.687 | 0.893 |

The engine's slowest discharge time over its nine corners is 2.36 ns (ff_hot), inside the least g2 of 4.41 ns (tests/test_clock_gen.py). Internal nets of clock_gen leave the rails by 0.1 to 0.16 V on its fast edges and by up to 0.68 V at pd entry (a listed miss of tests/test_clock_gen.py, which the stress command will judge).

## Faults

Run: the faults check of the same `signoff run`. Neither fault fails settling, so both are listed misses in signoff/pending (design review finding 10).

| settling_ns | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| nominal | 37.32 | 39.56 | 32.20 |
| pair_half_width | 36.33 | 47.29 | 28.28 |
| reset_quarter_width | 37.35 | 39.33 | 32.26 |

The quarter-width reset switch moves the pedestal to -17.3, -14.8 and -20.8 mV at tt, ss_hot and ff_cold, which the offset row will judge.

## Simulated time and CPU time

From the CI-corner run above. Each run is one ngspice thread with a 0.2 ns (hold_step) or 0.5 ns (supply) step ceiling.

| bench | simulated (us) | CPU (s), tt / ss_hot / ff_cold | CPU per simulated us (s) |
| --- | --- | --- | --- |
| hold_step | 2.9 | 42.3 / 42.8 / 42.3 | 14.6 to 14.8 |
| supply | 2.5 | 36.1 / 37.6 / 37.4 | 14.4 to 15.0 |

At about 15 s a simulated microsecond on the schematic, and the 1.5 times that the plan assumes for extraction, each corner of hold_step would take about 64 s extracted and supply about 56 s.

## CI time on two cores

Run: `bash .ci/run` on a clean clone of commit 3d8164a with an empty HOME, pinned to two cores (`taskset -c 0,1`) of the 8-core machine while other runs used the other cores. It ended with exit 0 and SIGNOFF OPEN in 17 min 47 s of wall time, with a peak memory of 2.3 GB. pytest took 466 s (845 passed, 22 xfailed), signoff's spec check 193 s (hold_step, supply and ota_ac at three corners) and its faults check 139 s (pair_half_width and reset_quarter_width at three corners, cc_open and picker_swapped). The clean-clone run of commit 526f894, before these benches, took 14 min 17 s (runs/verify_5msps.md). The later commits change boot_switch's bottom-plate gate and the reports, not the bench set.
