# Compensation study runs

Run: `make study` (`quiet-sampler study --folder build/study_report`) at commit e935edb on 2026-12-25, on two cores of an 8-core machine (`taskset -c 6,7`) while other runs held the rest. Wall time 80 s, peak memory 0.09 GB, ngspice-45. Settling comes from the flip-around step, as in `make verify` (design review finding 29), and is held to 10%; the other figures to 25%. It verifies both styles of designs/sample_hold_5msps.toml on the schematic at tt, ss_hot, ff_cold, sf and fs, with the decks of `make verify`, and prints them side by side. The engine's figures (current, noise, Rz·gm2) are predictions from the same design file. The area line is the gate area of every MOS device plus the capacitor area, taken from each style's cell.

```
rz style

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
| gbw_mhz (MHz) | sf | 43.57 | 41.48 | +5.0% |
| pm_hold_deg (deg) | sf | 78.54 | 75.11 | +4.6% |
| crossover_hold_mhz (MHz) | sf | 35.68 | 36.96 | -3.5% |
| pm_track_deg (deg) | sf | 66.19 | 64.14 | +3.2% |
| crossover_track_mhz (MHz) | sf | 40.69 | 38.72 | +5.1% |
| settling_ns (ns) | sf | 26.85 | 25.7 | +4.5% |
| gbw_mhz (MHz) | fs | 42.68 | 40.64 | +5.0% |
| pm_hold_deg (deg) | fs | 78.99 | 75.62 | +4.5% |
| crossover_hold_mhz (MHz) | fs | 35.09 | 36.3 | -3.3% |
| pm_track_deg (deg) | fs | 67.54 | 65.43 | +3.2% |
| crossover_track_mhz (MHz) | fs | 40.19 | 38.18 | +5.3% |
| settling_ns (ns) | fs | 27.46 | 26.22 | +4.7% |
misses = 1
- verify:settling_ns:ff_cold  predicted 22.59 ns, ngspice 26.85 ns, error -15.9%

buffer style, refused: buffer style: current_ua: 837 at ff_cold_wcs against a limit of 800 (active_current row); misses by 37

| figure | corner | predicted | ngspice | error |
| --- | --- | --- | --- | --- |
| gbw_mhz (MHz) | tt | 54.9 | 55.03 | -0.2% |
| pm_hold_deg (deg) | tt | 91.06 | 87.08 | +4.6% |
| crossover_hold_mhz (MHz) | tt | 40.84 | 45.1 | -9.4% |
| pm_track_deg (deg) | tt | 83.25 | 79.17 | +5.2% |
| crossover_track_mhz (MHz) | tt | 52.16 | 51.46 | +1.4% |
| settling_ns (ns) | tt | 35.38 | 89.42 | -60.4% |
| gbw_mhz (MHz) | ss_hot | 39.55 | 39.53 | +0.0% |
| pm_hold_deg (deg) | ss_hot | 90.75 | 87.49 | +3.7% |
| crossover_hold_mhz (MHz) | ss_hot | 30.44 | 33.11 | -8.1% |
| pm_track_deg (deg) | ss_hot | 81.77 | 78.68 | +3.9% |
| crossover_track_mhz (MHz) | ss_hot | 37.09 | 36.58 | +1.4% |
| settling_ns (ns) | ss_hot | 42.85 | 105.1 | -59.2% |
| gbw_mhz (MHz) | ff_cold | 73.04 | 73.33 | -0.4% |
| pm_hold_deg (deg) | ff_cold | 91.04 | 86.15 | +5.7% |
| crossover_hold_mhz (MHz) | ff_cold | 52.05 | 58.43 | -10.9% |
| pm_track_deg (deg) | ff_cold | 83.66 | 78.48 | +6.6% |
| crossover_track_mhz (MHz) | ff_cold | 69.8 | 68.86 | +1.4% |
| settling_ns (ns) | ff_cold | 30.41 | 79.07 | -61.5% |
| gbw_mhz (MHz) | sf | 55.51 | 55.62 | -0.2% |
| pm_hold_deg (deg) | sf | 91.01 | 86.99 | +4.6% |
| crossover_hold_mhz (MHz) | sf | 41.14 | 45.48 | -9.5% |
| pm_track_deg (deg) | sf | 82.77 | 78.74 | +5.1% |
| crossover_track_mhz (MHz) | sf | 52.53 | 51.85 | +1.3% |
| settling_ns (ns) | sf | 35.23 | 90.32 | -61.0% |
| gbw_mhz (MHz) | fs | 54.28 | 54.41 | -0.2% |
| pm_hold_deg (deg) | fs | 91.11 | 87.16 | +4.5% |
| crossover_hold_mhz (MHz) | fs | 40.52 | 44.68 | -9.3% |
| pm_track_deg (deg) | fs | 83.69 | 79.57 | +5.2% |
| crossover_track_mhz (MHz) | fs | 51.75 | 51.03 | +1.4% |
| settling_ns (ns) | fs | 35.52 | 88.58 | -59.9% |
misses = 5
- verify:settling_ns:tt  predicted 35.38 ns, ngspice 89.42 ns, error -60.4%
- verify:settling_ns:ss_hot  predicted 42.85 ns, ngspice 105.1 ns, error -59.2%
- verify:settling_ns:ff_cold  predicted 30.41 ns, ngspice 79.07 ns, error -61.5%
- verify:settling_ns:sf  predicted 35.23 ns, ngspice 90.32 ns, error -61.0%
- verify:settling_ns:fs  predicted 35.52 ns, ngspice 88.58 ns, error -59.9%

| figure | source | style | tt | ss_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- | --- | --- |
| phase margin in hold (deg) | ngspice | rz | 75.36 | 76.26 | 74.06 | 75.11 | 75.62 |
| phase margin in hold (deg) | ngspice | buffer | 87.08 | 87.49 | 86.15 | 86.99 | 87.16 |
| phase margin in track (deg) | ngspice | rz | 64.79 | 64.31 | 64.47 | 64.14 | 65.43 |
| phase margin in track (deg) | ngspice | buffer | 79.17 | 78.68 | 78.48 | 78.74 | 79.57 |
| settling of the 0.8 V step, worse polarity (ns) | ngspice | rz | 25.96 | 32.52 | 26.85 | 25.7 | 26.22 |
| settling of the 0.8 V step, worse polarity (ns) | ngspice | buffer | 89.42 | 105.1 | 79.07 | 90.32 | 88.58 |
| GBW into the load (MHz) | ngspice | rz | 41.07 | 30.01 | 53.72 | 41.48 | 40.64 |
| GBW into the load (MHz) | ngspice | buffer | 55.03 | 39.53 | 73.33 | 55.62 | 54.41 |
| OTA and ibias current, hold operating point (uA) | ngspice | rz | 467.3 | 463.6 | 471.3 | 467.1 | 467.5 |
| OTA and ibias current, hold operating point (uA) | ngspice | buffer | 821.4 | 815 | 828.6 | 821.1 | 821.9 |
| block current with the switches' charge (uA) | engine | rz | 470 | 466.3 | 474.1 | 469.8 | 470.3 |
| block current with the switches' charge (uA) | engine | buffer | 829.5 | 822.7 | 837 | 829 | 830 |
| sampled noise, both shares (uV) | engine | rz | 183.6 | 197.8 | 174.1 | 183.1 | 184.2 |
| sampled noise, both shares (uV) | engine | buffer | 183.1 | 196.8 | 174.1 | 182.5 | 183.8 |
| Rz*gm2 | engine | rz | 1.008 | 0.9787 | 1.024 | 1.011 | 1.004 |
| gate and capacitor area (um2) | cell | rz | 1325 | | | | |
| gate and capacitor area (um2) | cell | buffer | 4596 | | | | |
```
