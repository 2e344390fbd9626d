Sizing engine
=============

``quiet-sampler size`` turns a specification file into a sized sample-and-hold. It reads the device tables of every corner and crossing that the tables cover, sizes the block step by step at the worst corner that the corner picker returns for each quantity, and repeats the steps until no size moves by more than 1% from one pass to the next. It then predicts every figure at every covered corner and refuses the design when one of them misses its requirement. The output is designs/NAME.toml, which holds the sizes, the steps with their binding constraints, the predictions, and the device list of miller_ota in the format of the hand-made design files.

The figures quoted here come from the run kept in runs/sizing_5msps.md. They are predictions from the tables and the closed forms below. None of them has been compared with ngspice yet. That comparison is ``make verify``.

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
     - pair width, and more tail current if needed
     - gm1 at the corner where it is least, with gm/ID between 6 and 10.
   * - Rz and its replica
     - replica widths, Rz width
     - The replica sets Rz's gate at 2.6 V or less at every corner. Rz·gm2 is centred in 0.7 to 1.4 over the corners.
   * - Reset switch
     - its width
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
     - Phase margin 63° or more in hold and in track at every covered corner (finding 20).
   * - Pedestal dummy
     - dummy width over the reset switch's
     - The least pedestal over the corners. The requirement is 3 mV (finding 18).
   * - Device lengths
     - mirror and second-stage length
     - DC gain 3 dB above the dc_gain row at every corner. The shortest of 0.6, 0.8, 1.0 and 1.5 um that meets it is used.

Models behind the predictions
-----------------------------

- Operating points come from the tables at the currents that the mirrors set. The PMOS mirror unit is one finger of 4/2 um carrying 10 uA. Mirror errors from unequal VDS are not modelled.
- Phase margins are taken from a nodal small-signal model of each loop. The hold loop has the flip gate's resistance, Cs, the capacitance of vg and cs_bot, and a 1 pS path from vout to vg in place of the loop bench's inductor. The track loop has the reset switch, Cs to a node held by the input switch's Ron, and the load.
- Settling is the slewing time of (5.56) and (5.57) down to the knee where the linear slope equals the slew rate. The linear part is the free response of the closed hold loop from that knee. The clock gap (2 ns) is added.
- The noise is kT(Cs + Cvg)/Cs² for the charge frozen on vg. The OTA share is 2kTγ(1 + r)(1 + 1/β)/(β·Cc), where r is the noise current of the mirror (and of the buffer's current sources) over the pair's. The factor (1 + 1/β) counts the OTA noise frozen on Cs in track as well as the noise in hold. This is the structure of design review finding 12's estimate, so the question that doc/design_review.rst left open for finding 12 is settled in its favour.
- The pedestal comes from a lumped switch model. While the channel conducts, half of the channel charge goes to each side. The overlaps couple the gate edge. The dummy draws its channel from vg alone, on the complementary edge (0.3 ns), after the reset switch has opened. vout is taken as its node capacitance, since the edge is much faster than the OTA. In the limit of a fast edge, the model gives half the channel charge plus the overlap charge of the full swing, over Cs. A test compares this with a hand calculation.
- The boosted path assumes the boot_switch topology that its cell will have. Cb charges to a 3.1 V rail. The protection NMOS under the boosted gate has its gate on that rail. A 0.1 uA keeper holds the node below it in track, so that this node has a defined voltage. The protection VDS is the boosted gate minus that node, from the tables. A test compares it with an ngspice operating point at ss, -40 °C.
- The peak gate to cs_bot at the start of track comes from integrating cs_bot through the switch's table current while the gate ramps linearly over the rise time.
- The supply current is the static current plus the charge of the switch gates and of Cb's top plate each period. clock_gen's own logic is not counted.
- Wiring is an estimate until the layout exists: 30 fF on vg, 20 fF on the boosted gate and 20 fF on cs_bot.

Results
-------

From runs/sizing_5msps.md, Cc with the NMOS Rz. The worst covered corner is shown where the engine judges a figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Worst covered corner
   * - GBW into 1 pF (MHz)
     - 42.0
     - 30.6
     - 55.3
     -
   * - Phase margin in hold (deg)
     - 76.5
     - 76.7
     - 75.9
     - 74.4 (ss_hot_bcs)
   * - Phase margin in track (deg)
     - 65.9
     - 65.6
     - 65.3
     - 63.3 (ss_hot_bcs)
   * - Settling (ns)
     - 30.3
     - 37.4
     - 25.3
     - 37.4 (ss_hot)
   * - Pedestal with the dummy (mV)
     - -0.013
     - -0.037
     - 0.026
     - 0.064 (ff_cold_wcs)
   * - Pedestal of the reset switch alone (mV)
     - 24.1
     - 20.6
     - 28.8
     -
   * - Gate to cs_bot after a wake-up (V)
     - 2.93
     - 3.17
     - 2.80
     - 3.17 (ss_hot)
   * - Largest judged pair of the boosted path (V)
     - 3.10
     - 3.12
     - 3.10
     - 3.19 (ss_cold)
   * - Supply current (uA)
     - 372
     - 372
     - 372
     - 372
   * - DC gain (dB)
     - 72.7
     - 72.1
     - 73.0
     - 71.6 (ff_hot)
   * - Sampled noise (uV)
     - 184
     - 198
     - 174
     - 224 (ss_hot_bcs)

Cs is 1.01 pF, Cc 0.95 pF and Cb 0.54 pF. The tail carries 50 uA and the second stage 280 uA.

The current-buffer style of Fig. 5.25 also sizes, but at a high cost. The buffer's current sink and source inject their noise into the first-stage output, and with them counted the noise budget asks for Cs = 3.3 pF and Cc = 3.2 pF. The buffer carries 390 uA, and the block draws 789 uA against the 800 uA row. It settles in 46.8 ns at ss_hot, with phase margins above 80°. The compensation study weighs the two styles. Until then the block uses Cc with Rz, which is the style written as the miller_ota cell of the design file.

Limits of the engine
--------------------

- The sf and fs crossings are not predicted, because the tables hold tt, ss and ff only. The Rz·gm2 window, the pedestal and every other check therefore cover seven of the nine corners and crossings.
- The small-signal models leave out the flip gate's and the reset switch's gate capacitance to their clocks, the cap_cmim plate parasitics, and the mirror pole at n1a.
- Each figure is a prediction until ``make verify`` compares it with simulation, and the pedestal model is checked only against its own hand calculation. The pedestal and the stress figures will be checked by the offset and stress benches.
