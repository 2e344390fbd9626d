# miller_ota first cut on the schematic

Run: `make characterise` (quiet-sampler characterise --crossings) on 2026-12-25, commit 9d0275b, ngspice 45 with the kit's cornerMOShv and cornerCAP libraries. Each corner runs the three design-work decks on cells/miller_ota.spice: benches/ota_op.sp (unity gain at vcm, operating point), benches/ota_ac.sp (open loop into 1 pF) and benches/ota_slew.sp (unity-gain buffer into 1 pF, 0.85 V to 2.45 V steps, 20% to 80%).

The crossings (ss_cold, ff_hot, ss_hot_bcs, ff_cold_wcs, sf, fs) are not corners of the specification. They run here only for the design.

| corner | supply_ua | gm1_us | gm_id1 | gm5_us | gm_id5 | id7_ua | rz_ohm | rz_gm5 | gain_eq58_db | gain_db | gbw_mhz | pm_unity_deg | slew_rise_v_us | slew_fall_v_us |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 279.5 | 326.9 | 10.54 | 1542 | 8.257 | 62 | 698.4 | 1.077 | 81.26 | 81.21 | 47.33 | 66.04 | 50.4 | 55.4 |
| ss_hot | 277.3 | 259.4 | 8.435 | 1227 | 6.624 | 61.49 | 1120 | 1.374 | 80.58 | 80.53 | 34.59 | 72.12 | 45.58 | 49.86 |
| ff_cold | 282.1 | 391.3 | 12.5 | 1803 | 9.564 | 62.6 | 454.8 | 0.8202 | 81.5 | 81.45 | 61.94 | 59.33 | 56.54 | 61.63 |
| ss_cold | 279.1 | 372.1 | 12.03 | 1705 | 9.142 | 61.86 | 595.2 | 1.015 | 81.89 | 81.84 | 53.81 | 64.77 | 50.07 | 56.14 |
| ff_hot | 279.6 | 271.6 | 8.748 | 1292 | 6.915 | 62.08 | 881.3 | 1.139 | 80.01 | 79.95 | 39.27 | 66.94 | 50.36 | 53.99 |
| ss_hot_bcs | 277.3 | 259.4 | 8.435 | 1227 | 6.624 | 61.49 | 1120 | 1.374 | 80.58 | 80.53 | 41.47 | 67.22 | 55.6 | 59.72 |
| ff_cold_wcs | 282.1 | 391.3 | 12.5 | 1803 | 9.564 | 62.6 | 454.8 | 0.8202 | 81.5 | 81.45 | 51.79 | 64.34 | 46.18 | 51.25 |
| sf | 279.4 | 330.2 | 10.65 | 1524 | 8.161 | 61.99 | 742.4 | 1.131 | 81.51 | 81.46 | 47.8 | 66.27 | 50.5 | 55.17 |
| fs | 279.7 | 323.6 | 10.43 | 1562 | 8.356 | 62.02 | 653.7 | 1.021 | 80.99 | 80.94 | 46.86 | 65.8 | 50.3 | 55.62 |

Units: supply_ua, id7_ua in uA; gm1_us, gm5_us in uS; rz_ohm in ohm; gain in dB; gbw_mhz in MHz; pm_unity_deg in degrees; slew in V/us. supply_ua includes the 10 uA that the bench sources into ibias from vdd. gain_eq58_db is equation 5.8 evaluated from the operating point's conductances of m2, m4, m5 and m6.
