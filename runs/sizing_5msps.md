# Sizing of sample_hold_5msps

Run: `quiet-sampler size` (the main job of `make`) on 2026-12-25 on an 8-core machine, from specs/sample_hold_5msps.toml and the CI device tables that `make tables` built here. The sizing steps are worked from the tables and closed forms only; nothing here was simulated in ngspice, so every figure below is a prediction until `make verify` exists. The design file it wrote is designs/sample_hold_5msps.toml. Wall time of the command: about 45 s, most of it the current-buffer style (18 passes); the Rz style alone settles in 4 passes and about 13 s.

```
sizing sample_hold_5msps at tt, ss_hot, ff_cold, ss_cold, ff_hot, ss_hot_bcs, ff_cold_wcs

Cc with the NMOS Rz and its replica (Fig. 5.23): settled in 4 passes

| step                     | corner      | binding constraint                                  | chosen                                                                                            |
|--------------------------|-------------|-----------------------------------------------------|---------------------------------------------------------------------------------------------------|
| noise budget             | ss_hot_bcs  | sampled_noise at 90% of 250 uV                      | sampled_share = 0.15, cs_pf = 1.006, cc_min_pf = 0.9461                                           |
| slew and linear settling | ss_hot      | settling at 80% of 60 ns                            | crossover_mhz = 26.07, slew_v_per_us = 37.41, gm1_ms = 0.2068, tail_ua = 41.35, second_ua = 243.5 |
| input pair               | ss_hot      | gm1 = 0.207 mS at ss_hot                            | gm_id = 8.27, w_um = 61.57, tail_ua = 50                                                          |
| Rz and its replica       | ss_hot      | Rz gate at most 2.6 V at ss_hot                     | w_replica_diode_um = 1.817, w_replica_top_um = 0.3579, w_rz_um = 22, rz_gm2_spread = 1.017        |
| reset switch             | ss_hot_bcs  | reset pole 6 times the track crossover              | w_um = 13.74                                                                                      |
| flip transmission gate   | ss_cold     | flip pole 8 times the hold crossover                | w_n_um = 2.485, w_p_um = 4.971                                                                    |
| bootstrap capacitor      | ss_cold     | protection VDS at most 3.2 V at ss_cold             | cb_pf = 0.5356, boost_v = 2.814                                                                   |
| input switch             | ss_hot      | switch HD2 70 dB below the tone at ss_hot           | w_um = 8.487                                                                                      |
| gate rise                | ss_hot      | peak VGD 3.2 V on the 2.45 V wake-up step           | rise_ns = 3.33                                                                                    |
| second pole              | ss_hot_bcs  | phase margin 63 deg in hold and track at ss_hot_bcs | second_ua = 280, least_margin_deg = 63.26                                                         |
| pedestal dummy           | ff_cold_wcs | least pedestal over the corners, at most 3 mV       | dummy_ratio = 0.5045, pedestal_mv = 0.06426                                                       |
| device lengths           | all         | dc_gain at least 66 + 3 dB                          | l_mirror_um = 0.6, l_pair_um = 1, l_buffer_source_um = 2                                          |

| size               | value  |
|--------------------|--------|
| l_mirror_um        | 0.6    |
| cs_pf              | 1.01   |
| cc_pf              | 0.949  |
| cb_pf              | 0.5388 |
| w_pair_um          | 61.57  |
| w_mirror_um        | 4.541  |
| w_second_um        | 50.86  |
| n_tail             | 5      |
| n_second           | 28     |
| w_rz_um            | 22.81  |
| w_replica_diode_um | 1.817  |
| w_replica_top_um   | 0.3579 |
| w_reset_um         | 13.74  |
| dummy_ratio        | 0.5045 |
| w_flip_n_um        | 2.485  |
| w_flip_p_um        | 4.971  |
| w_switch_um        | 8.487  |
| boost_v            | 2.814  |
| rise_ns            | 3.33   |

| prediction                                              | unit | tt         | ss_hot   | ff_cold    | worst covered corner |
|---------------------------------------------------------|------|------------|----------|------------|----------------------|
| GBW, open loop into the load                            | MHz  | 42.02      | 30.56    | 55.3       |                      |
| phase margin in hold                                    | deg  | 76.46      | 76.65    | 75.92      | 74.4 (ss_hot_bcs)    |
| phase margin in track                                   | deg  | 65.88      | 65.58    | 65.32      | 63.26 (ss_hot_bcs)   |
| hold-loop crossover                                     | MHz  | 33.77      | 25.14    | 43.18      |                      |
| track-loop crossover                                    | MHz  | 39.03      | 28.11    | 51.54      |                      |
| settling of the 0.8 V step to 1.6 mV, from the clk edge | ns   | 30.27      | 37.37    | 25.28      | 37.37 (ss_hot)       |
| residual on vg at the end of track                      | uV   | 1.4196e-05 | 0.02134  | 9.3304e-10 |                      |
| pedestal with the dummy                                 | mV   | -0.01277   | -0.03758 | 0.0255     | 0.0642 (ff_cold_wcs) |
| pedestal of the reset switch alone                      | mV   | 24.07      | 20.59    | 28.75      |                      |
| switch gate to cs_bot, first track after a wake-up      | V    | 2.927      | 3.174    | 2.802      | 3.174 (ss_hot)       |
| switch gate to cs_bot, 1.6 V step                       | V    | 2.919      | 3.132    | 2.801      |                      |
| largest judged pair of the boosted path                 | V    | 3.1        | 3.122    | 3.1        | 3.192 (ss_cold)      |
| supply current into vdd and ibias                       | uA   | 372.2      | 372.1    | 372.3      | 372.3 (ff_cold_wcs)  |
| DC gain (5.8)                                           | dB   | 72.69      | 72.05    | 72.96      | 71.59 (ff_hot)       |
| sampled noise, both shares                              | uV   | 183.5      | 197.5    | 174.1      | 224.4 (ss_hot_bcs)   |
| sampled share                                           | uV   | 71.27      | 77.31    | 67.23      |                      |
| OTA share, frozen in track and held                     | uV   | 169.1      | 181.7    | 160.6      |                      |
| switch HD2 below the tone                               | dB   | 75.45      | 70       | 80.64      | 70 (ss_hot)          |
| slew rate in hold                                       | V/us | 52.69      | 47.9     | 58.54      |                      |
| boosted VGS at the top of the range                     | V    | 2.81       | 2.841    | 2.774      |                      |
| Rz*gm2                                                  |      | 0.9971     | 0.9983   | 0.9816     | 0.9816 (ff_cold)     |
| Rz gate                                                 | V    | 2.404      | 2.6      | 2.232      | 2.6 (ss_hot)         |

not predicted at sf, fs: the device tables hold tt, ss and ff only

current buffer (Fig. 5.25): settled in 18 passes

| step                     | corner      | binding constraint                                  | chosen                                                                                            |
|--------------------------|-------------|-----------------------------------------------------|---------------------------------------------------------------------------------------------------|
| noise budget             | ss_hot_bcs  | sampled_noise at 90% of 250 uV                      | sampled_share = 0.05, cs_pf = 3.257, cc_min_pf = 3.209                                            |
| slew and linear settling | ss_hot      | settling at 80% of 60 ns                            | crossover_mhz = 29.92, slew_v_per_us = 31.82, gm1_ms = 0.8716, tail_ua = 174.3, second_ua = 174.1 |
| input pair               | ss_hot      | gm1 = 0.872 mS at ss_hot                            | gm_id = 9.685, w_um = 350.7, tail_ua = 180                                                        |
| reset switch             | ss_hot_bcs  | reset pole 6 times the track crossover              | w_um = 68.67                                                                                      |
| flip transmission gate   | ss_cold     | flip pole 8 times the hold crossover                | w_n_um = 12.6, w_p_um = 25.21                                                                     |
| current buffer           | ff_cold_wcs | buffer gm 4 times the Cc admittance at ff_cold_wcs  | buffer_ua = 390                                                                                   |
| bootstrap capacitor      | ss_cold     | protection VDS at most 3.2 V at ss_cold             | cb_pf = 1.233, boost_v = 2.814                                                                    |
| input switch             | ss_hot      | switch HD2 70 dB below the tone at ss_hot           | w_um = 27.41                                                                                      |
| gate rise                | ss_hot      | peak VGD 3.2 V on the 2.45 V wake-up step           | rise_ns = 3.297                                                                                   |
| second pole              | ss_hot_bcs  | phase margin 63 deg in hold and track at ss_hot_bcs | second_ua = 180, least_margin_deg = 81.84                                                         |
| pedestal dummy           | ss_hot_bcs  | least pedestal over the corners, at most 3 mV       | dummy_ratio = 0.5326, pedestal_mv = 0.7911                                                        |
| device lengths           | all         | dc_gain at least 66 + 3 dB                          | l_mirror_um = 0.6, l_pair_um = 1, l_buffer_source_um = 2                                          |

| size               | value  |
|--------------------|--------|
| l_mirror_um        | 0.6    |
| l_buffer_source_um | 2      |
| cs_pf              | 3.265  |
| cc_pf              | 3.223  |
| cb_pf              | 1.24   |
| w_pair_um          | 351.5  |
| w_mirror_um        | 16.35  |
| w_second_um        | 32.7   |
| n_tail             | 18     |
| n_second           | 18     |
| w_buffer_um        | 206.9  |
| w_sink_um          | 328.7  |
| n_buffer           | 39     |
| w_reset_um         | 68.49  |
| dummy_ratio        | 0.5326 |
| w_flip_n_um        | 12.56  |
| w_flip_p_um        | 25.21  |
| w_switch_um        | 27.35  |
| boost_v            | 2.814  |
| rise_ns            | 3.292  |

| prediction                                              | unit | tt         | ss_hot  | ff_cold    | worst covered corner |
|---------------------------------------------------------|------|------------|---------|------------|----------------------|
| GBW, open loop into the load                            | MHz  | 57.69      | 41.47   | 77.22      |                      |
| phase margin in hold                                    | deg  | 91.3       | 91.28   | 91.2       | 89.29 (ss_hot_bcs)   |
| phase margin in track                                   | deg  | 85.34      | 84.88   | 84.96      | 81.9 (ss_hot_bcs)    |
| hold-loop crossover                                     | MHz  | 41.26      | 30.82   | 52.61      |                      |
| track-loop crossover                                    | MHz  | 54.97      | 39.07   | 73.97      |                      |
| settling of the 0.8 V step to 1.6 mV, from the clk edge | ns   | 39.33      | 46.82   | 34.26      | 46.82 (ss_hot)       |
| residual on vg at the end of track                      | uV   | 2.6232e-05 | 0.01267 | 1.0565e-08 |                      |
| pedestal with the dummy                                 | mV   | -0.1568    | -0.6243 | 0.7865     | -0.791 (ss_hot_bcs)  |
| pedestal of the reset switch alone                      | mV   | 39.04      | 32.95   | 47.51      |                      |
| switch gate to cs_bot, first track after a wake-up      | V    | 2.926      | 3.181   | 2.798      | 3.181 (ss_hot)       |
| switch gate to cs_bot, 1.6 V step                       | V    | 2.918      | 3.138   | 2.797      |                      |
| largest judged pair of the boosted path                 | V    | 3.1        | 3.122   | 3.1        | 3.191 (ss_cold)      |
| supply current into vdd and ibias                       | uA   | 788.8      | 788.4   | 789.2      | 789.2 (ff_cold_wcs)  |
| DC gain (5.8)                                           | dB   | 73.05      | 72.13   | 73.48      | 71.61 (ff_hot)       |
| sampled noise, both shares                              | uV   | 181.3      | 195.1   | 172.1      | 224.4 (ss_hot_bcs)   |
| sampled share                                           | uV   | 41.57      | 44.84   | 39.48      |                      |
| OTA share, frozen in track and held                     | uV   | 176.5      | 189.9   | 167.5      |                      |
| switch HD2 below the tone                               | dB   | 75.41      | 69.98   | 80.57      | 69.98 (ss_hot)       |
| slew rate in hold                                       | V/us | 34.8       | 32.81   | 37.07      |                      |
| boosted VGS at the top of the range                     | V    | 2.808      | 2.841   | 2.769      |                      |
| buffer gm over the Cc admittance                        |      | 4.258      | 4.346   | 4.108      |                      |

not predicted at sf, fs: the device tables hold tt, ss and ff only

wrote designs/sample_hold_5msps.toml
```
