# make verify of sample_hold_5msps

Run: `make verify` (`quiet-sampler verify --folder build/verify_report`) at commit e935edb on 2026-12-25, on two cores of an 8-core machine (`taskset -c 6,7`). Wall time 19.6 s, peak memory 0.09 GB, ngspice-45. It compares the Rz style of designs/sample_hold_5msps.toml, the block's own, with ngspice on the schematic at the CI corners. Settling now comes from the flip-around step (benches/flip_step.spice, design review finding 29): from the clk edge, which includes the 2 ns gap, to ±1.6 mV of each polarity's own final value after 500 ns. The engine's prediction counts from the same edge, so nothing is taken off it. Settling is held to 10% of ngspice, every other figure to 25%. The pedestal is vout's final value less vin, beside the engine's pedestal from its reset-edge runs.

One figure misses: settling at ff_cold, 22.59 ns predicted against 26.85 ns (-15.9%). The bench's rising step overshoots by 2.3 mV, past the 1.6 mV band, and the model's by 1.2 mV. It is the row verify:settling_ns:ff_cold of signoff/pending, and the listed miss of tests/test_flip.py, which also compares the model with the bench at 0.5 and 2 pF (doc/design_review.rst, row 29).

```
predictions of the rz style of designs/sample_hold_5msps.toml against ngspice on the schematic, at tt, ss_hot, ff_cold

| figure | corner | predicted | ngspice | error |
| --- | --- | --- | --- | --- |
| gbw_mhz (MHz) | tt | 43.13 | 41.07 | +5.0% |
| pm_hold_deg (deg) | tt | 78.76 | 75.36 | +4.5% |
| crossover_hold_mhz (MHz) | tt | 35.39 | 36.64 | -3.4% |
| pm_track_deg (deg) | tt | 66.87 | 64.79 | +3.2% |
| crossover_track_mhz (MHz) | tt | 40.45 | 38.47 | +5.2% |
| settling_ns (ns) | tt | 27.15 | 25.96 | +4.6% |
| gbw_mhz (MHz) | ss_hot | 31.41 | 30.01 | +4.7% |
| pm_hold_deg (deg) | ss_hot | 79.11 | 76.26 | +3.7% |
| crossover_hold_mhz (MHz) | ss_hot | 26.34 | 27.15 | -3.0% |
| pm_track_deg (deg) | ss_hot | 66.05 | 64.31 | +2.7% |
| crossover_track_mhz (MHz) | ss_hot | 29.16 | 27.88 | +4.6% |
| settling_ns (ns) | ss_hot | 33.69 | 32.52 | +3.6% |
| gbw_mhz (MHz) | ff_cold | 56.74 | 53.72 | +5.6% |
| pm_hold_deg (deg) | ff_cold | 78.03 | 74.06 | +5.4% |
| crossover_hold_mhz (MHz) | ff_cold | 45.35 | 47.12 | -3.8% |
| pm_track_deg (deg) | ff_cold | 66.78 | 64.47 | +3.6% |
| crossover_track_mhz (MHz) | ff_cold | 53.45 | 50.46 | +5.9% |
| settling_ns (ns) | ff_cold | 22.59 | 26.85 | -15.9% |

| corner | rising (ns) | falling (ns) | pedestal rising (mV) | pedestal falling (mV) | engine's pedestal (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 23.37 | 25.96 | 1.24 | 1.81 | 1.51 |
| ss_hot | 29.74 | 32.52 | 1.26 | 1.84 | 1.53 |
| ff_cold | 26.85 | 21.36 | 1.1 | 1.71 | 1.39 |
misses = 1
- verify:settling_ns:ff_cold  predicted 22.59 ns, ngspice 26.85 ns, error -15.9%
signoff/pending lists exactly these 1 misses
```

## CI time on two cores

Both runs are `bash .ci/run` on a clean clone with an empty HOME, pinned to two cores (`taskset -c 0,1`) of the 8-core machine while other work ran on the other cores.

| commit | what `make test` sizes | wall time |
| --- | --- | --- |
| a4408ae (before) | the block with the command, and again in the pytest fixture | 10 min 35 s, of which pytest 305 s (751 passed, 15 xfailed) |
| e935edb (after) | the block once, with the command; pytest reads that run's results | 14 min 28 s, of which pytest 544 s (794 passed, 16 xfailed) |

The fixture no longer sizes: in a pytest run on two cores of that change alone (before the flip-around tests), its set-up took 46.1 s before and 0.015 s after, and the whole suite 315.7 s before and 269.6 s after. CI still grew, because the same commit added tests that run ngspice or size: tests/test_flip.py runs the flip-around bench 18 times (175 s on two cores at e935edb), and tests/test_refusals.py sizes four more specifications (the narrower range, the fast-clock case that now sizes, and the two overdrive cases). The next commit runs the 18 bench runs of tests/test_flip.py on both cores at once, which takes that file from 175 s to 64 s on two cores (`pytest tests/test_flip.py` under `taskset -c 2,3`); the clean-clone run of that commit is not in this table.
