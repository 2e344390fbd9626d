# quiet-sampler

quiet-sampler sizes a sample-and-hold for the IHP SG13G2 process from its specification, writes its SPICE views, benches and klayout.db layouts, and proves the result in ngspice and in sign-off. Every device is a 3.3 V device of the kit (sg13_hv_nmos, sg13_hv_pmos, cap_cmim).

The sample-and-hold is drawn on the schematic. miller_ota is the two-stage Miller OTA that holds the sample, with Cc, the NMOS Rz and the replica that biases Rz's gate, and it has a layout. boot_switch is the bootstrapped input switch with Cb, its charge rail and its protected, current-limited discharge. clock_gen makes the reset, track and hold phases from clk and holds them off with pd high until the next rising clk edge. sample_hold is the top cell, with Cs, the reset switch and its dummy, the flip transmission gate and the power-down ties. Their sizes come from the sizing engine's design file, designs/sample_hold_5msps.toml, from which their netlists (cells/), their xschem schematics and symbols (xschem/), miller_ota's layout (quiet_sampler/layout) and the benches are generated. The three new cells have no layout yet, so signoff judges their rows on the schematic. terminal_voltage fails with miller_ota's drawn layout in place of its schematic, at pd's edges (signoff/pending). The hand-sized first cut that came before miller_ota is described in doc/ota_first_cut.rst. signoff/pending lists every row, layout and fault that is not built or not met, with its reason.

## Set-up and use

On a fresh machine of the project's kind, from the repository's root:

```
make          # installs the package into .venv, builds the CI tables, sizes the block, writes miller_ota's views and prints its figures at tt
make test     # the same set-up, then the unit tests, the pending list and a whole sign-off run
```

`make test` sizes the block with `quiet-sampler size --out build/designs/sample_hold_5msps.toml --results build/designs/sample_hold_5msps.pickle`, and the unit tests read the sizing of that run from the pickle rather than sizing again, so they fail when it is missing, garbled or sized from another specification, other sources or other tables.

The main job is `quiet-sampler size` (`make size`). It sizes the sample-and-hold from specs/sample_hold_5msps.toml and the device tables at the worst of the nine corners and crossings for each step, in whole fingers of the tables' own 5 um reference finger. It then runs two ngspice steps: an operating point of the sized miller_ota, compared device by device with the engine's figures, and runs of the reset edge that size the pedestal dummy. It prints a report of each step with its binding constraint, the sizes, the predicted figures at tt, ss_hot and ff_cold and the device-by-device comparison, and writes designs/sample_hold_5msps.toml. It sizes both compensation styles of the OTA (Cc with an NMOS Rz, and the current buffer of Fig. 5.25), and a specification that cannot be met ends in a refusal that names the step, the constraint, the corner and by how much. The block uses the Rz style (doc/compensation_study.rst). The current-buffer style misses the active_current row, and its sizes and cell are kept in the design file with that refusal for the study. doc/sizing.rst describes the steps and the models behind the predictions.

`quiet-sampler views` (`make views`, which `make` and `make layout` run first) writes every view of the committed design file: the SPICE view of each cell, the two configuration benches, the flip-around step, and an xschem schematic and symbol of each, with the kit's symbols referenced from its library. xschem/xschemrc loads the kit's settings and adds the project's folder, so `xschem --rcfile xschem/xschemrc xschem/hold_config.sch` opens a bench with PDK=ihp-sg13g2 set. The benches hold miller_ota with Cs, the reset switch and its dummy, the input switch and the flip gate at the levels of each phase. hold_config has a 1e12 H inductor from vout to vg for the DC level of vg and a step source in series with Cs, whose `step` parameter moves vout and cs_bot by that many volts. flip_step starts in track at vin and takes the block into hold with the engine's edges: at its clk edge (5 ns) the reset gate falls and the dummy's rises, the input switch's boosted gate falls from vin plus the boost at the end of track (1.26 ns later), and the flip gate closes a gap (7.06 ns, clock_gen's at tt) after the clk edge, each over 0.3 ns. These configuration benches set no vdd, models or analysis, which the deck that includes it adds. tests/test_views.py netlists each schematic with xschem and compares it device by device with the SPICE views.

The views also include the three clocked benches of sample_hold that signoff runs. benches/hold_step.sp starts from the operating point with pd high, releases the block, and takes a 1.6 V sample-to-sample step each way, then each polarity's final value after a 500 ns track and a 500 ns hold. Its post script (`python -m quiet_sampler.hold_step`) prints settling_ns, the worse polarity from the clk edge to the last exit from ±1.6 mV of its own final value, with residual_mv on vg and each polarity's pedestal beside. benches/supply.sp prints active_ua, the mean current into vdd and ibias over 10 periods of the fft bench's input after 2, and powerdown_na at the operating point with pd high. benches/wakeup.sp starts from the same operating point and lets pd fall at t0 with the clock running and vin at 2.45 V, once for each t0 (1 ns before and after each clk edge). Its post script (`python -m quiet_sampler.wakeup`) prints wakeup_ns, the worst phase's time from t0 to the end of the first hold from which every later held value lies within ±1.6 mV of the last, with that phase's t0 and each phase's own figure. `quiet-sampler block` runs the three at any corners or crossings, one run at a time, and prints their figures with each run's simulated and CPU time (runs/sample_hold_schematic.md). `--long-wakeup` runs wakeup at sixteen phases across the period, outside CI.

signoff also runs the stress command (`python -m quiet_sampler.stress`) on sample_hold at each corner. It runs two transients from the operating point with pd high, one woken at each end of the input range. The low run holds three samples at 0.85 V and three at 2.45 V, steps back by 1.6 V, plays four periods of the fft bench's tone and enters power-down in a hold. The high run holds four samples at 2.45 V and enters power-down in a track with the gate boosted. Only the nets on MOS terminals are saved. A device is judged when one of its terminals lies on a net that leaves vss - 0.1 V to vdd + 0.1 V, on either plate of Cb, or when it is the input switch. terminal_v is the largest abs(VGS), abs(VGD) or abs(VDS) of the judged devices, printed with device, pair, time and run. Beside it, ungated, are the largest pair of the other devices, the largest bulk pair of all of them and of the input switch, and the least and greatest level of every net inside miller_ota. stress.txt in the run's folder lists every device. `quiet-sampler stress --corner NAME` runs the same command at any corner or crossing (runs/stress_wakeup_schematic.md).

`make characterise` prints the operating point, open-loop AC and slew of miller_ota on the schematic at every corner and crossing.

`make verify` (`quiet-sampler verify`, run by `make test`) compares the engine's predictions with ngspice on the schematic at tt, ss_hot and ff_cold: GBW from the open-loop ota_ac deck, phase margin and crossover of the hold and track loops, and the settling of the flip-around step from vcm to vcm ± 0.8 V, from the clk edge to ±1.6 mV of each polarity's own final value, with the pedestal (final value less vin) printed beside the engine's. The loops are measured on the generated benches with a Tian double-injection probe (quiet_sampler/probe.py), which gathers every device between vout and cs_bot in hold, or between vout and vg in track, onto one net and probes there. A figure more than 25% from ngspice is a miss, and settling more than 10% from it. It prints the table and the misses, and it fails when the misses and the `verify:` rows of signoff/pending differ. `make study` runs the same comparison for both compensation styles at the CI corners and the sf and fs crossings and prints them side by side (doc/compensation_study.rst).

`make tables` sweeps sg13_hv_nmos and sg13_hv_pmos on two 5 um fingers, and sg13_hv_nmos on two 1 um fingers (the kind nmos_narrow, for the reset switch and its dummy), in batch ngspice at tt, ss and ff at -40, 27 and 125 °C and at sf and fs at 27 °C, and writes their gm/ID tables to build/tables/ci. The grid is the coarse one that CI uses (about 3 minutes on two cores, runs/device_tables.md). `make tables-full` writes the finer grid for design work to build/tables/full; runs/device_tables.md gives its time for the older set of tables, and it was not rebuilt with the new kinds. Tables are never committed. quiet_sampler/tables.py looks up any stored quantity (ID/W, gm/ID, gm/gds, gds/W, fT, Cgg/W, Cgd/W, Cdd/W, VTH, VDSAT) at a length and bias, and the inverse lookups such as VGS at a given gm/ID:

```
from quiet_sampler import tables
nmos = tables.load("nmos", "tt", 27)
vgs = nmos.vgs_at("gm_id", 12, l=1.0, vds=1.0)
current_density = nmos.at("id_w", "gm_id", 12, l=1.0, vds=1.0)  # A/um
```

`quiet-sampler compare-tables` compares lookups with direct operating points at the points of tests/cases/table_points.toml, and `quiet-sampler plot-tables` draws the gm/ID plots in doc/ (it needs the `plot` extra, `pip install -e '.[plot]'`). runs/device_tables.md reports a build of both grids.

specs/sample_hold_5msps.toml is the default block's specification: supply, temperature range, load, clock, input range and every row with its limit, each as a number with its unit. `quiet_sampler.spec.load` reads it and fails with a clear error on a missing key, a garbled number, an unknown unit or a min above a max; a test checks that its limits equal those of signoff/sample_hold.limits.toml. quiet_sampler/equations.py holds the closed forms that the sizing engine will use (kT/C and OTA noise, track error, bootstrap charge sharing, and equations 5.8 to 5.59 of the reference chapter on two-stage amplifiers), and quiet_sampler/corners.py picks the corner with the least margin for a quantity:

```
from quiet_sampler.corners import worst
worst({"tt": 66.0, "ss_hot": 61.2, "ff_cold": 70.3}, lower=60)  # picks ss_hot, the least margin (61.2 - 60)
```

## Tools

The project needs these tools on PATH, as the machine provides them: `signoff` (the sign-off command), ngspice, xschem, KLayout, Magic and Netgen, with the IHP SG13G2 kit under `$PDK_ROOT`. Python 3.11 runs the package; pip installs its packages (klayout, numpy, scipy and pytest) into `.venv`.

`signoff run signoff/sample_hold.toml` judges the block. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which is the case while cells and benches are still missing.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| quiet_sampler/ | the package: design files, netlists, layout generators, simulation runs, device tables |
| designs/ | the sized design file, with the sizes and connections of each cell |
| cells/ | SPICE views, generated from designs/ |
| benches/ | ngspice decks, and the configuration benches generated from designs/ |
| xschem/ | schematics and symbols generated from designs/, and the xschemrc that finds them |
| specs/ | the block's specification files |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design-review table |
| runs/ | short reports of runs |
| tests/ | unit tests; tests/cases holds inputs we wrote, tests/fixtures files taken from elsewhere, tests/faults planted bugs |
