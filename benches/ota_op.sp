* ota_op: operating point of miller_ota in unity gain at vcm, for design work on the schematic
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/miller_ota.spice
.param vdd=3.3

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Iref vdd ibias 10u
Vpd pd 0 0
Xdut vcm out out ibias pd vdd vss miller_ota
Cload out 0 1p

.control
set num_threads=1
op
let tail_v = v(xdut.tail)
let n1_v = v(xdut.n1)
let pbias_v = v(xdut.pbias)
let out_v = v(out)
let supply_ua = -1e6*i(vdd)
let id1_ua = 1e6*@n.xdut.xm1.nsg13_hv_pmos[ids]
let gm1_us = 1e6*@n.xdut.xm1.nsg13_hv_pmos[gm]
let gm_id1 = gm1_us/id1_ua
let id5_ua = 1e6*@n.xdut.xm5.nsg13_hv_nmos[ids]
let gm5_us = 1e6*@n.xdut.xm5.nsg13_hv_nmos[gm]
let gm_id5 = gm5_us/id5_ua
let id7_ua = 1e6*@n.xdut.xm7.nsg13_hv_pmos[ids]
let vds7_margin = abs(@n.xdut.xm7.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm7.nsg13_hv_pmos[vdss])
let rz_ohm = 1/@n.xdut.xmz.nsg13_hv_nmos[gds]
let rz_gm5 = rz_ohm*gm5_us*1e-6
let gain1 = @n.xdut.xm2.nsg13_hv_pmos[gm]/(@n.xdut.xm2.nsg13_hv_pmos[gds] + @n.xdut.xm4.nsg13_hv_nmos[gds])
let gain2 = @n.xdut.xm5.nsg13_hv_nmos[gm]/(@n.xdut.xm5.nsg13_hv_nmos[gds] + @n.xdut.xm6.nsg13_hv_pmos[gds])
let gain_eq58_db = 20*log10(gain1*gain2)
print tail_v n1_v pbias_v out_v supply_ua id1_ua gm1_us gm_id1 id5_ua gm5_us gm_id5 id7_ua vds7_margin rz_ohm rz_gm5 gain_eq58_db
.endc
.end
