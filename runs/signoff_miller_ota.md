# Sign-off of miller_ota

miller_ota is now generated from the engine's design file (designs/sample_hold_5msps.toml). Its figures come first below, and the first cut's follow unchanged for comparison.

## The cell from the design file

Run: `make layout`, then `signoff run signoff/sample_hold.toml -v` (signoff 1.6c) on 2026-12-25 at commit e2f7d0d, on an eight-core machine. The verdict was SIGNOFF OPEN: lock, drc, lvs, pex and faults passed, and every item that spec failed is on signoff/pending. lef, rebuilt and goals had nothing to judge.

| Check | Status | Seconds | What it saw |
| --- | --- | --- | --- |
| lock | pass | 0 | the limits file equals the locked one |
| drc | pass | 7 | no violation in miller_ota |
| lvs | pass | 1 | 20 devices and 7 ports match (the Rz replica mr1, mr2 and mr3 among them), port order as configured |
| pex | pass | 2 | 608.8 fF and 445 resistors of wiring |
| spec | open | 4 | dc_gain met; the six other binding rows have no bench yet and are pending |
| faults | pass | 7 | cc_open caught by lvs (the top plate of cc is a net of its own) |

The layout measures 9435 um2 (figure miller_ota.area_um2 of the same run), against 5629 um2 for the first cut. m6 alone is 33 fingers of 5/2 um.

Bench ota_ac on the extracted netlist, from each corner's run.log of the same run, beside the schematic from `quiet-sampler characterise --corner tt --corner ss_hot --corner ff_cold` at the same commit:

| Corner | gain_db extracted | gbw_mhz extracted | pm_unity_deg extracted | gain_db schematic | gbw_mhz schematic | pm_unity_deg schematic |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 71.41 | 40.21 | 73.55 | 71.46 | 41.07 | 76.63 |
| ss_hot | 70.77 | 29.46 | 74.83 | 70.82 | 30.01 | 77.78 |
| ff_cold | 71.67 | 52.43 | 71.58 | 71.71 | 53.72 | 74.97 |

The wiring costs 0.6 to 1.3 MHz of unity-gain frequency (1.8 to 2.4%) and 3.0 to 3.4 degrees of unity-gain margin. The dc_gain row (at least 66 dB) is met with 4.8 dB to spare at its worst corner, ss_hot, where the first cut had 14.5 dB, because the engine takes the shortest mirror length whose gain on the schematic meets its own floor of 69 dB (0.6 um, where the first cut had 1 um). The unity-gain margin with the bare 1 pF load, which is not a row, is 71.6 degrees at ff_cold against the first cut's 56.7. The phase_margin row needs the hold_loop command and stays on signoff/pending.

Mismatch was not simulated in this run (signoff notes it).

## The first cut

Run: `signoff run signoff/sample_hold.toml -v` (signoff 1.6c) on 2026-12-25 at commit 0e89b25, after `make layout`, on a two-core machine. The verdict was SIGNOFF OPEN: lock, drc, lvs, pex and faults passed, and every item that spec failed is on signoff/pending. lef, rebuilt and goals had nothing to judge.

| Check | Status | Seconds | What it saw |
| --- | --- | --- | --- |
| lock | pass | 0.0 | the limits file equals the locked one |
| drc | pass | 7.5 | no violation in miller_ota (density rules run only on cells marked for them, antenna rules are not run) |
| lvs | pass | 0.8 | 17 devices and 7 ports match, port order as configured |
| pex | pass | 1.8 | 352.3 fF and 451 resistors of wiring |
| spec | open | 3.0 | dc_gain met; the six other binding rows have no bench yet and are pending |
| faults | pass | 2.2 | cc_open caught by lvs (the top plate of cc is a net of its own) |

The layout measures 5629 um2 (figure miller_ota.area_um2 of the same run).

Bench ota_ac on the extracted netlist with parasitics = "rc". gain_db, gbw_mhz and pm_unity_deg are the lines that the bench prints in each corner's run.log of the same run.

| Corner | gain_db | gbw_mhz | pm_unity_deg |
| --- | --- | --- | --- |
| tt | 81.18 | 46.33 | 63.34 |
| ss_hot | 80.50 | 34.05 | 69.34 |
| ff_cold | 81.42 | 60.14 | 56.66 |

Against the schematic in runs/ota_first_cut.md, the wiring costs between 0.5 and 1.8 MHz of unity-gain frequency (1.6 to 2.9%) and between 2.7 and 2.8 degrees of unity-gain phase margin at each corner. The dc_gain row (at least 66 dB) is met with 14.5 dB to spare at its worst corner, ss_hot. The unity-gain margin with the bare 1 pF load is not a row. At ff_cold it is 56.7 degrees, so the hold loop's phase_margin row (at least 60 degrees) needs its own bench before this sizing can be trusted there. The row stays on signoff/pending until the hold_loop command is built.

Mismatch was not simulated in this run (signoff notes it), and the stretch rows were not measured because their benches are not built.

## Time and memory of CI

`bash .ci/run` on a clean clone (`git clone . /tmp/x`, empty HOME) at commit 16dcc6c, timed with `/usr/bin/time -v` on the same two-core machine, took 22 s of wall time with a peak resident set of 415 MB in its largest process. It printed SIGNOFF OPEN. In that clone lock was N/A because the clone has no ../shared/lock beside it. The bench set is one bench (ota_ac) at three corners, and the spec check took 3 s of it, so the two-core time is the measured one and eight cores would not shorten it much.

At commit 2cca91e, after the sizing engine gained its ngspice steps and the tables their sf, fs and nmos_narrow kinds, `bash .ci/run` on a clean clone with an empty HOME, pinned to two cores of an eight-core machine by `taskset -c 0,1` while other jobs ran on the other cores, took 667 s of wall time (measured by `/usr/bin/time`). It built 33 tables, sized both styles with the ngspice steps, ran pytest (586 passed, 14 xfailed, 161.6 s) and ended in SIGNOFF OPEN. The bench set of signoff is unchanged, so no bench's time was measured again.

At commit e2f7d0d, with miller_ota generated from the design file, the two configuration benches and the xschem views, `bash .ci/run` on a clean clone with an empty HOME, pinned to two cores of an eight-core machine by `taskset -c 0,1`, took 492 s of wall time with a peak resident set of 1.99 GB (both from `/usr/bin/time -v`). It built 33 tables, sized both styles, ran pytest (654 passed, 14 xfailed, 207 s, of which the xschem netlisting and the bench runs of tests/test_views.py take about 5 s) and ended in SIGNOFF OPEN. In that clone lock was N/A because the clone has no ../shared/lock beside it.

At commit 8e67e56, with `make verify` in `make test`, the current-buffer style's netlist and its ngspice steps in the sizing, and the tests of the probe and of verification, `bash .ci/run` on a clean clone with an empty HOME, pinned to two cores of an eight-core machine by `taskset -c 0,1`, took 572 s of wall time with a peak resident set of 2.01 GB (both from `/usr/bin/time -v`). It built 33 tables, ran `quiet-sampler verify` (no misses), sized both styles (the buffer style is refused at the final check for its current and written for the compensation study), ran pytest (750 passed, 15 xfailed, 256 s) and ended in SIGNOFF OPEN. drc, lvs, pex and faults passed, and the spec items of miller_ota passed as before. Alone on the same two cores, `quiet-sampler verify` took 12.5 s and 0.09 GB (15 ngspice runs), and tests/test_verify.py with tests/test_probe.py took 37 s. The bench set of signoff is unchanged, so no bench's time was measured again.
