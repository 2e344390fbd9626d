miller_ota: first cut
=====================

miller_ota is the two-stage OTA of Fig. 5.12 in CMOS Operational Amplifiers, with a PMOS input pair, an NMOS mirror load, an NMOS second stage and a PMOS current-source load. It was sized by hand for this first cut, following the guidelines of section 5.7 and a few ngspice operating points, so that the rest of the flow (layout, extraction, sign-off) has a real cell to work on.

The sizing engine's design, designs/sample_hold_5msps.toml (Cc with the NMOS Rz and its replica), has replaced this cut. cells/miller_ota.spice, the layout and the xschem views are now generated from it, and designs/miller_ota.toml, which held the sizes below, was removed after commit fffa0c9. runs/signoff_miller_ota.md gives the sign-off figures of both. This note describes the first cut as it was.

Device names follow the chapter: m1 and m2 are the pair, m3 and m4 the mirror, m5 the second stage, m6 its load and m7 the tail.

Targets
-------

The hold loop drives the 1 pF load and must settle a 0.8 V step within the 60 ns settling row. For this cut we aimed at a unity-gain frequency of about 30 MHz or more at ss_hot and a slew rate of 40 V/us or more in both directions, with the DC gain row (66 dB) met with margin at every corner.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Role
   * - m1, m2
     - pmos
     - 80 / 1
     - 16
     - input pair, in its own n-well tied to the tail node
   * - m3, m4
     - nmos
     - 12 / 1
     - 3
     - mirror load
   * - m5
     - nmos
     - 72 / 1
     - 18
     - second stage
   * - m6
     - pmos
     - 72 / 2
     - 18
     - second-stage load, 180 uA
   * - m7
     - pmos
     - 24 / 2
     - 6
     - tail, 60 uA
   * - mb
     - pmos
     - 8 / 2
     - 2
     - bias diode, 20 uA
   * - mbn1, mbn2
     - nmos
     - 4 / 2, 8 / 2
     - 2, 4
     - take the 10 uA from ibias and feed mb with twice that
   * - mz
     - nmos
     - 6.3 / 1
     - 1
     - Rz, in triode with its gate at vdd
   * - cc
     - cap_cmim
     - 26 x 26
     -
     - Miller capacitor, about 1.01 pF at 1.5 fF/um2
   * - mpd1, mpd2, mpd3, minvp, minvn
     - both
     - 1 / 0.5 (P), 1 / 0.6 (N), inverter 2 / 0.5 and 1 / 0.6
     - 1
     - power-down clamps and the pd inverter

The pair's n-well is tied to the tail node to remove the body effect. With the inputs at vcm (1.65 V) this keeps about 0.45 V of headroom above the tail device's VDSAT at ss_hot.

The reference current of 10 uA enters ibias into the NMOS diode mbn1. mbn2 mirrors it twice into the PMOS diode mb, and m7 and m6 mirror mb by 3 and 9. The OTA draws about 280 uA from vdd, which leaves most of the 800 uA active current row for the clock generator and the switches.

The aspect ratios meet equation 5.14 exactly, so the systematic offset is nominally zero: (W/L)3·(W/L)6 = 12·36 = 432 and ½·(W/L)7·(W/L)5 = ½·12·72 = 432.

Rz is an sg13_hv_nmos in triode with its gate at vdd, because the first-stage output sits about 0.8 V above vss and a PMOS there would be off (design review finding 7). Its width puts Rz·gm5 near 1 at tt and between 0.82 and 1.37 over all corners and crossings, inside the 0.7 to 1.4 window of the plan.

Every power-down device, the pd inverter and mz can see the full 3.3 V on its gate, so they are drawn at 0.6 um (NMOS) and 0.5 um (PMOS). With pd high, mpd1 pulls the PMOS bias gate to vdd, mpd2 ties ibias (the gate of mbn1 and mbn2) to vss, and mpd3 pulls the second-stage gate to vss.

Results
-------

All figures come from the run in runs/ota_first_cut.md (schematic, nine corners and crossings).

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand estimate at tt
     - tt
     - Worst over corners and crossings
   * - DC gain (dB)
     - 81.3 (equation 5.8 from the operating point)
     - 81.2
     - 80.0 (ff_hot)
   * - Unity-gain frequency (MHz)
     - 51 (gm1/(2π·Cc))
     - 47.3
     - 34.6 (ss_hot)
   * - Phase margin, unity gain into 1 pF (deg)
     -
     - 66.0
     - 59.3 (ff_cold)
   * - Slew rate, rising and falling (V/us)
     - 61 (I7/Cc)
     - 50.4, 55.4
     - 45.6 (ss_hot, rising)
   * - Supply current with ibias (uA)
     - 270
     - 280
     - 282 (ff_cold)

The gain, unity-gain frequency and slew targets are met everywhere. The phase margin in unity gain with the bare 1 pF load falls to 59.3° at ff_cold. This is not a row, since the phase_margin row is measured in the hold loop, where the feedback factor is below 1 and the margin is larger. The sizing engine places the second pole for the worse of the hold and track loops and will revisit it.

The sign-off figures of the extracted layout at the three corners are in runs/signoff_miller_ota.md.
