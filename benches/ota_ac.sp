* ota_ac: miller_ota open loop with 1 pF load, DC feedback by the T network of Fig. 5.5
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/miller_ota.spice
.param vdd=3.3

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Iref vdd ibias 10u
Vpd pd 0 0

* DUT AND LOAD
Xdut inp inn out ibias pd vdd vss miller_ota
Cload out 0 1p

* INPUT: ac between the inputs, inn held at ac ground by the T network
Vin inp vcm dc 0 ac 1
Rt1 out t 1G
Rt2 t inn 1G
Ct t 0 1
Cin inn vcm 1

.control
set num_threads=1
op
ac dec 40 1 1e10
let ph = 180/pi*cph(v(out))
meas ac gain_db find vdb(out) at=1
meas ac gbw_hz when vdb(out)=0
meas ac phase_deg find ph at=gbw_hz
let gbw_mhz = gbw_hz/1e6
let pm_unity_deg = 180 + phase_deg
print gbw_mhz pm_unity_deg
.endc
.end
