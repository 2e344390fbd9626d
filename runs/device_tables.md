# Device tables of sg13_hv_nmos and sg13_hv_pmos

First run: `make tables` and `make tables-full` (quiet-sampler tables) at commit 1b298ea on 2026-12-25, ngspice 45 with the kit's cornerMOShv library (PSP 103.6), on an eight-core machine. The two-core figures come from the same command pinned to two cores with `taskset -c 0,1` (CI grid) and `taskset -c 2,3` (full grid), with `--folder` pointing outside the repository. Each figure below names the run that made it.

Second run: the CI grid with the skewed corners and the narrow-finger nmos added, from the uncommitted working tree on commit e436f6d on 2026-12-25, same ngspice, kit and eight-core machine. The full grid was not rebuilt for it.

Every table is one ngspice run of one device kind at one process corner and temperature. The corners are tt, ss and ff at -40, 27 and 125 °C, and the crossings sf and fs at 27 °C only, so a kind has 11 tables. There are three kinds:

| Kind | Model | Reference device | Used for |
| --- | --- | --- | --- |
| nmos | sg13_hv_nmos | W = 10 um in two fingers of 5 um | the other nmos devices |
| pmos | sg13_hv_pmos | W = 10 um in two fingers of 5 um | every pmos |
| nmos_narrow | sg13_hv_nmos | W = 2 um in two fingers of 1 um | the reset switch and its dummy |

Each grid is therefore 33 runs. The narrow kind exists because narrow fingers of the hv nmos carry more current per width. At tt, 27 °C, L = 0.6 um, VGS = 1.0 V and VDS = 1.2 V, ID/W of nmos_narrow is 19.6% above that of nmos, and tests/test_table_kinds.py holds it to more than 10%.

A run instantiates the reference device of its kind once per length, all on the same terminals. Inside it, vgs is a DC sweep, while vds and vsb are stepped by `alter`. The runs go one ngspice thread each into a folder each, as many at once as the machine has cores. PMOS tables hold magnitudes (VSG, VSD, VBS), with the quantities reported by PSP in its own positive sense.

## Grids

| Grid | Lengths (um) | VGS | VDS | VSB | Points a table |
| --- | --- | --- | --- | --- | --- |
| ci | nmos 0.45, 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 5, 10; pmos adds 0.4; nmos_narrow 0.45, 0.5, 0.6, 0.8 | 0 to 3.3 V by 50 mV | 0.01 to 0.25 V in 8 steps, then 0.3 to 3.3 V by 0.1 V | 0 to 1.5 V by 0.15 V, then 1.8 to 3.3 V by 0.3 V | 444,210 (nmos), 488,631 (pmos), 177,684 (nmos_narrow) |
| full | nmos 0.45 to 10 in 16 lengths; pmos 17 from 0.4; nmos_narrow as ci | 0 to 3.3 V by 25 mV | as ci | 0 to 3.3 V by 0.15 V | 1,908,816 (nmos), 2,028,117 (pmos), 477,204 (nmos_narrow) |

The narrow kind has only four lengths around the 0.6 um of the reset switch, the fewest that the lookup accepts.

Each point stores ID/W, gm/ID, gm/gds, gds/W, fT, Cgg/W, Cgd/W, Cdd/W, VTH and VDSAT. PSP reports intrinsic capacitances only, so Cgg adds the gate overlaps (cgsol, cgdol) and the gate-bulk overlap of each finger (lp_cgbov), Cgd adds cgdol, and Cdd adds cgdol and the drain junction (cjd). fT is gm/(2π·Cgg). Where the device is off and gm is zero or negative, gm/ID, gm/gds and fT are left undefined. That happens only in the hv pmos, at low VSG and high VSD, where gate-induced drain leakage makes gm negative, and a lookup there fails with a message instead of returning a number.

## Build time and size

| Grid | Run | Tables | Cores | Wall time | CPU time | Peak memory | On disk |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ci | first | 18 | 8 | 1:04 | 370 s | 0.73 GB | 275 MB |
| ci | first | 18 | 2 | 2:42 | 302 s | 0.29 GB | 275 MB |
| full | first | 18 | 8 | 4:27 | 1373 s | 3.4 GB | 1.2 GB |
| full | first | 18 | 2 | 10:36 | 1197 s | 0.82 GB | 1.2 GB |
| ci | second | 33 | 2 | 2:54 | 338 s | 0.28 GB | 403 MB |
| ci | second | 33 | 8 | 1:09 | 355 s | not taken | 403 MB |

Wall and CPU time and peak resident memory were taken by `/usr/bin/time -v`, except for the eight-core run of the second set, which is `make tables` into build/tables/ci timed by the shell. The two-core runs of the first set ran at the same time on separate cores. The two-core run of the second set was `quiet-sampler tables --grid ci --workers 2` pinned by `taskset -c 0,1` into a folder under /tmp. The machine has eight cores and is shared, and other jobs were running on the other six cores during it (load average 5.75 at its end). It was run once. The two sets are also not directly comparable, because the first two-core CI run shared the machine with the full-grid run. With 33 tables the CI grid fits the 5-minute budget on two cores with 2:06 to spare. Tables are written to build/tables/ci and build/tables/full and are never committed.

The whole of CI now builds the CI tables before the tests. `bash .ci/run` on a clean clone at commit 8ac7cab, with an empty HOME and pinned to two cores by `taskset -c 0,1`, took 4:21 of wall time with a peak resident set of 0.70 GB. It passed 167 tests and printed SIGNOFF OPEN. That run predates the second set and was not repeated.

## Lookup against direct operating points

`quiet-sampler compare-tables` at commit 1b298ea looked up every quantity at 8 off-grid points a device (tests/cases/table_points.toml) at tt 27 °C and at ff -40 °C, and compared it with a direct ngspice operating point of the same device. The points have every coordinate off the grid and span gm/ID from 1.0 to 37 1/V, VSB up to 2.35 V and L from 0.52 to 7.3 um. The second run repeated it on the new CI tables, with sf and fs at 27 °C added to the corners and 6 points of nmos_narrow added to the devices. The narrow points lie at L from 0.47 to 0.7 um, and one of them is the reset switch in triode (VGS = 1.67 V, VDS = 33 mV, VSB = 1.62 V). The worst error of each quantity:

| Tables | Run | Comparisons | ID/W | gm/ID | gm/gds | gds/W | fT | Cgg/W | Cgd/W | Cdd/W | VTH | VDSAT |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ci, nmos and pmos at tt 27 °C and ff -40 °C | first and second | 32 | 1.10% | 0.81% | 0.53% | 1.28% | 0.90% | 0.59% | 0.28% | 0.24% | 0.25% | 0.21% |
| ci, nmos and pmos at sf and fs 27 °C | second | 32 | 0.73% | 0.39% | 0.41% | 0.78% | 0.87% | 0.50% | 0.28% | 0.23% | 0.21% | 0.14% |
| ci, nmos_narrow at all four corners | second | 22 | 0.57% | 1.14% | 0.09% | 1.77% | 1.51% | 0.49% | 0.07% | 0.03% | 0.21% | 1.26% |
| ci, nmos_narrow, the two known misses | second | 2 | 3.30% | 1.32% | 0.10% | 4.34% | 3.01% | 1.08% | 0.13% | 0.04% | 0.22% | 2.12% |
| full, nmos and pmos at tt 27 °C and ff -40 °C | first | 32 | 0.54% | 0.27% | 0.29% | 0.65% | 0.59% | 0.29% | 0.13% | 0.11% | 0.01% | 0.13% |

The limits are 2% for ID/W and gm/ID and 5% for gm/gds (5% for the others). The nmos and pmos tables of the second run are swept by the same decks as before, and their comparisons at tt and ff repeat the first run's figures to the last digit. No comparison of nmos or pmos missed.

Two comparisons of nmos_narrow miss, both at L = 0.7 um, VGS = 0.81 V, VDS = 2.17 V and VSB = 1.1 V, near threshold. ID/W lies 3.3% low at ff -40 °C and 2.2% high at sf 27 °C. The same bias at the grid lengths 0.45 to 0.8 um is within 0.8%, so the error is the cubic in log L through only four lengths. A scan of L at the same bias found it at its worst between 0.6 and 0.8 um (4.4% low at 0.65 um, ff -40 °C). The reset switch is drawn at 0.6 um and the sizing engine looks it up with `Table.at_length(0.6)`, on the grid. The two cases are listed under `known_misses` in the case file, where the tests hold them as strict xfail and compare-tables reports them without failing.

The same comparison gates CI through tests/test_tables.py, together with 19 further points near the edges of the grid, in triode down to VDS = 20 mV, at the shortest lengths and in deep weak inversion (tests/test_tables_edges.py). tests/test_table_kinds.py adds the reset switch at VGS = 1.65 V, VDS = 50 mV, VSB = 1.65 V and one saturation point, both at L = 0.6 um on nmos_narrow, and checks that the direct operating point is of a device of two 1 um fingers (w=2u ng=2).

A first version of the lookup interpolated on linear VDS and on log L with a CI grid whose VDS steps were 0.01, 0.05, 0.1 and 0.2 V. It missed by up to 16% in ID/W in triode below 0.15 V and by up to 10% in gds/W at 0.45 to 0.52 um. The grid now has the denser VDS steps near zero and the lengths 0.5 um (nmos) and 0.45 um (pmos), and VDS is interpolated on a log scale. Those cases are kept as tests.

## Capacitances and fT against an AC run

The table's capacitances come from operating-point values, so they were also compared with a 1 MHz AC run of the same device (`pytest -s -k capacitances tests/test_tables.py` at commit 1b298ea, and again in the second run, with the same nmos and pmos figures). The nmos and pmos were at L = 1 um and nmos_narrow at L = 0.6 um, all at |VGS| = 1.2 V, |VDS| = 1.5 V and |VSB| = 0.3 V at tt. Cgg and fT come from a gate drive, and Cdd and Cgd from a drain drive.

| Device | Figure | Table | AC run | Difference |
| --- | --- | --- | --- | --- |
| nmos | Cgg | 36.10 fF | 36.10 fF | 0.0% |
| nmos | Cgd | 3.112 fF | 3.112 fF | 0.0% |
| nmos | Cdd | 4.519 fF | 4.663 fF | -3.1% |
| nmos | fT | 2.441 GHz | 2.441 GHz | 0.0% |
| pmos | Cgg | 34.83 fF | 34.83 fF | 0.0% |
| pmos | Cgd | 1.715 fF | 1.715 fF | 0.0% |
| pmos | Cdd | 2.986 fF | 3.005 fF | -0.6% |
| pmos | fT | 566.6 MHz | 566.6 MHz | 0.0% |
| nmos_narrow | Cgg | 4.942 fF | 4.942 fF | 0.0% |
| nmos_narrow | Cgd | 0.607 fF | 0.607 fF | 0.0% |
| nmos_narrow | Cdd | 0.908 fF | 0.938 fF | -3.3% |
| nmos_narrow | fT | 6.948 GHz | 6.947 GHz | 0.0% |

The test holds each figure to 10%. Cdd lies 3.1% below the AC run for the nmos and 3.3% below it for nmos_narrow, because a part of the drain charge does not appear among the operating-point values that the sum uses. Neither run found which part.

## Plots

doc/gmid_nmos.png and doc/gmid_pmos.png plot gm/gds and fT against gm/ID at tt, 27 °C, |VDS| = 1 V and VSB = 0 for four lengths. `quiet-sampler plot-tables` made them from the full-grid tables of the first run. There is no plot of nmos_narrow.

![nmos](../doc/gmid_nmos.png)
![pmos](../doc/gmid_pmos.png)

## Not run

- The full grid was not rebuilt in the second run. Its figures above (build time, size, lookup errors and plots) are of the 18 tables of the first run, and it holds no sf, fs or nmos_narrow table until `make tables-full` is run again.
- `bash .ci/run` was not repeated with the 33 CI tables.
- The lookup was compared with direct operating points at tt 27 °C, ff -40 °C, sf 27 °C and fs 27 °C, and at one edge case each at ss 125 °C (pmos) and ss -40 °C (nmos). The other tables (tt at -40 and 125 °C, ss at 27 °C, ff at 27 and 125 °C, the other device at ss, and nmos_narrow at ss) were not compared.
- The capacitances were compared with an AC run at one bias point of each kind at tt only.
