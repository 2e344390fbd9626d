# make verify of sample_hold_5msps

Run: `make verify` (`quiet-sampler verify`) at commit 8e67e56 on 2026-12-25, on six cores of an 8-core machine (`taskset -c 2-7`). Wall time 7.0 s, peak memory 0.09 GB, ngspice-45. On two cores it takes 12.5 s (runs/signoff_miller_ota.md). It compares the Rz style of designs/sample_hold_5msps.toml, the block's own, with ngspice on the schematic at the CI corners. Settling counts from the start of the 0.8 V step on the hold bench, so the engine's 2 ns clock gap is taken off its prediction.

```
predictions of the rz style of designs/sample_hold_5msps.toml against ngspice on the schematic, at tt, ss_hot, ff_cold

| figure | corner | predicted | ngspice | error |
| --- | --- | --- | --- | --- |
| gbw_mhz (MHz) | tt | 43.13 | 41.07 | +5.0% |
| pm_hold_deg (deg) | tt | 78.76 | 75.36 | +4.5% |
| crossover_hold_mhz (MHz) | tt | 35.39 | 36.64 | -3.4% |
| pm_track_deg (deg) | tt | 66.87 | 64.79 | +3.2% |
| crossover_track_mhz (MHz) | tt | 40.45 | 38.47 | +5.2% |
| settling_ns (ns) | tt | 27.16 | 23.03 | +18.0% |
| gbw_mhz (MHz) | ss_hot | 31.41 | 30.01 | +4.7% |
| pm_hold_deg (deg) | ss_hot | 79.11 | 76.26 | +3.7% |
| crossover_hold_mhz (MHz) | ss_hot | 26.34 | 27.15 | -3.0% |
| pm_track_deg (deg) | ss_hot | 66.05 | 64.31 | +2.7% |
| crossover_track_mhz (MHz) | ss_hot | 29.16 | 27.88 | +4.6% |
| settling_ns (ns) | ss_hot | 34.71 | 29.63 | +17.1% |
| gbw_mhz (MHz) | ff_cold | 56.74 | 53.72 | +5.6% |
| pm_hold_deg (deg) | ff_cold | 78.03 | 74.06 | +5.4% |
| crossover_hold_mhz (MHz) | ff_cold | 45.35 | 47.12 | -3.8% |
| pm_track_deg (deg) | ff_cold | 66.78 | 64.47 | +3.6% |
| crossover_track_mhz (MHz) | ff_cold | 53.45 | 50.46 | +5.9% |
| settling_ns (ns) | ff_cold | 22.05 | 25.57 | -13.8% |

settling by polarity: tt 22.04 ns rising, 23.03 ns falling, ss_hot 28.3 ns rising, 29.63 ns falling, ff_cold 25.57 ns rising, 18.41 ns falling
misses = 0
signoff/pending lists exactly these 0 misses
```
