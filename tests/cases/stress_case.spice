* stress_case: kit devices at fixed terminal voltages for the stress command's tests
.subckt stress_case hot cool mid warm edge_in edge_out vhigh plate vin vout vss
* the judged device whose drain sits 0.15 V above vdd, VDS = hot - cool
Xhot hot mid cool vss sg13_hv_nmos w=1u l=0.6u ng=1
* one terminal 0.11 V above vdd (judged) and one 0.09 V above it (not judged)
Xedge_in edge_in edge_in vhigh vss sg13_hv_nmos w=1u l=0.6u ng=1
Xedge_out edge_out edge_out vhigh vss sg13_hv_nmos w=1u l=0.6u ng=1
* an unjudged device with the largest pair of the case
Xwide warm vss vss vss sg13_hv_nmos w=1u l=0.6u ng=1
* a device on a plate of the capacitor, and the switch
Xplate plate mid vss vss sg13_hv_nmos w=1u l=0.6u ng=1
Xcb plate vout cap_cmim w=5u l=5u
Xsw vin mid vout vss sg13_hv_nmos w=1u l=0.6u ng=1
.ends stress_case
