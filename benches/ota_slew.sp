* ota_slew: miller_ota as a unity-gain buffer into 1 pF, a 1.6 V step each way, for design work on the schematic
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/miller_ota.spice
.param vdd=3.3

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias 10u
Vpd pd 0 0
Vin inp 0 pulse(0.85 2.45 100n 1n 1n 400n 1u)
Xdut inp out out ibias pd vdd vss miller_ota
Cload out 0 1p

.control
set num_threads=1
tran 0.1n 1u
meas tran rise_t20 when v(out)=1.17 rise=1
meas tran rise_t80 when v(out)=2.13 rise=1
meas tran fall_t80 when v(out)=2.13 fall=1
meas tran fall_t20 when v(out)=1.17 fall=1
let slew_rise_v_us = 0.96/(rise_t80 - rise_t20)/1e6
let slew_fall_v_us = 0.96/(fall_t20 - fall_t80)/1e6
print slew_rise_v_us slew_fall_v_us
.endc
.end
