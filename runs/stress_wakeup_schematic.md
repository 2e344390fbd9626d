# Wake-up and device stress of sample_hold on the schematic

Two new benches judge sample_hold on its schematic. The stress command (quiet_sampler/stress.py) runs the block from the operating point with pd high through a wake-up at each end of the input range, three samples at each end, a 1.6 V step each way, four periods of the fft bench's tone and a power-down entry, and it prints terminal_v, the largest abs(VGS), abs(VGD) or abs(VDS) of the judged devices. The wakeup bench (benches/wakeup.sp) lets pd fall at four phases of the clock with vin at 2.45 V and prints wakeup_ns, the worst phase's time from pd falling to the end of the first hold that lies, with every later one, within ±1.6 mV of the settled value. ngspice-45 ran every figure below on an 8-core machine, one thread a run, with reltol = 1e-4, on the tree of the commit that adds this report.

## What the first stress run found

The first run of the stress command at tt, on the block as it stood before this report (commit 32b79f6), gave terminal_v = 4.29 V with 102 judged devices. We changed the cells until every judged pair lay within the 3.2 V design target.

| Finding at tt, commit 32b79f6 | Pair | Change |
| --- | --- | --- |
| The OTA ran open loop between pd falling and the release, and the reset switch then pulled n1a to -1.13 V | xota.xm4 VGD 4.29 V | rst closes while pd is low and the clocks wait for the release, so the OTA starts in unity gain. miller_ota ties its tail to inp in power-down, because a tail rising from vss lifted vg through the pair's gates |
| mbd pulled Cb's bottom plate down in 0.3 ns and the boosted gate lagged behind the weak mtop | xboot.xmbot VGS 3.99 V | mtop is 5/0.5 um and the gate's rise is bounded by mbot (1/2 um). mbd pulls the plate down at a bounded slope and mbh holds it through hold |
| trk_b's edge kicked the floating protection node to 3.78 V | xboot.xmpt VGD 3.78 V | mpre is 1 um wide and switched by dis, and mpk holds the node low in hold |
| pd entry in a track tied the rail to vcm under the boosted gate | xboot.xmprot VDS 3.70 V | the power-down ties of the rail and the protection node act only once dis has risen |
| Stack nodes of clock_gen's flip-flops fell 0.68 V below vss at pd entry | xclocks.xff2_set_n1 VDS 3.88 V | pass-gate flip-flops cleared by pd_b, tied stack nodes and gate caps (every net within 0.08 V of its rails in tests/test_clock_gen.py) |
| vg's jump at the flip lifted rst_b 0.12 V past vdd through the dummy | xclocks.xrst_drive_b_n VDS 3.42 V | a driver of two fingers on rst_b, its split inverter resized to keep the rst and rst_b skew under 25 ps |
| boot_switch's sequence kicked trk_y past vdd, and pd's edge kicked the OTA's pdb | 3.41 V and 3.43 V (ss_hot) | a gate cap on each node |

## stress at the CI corners and at ss, -40 °C

Run: `quiet-sampler stress --corner tt --corner ss_hot --corner ff_cold --corner ss_cold`. Nine devices are judged at every corner: msw (the input switch) and the devices on the boosted gate, on Cb's plates and on pg.

| corner | terminal_v (V) | device, pair, time, run | ungated, other devices (V) | largest bulk pair (V) |
| --- | --- | --- | --- | --- |
| tt | 3.117 | xboot.xmbd VGS at 302.8 ns, high | 3.396 (xclocks.xtrk_nor_n1 VGD, pd entry) | 5.355 (xboot.xmbot and xmsw VGB) |
| ss_hot | 3.023 | xboot.xmbd VGS at 303.9 ns, low | 3.389 (xclocks.xhld_split_n VGS, pd entry) | 5.284 (xboot.xmbot and xmsw VGB) |
| ff_cold | 3.171 | xboot.xmprot VGS at 2650.3 ns, low | 3.399 (xclocks.xtrk_nor_n1 VGD, pd entry) | 5.369 (xboot.xmbot and xmsw VGB) |
| ss_cold | 3.148 | xboot.xmbd VGS at 302.6 ns, high | 3.407 (xclocks.xtrk_nor_n1 VGD, pd entry) | 5.379 (xboot.xmbot and xmsw VGB) |

The ungated figures are logic devices whose nets stay within 0.1 V of the rails. They exceed 3.3 V by up to 0.107 V at pd entry, where the bench's pd edge is 0.3 ns, and they are printed, not judged. The bulk pairs are the input switch's gate over the substrate at the top of the range, also printed and not judged.

The nets inside miller_ota stay between -0.037 V and 3.374 V at the three CI corners. n1a, which fell to -1.13 V before, stays between 0.011 and 1.261 V, and nz stays above -0.035 V.

## Crossings, outside CI

Run: `quiet-sampler stress --corner NAME` and `quiet-sampler block --crossings --corner NAME`, one run at each crossing.

| crossing | terminal_v (V) | device, pair, time, run | ungated (V) | settling_ns | active_ua | powerdown_na | wakeup_ns |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 3.148 | xboot.xmbd VGS at 302.6 ns, high | 3.407 | 35.02 | 622.1 | 0.0002 | 601 |
| ff_hot | 3.056 | xboot.xmbd VGS at 2103.3 ns, low | 3.389 | 42.59 | 625.4 | 10.42 | 601 |
| ss_hot_bcs | 3.025 | xboot.xmbd VGS at 303.9 ns, high | 3.389 | 43.73 | 617.5 | 2.682 | 601 |
| ff_cold_wcs | 3.167 | xboot.xmbd VGS at 1902.2 ns, low | 3.399 | 32.67 | 631.0 | 0.071 | 601 |
| sf | 3.125 | xboot.xmbd VGS at 302.8 ns, high | 3.392 | 37.10 | 623.3 | 0.060 | 601 |
| fs | 3.108 | xboot.xmbd VGS at 302.8 ns, low | 3.398 | 37.56 | 624.4 | 0.005 | 601 |

Every crossing meets the terminal_voltage, settling, active_current and wakeup rows. The worst phase is t0 = 99 ns at every one of them. The operating point with pd high now converges at ss, -40 °C, so hold_step and supply run there too.

## hold_step, supply and wakeup at the CI corners

Run: `quiet-sampler block --corner NAME`, one process for each corner.

| corner | settling_ns | pedestal_rise_mv | pedestal_fall_mv | active_ua | powerdown_na | wakeup_ns | worst t0 (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 37.27 | -0.129 | 0.527 | 623.8 | 0.018 | 601 | 99 |
| ss_hot | 39.71 | -0.024 | 0.652 | 618.3 | 2.682 | 601 | 99 |
| ff_cold | 31.86 | -0.475 | 0.199 | 630.2 | 0.071 | 601 | 99 |

| wakeup_ns at t0 (ns) | 99 | 101 | 199 | 201 |
| --- | --- | --- | --- | --- |
| tt | 601 | 599 | 501 | 499 |
| ss_hot | 601 | 599 | 501 | 499 |
| ff_cold | 601 | 599 | 501 | 499 |

clock_gen releases the clocks at the first rising clk edge after pd falls and holds track for one more period, so the first hold ends 600 ns after the release edge less t0, or 400 ns after it when pd falls just before an edge. With t0 = 99 ns the release comes 1 ns after pd falls, before boot_switch has charged Cb, so the first track has a low boost and its hold lies outside the band. The next hold is inside, and wakeup_ns is 601 ns at every corner against the 1000 ns limit.

The hand estimate in tests/test_wakeup.py starts the bias by charging the gates on ibias (70 um of L = 2 um NMOS) with 10 uA and pbias (265 um of L = 2 um PMOS) with 20 uA, 148 ns in all, and adds the release rule and 37 ns of hold settling. It gives 599, 501 and 499 ns for the three later phases, as ngspice does. For t0 = 99 ns it gives 401 ns against 601 ns, because it does not model Cb's charge.

## vout forced to the top rail

tests/test_stress.py forces vout to vdd through a 1 ohm switch over the clk-low half period after the release, which would be the first hold without the extra period of track. The block is in track then, vout reaches more than 3.25 V, and the first hold still holds 2.45 V within 10 mV. When the force lets go, the OTA's output stage, saturated against it, drops vout and vg by 1.6 V within a nanosecond, and Cs couples the fall onto cs_bot while the gate is boosted. msw then sees VGS 3.57 V at tt, and the step of the force onto vout kicks rst through the reset switch's gate, so rst's driver NMOS sees VDS 3.67 V. Both are listed misses of tests/test_stress.py. They come from the ideal force, whose edges are far faster than the OTA's own slew, and not from the wake-up rules.

## Time

The rows of hold_step, supply and wakeup come from the block runs above. The stress row comes from `/usr/bin/time quiet-sampler stress --corner tt` on the same tree, whose largest process peaked at 122 MB.

| bench | simulated (us) | CPU (s), tt / ss_hot / ff_cold | CPU per simulated us (s) |
| --- | --- | --- | --- |
| hold_step | 2.9 | 47.2 / 46.0 / 47.1 | 15.9 to 16.3 |
| supply | 2.5 | 41.7 / 40.3 / 41.3 | 16.1 to 16.7 |
| wakeup | 6.6 | 99.7 / 95.3 / 98.9 | 14.4 to 15.1 |
| stress | 4.2 | 99.8 at tt | 23.8, with the raw files' reading |

## CI time on two cores

Run: `bash .ci/run` on a clean clone of commit cab245d with an empty HOME, pinned to two cores of the 8-core machine. It ended with exit 0 and SIGNOFF OPEN in 25 min 24 s, with pytest at 952 passed and 22 xfailed in 614 s. In that run the pair_half_width fault's patch no longer applied to the resized design file, and signoff counted it under its pending row. The patch was written again afterwards and checked only with `git apply --check`; its fault run on the new design has not been made.
