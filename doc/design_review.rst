Design review
=============

The plan of the sample-and-hold was read in two reviews. The first found thirteen faults, each fixed in the plan before any cell was drawn. The second added four cases against the benches. This table keeps each finding with its fix and the test or run that covers it. Most of those tests belong to cells and benches that are not built yet, and the table names the part in each such row. The rows of signoff/pending track the same parts.

miller_ota with its layout and its ota_ac bench, the schematics of boot_switch, clock_gen and sample_hold with the hold_step, supply and wakeup benches, the stress command, the design-work decks (ota_op, ota_slew), the hold- and track-configuration benches and the flip-around step, the device tables, the equation module, the corner picker, the sizing engine (doc/sizing.rst), ``make verify`` with its loop probe and the compensation study (doc/compensation_study.rst) exist so far. Layouts of the three new cells do not exist yet, so their rows are judged on the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 26

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Stress figure fails on ordinary logic edges
     - A clock_gen inverter at exactly 3.3 V overshoots its rail by about 25 mV, so its NMOS sees 3.33 V with no boosting.
     - high
     - The row judges devices on nets that leave vss - 0.1 V to vdd + 0.1 V, on either plate of Cb, and the input switch. Every other device's largest pair is printed ungated.
     - Built on the schematic: the stress command (quiet_sampler/stress.py) judges nine devices of sample_hold at every corner and prints the others ungated. terminal_v is 3.02 to 3.17 V at tt, ss_hot, ff_cold and ss, -40 °C, while clock_gen's logic reaches up to 3.41 V on the ungated line at pd entry (runs/stress_wakeup_schematic.md). tests/test_stress.py runs a case netlist with one judged device 1 mV past 3.3 V and 1 mV under it, and nets 0.11 V and 0.09 V past vdd. It fails with miller_ota's drawn layout, where pd's edges take pdb past the rails (signoff/pending).
   * - 2
     - Bulk pairs of the boosted switch exceed 3.3 V
     - At vin = 2.45 V the input switch gate is at 5.45 V over a p-substrate body, so VGB is 5.45 V.
     - high, not adopted as judged
     - Bulk pairs are printed with device and time and stated in the datasheet, not judged. The process specification rates VGS at 3.3 V and the junctions at 12 V, and an on channel screens the oxide.
     - Built on the schematic: the stress command prints the largest bulk pair and the input switch's own, VGB of 5.28 to 5.38 V at the top of the range at the CI corners (runs/stress_wakeup_schematic.md).
   * - 3
     - No margin to 3.3 V on the boosted path
     - A protection NMOS with its gate at vdd under a 5.45 V node sees about 3.37 V at ss, -40 °C.
     - high
     - Every judged pair is sized for 3.2 V at the worst crossing. Cb charges slightly below vdd and protection gates sit below vdd where track allows.
     - Partly built: boot_switch charges Cb from a rail 0.2 V below vdd and holds the protection NMOS's source at that rail through track, so its VDS at rest is the boosted gate less the rail. At ss, -40 °C the drawn cell gives 2.190 V against the engine's 2.189 V, and the discharge edge adds nothing to it (tests/test_sample_hold.py). The stress command at ss, -40 °C gives 3.15 V on its judged devices (runs/stress_wakeup_schematic.md).
   * - 4
     - Input switch sees about 4 V at the start of track
     - With cs_bot still at 0.85 V and vin at 2.45 V, a 0.4 ns gate rise leaves cs_bot near 1.4 V when the gate reaches 5.45 V.
     - high
     - The gate rise is bounded so the switch conducts for at least 2·Ron·Cs before the gate tops out (slowed boost edge or pre-track gate). The engine predicts the peak VGD.
     - Partly built: the engine bounds the gate's rise for the 2.45 V wake-up step and predicts the peak gate to cs_bot (3.17 V at ss_hot, runs/sizing_5msps.md). The stress command covers the step pair and the wake-ups, where msw stays within 3.2 V at every corner and crossing (runs/stress_wakeup_schematic.md). The patched copy without the bound is not built yet.
   * - 5
     - Loop probe leaves half of the flip switch closed
     - After extraction the transmission gate is split into fingers on separate pieces of vout, so a probe on one device leaves the loop closed through the rest.
     - high
     - The probe gathers every device between a piece of vout and a piece of cs_bot onto one net and probes there. It fails on no device, on a summed W more than 1% off, and on a return ratio more than 3 dB from ota_ac.gain_db + 20·log10(β).
     - Partly built: quiet_sampler/probe.py gathers every device between a piece of vout and a piece of cs_bot onto one net and fails when it finds none. ``make verify`` measures the hold and track loops with it on the schematic. tests/test_probe.py splits the flip gate into four fingers on separate pieces of vout and cs_bot and gets the same margin within 1°, finds that a probe on half the gate leaves the loop closed with no crossover, and fails on a netlist without the gate. The summed-W and 1 MHz checks and the extracted netlist belong to the hold_loop command, which is not built yet.
   * - 6
     - Track loop is never sized or measured
     - With p2 placed for 60° in hold, the track loop runs near 29°, and the ringing leaves up to 12 mV on the next sample.
     - high
     - The engine sizes for the worse of hold and track with the reset pole at least four times above crossover. track_loop is a project check at 60°. hold_step takes each polarity's final value after its own 500 ns track and hold.
     - Partly built: the engine sizes the reset switch (pole six times the track crossover) and the second stage for 63° in both loops, and predicts the track residual (runs/sizing_5msps.md). hold_step takes each polarity's final value after its own 500 ns track and hold, and leaves 0.014 to 0.048 mV on vg at the sampling instant at tt, ss_hot and ff_cold (runs/sample_hold_schematic.md). The reset_quarter_width fault runs and is a listed miss (row 10). track_loop with a clocked boost level is not built yet.
   * - 7
     - A PMOS in triode cannot be Rz in this polarity
     - The first-stage output sits about 0.87 V above vss, so a PMOS Rz with its well at vdd is off.
     - medium
     - Rz is an sg13_hv_nmos in triode with its gate at vdd. Rz·gm2 is held between 0.7 and 1.4 at every corner and crossing.
     - Built in miller_ota (device mz). The first cut measures Rz·gm5 from 0.82 to 1.37 over the corners and crossings (runs/ota_first_cut.md). The engine refuses a PMOS Rz (tests/test_sizing.py) and holds Rz·gm2 between 0.7 and 1.4 at all nine corners and crossings (0.96 to 1.03, runs/sizing_5msps.md). An ngspice operating point of the sized OTA gives Rz·gm2 within 3.3 to 4.8% of the engine at tt, ss_hot, ff_cold and ff_hot (tests/test_engine_ngspice.py). The compensation study prints Rz·gm2 and both phase margins of both styles at tt, ss_hot, ff_cold, sf and fs (runs/compensation_study.md).
   * - 8
     - Wake-up figure depends on the phase of pd
     - A release 150 ns after a track edge gives 850 ns and one 151 ns after gives 1049 ns.
     - medium
     - clock_gen synchronises the release of pd to the next rising clk edge. The bench sweeps at least four phases in CI and sixteen outside and prints the worst.
     - Partly built: clock_gen releases the clocks at the first rising clk edge after pd falls and holds track for one more period (tests/test_clock_gen.py, first hold 1.5 periods after the release edge at tt, ss_hot and ff_cold). The wakeup bench sweeps four phases and gives 601 ns at worst at every corner and crossing, at t0 = 99 ns (runs/stress_wakeup_schematic.md). tests/test_wakeup.py picks the larger of two synthetic phases in both orders.
   * - 9
     - CI does not fit its time
     - About 1,600 clock periods on extracted netlists, some 133 core-minutes, plus 30 minutes of serial work.
     - high
     - Short bench forms, .noise runs for the noise row, coarse tables in CI, and a wall-time report under runs/ at every change of the bench set.
     - Partly built: runs/signoff_miller_ota.md gives each check's wall time for the present bench set, and runs/device_tables.md gives the CI tables' build time on two cores (2:42) and the whole CI run with them (4:21). The timed run with the whole bench set is not built yet.
   * - 10
     - Planted circuit faults may move their rows less than the design margin
     - Cb at a third raises HD2 by about 4.7 dB, so sfdr fails only when the nominal lies between 60 and 64.7 dB.
     - high
     - No sizing target is set to catch a fault. Each fault runs at all three corners with its nominal figure beside it, and a fault whose row still passes is a listed miss with both figures.
     - Partly built: pair_half_width and reset_quarter_width run in ``signoff run`` against settling on the schematic. Neither fails the row, so both are listed misses in signoff/pending with their figures. At half width the pair gives 36.3, 47.3 and 28.3 ns at tt, ss_hot and ff_cold against 37.3, 39.6 and 32.2 ns nominal (runs/sample_hold_schematic.md). The quarter-width reset switch leaves settling as it was and moves the pedestal to -14.8 to -20.8 mV, which the offset row will judge. cb_third waits for the fft bench.
   * - 11
     - Simulator tolerance is coarser than the bands, and one polarity has no final value
     - At reltol = 1e-3 a 2.45 V point is accepted within 2.45 mV, wider than the ±1.6 mV band.
     - medium
     - reltol = 1e-4 for every bench, a final value for each polarity, and a reltol = 1e-5 comparison outside CI.
     - Built: signoff/sample_hold.toml sets reltol=1e-4 for every simulation. The hold_step and fft comparison at 1e-5 is not built yet.
   * - 12
     - Noise budget leaves the OTA out, and 128 samples cannot resolve it
     - At 125 °C, β = 0.9 and Cc = 0.5 pF the OTA alone gives about 249 uV.
     - medium
     - The budget is split between sampling and the OTA, Cc gets a lower bound from the OTA share, and the row comes from .noise runs of both phases.
     - Partly built: the engine splits the budget and bounds Cc from the OTA share (doc/sizing.rst). Its OTA share carries the factor (1 + 1/β), because the OTA noise frozen on Cs in track adds to the noise in hold. This settles the earlier open point in favour of the review's estimate: equations.ota_noise alone (180.5 uV at the failing case) is the hold part only. The noise command and its .noise runs are not built yet.
   * - 13
     - Corner picker's wording reads as "most margin"
     - "The one with the most for a quantity with an upper limit" reads as the most margin.
     - low
     - The picker returns the least margin for every quantity and fails on a missing or NaN value.
     - Built: quiet_sampler/corners.py with tests/test_corners.py (unequal values in both orders, ties, a two-sided limit, NaN, infinite and missing values, and corners outside the list), and the planted fault picker_swapped, which swaps min and max in a copy and must fail the picker's test in ``signoff run``.

Second review
-------------

The four cases came from a reading of the plan. None of the parts they concern exists yet, so each rule below is what the part must do when it is built, and each case has its own row in signoff/pending. Only case 2 could be shown on a built block. With miller_ota at tt, the unity-gain phase margin falls from 66.0 to 56.1 degrees when the 1 pF load becomes 2 pF (runs/second_review_case2.md), so losing Cs from a static track bench hides a margin below the 60 degree check. The kT/C figure of case 4 (234 uV for 0.1 pF at 125 °C) was recomputed by hand and holds.

.. list-table::
   :header-rows: 1
   :widths: 4 22 40 34

   * - #
     - Case
     - Rule for the part
     - Status
   * - 1
     - The stress bench never wakes the block, so the input switch never sees a step larger than 1.6 V
     - The stress command adds power-down entry and a wake-up from a long power-down, with vin at each end of the range. The gate delay or pre-track phase is sized for cs_bot starting at either rail, not 1.6 V away.
     - Built on the schematic: the stress command wakes the block from the operating point with pd high at each end of vin and enters power-down in a hold and in a track (runs/stress_wakeup_schematic.md).
   * - 2
     - Static track runs have no charge on Cb, so the input switch may be off and Cs drops out of the loop
     - track_loop and the track .noise run drive the boosted gate from a bench source at its settled level from a clocked run, and fail when the switch's on-resistance differs from the clocked value.
     - Not built yet (track_loop, noise); unbuilt:case:track_boosted_gate. The OTA-only run above shows the margin the static bench would hide.
   * - 3
     - The PSRR bench cannot see supply ripple frozen into the sample
     - psrr_db comes from a clocked run with constant vin and a small coherent 1 MHz sine on vdd, as the 1 MHz part of the held samples over the ripple.
     - Not built yet (psrr); unbuilt:case:psrr_clocked.
   * - 4
     - The second simulation of noise takes its sources from the figure it checks
     - Each noise share is compared at one point with a hand calculation from kT/Cs and from the OTA's gm, β and Cc, and the trnoise sources are sized from those equations, not from the .noise result.
     - Not built yet (noise); unbuilt:case:noise_hand_check.

Findings after the first landing
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 40 34

   * - #
     - Finding
     - Fix
     - Status
   * - 18
     - The reset switch's pedestal breaks the offset row before any mismatch
     - The engine predicts the pedestal and sample_hold cancels it to 3 mV or less at every corner and crossing.
     - Partly built: the engine sizes a dummy on vg against ngspice runs of the reset edge at all nine corners (finding 26). It predicts 1.86 mV at worst, against 18.1 to 24.3 mV for the switch alone (runs/sizing_5msps.md). tests/test_reset_edge.py compares the bench's pedestal without a dummy with a hand calculation of channel and overlap charge over Cs. In the drawn sample_hold the pedestal is -0.11 mV for the rising step and 0.56 mV for the falling one at tt, against the engine's 0.97 mV at vin = vcm, so it moves with the input by 0.67 mV. The rising step is a listed miss of the 0.5 mV comparison in tests/test_sample_hold.py. The offset bench is not built yet.
   * - 19
     - The loop probe's low-frequency check reads the DC path
     - The check compares the return ratio at 1 MHz.
     - Not built yet: the hold_loop command.
   * - 20
     - The first-cut OTA misses the hold margin at ff_cold
     - The engine places the second pole for 63° in both loops on the schematic.
     - Partly built: the engine's design predicts 77.0° in hold and 63.6° in track at its worst corner (runs/sizing_5msps.md). miller_ota is now generated from that design, and its extracted unity-gain margin with the bare 1 pF load is 71.6° at ff_cold against 56.7° for the first cut (runs/signoff_miller_ota.md). On the schematic the hold loop reads 74.1° at ff_cold, its least over tt, ss_hot, ff_cold, sf and fs (runs/compensation_study.md). hold_loop on the extracted netlist is not built.
   * - 21
     - Rz is overstressed at wake-up with its gate at vdd
     - Rz's gate comes from a replica at 2.7 V or less, and floating nodes have defined levels in power-down.
     - Partly built: the engine sizes the replica for 2.6 V at its worst corner (2.20 V at ss_cold) and writes it into the miller_ota device list of designs/sample_hold_5msps.toml. The replica (mr1, mr2, mr3) is part of cells/miller_ota.spice and of its layout, and signoff's lvs matches its devices. An ngspice operating point at tt, ss_hot, ff_cold and ff_hot gives each replica device's current, gm and gds within the engine's tolerances (tests/test_engine_ngspice.py). With pd high, sample_hold ties vout, vg and cs_bot to vcm, and boot_switch ties its rail to vcm and the protection node to vss, which puts the boosted gate at vss and both plates of Cb at defined levels. miller_ota ties its tail to inp and Rz's gate and Cc's far plate to vss (mpd4 to mpd6), and signoff's drc and lvs pass on its layout with them. The wakeup bench and the stress command start from that state, and the stress command prints the least and greatest level of every net inside miller_ota, -0.037 to 3.374 V over the CI corners (runs/stress_wakeup_schematic.md).
   * - 22
     - A 1 TΩ DC path cannot hold the hold-state operating point at 125 °C
     - A 1e12 H inductor replaces it in the loop bench.
     - Partly built: the hold bench (benches/hold_config.spice) has the 1e12 H inductor, and ``make verify`` measures the hold loop through it, with vout equal to vg at the operating point. The engine's hold model uses a 1 pS path in its place. In a transient the inductor is replaced (finding 28). The hold_loop command and its 10 mV check are not built yet.

Findings after the sizing engine landed
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 40 34

   * - #
     - Finding
     - Fix
     - Status
   * - 25
     - Table figures do not hold at narrow fingers, so the engine's OTA gave 3 dB less gain in ngspice than predicted, and Rz·gm5 drifted to 1.31
     - Every device that the engine models is drawn from the tables' own 5 um finger, with ratios set by finger counts of one unit. The reset switch and its dummy use a 1 um finger with a table of its own (nmos_narrow). After the last pass the engine runs an ngspice operating point of the sized miller_ota and compares it device by device (doc/sizing.rst, Finger widths).
     - Built. Every device lies within 0.1% of ngspice in current, gm and gds at tt, ss_hot, ff_cold and ff_hot, and the gain within 0.1 dB (70.3 dB at ff_hot in ngspice). Rz's gds lies 3.4 to 5.1% off. tests/test_engine_ngspice.py holds the tolerances, and tests/test_op_compare.py holds the cases just past each tolerance and a missing device.
   * - 26
     - The lumped pedestal model is fifty times optimistic
     - The dummy is sized against ngspice runs of the reset edge on the hold configuration at all nine corners, with the dummy's fingers interpolated between a one-finger dummy and a full-width one.
     - Built. With 6 of 14 fingers the engine predicts 1.39 to 1.86 mV. tests/test_engine_ngspice.py runs the chosen dummy at tt, ss_hot and ff_cold and gets 1.512, 1.536 and 1.395 mV, within 0.5 mV of the prediction and under 3 mV. The kit's model adds a charge of its own to each dummy instance, so a line through the run without a dummy misses by 0.38 mV (a listed miss in tests/test_reset_edge.py).
   * - 27
     - A feasible-looking specification ends in a traceback
     - Every step runs inside a guard that turns what it raises into a refusal naming the style, the step, the constraint, the corner and by how much. The boost step refuses a boost that leaves the switch less than 0.5 V of overdrive.
     - Built. tests/test_refusals.py holds a case for each step that can raise.

Found while building make verify
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 40 34

   * - #
     - Finding
     - Fix
     - Status
   * - 28
     - The 1e12 H inductor from vout to vg upsets a transient. With the step source at zero, the hold bench's vout jumps by 0.1 to 3 mV at random times, the current-buffer style's step never settles, and a run with a 10 ps step limit aborts with a timestep too small on vout. In the first runs of ``make verify``, before the fix, it moved the Rz style's settling at ss_hot from 28.3 ns to 38.9 ns. The time-step control judges the inductor's current, whose tiny errors the 1e12 H turns into volts.
     - Transient decks of the hold bench replace it with 1e6 H, which still sets vg's DC level and passes 0.24 pA after 300 ns with 0.8 V across it. AC runs keep 1e12 H. The plan's static trnoise check, which uses the same inductor in a transient, must do the same.
     - Built in quiet_sampler/verify.py. tests/test_verify.py runs the hold bench of both styles at ss_hot with no step and requires vout to stay within 20 uV. The trnoise check is not built yet.

Review of the S/H part
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 40 34

   * - #
     - Finding
     - Fix
     - Status
   * - 23
     - The protection NMOS under the boosted gate sees 3.9 to 4.4 V when a strong pull-down discharges the gate at vin = 2.45 V
     - boot_switch ends track in two steps. The bottom-plate pull-down first takes the gate down by nearly vin through Cb, and six inverter delays later a mirrored current of eight ibias units discharges it through the protection NMOS. The engine predicts the VDS once that current flows and the time from trk falling to the switch off, and clock_gen's gap from trk falling to the flip gate covers that time.
     - Built on the schematic. At ss, -40 °C the drawn cell's protection VDS peaks at its rest value of 2.190 V, and the discharge edge adds nothing. The engine predicts 1.52 V once the current flows and 2.19 V at rest. The switch is off 1.77 ns after trk falls, against 1.91 ns predicted (tests/test_sample_hold.py). clock_gen's gap from trk falling to the flip gate is 4.4 to 7.6 ns over the CI corners and crossings (tests/test_clock_gen.py), against the engine's 2.36 ns at its slowest corner (ff_hot). The stress command covers this edge at every corner and at ss, -40 °C, where mprot stays within 3.15 V (runs/stress_wakeup_schematic.md).
   * - 24
     - In the first hold after a wake-up the input switch can see about 3.3 V from gate to drain
     - The bias starts on the raw pd. clock_gen releases the clocks at the next rising clk edge and keeps them in track for one more period. cs_bot is tied to vcm in power-down.
     - Partly built: clock_gen and the power-down ties are in sample_hold (tests/test_clock_gen.py, tests/test_sample_hold.py). The stress command's wake-ups hold every judged device within 3.2 V (runs/stress_wakeup_schematic.md). tests/test_stress.py forces vout to vdd over the clk-low half period after the release, and the first hold still holds 2.45 V within 10 mV. The input switch reaches 3.57 V there when the ideal force lets go, a listed miss of that file.

Found at the review after the engine repair, views and verification landed
---------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 40 34

   * - #
     - Finding
     - Fix
     - Status
   * - 29
     - The settling prediction misses a true flip-around, both ways: 29.2 ns predicted at tt against 23.5 to 25.8 ns on a flip-around deck, and at 2 pF up to 29% short. ``make verify`` measured a step from a source in series with Cs and could not see it.
     - ``quiet-sampler views`` writes the flip-around step (benches/flip_step.spice and its schematic) with the design's input switch, reset switch and dummy, flip gate and Cs as cap_cmim, with the engine's edges. ``make verify`` takes settling from it, from the clk edge, each polarity to its own final value, with the pedestal beside, and holds settling to 10%. The engine's settling in the Rz style comes from a time-domain model of the flip-around step that holds the input switch's kick, the flip gate's closing, slewing, the mirror node and the slow return of pbias and the Rz gate (doc/sizing.rst, Models behind the predictions).
     - Built. tests/test_flip.py runs the bench at 0.5, 1 and 2 pF (specifications of our own in tests/cases/, rows unchanged) at tt, ss_hot and ff_cold, and the model lands within 10% in all nine cases since both take clock_gen's gaps (the end of track 1.26 ns and the flip gate 7.06 ns after the reset edge, at tt). With the earlier 2 ns gap the case at 1 pF and ff_cold missed by 15.9%. tests/test_views.py netlists the bench with xschem and runs it at tt in both directions. ``make verify`` figures are in runs/verify_5msps.md.
   * - 30
     - A narrower input range (1.05 to 2.25 V) was refused, because the boost step aimed at the largest boost that the stress target allows and refused when that lay above what the 3.1 V rail can give.
     - The boost is the lesser of the stress bound and the 2.86 V that the rail gives a Cb of twelve boosted gates. The step refuses only a boost that leaves the switch less than 0.5 V of overdrive at the top of the input range.
     - Built. tests/test_refusals.py sizes the narrower range (boost 2.862 V and Cb 0.774 pF at ss_hot, every judged pair at or below 3.2 V) and the earlier fast-clock case that was refused for the rail. The overdrive floor lies beyond the supply with the kit's tables, so the cases just past it (3.04 V, refused with 0.49 V of overdrive) and just inside it (3.02 V, 0.51 V) read the ss_cold switch's threshold 0.5 V high. The default design is unchanged by the fix.
