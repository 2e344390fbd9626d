# Sizing of sample_hold_5msps

Run: `quiet-sampler size` (the main job of `make`) with the sizing code of commit e935edb, on 2026-12-25 on two cores of an 8-core machine (`taskset -c 6,7`), from specs/sample_hold_5msps.toml and the CI device tables of all nine corners and crossings that `make tables` built here. The design file it wrote is designs/sample_hold_5msps.toml. Wall time of the command: 130 s, peak memory 1.1 GB. Both styles are sized in parallel. The Rz style's settling now comes from the flip-around model (doc/sizing.rst); the sizes are the ones of the run before it, and only the settling predictions of the Rz style moved. The Rz style settles in 3 passes and the current-buffer style in 11, and each runs its ngspice steps (four operating points, and the runs of the reset edge) on its share of the cores.

The engine's figures come from the tables and closed forms, except for two steps that ran ngspice. The operating point of each style's miller_ota is compared device by device below, each cell reading engine / ngspice (error). The pedestal comes from runs of the reset edge. GBW, phase margin and settling are compared with ngspice by `make verify` (runs/verify_5msps.md) and, for both styles, by `make study` (runs/compensation_study.md).

The current-buffer style is refused at the final check: it draws 837 uA at ff_cold_wcs against the 800 uA row. Its sizes, predictions and cell are still written for the compensation study.

```
sizing sample_hold_5msps at tt, ss_hot, ff_cold, ss_cold, ff_hot, ss_hot_bcs, ff_cold_wcs, sf, fs

Cc with the NMOS Rz and its replica (Fig. 5.23): settled in 3 passes

| step                     | corner     | binding constraint                                  | chosen                                                                                            |
|--------------------------|------------|-----------------------------------------------------|---------------------------------------------------------------------------------------------------|
| noise budget             | ss_hot_bcs | sampled_noise at 90% of 250 uV                      | sampled_share = 0.15, cs_pf = 0.9841, cc_min_pf = 0.9685                                          |
| slew and linear settling | ss_hot     | settling at 80% of 60 ns                            | crossover_mhz = 26.07, slew_v_per_us = 37.41, gm1_ms = 0.2087, tail_ua = 41.75, second_ua = 238.8 |
| input pair               | ss_hot     | gm1 = 0.209 mS at ss_hot                            | gm_id = 6.958, w_exact_um = 46.71, w_um = 50, tail_ua = 60                                        |
| Rz and its replica       | ss_cold    | Rz gate at most 2.6 V at ss_cold                    | replica_ua = 30, n_top = 1, n_rz = 11, rz_gm2_spread = 1.078, rz_gate_v = 2.196                   |
| reset switch             | ss_hot_bcs | reset pole 6 times the track crossover              | w_um = 14                                                                                         |
| flip transmission gate   | ss_cold    | flip pole 8 times the hold crossover                | w_n_um = 5, w_p_um = 10                                                                           |
| bootstrap capacitor      | ss_cold    | protection VDS at most 3.2 V at ss_cold             | cb_pf = 0.7602, boost_v = 2.834                                                                   |
| input switch             | ss_hot     | switch HD2 70 dB below the tone at ss_hot           | w_exact_um = 8.162, w_um = 10                                                                     |
| gate rise                | ss_hot     | peak VGD 3.2 V on the 2.45 V wake-up step           | rise_ns = 2.834                                                                                   |
| second pole              | ss_hot_bcs | phase margin 63 deg in hold and track at ss_hot_bcs | second_ua = 330, least_margin_deg = 63.62                                                         |
| pedestal dummy           | ss_hot_bcs | least pedestal over the corners, at most 3 mV       | dummy_fingers = 6, reset_fingers = 14, pedestal_mv = 1.862, alone_mv = 22.04                      |
| device lengths           | all        | dc_gain at least 66 + 3 dB                          | l_mirror_um = 0.6, l_pair_um = 1, l_buffer_source_um = 2                                          |

| size        | value  |
|-------------|--------|
| l_mirror_um | 0.6    |
| cs_pf       | 0.9871 |
| cc_pf       | 0.9718 |
| cb_pf       | 0.763  |
| w_pair_um   | 50     |
| n_tail      | 6      |
| n_second    | 33     |
| n_mirror    | 1      |
| n_replica   | 3      |
| n_top       | 1      |
| n_rz        | 12     |
| w_reset_um  | 14     |
| w_dummy_um  | 6      |
| w_flip_n_um | 5      |
| w_flip_p_um | 10     |
| w_switch_um | 10     |
| boost_v     | 2.834  |
| rise_ns     | 2.834  |

| prediction                                              | unit | tt         | ss_hot   | ff_cold    | worst corner        |
|---------------------------------------------------------|------|------------|----------|------------|---------------------|
| GBW, open loop into the load                            | MHz  | 43.13      | 31.41    | 56.74      |                     |
| phase margin in hold                                    | deg  | 78.76      | 79.11    | 78.03      | 77.04 (ss_hot_bcs)  |
| phase margin in track                                   | deg  | 66.87      | 66.05    | 66.78      | 63.64 (ss_hot_bcs)  |
| hold-loop crossover                                     | MHz  | 35.39      | 26.34    | 45.35      |                     |
| track-loop crossover                                    | MHz  | 40.45      | 29.16    | 53.45      |                     |
| settling of the 0.8 V step to 1.6 mV, from the clk edge | ns   | 27.15      | 33.69    | 22.59      | 33.69 (ss_hot)      |
| residual on vg at the end of track                      | uV   | 4.4627e-07 | 0.003992 | 8.1370e-11 |                     |
| pedestal with the dummy                                 | mV   | 1.507      | 1.53     | 1.394      | 1.862 (ss_hot_bcs)  |
| pedestal of the reset switch alone                      | mV   | 20.73      | 18.06    | 24.31      |                     |
| switch gate to cs_bot, first track after a wake-up      | V    | 2.937      | 3.179    | 2.82       | 3.179 (ss_hot)      |
| switch gate to cs_bot, 1.6 V step                       | V    | 2.929      | 3.139    | 2.819      |                     |
| largest judged pair of the boosted path                 | V    | 3.1        | 3.107    | 3.1        | 3.191 (ss_cold)     |
| supply current into vdd and ibias                       | uA   | 470        | 466.3    | 474.1      | 474.2 (ff_cold_wcs) |
| DC gain (5.8)                                           | dB   | 71.54      | 70.91    | 71.8       | 70.39 (ff_hot)      |
| sampled noise, both shares                              | uV   | 183.6      | 197.8    | 174.1      | 224.3 (ss_hot_bcs)  |
| sampled share                                           | uV   | 71.48      | 77.63    | 67.32      |                     |
| OTA share, frozen in track and held                     | uV   | 169.2      | 181.9    | 160.5      |                     |
| switch HD2 below the tone                               | dB   | 77.22      | 71.76    | 82.44      | 71.76 (ss_hot)      |
| slew rate in hold                                       | V/us | 61.74      | 56.13    | 68.6       |                     |
| boosted VGS at the top of the range                     | V    | 2.83       | 2.858    | 2.795      |                     |
| Rz*gm2                                                  |      | 1.008      | 0.9787   | 1.024      | 0.9637 (ff_hot)     |
| Rz gate                                                 | V    | 2.053      | 2.151    | 1.938      | 2.196 (ss_cold)     |

pedestal: ngspice runs of the reset edge

miller_ota at tt: engine against an ngspice operating point

| device | current (uA) | gm (uS) | gds (uS) |
| --- | --- | --- | --- |
| m1 | 31.06 / 31.09 (+0.1%) | 272.5 / 272.7 (+0.1%) | 0.2972 / 0.2974 (+0.1%) |
| m2 | 31.06 / 31.04 (-0.1%) | 272.5 / 272.4 (-0.0%) | 0.2962 / 0.296 (-0.1%) |
| m3 | 31.06 / 31.09 (+0.1%) | 235.8 / 235.9 (+0.1%) | 4.305 / 4.308 (+0.1%) |
| m4 | 31.01 / 31.04 (+0.1%) | 235.5 / 235.6 (+0.1%) | 4.326 / 4.328 (+0.1%) |
| m5 | 343.2 / 343.2 (+0.0%) | 2620 / 2620 (+0.0%) | 39.66 / 39.66 (+0.0%) |
| m6 | 343.2 / 343.2 (+0.0%) | 1243 / 1243 (+0.0%) | 1.237 / 1.237 (-0.0%) |
| m7 | 62.12 / 62.13 (+0.0%) | 224.8 / 224.8 (+0.0%) | 0.5694 / 0.5695 (+0.0%) |
| mb | 20.76 / 20.76 (+0.0%) | 75.16 / 75.17 (+0.0%) | 0.1088 / 0.1088 (+0.0%) |
| mbn1 | 10 / 10 (+0.0%) | 65.49 / 65.5 (+0.0%) | 0.4191 / 0.4191 (-0.0%) |
| mbn2 | 20.76 / 20.76 (-0.0%) | 134.4 / 134.4 (+0.0%) | 0.5187 / 0.5187 (-0.0%) |
| mz | - / 2.033e-08 | - / 6.783e-08 | 2600 / 2711 (+4.3%) |
| mr3 | 31.15 / 31.15 (+0.0%) | 112.8 / 112.8 (+0.0%) | 0.1542 / 0.1543 (+0.0%) |
| mr2 | 31.15 / 31.15 (+0.0%) | 178.9 / 179 (+0.0%) | 2.105 / 2.105 (+0.0%) |
| mr1 | 31.15 / 31.15 (+0.0%) | 236.1 / 236.2 (+0.0%) | 4.313 / 4.313 (+0.0%) |
| mpd1 | - / 4.641e-08 | - / 1.108e-06 | - / 5.632e-09 |
| mpd2 | - / 8.33e-09 | - / 2.171e-07 | - / 3.197e-09 |
| mpd3 | - / 8.28e-09 | - / 2.158e-07 | - / 3.18e-09 |
| minvp | - / 2.634e-08 | - / 5.671e-09 | - / 359 |
| minvn | - / 1.896e-08 | - / 5.119e-07 | - / 1.199e-08 |
| DC gain (dB) | 71.54 / 71.46 (-0.09 dB) | | |
| Rz*gm2 | 1.008 / 0.9665 (-4.1%) | | |


misses = 0

miller_ota at ss_hot: engine against an ngspice operating point

| device | current (uA) | gm (uS) | gds (uS) |
| --- | --- | --- | --- |
| m1 | 30.82 / 30.84 (+0.1%) | 217.9 / 218 (+0.0%) | 0.2696 / 0.2698 (+0.1%) |
| m2 | 30.82 / 30.8 (-0.1%) | 217.9 / 217.8 (-0.0%) | 0.2685 / 0.2684 (-0.1%) |
| m3 | 30.82 / 30.84 (+0.1%) | 185.3 / 185.4 (+0.0%) | 3.579 / 3.581 (+0.0%) |
| m4 | 30.78 / 30.8 (+0.1%) | 185.1 / 185.2 (+0.0%) | 3.602 / 3.604 (+0.1%) |
| m5 | 340.5 / 340.5 (+0.0%) | 2062 / 2062 (+0.0%) | 31.82 / 31.82 (+0.0%) |
| m6 | 340.5 / 340.5 (+0.0%) | 1003 / 1003 (+0.0%) | 1.241 / 1.241 (-0.0%) |
| m7 | 61.63 / 61.64 (+0.0%) | 181.4 / 181.4 (+0.0%) | 0.6345 / 0.6343 (-0.0%) |
| mb | 20.6 / 20.6 (+0.0%) | 60.69 / 60.69 (+0.0%) | 0.1084 / 0.1084 (+0.0%) |
| mbn1 | 10 / 10 (-0.0%) | 52.75 / 52.75 (+0.0%) | 0.3525 / 0.3525 (-0.0%) |
| mbn2 | 20.6 / 20.6 (-0.0%) | 107.8 / 107.8 (+0.0%) | 0.4209 / 0.421 (+0.0%) |
| mz | - / 1.017e-06 | - / 2.65e-06 | 2107 / 2178 (+3.4%) |
| mr3 | 30.88 / 30.89 (+0.0%) | 90.98 / 90.98 (+0.0%) | 0.1802 / 0.1803 (+0.0%) |
| mr2 | 30.88 / 30.89 (+0.0%) | 143 / 143 (+0.0%) | 1.754 / 1.754 (+0.0%) |
| mr1 | 30.88 / 30.89 (+0.0%) | 185.5 / 185.5 (+0.0%) | 3.584 / 3.584 (+0.0%) |
| mpd1 | - / 1.008e-05 | - / 0.0001721 | - / 2.716e-06 |
| mpd2 | - / 2.201e-06 | - / 3.936e-05 | - / 5.463e-07 |
| mpd3 | - / 2.205e-06 | - / 3.943e-05 | - / 5.47e-07 |
| minvp | - / 4.098e-06 | - / 5.856e-07 | - / 233.3 |
| minvn | - / 3.887e-06 | - / 7.242e-05 | - / 1.215e-06 |
| DC gain (dB) | 70.91 / 70.82 (-0.09 dB) | | |
| Rz*gm2 | 0.9787 / 0.9468 (-3.3%) | | |


misses = 0

miller_ota at ff_cold: engine against an ngspice operating point

| device | current (uA) | gm (uS) | gds (uS) |
| --- | --- | --- | --- |
| m1 | 31.34 / 31.38 (+0.1%) | 324 / 324.3 (+0.1%) | 0.3267 / 0.327 (+0.1%) |
| m2 | 31.34 / 31.31 (-0.1%) | 324 / 323.9 (-0.0%) | 0.3257 / 0.3255 (-0.1%) |
| m3 | 31.34 / 31.38 (+0.1%) | 280.1 / 280.4 (+0.1%) | 5.052 / 5.056 (+0.1%) |
| m4 | 31.27 / 31.31 (+0.1%) | 279.7 / 280 (+0.1%) | 5.075 / 5.078 (+0.1%) |
| m5 | 346.2 / 346.2 (+0.0%) | 3109 / 3110 (+0.0%) | 46.71 / 46.71 (+0.0%) |
| m6 | 346.2 / 346.2 (+0.0%) | 1469 / 1469 (+0.0%) | 1.249 / 1.249 (+0.0%) |
| m7 | 62.68 / 62.69 (+0.0%) | 265.9 / 265.9 (+0.0%) | 0.5152 / 0.5153 (+0.0%) |
| mb | 20.93 / 20.94 (+0.0%) | 88.83 / 88.84 (+0.0%) | 0.1139 / 0.114 (+0.0%) |
| mbn1 | 10 / 10 (+0.0%) | 75.47 / 75.47 (+0.0%) | 0.4873 / 0.4873 (-0.0%) |
| mbn2 | 20.93 / 20.93 (-0.0%) | 155.7 / 155.7 (+0.0%) | 0.598 / 0.598 (+0.0%) |
| mz | - / 1.975e-09 | - / 7.868e-09 | 3036 / 3191 (+5.1%) |
| mr3 | 31.44 / 31.44 (+0.0%) | 133.4 / 133.4 (+0.0%) | 0.1387 / 0.1388 (+0.0%) |
| mr2 | 31.44 / 31.44 (+0.0%) | 208.8 / 208.8 (+0.0%) | 2.437 / 2.437 (+0.0%) |
| mr1 | 31.44 / 31.44 (+0.0%) | 280.6 / 280.7 (+0.0%) | 5.062 / 5.062 (+0.0%) |
| mpd1 | - / 2.978e-10 | - / 9.36e-09 | - / 2.127e-10 |
| mpd2 | - / 5.089e-11 | - / 1.794e-09 | - / 4.531e-11 |
| mpd3 | - / 5.001e-11 | - / 1.762e-09 | - / 4.552e-11 |
| minvp | - / 3.643e-09 | - / 8.537e-10 | - / 499 |
| minvn | - / 1.557e-10 | - / 5.666e-09 | - / 3.454e-10 |
| DC gain (dB) | 71.8 / 71.71 (-0.09 dB) | | |
| Rz*gm2 | 1.024 / 0.9748 (-4.8%) | | |


misses = 0

miller_ota at ff_hot: engine against an ngspice operating point

| device | current (uA) | gm (uS) | gds (uS) |
| --- | --- | --- | --- |
| m1 | 31.11 / 31.14 (+0.1%) | 228.5 / 228.7 (+0.1%) | 0.2763 / 0.2766 (+0.1%) |
| m2 | 31.11 / 31.08 (-0.1%) | 228.5 / 228.4 (-0.1%) | 0.275 / 0.2748 (-0.1%) |
| m3 | 31.11 / 31.14 (+0.1%) | 194.5 / 194.6 (+0.1%) | 4.024 / 4.027 (+0.1%) |
| m4 | 31.05 / 31.08 (+0.1%) | 194.2 / 194.3 (+0.1%) | 4.068 / 4.072 (+0.1%) |
| m5 | 343.3 / 343.4 (+0.0%) | 2170 / 2170 (+0.0%) | 33.26 / 33.26 (+0.0%) |
| m6 | 343.3 / 343.4 (+0.0%) | 1058 / 1058 (+0.0%) | 1.248 / 1.248 (-0.0%) |
| m7 | 62.21 / 62.22 (+0.0%) | 191.5 / 191.5 (+0.0%) | 0.4751 / 0.4752 (+0.0%) |
| mb | 20.76 / 20.76 (+0.0%) | 63.92 / 63.92 (+0.0%) | 0.1262 / 0.1262 (+0.0%) |
| mbn1 | 10 / 10 (-0.0%) | 55.45 / 55.45 (+0.0%) | 0.4077 / 0.4077 (+0.0%) |
| mbn2 | 20.76 / 20.76 (-0.0%) | 114 / 114 (+0.0%) | 0.438 / 0.438 (-0.0%) |
| mz | - / 1e-06 | - / 2.742e-06 | 2252 / 2331 (+3.5%) |
| mr3 | 31.18 / 31.19 (+0.0%) | 96.06 / 96.07 (+0.0%) | 0.1362 / 0.1362 (+0.0%) |
| mr2 | 31.18 / 31.19 (+0.0%) | 152.1 / 152.1 (+0.0%) | 1.96 / 1.96 (+0.0%) |
| mr1 | 31.18 / 31.19 (+0.0%) | 194.8 / 194.8 (+0.0%) | 4.031 / 4.032 (+0.0%) |
| mpd1 | - / 8.507e-05 | - / 0.00151 | - / 9.921e-06 |
| mpd2 | - / 1.878e-05 | - / 0.0003466 | - / 4.703e-06 |
| mpd3 | - / 1.874e-05 | - / 0.0003458 | - / 4.697e-06 |
| minvp | - / 3.549e-05 | - / 8.812e-06 | - / 350.1 |
| minvn | - / 3.465e-05 | - / 0.0006662 | - / 1.041e-05 |
| DC gain (dB) | 70.39 / 70.29 (-0.10 dB) | | |
| Rz*gm2 | 0.9637 / 0.931 (-3.4%) | | |


misses = 0

current buffer (Fig. 5.25): settled in 11 passes

| step                     | corner      | binding constraint                                  | chosen                                                                                                              |
|--------------------------|-------------|-----------------------------------------------------|---------------------------------------------------------------------------------------------------------------------|
| noise budget             | ss_hot_bcs  | sampled_noise at 90% of 250 uV                      | sampled_share = 0.06, cs_pf = 2.838, cc_min_pf = 2.943                                                              |
| slew and linear settling | ss_hot      | settling at 80% of 60 ns                            | crossover_mhz = 29.92, slew_v_per_us = 31.82, gm1_ms = 0.7832, tail_ua = 156.6, second_ua = 160.2                   |
| input pair               | ss_hot      | gm1 = 0.783 mS at ss_hot                            | gm_id = 8.702, w_exact_um = 255.7, w_um = 260, tail_ua = 180                                                        |
| reset switch             | ss_hot_bcs  | reset pole 6 times the track crossover              | w_um = 56                                                                                                           |
| flip transmission gate   | ss_cold     | flip pole 8 times the hold crossover                | w_n_um = 15, w_p_um = 30                                                                                            |
| current buffer           | ff_cold_wcs | buffer gm 4 times the Cc admittance at ff_cold_wcs  | buffer_ua = 360, replica_fingers = 1, l_bias_um = 10, headroom_v = 0.1212, bypass_pf = 1.114, gate_noise_uv = 24.84 |
| bootstrap capacitor      | ss_cold     | protection VDS at most 3.2 V at ss_cold             | cb_pf = 1.403, boost_v = 2.834                                                                                      |
| input switch             | ss_hot      | switch HD2 70 dB below the tone at ss_hot           | w_exact_um = 23.51, w_um = 25                                                                                       |
| gate rise                | ss_hot      | peak VGD 3.2 V on the 2.45 V wake-up step           | rise_ns = 3.232                                                                                                     |
| second pole              | ss_hot_bcs  | phase margin 63 deg in hold and track at ss_hot_bcs | second_ua = 210, least_margin_deg = 79.15                                                                           |
| pedestal dummy           | ff_hot      | least pedestal over the corners, at most 3 mV       | dummy_fingers = 27, reset_fingers = 56, pedestal_mv = -0.355, alone_mv = 31.81                                      |
| device lengths           | all         | dc_gain at least 66 + 3 dB                          | l_mirror_um = 0.6, l_pair_um = 1, l_buffer_source_um = 2                                                            |

| size               | value |
|--------------------|-------|
| l_mirror_um        | 0.6   |
| l_buffer_source_um | 2     |
| cs_pf              | 2.858 |
| cc_pf              | 2.951 |
| cb_pf              | 1.419 |
| w_pair_um          | 260   |
| n_tail             | 18    |
| n_second           | 21    |
| n_mirror           | 3     |
| n_buffer           | 36    |
| n_buffer_replica   | 1     |
| l_buffer_bias_um   | 10    |
| ccb_pf             | 1.114 |
| w_reset_um         | 56    |
| w_dummy_um         | 27    |
| w_flip_n_um        | 15    |
| w_flip_p_um        | 30    |
| w_switch_um        | 25    |
| boost_v            | 2.834 |
| rise_ns            | 3.237 |

| prediction                                              | unit | tt      | ss_hot   | ff_cold | worst corner       |
|---------------------------------------------------------|------|---------|----------|---------|--------------------|
| GBW, open loop into the load                            | MHz  | 54.9    | 39.55    | 73.04   |                    |
| phase margin in hold                                    | deg  | 91.06   | 90.75    | 91.04   | 89.01 (ss_hot_bcs) |
| phase margin in track                                   | deg  | 83.25   | 81.77    | 83.66   | 79.12 (ss_hot_bcs) |
| hold-loop crossover                                     | MHz  | 40.84   | 30.44    | 52.05   |                    |
| track-loop crossover                                    | MHz  | 52.16   | 37.09    | 69.8    |                    |
| settling of the 0.8 V step to 1.6 mV, from the clk edge | ns   | 35.38   | 42.85    | 30.41   | 42.85 (ss_hot)     |
| residual on vg at the end of track                      | uV   | 0.1436  | 0.1209   | 0.1015  |                    |
| pedestal with the dummy                                 | mV   | -0.2763 | -0.09786 | -0.3138 | -0.355 (ff_hot)    |
| pedestal of the reset switch alone                      | mV   | 29.06   | 25.09    | 34.71   |                    |
| switch gate to cs_bot, first track after a wake-up      | V    | 2.937   | 3.183    | 2.818   | 3.183 (ss_hot)     |
| switch gate to cs_bot, 1.6 V step                       | V    | 2.929   | 3.143    | 2.818   |                    |
| largest judged pair of the boosted path                 | V    | 3.1     | 3.108    | 3.1     | 3.193 (ss_cold)    |
| supply current into vdd and ibias                       | uA   | 829.5   | 822.7    | 837     | 837 (ff_cold_wcs)  |
| DC gain (5.8)                                           | dB   | 71.63   | 70.88    | 71.92   | 70.17 (ff_hot)     |
| sampled noise, both shares                              | uV   | 183.1   | 196.8    | 174.1   | 225.6 (ss_hot_bcs) |
| sampled share                                           | uV   | 43.79   | 47.34    | 41.5    |                    |
| OTA share, frozen in track and held                     | uV   | 177.8   | 191.1    | 169.1   |                    |
| switch HD2 below the tone                               | dB   | 75.95   | 70.5     | 81.15   | 70.5 (ss_hot)      |
| slew rate in hold                                       | V/us | 44.26   | 41.71    | 47.15   |                    |
| boosted VGS at the top of the range                     | V    | 2.83    | 2.86     | 2.794   |                    |
| buffer gm over the Cc admittance                        |      | 4.351   | 4.448    | 4.215   |                    |
| buffer gate vcb                                         | V    | 1.263   | 1.372    | 1.18    |                    |
| replica node ncb                                        | V    | 0.4036  | 0.4794   | 0.3661  |                    |
| buffer source na                                        | V    | 0.4022  | 0.476    | 0.3653  |                    |
| least of the sink's and the buffer's VDS over VDSAT     | V    | 0.1501  | 0.1738   | 0.1419  |                    |

pedestal: ngspice runs of the reset edge

miller_ota at tt: engine against an ngspice operating point

| device | current (uA) | gm (uS) | gds (uS) |
| --- | --- | --- | --- |
| m1 | 106.4 / 106.4 (+0.0%) | 1099 / 1099 (+0.0%) | 1.141 / 1.141 (+0.0%) |
| m2 | 80.11 / 80.11 (-0.0%) | 918.9 / 918.7 (-0.0%) | 0.9064 / 0.9064 (-0.0%) |
| m3 | 106.4 / 106.4 (+0.0%) | 763.5 / 763.6 (+0.0%) | 14.07 / 14.07 (+0.0%) |
| m4 | 105.9 / 106 (+0.0%) | 761.3 / 761.5 (+0.0%) | 14.25 / 14.25 (-0.0%) |
| m5 | 218.4 / 218.4 (+0.0%) | 1667 / 1667 (+0.0%) | 25.24 / 25.32 (+0.3%) |
| m6 | 218.4 / 218.4 (+0.0%) | 790.9 / 791 (+0.0%) | 0.7871 / 0.7742 (-1.6%) |
| m7 | 186.5 / 186.5 (+0.0%) | 674.9 / 674.9 (+0.0%) | 1.476 / 1.476 (+0.0%) |
| mb | 20.76 / 20.76 (+0.0%) | 75.16 / 75.17 (+0.0%) | 0.1088 / 0.1088 (+0.0%) |
| mbn1 | 10 / 10 (+0.0%) | 65.49 / 65.5 (+0.0%) | 0.4191 / 0.4191 (-0.0%) |
| mbn2 | 20.76 / 20.76 (-0.0%) | 134.4 / 134.4 (+0.0%) | 0.5187 / 0.5187 (-0.0%) |
| mcb | 349.4 / 349.4 (-0.0%) | 4208 / 4208 (+0.0%) | 94.03 / 93.98 (-0.1%) |
| mcs | 349.4 / 349.4 (-0.0%) | 2293 / 2293 (+0.0%) | 39.07 / 39.07 (+0.0%) |
| mcp | 375.3 / 375.3 (+0.0%) | 1359 / 1359 (+0.0%) | 0.9247 / 0.9249 (+0.0%) |
| mcr3 | 10.41 / 10.41 (+0.0%) | 37.71 / 37.71 (+0.0%) | 0.03026 / 0.03026 (+0.0%) |
| mcr2 | 10.41 / 10.41 (+0.0%) | 123.5 / 123.5 (+0.0%) | 2.199 / 2.199 (-0.0%) |
| mcr1 | 10.41 / 10.41 (+0.0%) | 28.94 / 28.95 (+0.0%) | 6.472 / 6.501 (+0.5%) |
| mpd1 | - / 4.641e-08 | - / 1.108e-06 | - / 5.632e-09 |
| mpd2 | - / 8.33e-09 | - / 2.171e-07 | - / 3.197e-09 |
| mpd3 | - / 8.281e-09 | - / 2.158e-07 | - / 3.181e-09 |
| minvp | - / 2.634e-08 | - / 5.671e-09 | - / 359 |
| minvn | - / 1.896e-08 | - / 5.119e-07 | - / 1.199e-08 |
| DC gain (dB) | 71.63 / 71.49 (-0.14 dB) | | |


misses = 0

miller_ota at ss_hot: engine against an ngspice operating point

| device | current (uA) | gm (uS) | gds (uS) |
| --- | --- | --- | --- |
| m1 | 102.7 / 102.7 (+0.0%) | 857.8 / 857.8 (+0.0%) | 1.005 / 1.005 (+0.0%) |
| m2 | 82.35 / 82.33 (-0.0%) | 743.2 / 743.1 (-0.0%) | 0.829 / 0.8289 (-0.0%) |
| m3 | 102.7 / 102.7 (+0.0%) | 590.2 / 590.3 (+0.0%) | 11.53 / 11.53 (+0.0%) |
| m4 | 102.4 / 102.4 (+0.0%) | 588.6 / 588.7 (+0.0%) | 11.73 / 11.73 (-0.0%) |
| m5 | 216.7 / 216.7 (+0.0%) | 1312 / 1312 (-0.0%) | 20.25 / 20.32 (+0.4%) |
| m6 | 216.7 / 216.7 (+0.0%) | 638.5 / 638.6 (+0.0%) | 0.7895 / 0.7759 (-1.7%) |
| m7 | 185 / 185.1 (+0.0%) | 544.8 / 544.8 (+0.0%) | 1.534 / 1.534 (+0.0%) |
| mb | 20.6 / 20.6 (+0.0%) | 60.69 / 60.69 (+0.0%) | 0.1084 / 0.1084 (+0.0%) |
| mbn1 | 10 / 10 (-0.0%) | 52.75 / 52.75 (+0.0%) | 0.3525 / 0.3525 (-0.0%) |
| mbn2 | 20.6 / 20.6 (-0.0%) | 107.8 / 107.8 (+0.0%) | 0.4209 / 0.421 (+0.0%) |
| mcb | 352.3 / 352.2 (-0.0%) | 3365 / 3365 (-0.0%) | 92.17 / 92.05 (-0.1%) |
| mcs | 352.3 / 352.2 (-0.0%) | 1854 / 1854 (-0.0%) | 32.57 / 32.5 (-0.2%) |
| mcp | 372.3 / 372.3 (+0.0%) | 1097 / 1097 (+0.0%) | 0.9136 / 0.9138 (+0.0%) |
| mcr3 | 10.33 / 10.33 (+0.0%) | 30.44 / 30.44 (+0.0%) | 0.03167 / 0.03167 (+0.0%) |
| mcr2 | 10.33 / 10.33 (+0.0%) | 98.47 / 98.46 (-0.0%) | 1.791 / 1.791 (-0.0%) |
| mcr1 | 10.33 / 10.33 (+0.0%) | 21.3 / 21.28 (-0.1%) | 6.761 / 6.77 (+0.1%) |
| mpd1 | - / 1.008e-05 | - / 0.0001721 | - / 2.716e-06 |
| mpd2 | - / 2.201e-06 | - / 3.936e-05 | - / 5.463e-07 |
| mpd3 | - / 2.205e-06 | - / 3.943e-05 | - / 5.47e-07 |
| minvp | - / 4.098e-06 | - / 5.856e-07 | - / 233.3 |
| minvn | - / 3.887e-06 | - / 7.242e-05 | - / 1.215e-06 |
| DC gain (dB) | 70.88 / 70.74 (-0.15 dB) | | |


misses = 0

miller_ota at ff_cold: engine against an ngspice operating point

| device | current (uA) | gm (uS) | gds (uS) |
| --- | --- | --- | --- |
| m1 | 109.7 / 109.8 (+0.1%) | 1331 / 1332 (+0.0%) | 1.285 / 1.285 (+0.0%) |
| m2 | 78.38 / 78.35 (-0.0%) | 1082 / 1082 (-0.0%) | 0.9905 / 0.9901 (-0.0%) |
| m3 | 109.7 / 109.8 (+0.1%) | 920.5 / 920.9 (+0.0%) | 16.72 / 16.72 (+0.0%) |
| m4 | 109.2 / 109.3 (+0.1%) | 917.6 / 917.9 (+0.0%) | 16.91 / 16.91 (+0.0%) |
| m5 | 220.3 / 220.4 (+0.0%) | 1979 / 1979 (+0.0%) | 29.72 / 29.81 (+0.3%) |
| m6 | 220.3 / 220.4 (+0.0%) | 935 / 935.2 (+0.0%) | 0.795 / 0.7828 (-1.5%) |
| m7 | 188.1 / 188.1 (+0.0%) | 798.1 / 798.2 (+0.0%) | 1.392 / 1.393 (+0.0%) |
| mb | 20.93 / 20.94 (+0.0%) | 88.83 / 88.84 (+0.0%) | 0.1139 / 0.114 (+0.0%) |
| mbn1 | 10 / 10 (+0.0%) | 75.47 / 75.47 (+0.0%) | 0.4873 / 0.4873 (-0.0%) |
| mbn2 | 20.93 / 20.93 (-0.0%) | 155.7 / 155.7 (+0.0%) | 0.598 / 0.598 (+0.0%) |
| mcb | 347.7 / 347.7 (-0.0%) | 4909 / 4911 (+0.0%) | 106.7 / 106.5 (-0.1%) |
| mcs | 347.7 / 347.7 (-0.0%) | 2640 / 2639 (-0.0%) | 42.71 / 42.74 (+0.1%) |
| mcp | 378.6 / 378.7 (+0.0%) | 1607 / 1607 (+0.0%) | 0.9391 / 0.9394 (+0.0%) |
| mcr3 | 10.51 / 10.51 (+0.0%) | 44.59 / 44.59 (+0.0%) | 0.02978 / 0.02978 (+0.0%) |
| mcr2 | 10.51 / 10.51 (+0.0%) | 145.1 / 145.2 (+0.1%) | 2.597 / 2.596 (-0.0%) |
| mcr1 | 10.51 / 10.51 (+0.0%) | 36.54 / 36.54 (-0.0%) | 5.031 / 5.141 (+2.2%) |
| mpd1 | - / 2.978e-10 | - / 9.36e-09 | - / 2.127e-10 |
| mpd2 | - / 5.089e-11 | - / 1.794e-09 | - / 4.531e-11 |
| mpd3 | - / 5.001e-11 | - / 1.762e-09 | - / 4.552e-11 |
| minvp | - / 3.65e-09 | - / 8.555e-10 | - / 499 |
| minvn | - / 1.557e-10 | - / 5.666e-09 | - / 3.454e-10 |
| DC gain (dB) | 71.92 / 71.78 (-0.15 dB) | | |


misses = 0

miller_ota at ff_hot: engine against an ngspice operating point

| device | current (uA) | gm (uS) | gds (uS) |
| --- | --- | --- | --- |
| m1 | 104.7 / 104.8 (+0.0%) | 904.2 / 904.3 (+0.0%) | 1.039 / 1.039 (+0.0%) |
| m2 | 82 / 81.97 (-0.0%) | 770.6 / 770.4 (-0.0%) | 0.8402 / 0.8401 (-0.0%) |
| m3 | 104.7 / 104.8 (+0.0%) | 623.7 / 623.9 (+0.0%) | 13.09 / 13.1 (+0.0%) |
| m4 | 104.3 / 104.4 (+0.1%) | 621.5 / 621.7 (+0.0%) | 13.45 / 13.45 (-0.0%) |
| m5 | 218.5 / 218.5 (+0.0%) | 1381 / 1381 (-0.0%) | 21.17 / 21.24 (+0.4%) |
| m6 | 218.5 / 218.5 (+0.0%) | 673.1 / 673.2 (+0.0%) | 0.7939 / 0.7796 (-1.8%) |
| m7 | 186.7 / 186.8 (+0.0%) | 575 / 575.1 (+0.0%) | 1.235 / 1.235 (+0.0%) |
| mb | 20.76 / 20.76 (+0.0%) | 63.92 / 63.92 (+0.0%) | 0.1262 / 0.1262 (+0.0%) |
| mbn1 | 10 / 10 (-0.0%) | 55.45 / 55.45 (+0.0%) | 0.4077 / 0.4077 (+0.0%) |
| mbn2 | 20.76 / 20.76 (-0.0%) | 114 / 114 (+0.0%) | 0.438 / 0.438 (-0.0%) |
| mcb | 353.2 / 353.1 (-0.0%) | 3461 / 3461 (-0.0%) | 131 / 130.4 (-0.4%) |
| mcs | 353.2 / 353.1 (-0.0%) | 1954 / 1954 (-0.0%) | 34.07 / 33.99 (-0.2%) |
| mcp | 375.5 / 375.5 (+0.0%) | 1157 / 1157 (+0.0%) | 0.8855 / 0.8857 (+0.0%) |
| mcr3 | 10.42 / 10.42 (+0.0%) | 32.1 / 32.1 (+0.0%) | 0.02978 / 0.02978 (+0.0%) |
| mcr2 | 10.42 / 10.42 (+0.0%) | 102.9 / 102.9 (-0.0%) | 1.934 / 1.934 (-0.0%) |
| mcr1 | 10.42 / 10.42 (+0.0%) | 23.18 / 23.15 (-0.1%) | 6.701 / 6.734 (+0.5%) |
| mpd1 | - / 8.507e-05 | - / 0.00151 | - / 9.921e-06 |
| mpd2 | - / 1.878e-05 | - / 0.0003466 | - / 4.703e-06 |
| mpd3 | - / 1.874e-05 | - / 0.0003459 | - / 4.697e-06 |
| minvp | - / 3.549e-05 | - / 8.812e-06 | - / 350.1 |
| minvn | - / 3.465e-05 | - / 0.0006662 | - / 1.041e-05 |
| DC gain (dB) | 70.17 / 70.02 (-0.15 dB) | | |


misses = 0
current buffer (Fig. 5.25): refused, buffer style: current_ua: 837 at ff_cold_wcs against a limit of 800 (active_current row); misses by 37

wrote designs/sample_hold_5msps.toml
```
