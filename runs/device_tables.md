# Device tables of sg13_hv_nmos and sg13_hv_pmos

Run: `make tables` and `make tables-full` (quiet-sampler tables) at commit 1b298ea on 2026-12-25, ngspice 45 with the kit's cornerMOShv library (PSP 103.6), on an eight-core machine. The two-core figures come from the same command pinned to two cores with `taskset -c 0,1` (CI grid) and `taskset -c 2,3` (full grid), with `--folder` pointing outside the repository. Each figure below names the run that made it.

Every table is one ngspice run of one device at one process corner and temperature (tt, ss and ff at -40, 27 and 125 °C), so each grid is 18 runs. A run instantiates the reference device (W = 10 um in two fingers of 5 um) once per length, all on the same terminals. Inside it, vgs is a DC sweep, while vds and vsb are stepped by `alter`. The runs go one ngspice thread each into a folder each, as many at once as the machine has cores. PMOS tables hold magnitudes (VSG, VSD, VBS), with the quantities reported by PSP in its own positive sense.

## Grids

| Grid | Lengths (um) | VGS | VDS | VSB | Points a table |
| --- | --- | --- | --- | --- | --- |
| ci | nmos 0.45, 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 5, 10; pmos adds 0.4 | 0 to 3.3 V by 50 mV | 0.01 to 0.25 V in 8 steps, then 0.3 to 3.3 V by 0.1 V | 0 to 1.5 V by 0.15 V, then 1.8 to 3.3 V by 0.3 V | 444,210 (nmos), 488,631 (pmos) |
| full | nmos 0.45 to 10 in 16 lengths; pmos 17 from 0.4 | 0 to 3.3 V by 25 mV | as ci | 0 to 3.3 V by 0.15 V | 1,908,816 (nmos), 2,028,117 (pmos) |

Each point stores ID/W, gm/ID, gm/gds, gds/W, fT, Cgg/W, Cgd/W, Cdd/W, VTH and VDSAT. PSP reports intrinsic capacitances only, so Cgg adds the gate overlaps (cgsol, cgdol) and the gate-bulk overlap of each finger (lp_cgbov), Cgd adds cgdol, and Cdd adds cgdol and the drain junction (cjd). fT is gm/(2π·Cgg). Where the device is off and gm is zero or negative, gm/ID, gm/gds and fT are left undefined. That happens only in the hv pmos, at low VSG and high VSD, where gate-induced drain leakage makes gm negative, and a lookup there fails with a message instead of returning a number.

## Build time and size

| Grid | Cores | Wall time | CPU time | Peak memory | On disk |
| --- | --- | --- | --- | --- | --- |
| ci | 8 | 1:04 | 370 s | 0.73 GB | 275 MB |
| ci | 2 | 2:42 | 302 s | 0.29 GB | 275 MB |
| full | 8 | 4:27 | 1373 s | 3.4 GB | 1.2 GB |
| full | 2 | 10:36 | 1197 s | 0.82 GB | 1.2 GB |

Wall and CPU time and peak resident memory were taken by `/usr/bin/time -v`. The two-core runs of both grids ran at the same time on separate cores. The CI grid therefore fits the 5-minute budget on two cores with 2:18 to spare. Tables are written to build/tables/ci and build/tables/full and are never committed.

The whole of CI now builds the CI tables before the tests. `bash .ci/run` on a clean clone at commit 8ac7cab, with an empty HOME and pinned to two cores by `taskset -c 0,1`, took 4:21 of wall time with a peak resident set of 0.70 GB. It passed 167 tests and printed SIGNOFF OPEN.

## Lookup against direct operating points

`quiet-sampler compare-tables` at commit 1b298ea looked up every quantity at 8 off-grid points a device (tests/cases/table_points.toml) at tt 27 °C and at ff -40 °C, and compared it with a direct ngspice operating point of the same device. The points have every coordinate off the grid and span gm/ID from 1.0 to 37 1/V, VSB up to 2.35 V and L from 0.52 to 7.3 um. The worst error of each quantity over the 32 comparisons:

| Tables | ID/W | gm/ID | gm/gds | gds/W | fT | Cgg/W | Cgd/W | Cdd/W | VTH | VDSAT |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ci | 1.10% | 0.81% | 0.53% | 1.28% | 0.90% | 0.59% | 0.28% | 0.24% | 0.25% | 0.21% |
| full | 0.54% | 0.27% | 0.29% | 0.65% | 0.59% | 0.29% | 0.13% | 0.11% | 0.01% | 0.13% |

The limits are 2% for ID/W and gm/ID and 5% for gm/gds (5% for the others), and no comparison missed. The same comparison gates CI through tests/test_tables.py, together with 19 further points near the edges of the grid, in triode down to VDS = 20 mV, at the shortest lengths and in deep weak inversion (tests/test_tables_edges.py).

A first version of the lookup interpolated on linear VDS and on log L with a CI grid whose VDS steps were 0.01, 0.05, 0.1 and 0.2 V. It missed by up to 16% in ID/W in triode below 0.15 V and by up to 10% in gds/W at 0.45 to 0.52 um. The grid now has the denser VDS steps near zero and the lengths 0.5 um (nmos) and 0.45 um (pmos), and VDS is interpolated on a log scale. Those cases are kept as tests.

## Capacitances and fT against an AC run

The table's capacitances come from operating-point values, so they were also compared with a 1 MHz AC run of the same device (`pytest -s -k capacitances tests/test_tables.py` at commit 1b298ea). Both devices were at L = 1 um, |VGS| = 1.2 V, |VDS| = 1.5 V and |VSB| = 0.3 V at tt. Cgg and fT come from a gate drive, and Cdd and Cgd from a drain drive.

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

The test holds each figure to 10%. Cdd lies 3.1% below the AC run for the nmos, because a part of the drain charge does not appear among the operating-point values that the sum uses. This run did not find which part.

## Plots

doc/gmid_nmos.png and doc/gmid_pmos.png plot gm/gds and fT against gm/ID at tt, 27 °C, |VDS| = 1 V and VSB = 0 for four lengths. `quiet-sampler plot-tables` made them from the full-grid tables of the run above.

![nmos](../doc/gmid_nmos.png)
![pmos](../doc/gmid_pmos.png)

## Not run

- The lookup was compared with direct operating points at tt 27 °C and ff -40 °C, and at one edge case each at ss 125 °C (pmos) and ss -40 °C (nmos). The other tables (tt at -40 and 125 °C, ss at 27 °C, ff at 27 and 125 °C, and the other device at ss) were not compared.
- The capacitances were compared with an AC run at one bias point of each device at tt only.
