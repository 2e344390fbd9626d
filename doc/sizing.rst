Sizing engine
=============

``quiet-sampler size`` turns a specification file into a sized sample-and-hold. It reads the device tables of all nine corners and crossings, sizes the block step by step at the worst corner that the corner picker returns for each quantity, and repeats the steps until no size moves by more than 1% (or by one finger) from one pass to the next. Two steps then run ngspice. The first is an operating point of the sized miller_ota, compared device by device with the engine's own figures. The second is a set of runs of the reset edge, which size the pedestal dummy. Finally the engine predicts every figure at every corner and refuses the design when one of them misses its requirement. The output is designs/NAME.toml. It holds the sizes, the steps with their binding constraints, the predictions, the ngspice gain and Rz·gm2, and the device list of miller_ota. ``quiet-sampler views`` writes the cell's SPICE view, its xschem schematic and symbol, and the hold- and track-configuration benches from that file, and ``quiet-sampler layout`` draws the cell from it.

The figures quoted here come from the run kept in runs/sizing_5msps.md. Apart from the operating point and the pedestal, they are predictions from the tables and the closed forms below. GBW, phase margin and settling are compared with ngspice by ``make verify``, which is not built yet.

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
   * - Bootstrap capacitor
     - Cb and the boosted VGS
     - Every judged pair of the boosted path at 3.2 V or less. The protection NMOS's VDS binds at ss, -40 °C.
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

After the last pass the engine runs an ngspice operating point of the sized miller_ota, with its replica, at tt, ss_hot, ff_cold and ff_hot. It compares every conducting device's current, gm and gds, the DC gain and Rz·gm2 with its own figures. The tolerances are 5% for current and gm, 15% for gds, 1 dB for the gain and 10% for Rz·gm2. In runs/sizing_5msps.md every device lies within 0.1% at all four corners, and the gain within 0.1 dB. Rz's gds lies 3.4 to 5.1% above the engine's, because the table's triode point is at VDS = 10 mV and Rz sits at zero. The ngspice gain must hold the engine's 69 dB floor at every corner it runs, or the engine tries the next mirror length and refuses when none holds it.

Models behind the predictions
-----------------------------

- Operating points come from the tables. ibias sets the NMOS input mirror, which sets pbias through the PMOS bias diode. Each PMOS unit (one 5/2 um finger) carries what pbias gives it at its own VDS, so mirror errors from unequal VDS are included. The pair, the NMOS mirror and m5 carry the currents that the PMOS units deliver.
- Phase margins are taken from a nodal small-signal model of each loop. The hold loop has the flip gate's resistance, Cs, the capacitance of vg and cs_bot, and a 1 pS path from vout to vg in place of the loop bench's inductor. The track loop has the reset switch, Cs to a node held by the input switch's Ron, and the load.
- Settling is the slewing time of (5.56) and (5.57) down to the knee where the linear slope equals the slew rate. The linear part is the free response of the closed hold loop from that knee. The clock gap (2 ns) is added.
- The noise is kT(Cs + Cvg)/Cs² for the charge frozen on vg. The OTA share is 2kTγ(1 + r)(1 + 1/β)/(β·Cc), where r is the noise current of the mirror (and of the buffer's current sources) over the pair's. The factor (1 + 1/β) counts the OTA noise frozen on Cs in track as well as the noise in hold. This is the structure of design review finding 12's estimate, so the question that doc/design_review.rst left open for finding 12 is settled in its favour.
- The pedestal comes from ngspice runs of the reset edge on the hold configuration (quiet_sampler/reset_edge.py). The bench has the reset switch and the dummy as kit devices, the design's miller_ota, Cs as cap_cmim, and the input switch and flip gate as kit devices with bench gate sources. The reset gate falls over 0.3 ns while the dummy's gate rises, the input switch opens 1 ns later and the flip gate closes 2 ns after the reset edge. The held vout minus vin is read 200 ns later. The engine runs it at every corner with no dummy, with a one-finger dummy and with a dummy as wide as the reset switch. Counts between one finger and the full width lie on a straight line within 0.01 mV (tests/test_reset_edge.py), and the engine takes the count with the least pedestal over the corners from that line. The first finger brings an extra charge of the instance's own ends in the kit's model (0.38 mV off the line at tt). For that reason the line is not drawn through the run without a dummy. That run gives the pedestal of the reset switch alone.
- The lumped switch model of the first engine stays as a first estimate and a hand check, and it sizes the dummy of the current-buffer style, which has no netlist yet. While the channel conducts, half of the channel charge goes to each side, and the overlaps couple the gate edge. It predicted almost perfect cancellation with a half-width dummy, where ngspice leaves 1.6 to 2.3 mV (finding 26). Its integration is bounded by a count of 20000 evaluations of its slope, and fails with a clear error past it.
- The boosted path assumes the boot_switch topology that its cell will have. Cb charges to a 3.1 V rail. The protection NMOS under the boosted gate has its gate on that rail. A 0.1 uA keeper holds the node below it in track, so that this node has a defined voltage. The protection VDS is the boosted gate minus that node, from the tables. A test compares it with an ngspice operating point at ss, -40 °C.
- The peak gate to cs_bot at the start of track comes from integrating cs_bot through the switch's table current while the gate ramps linearly over the rise time.
- The supply current is the static current plus the charge of the switch gates and of Cb's top plate each period. clock_gen's own logic is not counted.
- Wiring is an estimate until the layout exists: 30 fF on vg, 20 fF on the boosted gate and 20 fF on cs_bot.

Refusals
--------

Every step runs inside a guard that turns whatever the step raises into a refusal: an equation's domain error, a table lookup outside the grid, a root finder that does not bracket, or the step's own refusal. The refusal names the style, the step and the constraint it sizes for. Table lookups name the corner they failed at, and the step's own refusals name the corner and by how much. The command prints the refusal and exits 1. tests/test_refusals.py holds a case for each step that can raise.

Results
-------

From runs/sizing_5msps.md, Cc with the NMOS Rz. The worst of the nine corners is shown where the engine judges a figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Worst corner
   * - GBW into 1 pF (MHz)
     - 43.1
     - 31.4
     - 56.7
     -
   * - Phase margin in hold (deg)
     - 78.8
     - 79.1
     - 78.0
     - 77.0 (ss_hot_bcs)
   * - Phase margin in track (deg)
     - 66.9
     - 66.1
     - 66.8
     - 63.6 (ss_hot_bcs)
   * - Settling (ns)
     - 29.2
     - 36.7
     - 24.1
     - 36.7 (ss_hot)
   * - Pedestal with the dummy (mV)
     - 1.51
     - 1.53
     - 1.39
     - 1.86 (ss_hot_bcs)
   * - Pedestal of the reset switch alone (mV)
     - 20.7
     - 18.1
     - 24.3
     -
   * - Gate to cs_bot after a wake-up (V)
     - 2.94
     - 3.18
     - 2.82
     - 3.18 (ss_hot)
   * - Largest judged pair of the boosted path (V)
     - 3.10
     - 3.11
     - 3.10
     - 3.19 (ss_cold)
   * - Supply current (uA)
     - 453
     - 453
     - 453
     - 453
   * - DC gain, engine (dB)
     - 71.5
     - 70.9
     - 71.8
     - 70.4 (ff_hot)
   * - DC gain, ngspice (dB)
     - 71.5
     - 70.8
     - 71.7
     - 70.3 (ff_hot)
   * - Rz·gm2, engine
     - 1.01
     - 0.98
     - 1.02
     - 0.96 (ff_hot)
   * - Sampled noise (uV)
     - 184
     - 198
     - 174
     - 224 (ss_hot_bcs)

Cs is 0.99 pF, Cc 0.97 pF and Cb 0.76 pF. The tail carries 60 uA and the second stage 330 uA. The reset switch has 14 fingers of 1 um and its dummy 6. Against the engine of the first landing, the second stage grew by 50 uA. Rz now has twelve 5 um fingers, whose gate capacitance loads the first-stage output, and m5 must be a whole number of mirror fingers. tests/test_engine_ngspice.py runs the reset edge again with the chosen dummy at tt, ss_hot and ff_cold and gets 1.512, 1.536 and 1.395 mV, within 6 uV of the prediction.

With whole fingers the current-buffer style of Fig. 5.25 is refused. It draws 860 uA at ff_cold_wcs against the 800 uA row, where the first engine found 789 uA. Its bias sources' noise needs Cs and Cc near 3.3 pF, and the rounding of its currents adds the rest. The compensation study weighs the two styles. The block uses Cc with Rz, which is the style written as the miller_ota cell of the design file.

Limits of the engine
--------------------

- The small-signal models leave out the flip gate's and the reset switch's gate capacitance to their clocks, the cap_cmim plate parasitics, and the mirror pole at n1a.
- The two-pole settling estimate of the settling step takes the hold loop's crossover for the asymptote of its first-order part. At 63° the crossover is about 0.89 of it.
- The current-buffer style has no netlist. Its operating point is not simulated, and its dummy is sized with the lumped model.
- GBW, phase margin and settling are predictions until ``make verify`` compares them with simulation. The stress figures wait for the stress bench.
