Sizing engine
=============

``quiet-sampler size`` turns a specification file into a sized sample-and-hold. It reads the device tables of all nine corners and crossings, sizes the block step by step at the worst corner that the corner picker returns for each quantity, and repeats the steps until no size moves by more than 1% (or by one finger) from one pass to the next. Two steps then run ngspice. The first is an operating point of the sized miller_ota, compared device by device with the engine's own figures. The second is a set of runs of the reset edge, which size the pedestal dummy. Finally the engine predicts every figure at every corner and refuses the design when one of them misses its requirement. The output is designs/NAME.toml. It holds the sizes, the steps with their binding constraints, the predictions, the ngspice gain and Rz·gm2, and the device list of miller_ota. The block's own style (Cc with Rz) is the miller_ota cell under [cells.miller_ota]. The current-buffer style keeps its own device list under [style.buffer.cell], in the same format, so that the compensation study can simulate it. ``design.style_cell`` reads either. ``quiet-sampler views`` writes the cell's SPICE view, its xschem schematic and symbol, and the hold- and track-configuration benches from that file, and ``quiet-sampler layout`` draws the cell from it.

The figures quoted here come from the run kept in runs/sizing_5msps.md. Apart from the operating point and the pedestal, they are predictions from the tables and the closed forms below. ``make verify`` compares GBW, phase margin, crossover and settling with ngspice on the schematic (runs/verify_5msps.md).

Steps
-----

Each step is sized at the corner where its quantity has the least margin. A step that changes a size which an earlier step used is caught by the next pass.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Step
     - What it sets
     - Binding constraint
   * - Noise budget
     - Cs, and the least Cc
     - The rms noise at 90% of the sampled_noise row. The split between the sampled share and the OTA share is the one that needs the least Cs + 2·Cc, because the slew currents charge Cc twice and Cs once.
   * - Slew and linear settling
     - hold-loop crossover, slew rate, gm1, tail and second-stage currents
     - Settling within 80% of the settling row less the clock gap, at the least current. The step is split as in section 5.6 of the reference chapter. The tail comes from (5.56), the second stage from (5.57) and, with Cc and Rz, from an estimate of the current that places the track loop's second pole.
   * - Input pair
     - pair width in whole pairs of fingers, and more tail current if needed
     - gm1 at the corner where it is least, with gm/ID between 6 and 10. The tail keeps an even count of units.
   * - Mirror fingers
     - fingers of m3 and m4, and the second-stage current
     - m3 and m4 in whole fingers near gm/ID 8 at tt. The second stage is raised to a whole number of the same fingers, so m5 runs at the density of m3.
   * - Rz and its replica
     - replica current, fingers of the replica's top diode and of Rz
     - The replica's bottom diode is one finger of m5 at the current of one m5 finger. Its top diode has the fewest fingers that keep Rz's gate at 2.6 V or less at every corner. Rz·gm2 is centred in 0.7 to 1.4 over the corners.
   * - Reset switch
     - its width in 1 um fingers
     - The reset pole six times the track-loop crossover. The requirement is four times. The extra keeps the phase lost to the pole under 10°.
   * - Flip transmission gate
     - NMOS and PMOS widths (1:2)
     - Its pole with the feedback capacitance eight times the hold-loop crossover, at the worst input voltage.
   * - Current buffer (buffer style only)
     - buffer current, replica fingers, length of mcr1, bypass capacitor
     - The buffer's gm four times the Cc admittance at the track-loop crossover. mcr1's length leaves the most headroom under the sink and the buffer at the worst corner. The bypass brings the replica's noise on the held output to 10% of the sampled_noise row.
   * - Bootstrap capacitor
     - Cb and the boosted VGS
     - The largest boost that keeps every judged pair of the boosted path at 3.2 V or less, capped at the 2.86 V that the 3.1 V rail gives a Cb of twelve boosted gates. In boot_switch as drawn the protection NMOS's source rests at the rail through track, so its VDS is the boosted gate less the rail (2.2 V) and the cap binds, at ss_hot. The step refuses a boost that leaves the switch less than 0.5 V of overdrive at the top of the input range.
   * - Input switch
     - its width
     - The HD2 from its signal-dependent Ron·Cs 10 dB below the sfdr row at 2.42 MHz, and the tracking error below 0.1% in the track time.
   * - Gate rise
     - rise time of the boosted gate
     - At least 2·Ron·Cs, and slow enough that gate to cs_bot stays at 3.2 V on the 2.45 V step of the first track after a wake-up (design review findings 4 and 14).
   * - Second pole
     - second-stage current
     - Phase margin 63° or more in hold and in track at every corner (finding 20).
   * - Pedestal dummy
     - dummy fingers
     - The least pedestal over the corners in ngspice runs of the reset edge. The requirement is 3 mV (findings 18 and 26).
   * - Device lengths
     - mirror and second-stage length
     - DC gain 3 dB above the dc_gain row at every corner. The shortest of 0.6, 0.8, 1.0 and 1.5 um that meets it is used.

Finger widths
-------------

The tables are swept on a reference device of two 5 um fingers. The kit's model changes the current per width with the finger width, and not only for narrow fingers. Design review finding 25 measured up to 43% more ID/W on 0.91 um fingers of sg13_hv_nmos. tests/test_table_kinds.py finds 19.6% more on 1 um fingers at L = 0.6 um and VGS = 1.0 V. We therefore draw every device that the engine models from the 5 um reference finger itself. The engine works in whole fingers:

- The input pair, the NMOS mirror and second stage, the PMOS units (tail, second-stage load, bias and replica source), the bias input mirror, Rz and both replica diodes, the input switch, the flip gate and the boot_switch devices are all built from 5 um fingers. A width is rounded up to the next whole finger, or the next whole pair of fingers for the input pair.
- Ratios come from finger counts of one unit. m5 is a whole number of m3's fingers at the same current per finger. The replica's bottom diode is one of those fingers at the same current, so its VGS equals that of m5.
- The reset switch and its dummy need a fine ratio, which 5 um fingers cannot give at 14 um of total width. They are drawn from a 1 um finger at L = 0.6 um, and their on-resistance, capacitances and lumped charge come from the nmos_narrow table, which is swept on that finger.

We chose the reference finger over tables at every finger width. One more kind costs a full set of table runs, while 5 um fingers only cost rounding.

After the last pass the engine runs an ngspice operating point of the sized miller_ota, with its replica, at tt, ss_hot, ff_cold and ff_hot. It does so for both styles. It compares every conducting device's current, gm and gds, the DC gain and Rz·gm2 with its own figures. The tolerances are 5% for current and gm, 15% for gds, 1 dB for the gain and 10% for Rz·gm2. In runs/sizing_5msps.md every device lies within 0.1% at all four corners, and the gain within 0.1 dB. Rz's gds lies 3.4 to 5.1% above the engine's, because the table's triode point is at VDS = 10 mV and Rz sits at zero. The current-buffer cell has no Rz, so only its devices and its gain are compared. Every device lies within 2.2% there (mcr1's gds at ff_cold) and the gain within 0.15 dB. The ngspice gain must hold the engine's 69 dB floor at every corner it runs, or the engine tries the next mirror length and refuses when none holds it.

Models behind the predictions
-----------------------------

- Operating points come from the tables. ibias sets the NMOS input mirror, which sets pbias through the PMOS bias diode. Each PMOS unit (one 5/2 um finger) carries what pbias gives it at its own VDS, so mirror errors from unequal VDS are included. The pair, the NMOS mirror and m5 carry the currents that the PMOS units deliver.
- Phase margins are taken from a nodal small-signal model of each loop. The hold loop has the flip gate's resistance, Cs, the capacitance of vg and cs_bot, and a 1 pS path from vout to vg in place of the loop bench's inductor. The track loop has the reset switch, Cs to a node held by the input switch's Ron, and the load.
- Settling counts from the clk edge, as the flip-around bench does, and is the worse of the rising and the falling step, each to its own final value. In the Rz style it comes from the flip-around model (quiet_sampler/sizing/flip.py, design review finding 29), a time-domain model of the step in nine nodes: vg, cs_bot, out, n1, nz, the mirror node n1a, the tail, pbias and the Rz gate. Every device of the signal path and of the bias (m1 to m7, mb and mr3) carries an EKV current with slope factor 1.3, fitted to the current and gm of its operating point, with its gds in VDS and a reverse term that takes the current to zero as VDS does. mbn2 is a current with its gds, the replica's two diodes are their series conductance, and Rz's conductance moves with its gate and with the channel's middle. The capacitances are each device's Cgs, Cgd and Cdb at its operating point, with Cc, Cs, the load and the switches' parasitics. The model starts from the track phase's operating point, puts the input switch's kick on cs_bot as its gate falls (the table's Cgd at a small VDS over the fall of VGS from the boost to 0, and the overlap alone below), runs the OTA open for the rest of the gap, and closes the flip gate with the tables' conductance of both devices as their gates ramp over 0.3 ns. It holds what the closed hold loop left out: the step that slews from the kicked vg, the charge shared between the load and cs_bot, the mirror pole, and the slow return of pbias and of the Rz gate after the step pulls them through Cgd, which at 2 pF leaves an overshoot past the band. The settling step still picks its corner and sizes the crossover and slew from the two-pole closed form below, because the model needs the whole design; the model then judges the sized design in its predictions. The current-buffer style keeps the closed form: the slewing time of (5.56) and (5.57) down to the knee where the linear slope equals the slew rate, the free response of the closed hold loop from that knee, and clock_gen's gap.
- The noise is kT(Cs + Cvg)/Cs² for the charge frozen on vg. The OTA share is 2kTγ(1 + r)(1 + 1/β)/(β·Cc), where r is the noise current of the mirror (and of the buffer's sink and source) over the pair's. The factor (1 + 1/β) counts the OTA noise frozen on Cs in track as well as the noise in hold. This is the structure of design review finding 12's estimate, so the question that doc/design_review.rst left open for finding 12 is settled in its favour.
- The pedestal comes from ngspice runs of the reset edge on the hold configuration (quiet_sampler/reset_edge.py). The bench has the reset switch and the dummy as kit devices, the design's miller_ota, Cs as cap_cmim, and the input switch and flip gate as kit devices with bench gate sources. The reset gate falls over 0.3 ns while the dummy's gate rises, the input switch opens 1.26 ns later and the flip gate closes 7.06 ns after the reset edge, clock_gen's gaps at tt. The held vout minus vin is read 200 ns later. The engine runs it at every corner with no dummy, with a one-finger dummy and with a dummy as wide as the reset switch. Counts between one finger and the full width lie on a straight line within 0.01 mV (tests/test_reset_edge.py), and the engine takes the count with the least pedestal over the corners from that line. The first finger brings an extra charge of the instance's own ends in the kit's model (0.38 mV off the line at tt). For that reason the line is not drawn through the run without a dummy. That run gives the pedestal of the reset switch alone.
- The lumped switch model of the first engine stays as a first estimate and a hand check. It sizes the dummy only when the engine runs without ngspice. While the channel conducts, half of the channel charge goes to each side, and the overlaps couple the gate edge. It predicted almost perfect cancellation with a half-width dummy, where ngspice leaves 1.6 to 2.3 mV (finding 26). Its integration is bounded by a count of 20000 evaluations of its slope, and fails with a clear error past it.
- The boosted path is boot_switch as drawn (quiet_sampler/block.py). Cb charges to a rail that a PMOS in triode drops about 0.2 V below vdd with three units of ibias through it, and the engine takes the rail as 3.1 V. The boosted gate's capacitance is that of the drawn devices on it: the switch, the 1/2 um bottom-plate switch and mxd in triode, the channel of mtop (5/0.5 um), the gates of the charge PMOS and mxu, the protection NMOS off and 20 fF of wiring. The protection NMOS has its gate on the rail, and a PMOS holds its source at the rail through track, so its VDS at rest is the boosted gate less the rail. The gate's rise at the start of track is bounded by the bottom-plate switch, which lifts the bottom plate and the gate with it at its saturation current. mtop is strong, so that the gate follows Cb's top plate down at the end of track.
- The end of track runs in two steps. The bottom-plate pull-down (2/2 um, its gate at the rail) fights the bottom-plate switch, which the gate still drives at the boost, so the bottom plate falls at a bounded slope and stops where the two currents meet (both from the tables), and the gate falls to that level plus the boost. Three inverter delays later a mirrored current of eight ibias units discharges the gate through the protection NMOS, whose source then sits a VGS below the rail at that current and its own VSB (from the tables). The engine predicts that VDS on the discharge edge, and the time from trk falling to the switch off at the bottom of the input range: three delays of C·vdd/2 over the drive of one inverter stage on the sequence's fast edge, C including the stage's cap_cmim, and the gate's charge from the first step's level to a threshold above the lowest input at the mirrored current. The clock gap from trk falling to the flip gate must cover that time at the slowest corner. tests/test_sample_hold.py runs the drawn boot_switch at ss, -40 °C and compares the VDS at rest, the VDS on the discharge edge and the discharge time with the engine, and tests/test_protection_stack.py compares the discharge node with an ngspice operating point of the protection device.
- The peak gate to cs_bot at the start of track comes from integrating cs_bot through the switch's table current while the gate ramps linearly over the rise time.
- The supply current is the static current of every source at its modelled current, the three units of ibias that set boot_switch's rail, and the charge of the switch gates and of Cb's top plate each period. The logic of clock_gen and boot_switch is not counted.
- Wiring is an estimate until the layout exists: 30 fF on vg, 20 fF on the boosted gate and 20 fF on cs_bot.

Refusals
--------

Every step runs inside a guard that turns whatever the step raises into a refusal: an equation's domain error, a table lookup outside the grid, a root finder that does not bracket, or the step's own refusal. The refusal names the style, the step and the constraint it sizes for. Table lookups name the corner they failed at, and the step's own refusals name the corner and by how much. The command prints the refusal and exits 1. tests/test_refusals.py holds a case for each step that can raise.

Results
-------

runs/sizing_5msps.md gives the figures that the engine predicts for the Rz style at tt, ss_hot and ff_cold, with the worst of the nine corners where the engine judges a figure, and runs/sample_hold_schematic.md the drawn block's.

Cs is 1.07 pF, Cc 0.97 pF and Cb 0.86 pF (runs/sizing_5msps.md). The tail carries 60 uA and the second stage 420 uA. The reset switch has 18 fingers of 1 um and its dummy 8, and Rz has fifteen 5 um fingers. Against the design before clock_gen's gap was counted (Cs 0.99 pF, second stage 330 uA), the settling budget lost 5 ns, which the larger input pair and second stage buy back. tests/test_engine_ngspice.py runs the reset edge again with the chosen dummy at tt, ss_hot and ff_cold and holds it within 0.5 mV of the prediction.

The compensation study weighs the two styles. The block uses Cc with Rz, which is the style written as the miller_ota cell of the design file.

Current-buffer style
--------------------

The buffer style of Fig. 5.25 is drawn from kit devices only. Cc runs from the buffer's source na to out, and the buffer carries the Cc current into n1. A source into n1 replaces the current that the buffer takes out, so that the first stage keeps its bias.

.. list-table::
   :header-rows: 1
   :widths: 10 14 30 46

   * - Device
     - Kind
     - Drain, gate, source, body
     - Size
   * - mcb
     - sg13_hv_nmos
     - n1, vcb, na, vss
     - n_buffer times the fingers of mcr2, at the mirror length
   * - mcs
     - sg13_hv_nmos
     - na, ibias, vss, vss
     - n_buffer fingers of 5/2 um, the finger of the ibias diode mbn1, so n_buffer units of current
   * - mcp
     - sg13_hv_pmos
     - n1, pbias, vdd, vdd
     - the W/L of n_buffer PMOS units at its own length, in whole 5 um fingers
   * - mcr3
     - sg13_hv_pmos
     - vcb, pbias, vdd, vdd
     - one PMOS unit (5/2 um)
   * - mcr2
     - sg13_hv_nmos
     - vcb, vcb, ncb, vss
     - the whole 5 um fingers that carry one unit at gm/ID 12, at the mirror length
   * - mcr1
     - sg13_hv_nmos
     - ncb, vcb, vss, vss
     - one 5 um finger at the table length that the engine picks
   * - ccb
     - cap_cmim
     - vcb to vss
     - sized for the replica's noise

The replica sets the buffer's gate with a single source. mcr3 is the only current into vcb, and mcr2 and mcr1 carry it to vss, so no two sources fight over the node. mcr1 has its gate on vcb, as in the low-voltage bias of a wide-swing cascode. The engine solves ncb at each corner from the tables. For a trial ncb, mcr2 is a diode at mcr3's current with its source at ncb, which gives vcb, and ncb is where mcr1 carries the same current at that gate and drain. The buffer copies mcr2's fingers at the sink's current, so na lands within a few millivolts of ncb. The engine then solves na itself from the sink's current. mcr1's length is the table length whose worst corner leaves the most headroom, counted as the lesser of na over the sink's VDSAT and n1 minus na over the buffer's VDSAT. With 5 um fingers only L = 10 um keeps that headroom above 0.1 V. In designs/sample_hold_5msps.toml vcb is 1.26, 1.37 and 1.18 V and ncb 0.40, 0.48 and 0.37 V at tt, ss_hot and ff_cold. The headroom is 0.12 V at its worst (ff_hot). The ngspice operating point puts ncb and vcb within 0.3 mV of the engine.

mcs and mcp come from different mirrors at different VDS. mcs runs 3% under the ibias unit at its low VDS, while mcp runs 4% over it because mbn2 sets pbias at a VDS of 2.1 V. The difference (26 uA at tt) leaves n1 through the pair. The engine therefore splits the tail by KCL at n1 in this style, and it takes the pair's differential gm from both halves. The same difference gives the cell a systematic offset of -26 mV in the operating-point bench.

The small-signal model draws the buffer, the sink and the replica device by device, with nodes na, vcb and ncb. Each device has its gm, its gds and its capacitances from the tables. The buffer and mcr2 also have a gmb, which the engine takes from the table's current on either side of their VSB because the tables hold none. vcb is a high-impedance node (about 30 kOhm at 10 uA), and the buffer's gate-source capacitance couples na into it. The noise of the replica then reaches the held output with little loss from Cc, because vcb moves na and Cc passes that above the crossover. Without a bypass the engine finds 90 to 100 uV rms of it, which is close to half of the 250 uV row. ccb (1.1 pF) brings it to 25 uV. The engine adds this share to the OTA share by integrating the noise of mcr1, mcr2 and mcr3 on the hold and track networks. The open-loop GBW of the drawn cell in the operating-point bench lies within 0.5% of the engine's at tt, ss_hot and ff_cold, with and without ccb.

In power-down the existing switches clamp pbias to vdd, ibias to vss and n1 to vss. mcp, mcs and mcr3 turn off, so vcb has no source. It drifts down to where mcr3's leakage meets that of mcr2 and mcr1 (0.15 V at tt) and no device of the branch conducts. At tt the cell draws 0.04 nA beyond the bench's 10 uA into ibias. After a wake-up mcr3 charges ccb and the buffer's gate. In ngspice vcb reaches 99% of its final value 0.40 us after pd falls at tt and 0.48 us at ss_hot, against the 1000 ns wakeup row.

The engine refuses the style for its supply current, 994.6 uA at ff_cold_wcs against the 800 uA row (runs/sizing_5msps.md). A style other than the block's own that misses only the final check is still written in full, with its refusal under [style.NAME] refused, so that the compensation study (doc/compensation_study.rst) can simulate it. A style that a step cannot size is written with its refusal alone.

Limits of the engine
--------------------

- The small-signal models leave out the flip gate's and the reset switch's gate capacitance to their clocks, the cap_cmim plate parasitics, and the mirror pole at n1a.
- The two-pole settling estimate of the settling step takes the hold loop's crossover for the asymptote of its first-order part. At 63° the crossover is about 0.89 of it.
- The supply current takes each PMOS source at its modelled current, about 10.4 uA a unit at its own VDS. At tt it lies within 0.2 uA of the hold bench's operating point in both styles (tests/test_verify.py).
- The engine does not judge the systematic offset. In the buffer style it is set by the mismatch between mcp and mcs.
- ``make verify`` finds every GBW, phase margin, crossover and settling time of the Rz style within 6.4% of ngspice at the CI corners (runs/verify_5msps.md). Settling comes from the flip-around bench and is held to 10%. Both the bench and the model take clock_gen's gaps at tt: the end of track 1.26 ns and the flip gate 7.06 ns after the reset edge. With those gaps the model lands within 10% of the bench at 0.5, 1 and 2 pF at tt, ss_hot and ff_cold (tests/test_flip.py). With the earlier 2 ns gap it missed at 1 pF and ff_cold (22.59 ns against 26.85 ns), where the bench's rising step overshot by 2.3 mV and left the 1.6 mV band again. Three changes to the model were tried against that case and none closed it: the flip gate's conductance taken with each device turning on from its own source, the kick scaled to the drop of cs_bot that the bench showed, and an EKV slope factor of 1.2 or 1.4. With the longer gap the case lands within the 10% (the mechanism was not studied). The current-buffer style's settling is 60% short, because the step's kick on pbias unbalances mcp against mcs, which the linear model has no path for (doc/compensation_study.rst). The stress figures wait for the stress bench.
